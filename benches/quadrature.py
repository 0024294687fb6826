#!/usr/bin/env python3
"""Figures of the quadrature mode, from ngspice waveforms written by wrdata.

    quadrature.py channel FILE --start T --window W --freq F --periods N --current A [--lag D]
    quadrature.py steps   FILE --freq F --periods N --at T:CODE [--at T:CODE ...]
    quadrature.py phase   FILE --freq F --start T --periods N [--name X]
    quadrature.py drift   FILE --start T --span S --average A

channel reads the differential IF output (column 1) and ifp and ifn (columns 2 and 3) over
eight windows of W from T, with the codes 00, 10, 01, 11 in each set of four and the
photodiode's phase lagged by D (90 deg) in the second set. Each window's level is the mean of
its last N periods of F. steps reads the gate drive (column 1) and rfclk (column 2) and gives,
for the N periods of F that end at each T, the lag of the drive's fundamental behind rfclk's
against the first window's, less 90 deg for each step of the code. phase gives the lag of
column 1's fundamental behind column 2's. drift reads the core outputs' differential voltage and
gives its change from the mean over A at T to the mean over A at T + S, in percent of the first.

Each prints `name = value`.
"""

import argparse
import math
import sys

import numpy

from measure import MeasureError, read, window

# window order within a set, and the lo phase of each code in degrees
ORDER = ("00", "10", "01", "11")
THETA = {"00": 0.0, "01": 90.0, "10": 180.0, "11": 270.0}


def wrap(degrees):
    """An angle in degrees folded into (-180, 180]."""
    folded = math.fmod(degrees + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def fundamental(time, value, freq, start, periods):
    """Complex amplitude at freq over whole periods from start, as A exp(-j lag) for A cos(wt - lag)."""
    grid, samples = window(time, value, freq, start, periods)
    angle = 2 * math.pi * freq * grid
    return complex(2 * numpy.mean(samples * numpy.cos(angle)), -2 * numpy.mean(samples * numpy.sin(angle)))


def lag(time, value, reference, freq, start, periods):
    """Lag in degrees of value's fundamental behind reference's."""
    signal = fundamental(time, value, freq, start, periods)
    base = fundamental(time, reference, freq, start, periods)
    if abs(signal) == 0 or abs(base) == 0:
        raise MeasureError(f"no component at {freq:g} Hz in the window from {start:g} s")
    return wrap(math.degrees(-math.atan2(signal.imag, signal.real) + math.atan2(base.imag, base.real)))


def levels(time, value, freq, start, width, periods, count):
    """Mean of the last periods of freq in each of count windows of width from start."""
    if periods / freq > width * (1 + 1e-9):
        raise MeasureError(f"{periods} periods of {freq:g} Hz do not fit a window of {width:g} s")
    return [numpy.mean(window(time, value, freq, start + (index + 1) * width - periods / freq, periods)[1])
            for index in range(count)]


def resolve(levels_by_code, current):
    """K_q, the recovered phase in degrees and V_off from the four levels of one set."""
    in_phase = levels_by_code["00"] - levels_by_code["10"]
    quadrature = levels_by_code["01"] - levels_by_code["11"]
    gain = math.hypot(in_phase, quadrature) / (2 * current)
    if gain == 0:
        raise MeasureError("the four windows read the same level")
    return gain, math.degrees(math.atan2(quadrature, in_phase)), numpy.mean(list(levels_by_code.values()))


def ripple(time, value, freq, start, width, periods, count):
    """Largest peak-to-peak over the averaged span of each window."""
    worst = 0.0
    for index in range(count):
        stop = start + (index + 1) * width
        inside = (time >= stop - periods / freq) & (time <= stop)
        if inside.sum() < 4:
            raise MeasureError("too few points in a window")
        worst = max(worst, float(numpy.ptp(value[inside])))
    return worst


def channel(time, output, positive, negative, start, width, freq, periods, current, lag_degrees=90.0):
    """quad_gain, quad_phase and the ripple left at the outputs, over two sets of four windows."""
    sets = []
    values = levels(time, output, freq, start, width, periods, 8)
    for first in (0, 4):
        sets.append(resolve(dict(zip(ORDER, values[first:first + 4])), current))
    (gain, phase, offset), (second_gain, second_phase, _) = sets
    phase_error = abs(wrap(second_phase - phase - lag_degrees))
    ratio_error = 100 * abs(second_gain / gain - 1)
    return [("kq_ohm", gain), ("kq_second_ohm", second_gain), ("phi_deg", phase), ("phi_second_deg", second_phase),
            ("phase_error_deg", phase_error), ("ratio_error_pct", ratio_error), ("offset_mv", offset * 1000),
            ("ripple_mv", ripple(time, output, freq, start, width, periods, 8) * 1000),
            ("ripple_ifp_mv", ripple(time, positive, freq, start, width, periods, 8) * 1000),
            ("ripple_ifn_mv", ripple(time, negative, freq, start, width, periods, 8) * 1000)]


def steps(time, drive, reference, freq, periods, marks):
    """Worst error of each window's lag against the first window's plus 90 deg a code step."""
    if not marks:
        raise MeasureError("steps needs at least one window")
    lags = [(code, lag(time, drive, reference, freq, stop - periods / freq, periods)) for stop, code in marks]
    first_code, first_lag = lags[0]
    errors = [abs(wrap(value - first_lag - (THETA[code] - THETA[first_code]))) for code, value in lags]
    return max(errors), lags


def drift(time, value, start, span, average):
    """Percent change of the mean over average from start to start + span."""
    def level(begin):
        inside = (time >= begin) & (time <= begin + average)
        if inside.sum() < 2:
            raise MeasureError(f"too few points from {begin:g} s")
        return float(numpy.mean(value[inside]))
    if start + span + average > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {start + span + average:g} s")
    first, last = level(start), level(start + span)
    if abs(first) < 1e-3:
        raise MeasureError(f"the held output is {first * 1000:.3g} mV, under 1 mV")
    return 100 * abs(last - first) / abs(first), first, last


def mark(text):
    stop, _, code = text.partition(":")
    if code not in THETA:
        raise argparse.ArgumentTypeError(f"{text}: a window is TIME:CODE with CODE one of 00 01 10 11")
    return float(stop), code


def main(argv=None):
    parser = argparse.ArgumentParser(description="quadrature-mode figures from ngspice wrdata files")
    parser.add_argument("kind", choices=["channel", "steps", "phase", "drift"])
    parser.add_argument("file")
    parser.add_argument("--start", type=float)
    parser.add_argument("--window", type=float)
    parser.add_argument("--freq", type=float)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--current", type=float)
    parser.add_argument("--lag", type=float, default=90.0)
    parser.add_argument("--at", type=mark, action="append", default=[])
    parser.add_argument("--span", type=float)
    parser.add_argument("--average", type=float)
    parser.add_argument("--name")
    arguments = parser.parse_args(argv)
    needed = {"channel": ("start", "window", "freq", "periods", "current"), "steps": ("freq", "periods"),
              "phase": ("freq", "start", "periods"), "drift": ("start", "span", "average")}[arguments.kind]
    try:
        for key in needed:
            if getattr(arguments, key) is None:
                raise MeasureError(f"{arguments.kind} needs --{key}")
        time, first = read(arguments.file, 1)
        if arguments.kind == "channel":
            if arguments.current <= 0:
                raise MeasureError("--current takes a positive amplitude")
            figures = channel(time, first, read(arguments.file, 2)[1], read(arguments.file, 3)[1], arguments.start,
                              arguments.window, arguments.freq, arguments.periods, arguments.current, arguments.lag)
        elif arguments.kind == "steps":
            error, lags = steps(time, first, read(arguments.file, 2)[1], arguments.freq, arguments.periods, arguments.at)
            figures = [(f"lag_{index}_{code}_deg", value) for index, (code, value) in enumerate(lags)]
            figures.append(("step_error_deg", error))
        elif arguments.kind == "phase":
            figures = [(arguments.name or "phase_deg",
                        lag(time, first, read(arguments.file, 2)[1], arguments.freq, arguments.start, arguments.periods))]
        else:
            change, held, last = drift(time, first, arguments.start, arguments.span, arguments.average)
            figures = [("drift_pct", change), ("held_mv", held * 1000), ("held_end_mv", last * 1000)]
        for name, figure in figures:
            print(f"{name} = {figure:.6g}")
        return 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
