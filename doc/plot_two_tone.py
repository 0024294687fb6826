#!/usr/bin/env python3
"""Generates doc/plots/two_tone.png from the log of the iip3 bench (make two-tone): the model's
IF tone and IM3 product against the input per tone, with the slope-1 and slope-3 lines."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

LEVEL = re.compile(r"^# ([0-9.eE+-]+) uA a tone: IF ([0-9.eE+-]+) mV, IM3 ([0-9.eE+-]+) uV$")
FIGURE = re.compile(r"^(iip3_ua|p1db_ua) = ([0-9.eE+-]+)$")


def read(path):
    levels, tones, products, figures = [], [], [], {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = LEVEL.match(line)
            if match:
                levels.append(float(match.group(1)))
                tones.append(float(match.group(2)) * 1e3)
                products.append(float(match.group(3)))
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if len(levels) < 3 or "iip3_ua" not in figures:
        raise SystemExit(f"error: {path} holds {len(levels)} two-tone levels and no iip3_ua")
    return numpy.array(levels), numpy.array(tones), numpy.array(products), figures


def main(log, output):
    levels, tones, products, figures = read(log)
    iip3 = figures["iip3_ua"]
    gain = numpy.mean(tones / levels)
    span = numpy.geomspace(levels.min(), iip3 * 1.5, 50)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.loglog(levels, tones, "o", label="IF tone (9 and 8.5 MHz)")
    axes.loglog(levels, products, "s", label="IM3 (9.5 and 8 MHz)")
    axes.loglog(span, gain * span, "-", color="C0", linewidth=0.8)
    axes.loglog(span, gain * iip3 * (span / iip3) ** 3, "-", color="C1", linewidth=0.8)
    axes.axvline(iip3, color="grey", linestyle=":", label=f"IIP3 {iip3:.3g} uA")
    axes.set_xlabel("input per tone (uA)")
    axes.set_ylabel("IF output (uV)")
    axes.set_title("Model two-tone test, typical, LO 91 MHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_two_tone.py LOG PNG")
    main(sys.argv[1], sys.argv[2])
