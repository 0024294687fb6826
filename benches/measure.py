#!/usr/bin/env python3
"""Figures taken from ngspice waveforms written by wrdata.

    measure.py tone   FILE --freq F --start T --periods N [--column K] [--name X] [--scale S] [--divide A]
    measure.py swing  FILE --freq F --start T --periods N [--column K] [--name X] [--scale S]
    measure.py margin VOLTAGE CURRENT [--name X]
    measure.py settle FILE --start T --tolerance V [--column K] [--name X] [--scale S]
    measure.py mean   FILE --freq F --start T --periods N [--column K] [--name X] [--scale S]
    measure.py startup FILE --start T --tolerance V --freq F --share R [--settled FILE2 --tone-freq F2 --decibels D]
    measure.py recover FILE --start T --share R [--column K]
    measure.py testmode FILE --external A --start T --second T2 --periods N
    measure.py psrr FILE [FILE ...] [--upto F]
    measure.py lodrive FILE --start T
    measure.py drive FILE --freq F --start T --periods N

startup reads the output common mode (column 1), the gate drive (column 2) and the
differential IF output (column 3): settle_us is the latest of the common mode settling
within the tolerance, the gate drive's swing over each period of F settling within the
share R of its last value, and the IF tone's amplitude over each period of F2 (10 MHz)
settling within D (1 dB) of its last value. With --settled, the final values come from
FILE2, a run of the same three vectors that starts from the settled operating point,
over its last three IF periods, instead of from the run's own end. recover gives the time after T from which
the value stays within the share R of its largest excursion from its final value.
margin reads the return ratio of a voltage injection (Tv) and of a current injection (Ti)
at the same break, and combines them as T = (Tv Ti - 1) / (Tv + Ti + 2), which holds
whatever the impedances on either side of the break. psrr reads, from each AC run, the differential output and the gate drive per
volt of supply (columns 1 and 2), and gives the worst rejection up to F (20 MHz)
over all runs, where it falls, and the largest gate-drive ripple. testmode reads the IF output (column 1) and the injector current (column 2):
the gain with external injection of amplitude A in the window from T, against the
gain in the window from T2 referred to the injector's 100 MHz fundamental.

Each prints `name = value`. Columns count from 1 over the value columns of the
file; wrdata repeats the scale before every vector, so value K is column 2K.
"""

import argparse
import math
import sys

import numpy


class MeasureError(Exception):
    pass


def read(path, column=1):
    """The scale and one vector of a wrdata file, checked for order and gaps."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 4 or table.shape[1] < 2 * column:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, no value column {column}")
    scale, value = table[:, 0], table[:, 2 * column - 1]
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if numpy.any(numpy.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return scale, value


def window(time, value, freq, start, periods, points_per_period=200):
    """The waveform on a uniform grid over whole periods of freq from start."""
    if freq <= 0 or periods < 1:
        raise MeasureError("a window needs a positive frequency and at least one period")
    stop = start + periods / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round(periods * points_per_period))
    grid = start + numpy.arange(count) * (stop - start) / count
    return grid, numpy.interp(grid, time, value)


def tone(time, value, freq, start, periods, points_per_period=200):
    """Amplitude of the component at freq, by a DFT over whole periods."""
    grid, samples = window(time, value, freq, start, periods, points_per_period)
    phase = 2 * math.pi * freq * grid
    real = 2 * numpy.mean(samples * numpy.cos(phase))
    imaginary = 2 * numpy.mean(samples * numpy.sin(phase))
    return math.hypot(real, imaginary)


def swing(time, value, freq, start, periods):
    """Half the peak-to-peak excursion over whole periods."""
    inside = (time >= start) & (time <= start + periods / freq)
    if inside.sum() < 4:
        raise MeasureError("too few points in the window")
    return (value[inside].max() - value[inside].min()) / 2


def mean(time, value, freq, start, periods):
    grid, samples = window(time, value, freq, start, periods)
    return float(numpy.mean(samples))


def margin(freq, loop):
    """Phase margin in degrees and its crossover frequency for a loop gain T that is
    positive at low frequency under negative feedback: 180 + arg T at each frequency
    where |T| passes through 1, the least of them."""
    if len(freq) < 3 or numpy.any(numpy.diff(freq) <= 0):
        raise MeasureError("the loop gain needs at least three points in rising frequency")
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it has no crossover")
    if numpy.real(loop[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the feedback is not negative there")
    phase = numpy.unwrap(numpy.angle(loop))
    above = magnitude > 1
    crossings = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls to 1")
    worst = None
    for index in crossings:
        low, high = numpy.log(magnitude[index]), numpy.log(magnitude[index + 1])
        share = low / (low - high)
        crossing = math.exp(math.log(freq[index]) + share * (math.log(freq[index + 1]) - math.log(freq[index])))
        angle = math.degrees(phase[index] + share * (phase[index + 1] - phase[index]))
        degrees = 180 + angle
        if worst is None or degrees < worst[0]:
            worst = (degrees, crossing)
    return worst


def combine(voltage, current):
    """Return ratio T from the voltage and current injection ratios Tv and Ti at one break.

    (Tv + 1) / (Ti + 1) is the ratio of the impedances on either side of the break, which has
    no negative real part at the lowest frequency, where both sides are resistive or
    capacitive. A negative one means that the current injection's sign is reversed."""
    voltage, current = numpy.asarray(voltage), numpy.asarray(current)
    if voltage.shape != current.shape or voltage.size < 3:
        raise MeasureError("the voltage and current injections need the same frequencies")
    if numpy.real(voltage[0]) <= 1:
        raise MeasureError(f"the voltage injection's ratio is {voltage[0]:.3g} at the lowest frequency, "
                           "where negative feedback gives a large positive value")
    ratio = (voltage[0] + 1) / (current[0] + 1)
    if numpy.real(ratio) < -1e-3 * abs(ratio):
        raise MeasureError(f"the impedance ratio across the break is {ratio:.3g} at the lowest frequency, "
                           "so the current injection's sign is reversed")
    denominator = voltage + current + 2
    if numpy.any(numpy.abs(denominator) < 1e-9):
        raise MeasureError("Tv + Ti + 2 vanishes, so the two injections do not belong to one loop")
    return (voltage * current - 1) / denominator


def settle(time, value, start, tolerance, final=None):
    """Time from start after which the value stays within tolerance of its final value,
    given or else the mean over the last tenth of the run."""
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if start >= time[-1]:
        raise MeasureError("the start is after the end of the run")
    if final is None:
        tail = time >= time[-1] - 0.1 * (time[-1] - start)
        final = numpy.mean(value[tail])
    outside = numpy.nonzero((numpy.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform never settles")
    if time[-1] - time[last + 1] < 0.1 * (time[-1] - start):
        raise MeasureError("the waveform settles only in the last tenth of the run, so it may not have settled")
    return time[last + 1] - start


def envelope(time, value, freq, start):
    """Half the peak-to-peak swing over each whole period of freq from start, at each period's end."""
    period = 1 / freq
    count = int((time[-1] - start) / period * (1 + 1e-9))
    if count < 3:
        raise MeasureError("fewer than three periods after the start")
    ends, swings = [], []
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        inside = (time >= low) & (time <= high)
        if inside.sum() < 4:
            raise MeasureError(f"too few points in the period from {low:g} s")
        ends.append(high)
        swings.append((value[inside].max() - value[inside].min()) / 2)
    return numpy.array(ends), numpy.array(swings)


def tone_amplitudes(time, value, freq, start):
    """The tone's amplitude over each whole period of freq from start."""
    period = 1 / freq
    count = int((time[-1] - start) / period * (1 + 1e-9))
    if count < 6:
        raise MeasureError("fewer than six tone periods after the start")
    return numpy.array([tone(time, value, freq, start + index * period, 1) for index in range(count)])


def tone_settle(time, value, freq, start, decibels, final=None):
    """Time from start after which the tone's amplitude over each whole period of freq stays
    within decibels of its final amplitude, given or else that over the last three periods."""
    period = 1 / freq
    amplitudes = tone_amplitudes(time, value, freq, start)
    count = len(amplitudes)
    if final is None:
        final = numpy.mean(amplitudes[-3:])
        if final > 0 and numpy.max(numpy.abs(20 * numpy.log10(numpy.maximum(amplitudes[-3:], 1e-30) / final))) > decibels / 4:
            raise MeasureError("the tone's amplitude still moves over its last periods")
    if final <= 0:
        raise MeasureError("the tone has no amplitude at the end of the run")
    level = 20 * numpy.log10(numpy.maximum(amplitudes, 1e-30) / final)
    outside = numpy.nonzero(numpy.abs(level) > decibels)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= count - 3:
        raise MeasureError("the tone's amplitude settles only in its last periods, so it may not have settled")
    return (outside[-1] + 1) * period


def settled(time, common, drive, output, freq, tolerance, share, tone_freq=10e6, decibels=1.0):
    """Final common mode, gate-drive swing and IF tone amplitude of a run that starts settled: each
    over its last three IF periods, which must agree with the three before them."""
    period = 3 / tone_freq
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("the settled run is shorter than six IF periods")
    last = time >= time[-1] - period
    before = (time >= time[-1] - 2 * period) & ~last
    common_final, common_before = numpy.mean(common[last]), numpy.mean(common[before])
    ends, swings = envelope(time, drive, freq, time[-1] - 2 * period)
    half = len(swings) // 2
    swing_final, swing_before = numpy.mean(swings[half:]), numpy.mean(swings[:half])
    amplitudes = tone_amplitudes(time, output, tone_freq, time[-1] - 2 * period)
    tone_final, tone_before = numpy.mean(amplitudes[3:]), numpy.mean(amplitudes[:3])
    if swing_final <= 0 or tone_final <= 0:
        raise MeasureError("the settled run has no gate-drive swing or no IF tone")
    if (abs(common_final - common_before) > tolerance / 4 or abs(swing_final - swing_before) > share * swing_final / 4
            or abs(20 * numpy.log10(tone_before / tone_final)) > decibels / 4):
        raise MeasureError("the settled run still moves over its last IF periods")
    return common_final, swing_final, tone_final


def startup(time, common, drive, output, start, tolerance, freq, share, tone_freq=10e6, decibels=1.0, reference=None):
    """Latest of the common-mode settling, the gate drive's swing and the IF tone's amplitude, from start,
    against the final values in reference (common mode, swing, tone) or else the run's own end."""
    common_final, swing_final, tone_final = reference or (None, None, None)
    common_time = settle(time, common, start, tolerance, common_final)
    ends, swings = envelope(time, drive, freq, start)
    if swing_final is None and swings[-1] <= 0:
        raise MeasureError("the gate drive has no swing at the end of the run")
    drive_time = settle(ends, swings, start, share * (swing_final or swings[-1]), swing_final)
    tone_time = tone_settle(time, output, tone_freq, start, decibels, tone_final)
    return max(common_time, drive_time, tone_time), common_time, drive_time, tone_time


def recover(time, value, start, share):
    """Time from start after which the value stays within share of its largest excursion from its final value."""
    if not 0 < share < 1:
        raise MeasureError("the share must lie between 0 and 1")
    if start >= time[-1]:
        raise MeasureError("the start is after the end of the run")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    excursion = numpy.max(numpy.abs(value[time >= start] - numpy.mean(value[tail])))
    if excursion <= 0:
        raise MeasureError("the value does not move after the start")
    return settle(time, value, start, share * excursion)


def gain_error(time, output, current, external, start, second, periods, intermediate=10e6, radio=100e6):
    """Percent by which the injector's gain, referred to its own fundamental, differs from the external gain."""
    if external <= 0:
        raise MeasureError("the external amplitude must be positive")
    outside = tone(time, output, intermediate, start, periods) / external
    fundamental = tone(time, current, radio, second, periods * radio / intermediate)
    if fundamental <= 0:
        raise MeasureError("the injector current has no fundamental")
    inside = tone(time, output, intermediate, second, periods) / fundamental
    return 100 * abs(inside / outside - 1), outside, inside, fundamental


def rejection(runs, upto=20e6):
    """Worst rejection in dB over (freq, gain, gate) runs up to upto, its frequency, and the worst gate ripple."""
    if not runs:
        raise MeasureError("no rejection runs")
    worst, where, ripple = None, None, 0.0
    for freq, gain, gate in runs:
        band = freq <= upto * (1 + 1e-9)
        if band.sum() < 2 or freq[0] > 1e3:
            raise MeasureError("a rejection run does not cover dc to 20 MHz")
        index = numpy.argmax(gain[band])
        if worst is None or gain[band][index] > worst:
            worst, where = gain[band][index], freq[band][index]
        ripple = max(ripple, float(gate[band].max()))
    if worst <= 0:
        raise MeasureError("the output does not respond to the supply at all, which no real circuit does")
    return -20 * math.log10(worst), where, ripple


def triode(time, gate, drain_p, drain_n, source, supply, threshold, start):
    """Least supply headroom above the gate and least VGS - VTH - VDS of either triode device, in volts."""
    inside = time >= start
    if inside.sum() < 4:
        raise MeasureError("too few points after the start")
    higher = numpy.maximum(numpy.maximum(drain_p, drain_n), source)
    headroom = (supply - gate)[inside].min()
    margin = (gate - higher - threshold)[inside].min()
    return headroom, margin


def drive_error(time, drive, trough, crest, freq, start, periods):
    """Percent by which the held extremes' difference misses the running peak-to-peak drive."""
    running = 2 * swing(time, drive, freq, start, periods)
    if running <= 0:
        raise MeasureError("the gate drive does not swing with the LO running")
    held = numpy.median(crest) - numpy.median(trough)
    return 100 * abs(held - running) / running, held, running


def vectors(path, count):
    """The scale and the first count vectors of a wrdata file."""
    time = read(path, 1)[0]
    return [time] + [read(path, column)[1] for column in range(1, count + 1)]


def figures(arguments, time, values):
    """The named figures of the kinds that read several vectors of one file."""
    if arguments.kind == "startup":
        reference, finals = None, []
        if arguments.settled:
            reference_time, *reference_values = vectors(arguments.settled, 3)
            reference = settled(reference_time, *reference_values, arguments.freq, arguments.tolerance, arguments.share,
                                arguments.tone_freq, arguments.decibels)
            finals = [("final_cm_mv", reference[0] * 1000), ("final_lo_swing_mv", reference[1] * 1000),
                      ("final_if_mv", reference[2] * 1000)]
        later, common_time, drive_time, tone_time = startup(time, *values, arguments.start, arguments.tolerance, arguments.freq,
                                                            arguments.share, arguments.tone_freq, arguments.decibels, reference)
        return [("settle_us", later * 1e6), ("cm_settle_us", common_time * 1e6), ("lo_settle_us", drive_time * 1e6),
                ("if_settle_us", tone_time * 1e6)] + finals
    if arguments.kind == "lodrive":
        headroom, least = triode(time, *values, arguments.start)
        return [("gate_margin_mv", headroom * 1000), ("triode_margin_mv", least * 1000)]
    if arguments.kind == "drive":
        error, held, running = drive_error(time, *values, arguments.freq, arguments.start, arguments.periods)
        return [("drive_error_pct", error), ("drive_held_mv", held * 1000), ("drive_running_mv", running * 1000)]
    error, outside, inside, fundamental = gain_error(time, *values, arguments.external, arguments.start, arguments.second, arguments.periods)
    return [("gain_error_pct", error), ("external_gain_ohm", outside), ("test_gain_ohm", inside),
            ("injector_fundamental_ua", fundamental * 1e6)]


def read_loop(path):
    """freq and the complex ratio from a wrdata file of an AC run."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] < 3:
        raise MeasureError(f"{path}: an AC loop gain needs frequency, real and imaginary columns")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_return_ratio(voltage_path, current_path):
    """freq and the combined return ratio from the voltage and current injections' files."""
    (freq, voltage), (current_freq, current) = read_loop(voltage_path), read_loop(current_path)
    if freq.shape != current_freq.shape or numpy.any(numpy.abs(freq / current_freq - 1) > 1e-9):
        raise MeasureError("the two injections were not run at the same frequencies")
    return freq, voltage, combine(voltage, current)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from ngspice wrdata files")
    parser.add_argument("kind", choices=["tone", "swing", "mean", "margin", "settle", "recover", "startup", "testmode", "psrr", "lodrive", "drive"])
    parser.add_argument("--upto", type=float, default=20e6)
    parser.add_argument("file", nargs="+")
    parser.add_argument("--freq", type=float)
    parser.add_argument("--start", type=float)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--column", type=int, default=1)
    parser.add_argument("--tolerance", type=float)
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--divide", type=float, default=1.0)
    parser.add_argument("--name")
    parser.add_argument("--share", type=float)
    parser.add_argument("--external", type=float)
    parser.add_argument("--second", type=float)
    parser.add_argument("--tone-freq", type=float, default=10e6)
    parser.add_argument("--decibels", type=float, default=1.0)
    parser.add_argument("--settled")
    arguments = parser.parse_args(argv)
    needed = {"tone": ("freq", "start", "periods"), "swing": ("freq", "start", "periods"), "mean": ("freq", "start", "periods"),
              "settle": ("start", "tolerance"), "recover": ("start", "share"), "margin": (), "startup": ("start", "tolerance", "freq", "share"),
              "testmode": ("external", "start", "second", "periods"), "psrr": (), "lodrive": ("start",),
              "drive": ("freq", "start", "periods")}[arguments.kind]
    try:
        if arguments.kind == "margin":
            if len(arguments.file) != 2:
                raise MeasureError("margin reads the voltage injection's file and the current injection's file")
            freq, voltage, combined = read_return_ratio(*arguments.file)
            degrees, crossing = margin(freq, combined)
            voltage_degrees, _ = margin(freq, voltage)
            print(f"{arguments.name or 'phase_margin_deg'} = {degrees:.4g}")
            print(f"crossover_mhz = {crossing / 1e6:.4g}")
            print(f"voltage_margin_deg = {voltage_degrees:.4g}")
            return 0
        if len(arguments.file) > 1 and arguments.kind != "psrr":
            raise MeasureError(f"{arguments.kind} reads one file")
        if arguments.kind == "psrr":
            runs = []
            for path in arguments.file:
                freq, gain = read(path, 1)
                runs.append((freq, gain, read(path, 2)[1]))
            worst, where, ripple = rejection(runs, arguments.upto)
            print(f"rejection_db = {worst:.4g}")
            print(f"worst_freq_mhz = {where / 1e6:.4g}")
            print(f"gate_ripple_vv = {ripple:.4g}")
            return 0
        arguments.file = arguments.file[0]
        for key in needed:
            if getattr(arguments, key) is None:
                raise MeasureError(f"{arguments.kind} needs --{key}")
        if arguments.kind in ("startup", "lodrive", "drive", "testmode"):
            time, *values = vectors(arguments.file, {"startup": 3, "lodrive": 6, "drive": 3, "testmode": 2}[arguments.kind])
            for name, figure in figures(arguments, time, values):
                print(f"{name} = {figure:.5g}")
            return 0
        time, value = read(arguments.file, arguments.column)
        if arguments.kind == "settle":
            figure = settle(time, value, arguments.start, arguments.tolerance)
        elif arguments.kind == "recover":
            print(f"{arguments.name or 'settle_us'} = {recover(time, value, arguments.start, arguments.share) * 1e6:.5g}")
            return 0
        else:
            figure = {"tone": tone, "swing": swing, "mean": mean}[arguments.kind](time, value, arguments.freq, arguments.start, arguments.periods)
        if arguments.divide <= 0:
            raise MeasureError("--divide takes a positive amplitude")
        print(f"{arguments.name or arguments.kind} = {figure * arguments.scale / arguments.divide:.6g}")
        return 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
