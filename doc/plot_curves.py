#!/usr/bin/env python3
# generates the datasheet's plots in doc/plots from the signoff sim runs that `make curves` leaves in build/curves
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import quadrature  # noqa: E402

EXTRACTED = ("core_amp", "cmfb", "tnet")
EXTREMES = {-1: "trough", 1: "crest"}
LIGHTS = ("dark", "lit")
LOOP_CORNERS = ("slow_cold", "fast_hot")
# the quad bench's windows, as its post line reads them
QUAD_START, QUAD_WINDOW, QUAD_PERIODS, QUAD_CURRENT = 20e-9, 180e-9, 10, 1.6e-6
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")


class CurveError(Exception):
    pass


def corner_names(path=ROOT / "signoff" / "corners.toml"):
    with open(path, "rb") as source:
        return [corner["name"] for corner in tomllib.load(source)["corner"]]


def limit(row, key, path=ROOT / "signoff" / "susfmtia.limits.toml"):
    with open(path, "rb") as source:
        for spec in tomllib.load(source)["spec"]:
            if spec["name"] == row and key in spec:
                return spec[key]
    raise CurveError(f"the specification has no {key} for {row}")


def point(name):
    """Corner, sample (0 when nominal) and LO extreme (None when not swept) of a run folder's name."""
    match = re.fullmatch(r"([a-z][a-z0-9_]*?)(?:_sample_(\d+))?(?:_lo_extreme_(-?\d+(?:\.\d*)?))?", name)
    if not match:
        raise CurveError(f"{name}: not a run folder's name")
    extreme = None if match[3] is None else int(round(float(match[3])))
    return match[1], int(match[2] or 0), extreme


def runs(folder, bench):
    """Each run folder of one bench, keyed by its point."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise CurveError(f"{base}: no runs of {bench}")
    found = {point(run.name): run for run in sorted(base.iterdir()) if run.is_dir()}
    if not found:
        raise CurveError(f"{base}: no runs of {bench}")
    return found


def pick(found, corner, sample=0, extreme=None):
    key = (corner, sample, extreme)
    if key not in found:
        raise CurveError(f"no run at {corner}" + (f" sample {sample}" if sample else "")
                         + ("" if extreme is None else f" lo_extreme {extreme}"))
    return found[key]


def figures(run):
    """The `name = value` lines that a run's deck and post script printed."""
    values = {}
    for log in ("run.log", "post.log"):
        path = Path(run) / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    raise CurveError(f"{path}: {match[1]} is not a number ({match[2]})") from None
    return values


def figure(run, name):
    values = figures(run)
    if name not in values or not math.isfinite(values[name]):
        raise CurveError(f"{run}: the run printed no {name}")
    return values[name]


def check_extracted(run):
    """Refuses a run in which any drawn block ran from its schematic."""
    path = Path(run) / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: {error}") from None
    for cell in EXTRACTED:
        if not re.search(rf"^\* {cell}, extracted", text, re.MULTILINE):
            raise CurveError(f"{run}: {cell} did not run extracted")


def vectors(path, count):
    """The scale and the first count vectors of a wrdata file."""
    try:
        return measure.vectors(path, count)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None


def least(values):
    """The key of the least value."""
    if not values:
        raise CurveError("nothing to choose from")
    return min(values, key=values.get)


def agree(found, printed, tolerance, what):
    if abs(found - printed) > tolerance:
        raise CurveError(f"{what}: {found:.4g} from the waveform against {printed:.4g} printed by the run")


# data from the runs

def conversion(folder, corners):
    found = runs(Path(folder) / "conversion", "conversion")
    gains = {}
    for corner in corners:
        run = pick(found, corner)
        check_extracted(run)
        gains[corner] = figure(run, "gain_ohm")
    return gains


def loop(folder, corners):
    """Frequency, loop gain, margin and crossover for every corner and extreme."""
    found = runs(Path(folder) / "loop", "loop")
    curves = {}
    for corner in corners:
        for extreme in EXTREMES:
            run = pick(found, corner, extreme=extreme)
            check_extracted(run)
            try:
                freq, _, gain = measure.read_return_ratio(run / "loop_v.txt", run / "loop_i.txt")
                degrees, crossing = measure.margin(freq, gain)
            except measure.MeasureError as error:
                raise CurveError(f"{run}: {error}") from None
            agree(degrees, figure(run, "phase_margin_deg"), 0.1, f"{run} phase margin")
            curves[corner, extreme] = (freq, gain, degrees, crossing)
    return curves


def loop_corners(curves, count=2):
    """The corners of the count least margins, with slow_cold and fast_hot, in the runs' order."""
    margins = {}
    for (corner, _), (_, _, degrees, _) in curves.items():
        margins[corner] = min(degrees, margins.get(corner, degrees))
    if not margins:
        raise CurveError("no loop runs")
    lowest = sorted(margins, key=margins.get)[:count]
    return [corner for corner in margins if corner in lowest or corner in LOOP_CORNERS]


def rejection_runs(run):
    """Frequency and output per volt of supply of each light and held extreme of one psrr run."""
    check_extracted(run)
    cases = {}
    for light in LIGHTS:
        for extreme in EXTREMES.values():
            freq, gain, gate = vectors(Path(run) / f"psrr_{light}_{extreme}.txt", 2)
            cases[light, extreme] = (freq, gain, gate)
    try:
        worst, _, _ = measure.rejection(list(cases.values()))
    except measure.MeasureError as error:
        raise CurveError(f"{run}: {error}") from None
    agree(worst, figure(run, "rejection_db"), 0.05, f"{run} rejection")
    return cases, worst


def supply_corners(folder, corners):
    found = runs(Path(folder) / "psrr_corners", "psrr")
    return {corner: rejection_runs(pick(found, corner)) for corner in corners}


def supply_samples(folder, count):
    """The nominal typical run and each mismatch sample, as the worst output per volt at each frequency."""
    found = runs(Path(folder) / "psrr_mismatch", "psrr")
    samples = sorted(sample for corner, sample, _ in found if corner == "typical" and sample)
    if samples != list(range(1, count + 1)):
        raise CurveError(f"the mismatch run has samples {samples}, not 1 to {count}")
    envelopes = {}
    for sample in [0] + samples:
        cases, worst = rejection_runs(pick(found, "typical", sample))
        freqs = [freq for freq, _, _ in cases.values()]
        if any(len(freq) != len(freqs[0]) or not numpy.allclose(freq, freqs[0]) for freq in freqs):
            raise CurveError(f"typical sample {sample}: the cases do not share one frequency grid")
        envelopes[sample] = (freqs[0], numpy.max([gain for _, gain, _ in cases.values()], axis=0), worst)
    grid = envelopes[0][0]
    if any(len(freq) != len(grid) or not numpy.allclose(freq, grid) for freq, _, _ in envelopes.values()):
        raise CurveError("the mismatch samples do not share one frequency grid")
    return envelopes


def noise(folder):
    found = runs(Path(folder) / "noise", "noise")
    spectra = {}
    for extreme in EXTREMES:
        run = pick(found, "typical", extreme=extreme)
        check_extracted(run)
        freq, current, _ = vectors(run / "noise_spectrum.txt", 2)
        at_rf = numpy.interp(math.log(100e6), numpy.log(freq), current) * 1e12
        printed = figure(run, "input_pa_rthz")
        agree(at_rf, printed, 0.01 * printed, f"{run} input noise at 100 MHz")
        spectra[extreme] = (freq, current * 1e12, at_rf)
    return spectra


# plots

def quad(folder):
    """The typical run's differential output, its eight window levels and K_q, checked against its print."""
    run = pick(runs(Path(folder) / "quad", "quad"), "typical")
    check_extracted(run)
    time, output = vectors(run / "quad.txt", 1)
    try:
        levels = quadrature.levels(time, output, 100e6, QUAD_START, QUAD_WINDOW, QUAD_PERIODS, 8)
        found = dict(quadrature.channel(time, output, output, output, QUAD_START, QUAD_WINDOW, 100e6, QUAD_PERIODS,
                                        QUAD_CURRENT))
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None
    agree(found["kq_ohm"], figure(run, "kq_ohm"), 0.5, "K_q")
    return time, output, levels, found["kq_ohm"], found["phi_deg"], found["phi_second_deg"]


def decibels(gain):
    return 20 * numpy.log10(numpy.maximum(numpy.abs(gain), 1e-30))


def canvas(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure_, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return pyplot, figure_, axes[:, 0]


def finish(pyplot, figure_, note, path):
    figure_.text(0.01, 0.005, note, fontsize=6, color="0.4", va="bottom")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.savefig(path, dpi=100, metadata={"Software": "doc/plot_curves.py"})
    pyplot.close(figure_)


def plain_log_ticks(axis):
    from matplotlib import ticker
    axis.set_major_locator(ticker.LogLocator(subs=(1, 2, 3, 5)))
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def draw_conversion(gains, floor, note, path):
    pyplot, figure_, (axis,) = canvas()
    names = list(gains)
    values = [gains[name] / 1e3 for name in names]
    bars = axis.bar(names, values, color="tab:blue", width=0.6)
    axis.bar_label(bars, labels=[f"{value:.2f}" for value in values], fontsize=8)
    axis.axhline(floor / 1e3, color="tab:red", linestyle="--", label=f"specification, {floor / 1e3:g} kOhm min")
    axis.set_ylabel("conversion gain (kOhm)")
    axis.set_ylim(0, max(values) * 1.15)
    axis.set_title("Conversion gain, 1.6 uA at 100 MHz to the 10 MHz IF output", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    finish(pyplot, figure_, note, path)


def draw_loop(curves, corners, floor, note, path):
    pyplot, figure_, (magnitude, phase) = canvas(2)
    for colour, corner in zip(COLOURS, corners):
        for extreme, name in EXTREMES.items():
            freq, gain, degrees, crossing = curves[corner, extreme]
            style = "-" if extreme < 0 else "--"
            angle = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
            magnitude.semilogx(freq, decibels(gain), style, color=colour, linewidth=1, label=f"{corner}, {name}")
            phase.semilogx(freq, angle, style, color=colour, linewidth=1,
                           label=f"{corner}, {name}: {degrees:.1f} deg at {crossing / 1e6:.0f} MHz")
            at = numpy.interp(math.log(crossing), numpy.log(freq), angle)
            phase.vlines(crossing, -180, at, color=colour, linewidth=2)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.axhline(-180 + floor, color="tab:red", linestyle=":", linewidth=0.8)
    phase.text(freq[-1], -180 + floor + 8, f"{floor:g} deg margin", color="tab:red", fontsize=6, ha="right")
    phase.set_yticks(range(-360, 91, 90))
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Core loop gain; bars mark the phase margin (specification {floor:g} deg min)", fontsize=10)
    phase.legend(fontsize=6, loc="lower left")
    finish(pyplot, figure_, note, path)


def draw_supply_corner(corner, cases, worst, floor, note, path):
    pyplot, figure_, (axis,) = canvas()
    for (light, extreme), (freq, gain, _) in cases.items():
        style = "-" if light == "lit" else "--"
        axis.semilogx(freq, -decibels(gain), style, linewidth=1, label=f"{light}, LO {extreme}")
    axis.axhline(floor, color="tab:red", linestyle=":", label=f"specification, {floor:g} dB min")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title(f"Differential supply rejection at {corner}, worst {worst:.1f} dB", fontsize=10)
    axis.legend(fontsize=7)
    finish(pyplot, figure_, note, path)


def draw_supply_samples(envelopes, floor, note, path):
    pyplot, figure_, (axis,) = canvas()
    freq = envelopes[0][0]
    samples = {sample: worst for sample, (_, _, worst) in envelopes.items() if sample}
    curves = numpy.array([-decibels(envelopes[sample][1]) for sample in samples])
    axis.fill_between(freq, curves.min(axis=0), curves.max(axis=0), color="tab:blue", alpha=0.3,
                      label=f"{len(samples)} mismatch samples")
    worst = least(samples)
    axis.semilogx(freq, -decibels(envelopes[worst][1]), color="tab:blue", linewidth=1,
                  label=f"worst, sample {worst}: {samples[worst]:.1f} dB")
    axis.semilogx(freq, -decibels(envelopes[0][1]), "--", color="black", linewidth=1,
                  label=f"nominal: {envelopes[0][2]:.1f} dB")
    axis.axhline(floor, color="tab:red", linestyle=":", label=f"specification, {floor:g} dB min")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection at typical, worst of dark and lit at both LO extremes", fontsize=10)
    axis.legend(fontsize=7)
    finish(pyplot, figure_, note, path)


def draw_noise(spectra, ceiling, stretch, note, path):
    pyplot, figure_, (axis,) = canvas()
    for extreme, name in EXTREMES.items():
        freq, current, at_rf = spectra[extreme]
        axis.loglog(freq, current, "-" if extreme < 0 else "--", linewidth=1,
                    label=f"LO {name}: {at_rf:.2f} pA/rtHz at 100 MHz")
    axis.axhline(ceiling, color="tab:red", linestyle=":", label=f"specification, {ceiling:g} pA/rtHz max")
    axis.axhline(stretch, color="tab:orange", linestyle=":", label=f"stretch goal, {stretch:g} pA/rtHz")
    axis.axvline(100e6, color="0.5", linewidth=0.8)
    plain_log_ticks(axis.yaxis)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input current noise (pA/rtHz)")
    axis.set_title("Input-referred current noise at typical, held LO extremes", fontsize=10)
    axis.legend(fontsize=7)
    finish(pyplot, figure_, note, path)


def draw_quad(time, output, levels, gain, phase, second, note, path):
    pyplot, figure_, (axis,) = canvas()
    axis.plot(time * 1e9, output * 1e3, color="0.6", linewidth=0.5, label="ifp - ifn")
    for index, level in enumerate(levels):
        stop = QUAD_START + (index + 1) * QUAD_WINDOW
        code = quadrature.ORDER[index % 4]
        axis.plot([(stop - QUAD_PERIODS / 100e6) * 1e9, stop * 1e9], [level * 1e3] * 2, color="tab:blue", linewidth=2)
        axis.annotate(f"{quadrature.THETA[code]:g}", ((stop - QUAD_WINDOW / 2) * 1e9, level * 1e3), fontsize=7,
                      ha="center", va="bottom", xytext=(0, 6), textcoords="offset points")
    axis.axvline((QUAD_START + 4 * QUAD_WINDOW) * 1e9, color="tab:red", linestyle="--", linewidth=0.8,
                 label="photodiode lagged 90 deg")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V(theta) (mV)")
    axis.set_title(f"Quadrature mode at typical, 1.6 uA: K_q {gain / 1e3:.2f} kOhm, phi {phase:.1f} then {second:.1f} deg",
                   fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    finish(pyplot, figure_, note, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_curves.py CURVES_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    folder, plots = Path(argv[0]), Path(argv[1])
    try:
        try:
            commit = (folder / "commit").read_text().strip()
        except OSError as error:
            raise CurveError(f"{error}; the runs' commit is unknown") from None
        if not commit:
            raise CurveError(f"{folder / 'commit'} is empty")
        corners = corner_names()

        gains = conversion(folder, corners)
        loops = loop(folder, corners)
        supply = supply_corners(folder, corners)
        envelopes = supply_samples(folder, limit("supply_rejection_mismatch", "samples"))
        spectra = noise(folder)
        quad_run = quad(folder)

        note = f"generated by doc/plot_curves.py from make curves at commit {commit}; core, CMFB and T-networks extracted, other blocks schematic"
        plots.mkdir(parents=True, exist_ok=True)
        draw_conversion(gains, limit("conversion_gain", "min"), note, plots / "conversion_gain.png")
        draw_loop(loops, loop_corners(loops), limit("phase_margin", "min"), note, plots / "loop_gain.png")
        worst = least({corner: rejection for corner, (_, rejection) in supply.items()})
        draw_supply_corner(worst, *supply[worst], limit("supply_rejection", "min"), note, plots / "supply_rejection.png")
        draw_supply_samples(envelopes, limit("supply_rejection_mismatch", "min"), note,
                            plots / "supply_rejection_mismatch.png")
        draw_noise(spectra, limit("input_noise", "max"), limit("input_noise_stretch", "max"), note,
                   plots / "input_noise.png")
        draw_quad(*quad_run, note, plots / "quadrature.png")
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
