#!/usr/bin/env python3
"""Figures taken from ngspice waveforms written by wrdata.

    measure.py tone   FILE --freq F --start T --periods N [--column K] [--name X] [--scale S]
    measure.py swing  FILE --freq F --start T --periods N [--column K] [--name X] [--scale S]
    measure.py margin FILE [--name X]
    measure.py settle FILE --start T --tolerance V [--column K] [--name X] [--scale S]
    measure.py mean   FILE --freq F --start T --periods N [--column K] [--name X] [--scale S]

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
    """Phase margin in degrees and the crossover frequency of a loop gain T,
    positive at low frequency for negative feedback: 180 + arg T where |T| falls through 1."""
    if len(freq) < 3 or numpy.any(numpy.diff(freq) <= 0):
        raise MeasureError("the loop gain needs at least three points in rising frequency")
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it has no crossover")
    if numpy.real(loop[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the feedback is not negative there")
    below = numpy.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to 1")
    index = below[0]
    phase = numpy.unwrap(numpy.angle(loop[: index + 1]))
    low, high = numpy.log(magnitude[index - 1]), numpy.log(magnitude[index])
    share = low / (low - high)
    crossing = math.exp(math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + math.degrees(angle), crossing


def settle(time, value, start, tolerance):
    """Time from start after which the value stays within tolerance of its last value."""
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    final = value[-1]
    outside = numpy.nonzero((numpy.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform never settles")
    if time[-1] - time[last + 1] < 0.1 * (time[-1] - start):
        raise MeasureError("the waveform settles only in the last tenth of the run, so it may not have settled")
    return time[last + 1] - start


def read_loop(path):
    """freq, real and imaginary parts of T from a wrdata file of an AC run."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] < 3:
        raise MeasureError(f"{path}: an AC loop gain needs frequency, real and imaginary columns")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from ngspice wrdata files")
    parser.add_argument("kind", choices=["tone", "swing", "mean", "margin", "settle"])
    parser.add_argument("file")
    parser.add_argument("--freq", type=float)
    parser.add_argument("--start", type=float)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--column", type=int, default=1)
    parser.add_argument("--tolerance", type=float)
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--name")
    arguments = parser.parse_args(argv)
    needed = {"tone": ("freq", "start", "periods"), "swing": ("freq", "start", "periods"), "mean": ("freq", "start", "periods"),
              "settle": ("start", "tolerance"), "margin": ()}[arguments.kind]
    try:
        for key in needed:
            if getattr(arguments, key) is None:
                raise MeasureError(f"{arguments.kind} needs --{key}")
        if arguments.kind == "margin":
            degrees, crossing = margin(*read_loop(arguments.file))
            name = arguments.name or "phase_margin_deg"
            print(f"{name} = {degrees:.4g}")
            print(f"crossover_mhz = {crossing / 1e6:.4g}")
            return 0
        time, value = read(arguments.file, arguments.column)
        if arguments.kind == "settle":
            figure = settle(time, value, arguments.start, arguments.tolerance)
        else:
            figure = {"tone": tone, "swing": swing, "mean": mean}[arguments.kind](time, value, arguments.freq, arguments.start, arguments.periods)
        print(f"{arguments.name or arguments.kind} = {figure * arguments.scale:.6g}")
        return 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
