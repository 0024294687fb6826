#!/usr/bin/env python3
"""Command benches of the real-number model.

    model.py params [--out FILE]   block runs at the corner that signoff sets, then the model's parameters
    model.py model                 parameters, the model's conversion and supply tests beside the
                                   transistors' conversion and psrr decks; prints gain_error_db
    model.py iip3                  parameters, then the model's two-tone and compression tests

The block runs include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn blocks are their
extracted netlists, and work in $SIGNOFF_DIR. Every figure is printed as `name = value`.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])


def figures(text):
    """Every `name = number` line of a log."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def run(command, work, log):
    with open(os.path.join(work, log), "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed with {result.returncode}; see {os.path.join(work, log)}")
    return result.stdout


def override(lines, params):
    """The deck's lines with the given parameters taken out of its own .param lines, so that the
    values set ahead of them hold and every other parameter keeps its default."""
    kept = []
    for line in lines:
        if line.lower().startswith(".param") and params:
            words = line.split()[1:]
            left = [word for word in words if word.split("=")[0] not in params]
            if not left:
                continue
            if len(left) < len(words):
                line = ".param " + " ".join(left)
        kept.append(line)
    return kept


def spice(deck, work, params=None, name=None):
    """Run one block deck with the corner's header and netlist; its figures and the folder it ran in."""
    header, netlist, _, _ = environment()
    with open(deck) as handle:
        lines = handle.read().splitlines()
    name = name or os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    text += override(lines[1:], params or {})
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    output = run(["ngspice", "-b", path], folder, name + ".log")
    for marker in ("Error", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted"):
        if marker in output:
            raise BenchError(f"{name}: ngspice reported '{marker}'; see {folder}")
    return figures(output), folder


def need(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{where}: no figure {name}")
    return values[name]


def complex_figure(values, name, tag, where):
    real = need(values, f"{name}_re_{tag}", where)
    imaginary = need(values, f"{name}_im_{tag}", where)
    return complex(real, imaginary)


# parameter extraction, each from one block run

def gate_drive(time, drive, lo=90e6, start=400e-9, periods=20):
    """VA (the LO fundamental), the mean, trough and crest of V(vg) - V(tmid)."""
    amplitude = measure.tone(time, drive, lo, start, periods)
    average = measure.mean(time, drive, lo, start, periods)
    inside = (time >= start) & (time <= start + periods / lo)
    return amplitude, average, float(drive[inside].min()), float(drive[inside].max())


def edge_time(time, drive, lo=90e6, start=400e-9, periods=20):
    """Full ramp time of the gate drive, 1.25 times its mean 10 to 90 % rise and fall."""
    inside = (time >= start) & (time <= start + periods / lo)
    low, high = float(drive[inside].min()), float(drive[inside].max())
    if high <= low:
        raise BenchError("the gate drive does not swing")
    span = []
    for direction in (1, -1):
        first, last = (low + 0.1 * (high - low), low + 0.9 * (high - low))[::direction]
        begins = crossings(time[inside], drive[inside], first, direction)
        ends = crossings(time[inside], drive[inside], last, direction)
        for begin in begins:
            later = ends[ends > begin]
            if later.size:
                span.append(later[0] - begin)
    if len(span) < 2 * periods - 4:
        raise BenchError(f"found {len(span)} edges of the gate drive in {periods} periods")
    return 1.25 * float(numpy.median(span))


def crossings(time, value, level, direction):
    """Times at which value passes level, rising for direction 1 and falling for -1."""
    above = direction * (value - level) > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tee(z11, z21, z22, z12, omega):
    """R2, R1, shunt conductance, C1 and the t-node capacitance from open-circuit impedances.
    Each z is a pair (at 1 kHz, at 100 MHz)."""
    r2 = (z11[0] - z21[0]).real
    r1 = (z22[0] - z12[0]).real
    conductance = (1 / z21[0]).real
    c1 = (1 / (z22[1] - z12[1])).imag / omega
    c_t = (1 / z21[1]).imag / omega
    if min(r1, r2, conductance) <= 0:
        raise BenchError(f"t-network figures not positive: R1 {r1:g}, R2 {r2:g}, G {conductance:g}")
    return r1, r2, conductance, c1, c_t


def shunt_drive(time, drive, levels, conductances, lo=90e6, start=400e-9, periods=20):
    """Mean shunt conductance G0 and BETA = (fundamental of g(t)) / VA, with g(t) the gate drive's
    own waveform taken through the conductance measured at its trough, mean and crest."""
    if not (levels[0] < levels[1] < levels[2]):
        raise BenchError(f"the gate drive's trough, mean and crest are not in order: {levels}")
    curve = numpy.polyfit(levels, conductances, 2)
    conductance = numpy.polyval(curve, drive)
    amplitude = measure.tone(time, drive, lo, start, periods)
    return measure.mean(time, conductance, lo, start, periods), measure.tone(time, conductance, lo, start, periods) / amplitude


def amplifier(freq, gain, top=0.1, iterations=20):
    """A0, A1, A2 and B1..B5 of A0 (1 + A1 s + A2 s^2) / (1 + B1 s + ... + B5 s^5), fitted to the
    open-loop gain down to |A| = top by weighted linear least squares (Sanathanan-Koerner). The
    second zero and fifth pole take up the doublet that droops the gain between 10 and 100 MHz."""
    a0 = float(gain[0].real)
    if a0 <= 1 or len(freq) < 12:
        raise BenchError(f"open-loop gain {a0:g} at the lowest frequency, {len(freq)} points")
    below = numpy.nonzero(numpy.abs(gain) < top)[0]
    band = numpy.arange(len(gain)) < (below[0] if len(below) else len(gain))
    scale = 2 * math.pi * 1e9
    s = 1j * 2 * math.pi * freq[band] / scale
    measured = gain[band]
    weight = 1 / numpy.abs(measured)
    for _ in range(iterations):
        columns = [-a0 * s, -a0 * s ** 2] + [measured * s ** k for k in range(1, 6)]
        rows = numpy.column_stack(columns) * weight[:, None]
        right = (a0 - measured) * weight
        solution = numpy.linalg.lstsq(numpy.vstack([rows.real, rows.imag]),
                                      numpy.concatenate([right.real, right.imag]), rcond=None)[0]
        denominator = 1 + sum(solution[1 + k] * s ** k for k in range(1, 6))
        weight = 1 / numpy.abs(denominator * measured)
    numerator = [solution[0] / scale, solution[1] / scale ** 2]
    b = [solution[1 + k] / scale ** k for k in range(1, 6)]
    poles = numpy.roots(b[::-1] + [1])
    if numpy.any(poles.real >= 0):
        raise BenchError(f"the gain fit has a pole in the right half plane: {poles}")
    fitted = a0 * (1 + numerator[0] * scale * s + numerator[1] * scale ** 2 * s ** 2) / denominator
    error = float(numpy.max(numpy.abs(fitted / measured - 1)))
    return a0, [float(value) for value in numerator], [float(value) for value in b], error


def low_pass(dc, response, freq):
    """G, f0 and Q of G / (1 + s / (Q w0) + s^2 / w0^2) from its dc gain and one complex point."""
    if dc <= 0 or response == 0:
        raise BenchError(f"if buffer gain {dc:g} at dc, {abs(response):g} at {freq:g} Hz")
    ratio = dc / response
    share = 1 - ratio.real
    if share <= 0 or ratio.imag <= 0:
        raise BenchError(f"the if buffer's response at {freq:g} Hz is not a second-order low-pass")
    return dc, freq / math.sqrt(share), math.sqrt(share) / ratio.imag


def limit_level(x, y, slope, offset=0.0):
    """Level L of y = L tanh(slope (x - offset) / L) that fits a swept transfer best."""
    best = None
    low, high = max(abs(y).max() * 0.5, 1e-6), max(abs(y).max() * 4, 1e-5)
    for _ in range(80):
        levels = numpy.linspace(low, high, 9)
        errors = [numpy.sum((level * numpy.tanh(slope * (x - offset) / level) - y) ** 2) for level in levels]
        index = int(numpy.argmin(errors))
        best = levels[index]
        low, high = levels[max(index - 1, 0)], levels[min(index + 1, 8)]
    return float(best)


def crossing(x, y, level=0.0):
    """First x where y passes level, by linear interpolation."""
    above = y > level
    change = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(change) == 0:
        raise BenchError(f"the sweep never reaches {level:g}")
    i = change[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def parameters(work, lit=1.6e-6):
    _, _, _, vdd = environment()
    found = {"VDD": vdd}

    values, folder = spice(os.path.join(BLOCKS, "lo_drive.sp"), work)
    time, drive = measure.read(os.path.join(folder, "lo_drive.txt"))
    va, mean, trough, crest = gate_drive(time, drive)
    found.update(VA=va, VGS_MEAN=mean, VGS_TROUGH=trough, VGS_CREST=crest, T_EDGE=edge_time(time, drive))
    values, folder = spice(os.path.join(BLOCKS, "lo_ripple.sp"), work)
    found["K_GATE"] = max(need(values, "ripple_trough", "lo_ripple"), need(values, "ripple_crest", "lo_ripple"))

    omega = 2 * math.pi * 100e6
    shunts = {}
    for level, vgs in (("trough", trough), ("mean", mean), ("crest", crest)):
        values, _ = spice(os.path.join(BLOCKS, "tnet_z.sp"), work, {"vgs": vgs}, name=f"tnet_{level}")
        z = {key: (complex_figure(values, key, "1e3", "tnet_z"), complex_figure(values, key, "100e6", "tnet_z")) for key in ("z11", "z21", "z22", "z12")}
        shunts[level] = tee(z["z11"], z["z21"], z["z22"], z["z12"], omega)
    r1, r2, _, c1, c_t = shunts["mean"]
    levels = [trough, mean, crest]
    curve = [shunts[name][2] for name in ("trough", "mean", "crest")]
    g_mean, beta = shunt_drive(time, drive, levels, curve)
    found.update(R1=r1, R2=r2, C1=c1, C_T=c_t, G0=g_mean, BETA=beta, G_TROUGH=curve[0], G_CREST=curve[2])

    values, folder = spice(os.path.join(BLOCKS, "core_open.sp"), work, {"vgs": mean})
    table = numpy.loadtxt(os.path.join(folder, "core_gain.txt"), ndmin=2)
    freq = table[:, 0]
    gain = table[:, 1] + 1j * table[:, 3]
    admittance = table[:, 5] + 1j * table[:, 7]
    a0, (a1, a2), (b1, b2, b3, b4, b5), fit_error = amplifier(freq, gain)
    c_core = float(numpy.interp(100e6, freq, admittance.imag)) / omega
    sweep, output = measure.read(os.path.join(folder, "core_dc.txt"))
    offset = crossing(sweep, output)
    slope = float(numpy.polyfit(sweep[numpy.abs(sweep - offset) < 2e-3], output[numpy.abs(sweep - offset) < 2e-3], 1)[0])
    found.update(A0=a0, A1=a1, A2=a2, B1=b1, B2=b2, B3=b3, B4=b4, B5=b5, A_FIT_ERROR=fit_error, VL=limit_level(sweep, output, slope, offset))

    values, _ = spice(os.path.join(BLOCKS, "core_noise.sp"), work, {"vgs": mean})
    found["I_NOISE"] = need(values, "input_noise", "core_noise")

    values, folder = spice(os.path.join(BLOCKS, "ifbuf.sp"), work)
    low = complex_figure(values, "gain", "1e3", "ifbuf")
    high = complex_figure(values, "gain", "10e6", "ifbuf")
    found["GBUF"], found["FBUF"], found["QBUF"] = low_pass(low.real, high, 10e6)
    sweep, output = measure.read(os.path.join(folder, "ifbuf_dc.txt"))
    found["VLBUF"] = limit_level(sweep, output, abs(low), crossing(sweep, output))

    values, folder = spice(os.path.join(BLOCKS, "servo.sp"), work)
    force, take = measure.read(os.path.join(folder, "servo_steer.txt"))
    centre = numpy.abs(force) < 0.02
    steer = float(numpy.polyfit(force[centre], take[centre], 1)[0])
    sign = 1 if steer > 0 else -1
    found["G_STEER"] = abs(steer)
    found["I_RANGE"] = float(take.max() - take.min()) / 2
    found["GM_INT"] = need(values, "gm_int", "servo")
    found["C_INT"] = need(values, "c_int", "servo")
    found["G_SINK"] = need(values, "g_sink", "servo")
    sense, current = measure.read(os.path.join(folder, "servo_offset.txt"))
    found["V_OS"] = crossing(sense, current)
    found["C_IN"] = c_core + need(values, "c_sink", "servo")
    force_lit = crossing(force, sign * take, lit)
    values, _ = spice(os.path.join(BLOCKS, "servo_supply.sp"), work, {"force": force_lit})
    found["K_SERVO"] = need(values, "supply_change", "servo_supply") / abs(need(values, "steered", "servo_supply"))
    return found


ORDER = ["VDD", "VA", "VGS_MEAN", "VGS_TROUGH", "VGS_CREST", "T_EDGE", "K_GATE", "R1", "R2", "C1", "C_T", "G0", "G_TROUGH",
         "G_CREST", "BETA", "A0", "A1", "A2", "B1", "B2", "B3", "B4", "B5", "A_FIT_ERROR", "VL", "C_IN", "I_NOISE", "GBUF", "FBUF", "QBUF", "VLBUF", "G_STEER",
         "I_RANGE", "GM_INT", "C_INT", "G_SINK", "V_OS", "K_SERVO"]


def write_parameters(found, path, corner):
    missing = [name for name in ORDER if name not in found]
    if missing:
        raise BenchError("parameters missing: " + ", ".join(missing))
    with open(path, "w") as handle:
        handle.write(f"// generated by benches/model.py from the block runs at {corner} (make model-params for the committed copy); not edited by hand\n")
        for name in ORDER:
            handle.write(f"localparam real {name} = {found[name]:.9e};\n")


# the model in Icarus Verilog and Verilator

def build(bench, top, work, include, simulator, params=None):
    """Compile the model with one of its testbenches; the command that runs it."""
    params = params or {}
    sources = [os.path.join(MODEL, "susfmtia_model.sv"), os.path.join(MODEL, bench)]
    tag = "_".join([top, simulator] + [f"{key}{value}" for key, value in params.items()])
    folder = os.path.join(work, "build", tag)
    os.makedirs(folder, exist_ok=True)
    if simulator == "icarus":
        if not shutil.which("iverilog"):
            raise BenchError("iverilog is not on PATH")
        command = ["iverilog", "-g2012", "-I", include, "-s", top, "-o", os.path.join(folder, "model.vvp")]
        command += [f"-P{top}.{key}={value}" for key, value in params.items()]
        run(command + sources, folder, "build.log")
        return ["vvp", "-n", os.path.join(folder, "model.vvp")]
    if not shutil.which("verilator"):
        raise BenchError("verilator is not on PATH")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{include}",
               "--top-module", top, "-Mdir", os.path.join(folder, "obj"), "-o", "model"]
    command += [f"-G{key}={value}" for key, value in params.items()]
    run(command + sources, folder, "build.log")
    return [os.path.join(folder, "obj", "model")]


def execute(program, folder, plusargs=None):
    os.makedirs(folder, exist_ok=True)
    run(program + [f"+{key}={value:.9g}" for key, value in (plusargs or {}).items()], folder, "run.log")
    return folder


def model_gain(program, folder, current=1.6e-6):
    execute(program, folder, {"I_RF": current})
    time, output = measure.read(os.path.join(folder, "model_if.txt"))
    return measure.tone(time, output, 10e6, 300e-9, 3) / current


def quadrature_gain(levels, current):
    """K_q from the settled outputs at lo phases 0, 90, 180 and 270 deg."""
    in_phase, quadrature = levels[0] - levels[180], levels[90] - levels[270]
    if current <= 0:
        raise BenchError("the quadrature gain needs a positive current")
    return math.hypot(in_phase, quadrature) / (2 * current)


def model_quadrature(work, include, current=1.6e-6):
    """The model's K_q: its output settled at each lo phase, with the servo held."""
    program = build("quad_tb.sv", "quad_tb", work, include, "verilator")
    folder = execute(program, os.path.join(work, "quad"), {"I_RF": current})
    levels = {}
    for column, theta in enumerate((0, 90, 180, 270), start=1):
        time, output = measure.read(os.path.join(folder, "model_if.txt"), column)
        levels[theta] = measure.mean(time, output, 100e6, 300e-9, 10)
    return quadrature_gain(levels, current)


def model_rejection(work, include, simulator="verilator"):
    """Worst model rejection in dB, dark and at 2.4 uA, with the gate drive held at each extreme."""
    worst = None
    for hold, level in ((-1, "trough"), (1, "crest")):
        program = build("supply_tb.sv", "supply_tb", work, include, simulator, {"LO_HOLD": hold})
        for light, current in (("dark", 15.5e-9), ("lit", 2.4155e-6)):
            folder = execute(program, os.path.join(work, f"supply_{light}_{level}"), {"I_DC": current})
            time, output = measure.read(os.path.join(folder, "model_supply.txt"))
            amplitude = measure.tone(time, output, 1e6, 0.5e-6, 1) / 0.01
            if worst is None or amplitude > worst:
                worst = amplitude
    if worst <= 0:
        raise BenchError("the model's output does not respond to the supply")
    return -20 * math.log10(worst)


def model_noise(work, include):
    """RMS of the model's IF output in the dark with its input noise on (fixed seed), 300 to 600 ns."""
    program = build("conversion_tb.sv", "conversion_tb", work, include, "verilator", {"NOISE": 1})
    folder = execute(program, os.path.join(work, "noise"), {"I_RF": 1e-15})
    time, output = measure.read(os.path.join(folder, "model_if.txt"))
    grid, samples = measure.window(time, output, 10e6, 300e-9, 3)
    rms = float(numpy.std(samples))
    if not rms > 0:
        raise BenchError("the model's output shows no noise")
    return rms


def gain_error_db(model, transistor):
    """Magnitude of the difference in dB between the model's and the transistors' conversion gain."""
    if not (model > 0 and transistor > 0):
        raise BenchError(f"a conversion gain is not positive: model {model}, transistors {transistor}")
    return abs(20 * math.log10(model / transistor))


# the transistors' own decks, with the corner's cells

def channel_deck(deck, work):
    """The channel deck with the hierarchy, the fixture and the corner's cells in place of its includes."""
    header, netlist, _, _ = environment()
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "cells", "susfmtia.spice")) as handle:
        hierarchy = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    with open(os.path.join(folder, "hierarchy.spice"), "w") as handle:
        handle.write("\n".join(hierarchy) + "\n")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".include ../cells/susfmtia.spice"):
            line = f".include {os.path.join(folder, 'hierarchy.spice')}"
        elif line.startswith(".include "):
            line = ".include " + os.path.join(ROOT, "benches", line.split()[1])
        text.append(line)
        if line.strip().lower() == ".control":
            text.append("set num_threads=1")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    output = run(["ngspice", "-b", path], folder, name + ".log")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in output:
            raise BenchError(f"{name}: ngspice reported '{marker}'; see {folder}")
    return folder


def transistor_gain(work, current=1.6e-6):
    folder = channel_deck(os.path.join(ROOT, "benches", "conversion.sp"), work)
    time, output = measure.read(os.path.join(folder, "conversion.txt"))
    return measure.tone(time, output, 10e6, 300e-9, 3) / current


def transistor_rejection(work):
    folder = channel_deck(os.path.join(ROOT, "benches", "psrr.sp"), work)
    runs = []
    for light in ("dark", "lit"):
        for level in ("trough", "crest"):
            table = numpy.loadtxt(os.path.join(folder, f"psrr_{light}_{level}.txt"), ndmin=2)
            runs.append((table[:, 0], table[:, 1], table[:, 3]))
    return measure.rejection(runs)[0]


# two tones

def tone_fit(time, value, freqs, start, stop, order=2):
    """Amplitudes at freqs by one least-squares fit of their sines and cosines together with a
    polynomial of the given order, which takes up the servo's slow drift in the window."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4 * len(freqs) + order + 1:
        raise BenchError(f"too few points ({inside.sum()}) from {start:g} to {stop:g} s")
    t = time[inside] - start
    span = stop - start
    columns = [(t / span) ** k for k in range(order + 1)]
    for f in freqs:
        columns += [numpy.cos(2 * math.pi * f * t), numpy.sin(2 * math.pi * f * t)]
    solution = numpy.linalg.lstsq(numpy.column_stack(columns), value[inside], rcond=None)[0]
    pairs = solution[order + 1:].reshape(-1, 2)
    return [float(math.hypot(c, s)) for c, s in pairs]


def two_tone(program, folder, amplitude):
    """Amplitudes of the two IF tones (9 and 8.5 MHz) and of IM3 (9.5 and 8 MHz) per tone of the given amplitude."""
    execute(program, folder, {"I_TONE": amplitude})
    time, output = measure.read(os.path.join(folder, "model_tones.txt"))
    freqs = [9e6, 8.5e6, 9.5e6, 8e6, 10e6, 7.5e6]
    found = tone_fit(time, output, freqs, 0.5e-6, 2.5e-6)
    return float(numpy.mean(found[:2])), float(numpy.mean(found[2:4]))


def intercept(amplitudes, fundamentals, products):
    """Input IIP3 from the points where the fundamental rises with slope 1 and IM3 with slope 3:
    each line is fitted with its slope fixed, and IIP3 is where they meet."""
    amplitudes, fundamentals, products = (numpy.asarray(v, dtype=float) for v in (amplitudes, fundamentals, products))
    if len(amplitudes) < 3 or numpy.any(amplitudes <= 0) or numpy.any(fundamentals <= 0) or numpy.any(products <= 0):
        raise BenchError("the two-tone test needs three or more levels with positive tones")
    order = numpy.argsort(amplitudes)
    x, first, third = (numpy.log10(v[order]) for v in (amplitudes, fundamentals, products))
    slopes = numpy.diff(third) / numpy.diff(x)
    good = numpy.nonzero(numpy.abs(slopes - 3) <= 0.3)[0]
    if len(good) == 0:
        raise BenchError(f"IM3 never rises with a slope near 3 (slopes {numpy.round(slopes, 2)})")
    use = numpy.unique(numpy.concatenate([good, good + 1]))
    gain = numpy.mean(first[use] - x[use])
    level = numpy.mean(third[use] - 3 * x[use])
    return 10 ** ((gain - level) / 2), [float(s) for s in slopes]


def compression(amplitudes, gains):
    """Input amplitude at which the gain has fallen 1 dB below its small-signal value (the first level)."""
    amplitudes, gains = numpy.asarray(amplitudes, dtype=float), numpy.asarray(gains, dtype=float)
    order = numpy.argsort(amplitudes)
    amplitudes, gains = amplitudes[order], gains[order]
    drop = 20 * numpy.log10(gains / gains[0])
    below = numpy.nonzero(drop <= -1)[0]
    if len(below) == 0:
        raise BenchError(f"the gain falls only {-drop.min():.2f} dB up to {amplitudes[-1]:g} A")
    i = below[0]
    share = (-1 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return float(10 ** (math.log10(amplitudes[i - 1]) + share * (math.log10(amplitudes[i]) - math.log10(amplitudes[i - 1]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=["params", "model", "iip3"])
    parser.add_argument("--out", help="where params writes model_params.svh")
    arguments = parser.parse_args(argv)
    try:
        _, _, work, _ = environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        include = os.path.join(work, "include")
        os.makedirs(include, exist_ok=True)
        found = parameters(work)
        write_parameters(found, os.path.join(include, "model_params.svh"), corner)
        if arguments.out:
            write_parameters(found, arguments.out, corner)
        print(f"model_va_mv = {found['VA'] * 1000:.4g}")
        print(f"model_k1_kohm = {0.5 * found['R1'] * found['R2'] * found['BETA'] * found['VA'] / 1000:.5g}")
        print(f"model_a0 = {found['A0']:.4g}")
        if arguments.action == "params":
            return 0

        if arguments.action == "model":
            icarus = model_gain(build("conversion_tb.sv", "conversion_tb", work, include, "icarus"), os.path.join(work, "gain_icarus"))
            verilator = model_gain(build("conversion_tb.sv", "conversion_tb", work, include, "verilator"), os.path.join(work, "gain_verilator"))
            transistor = transistor_gain(work)
            print(f"model_gain_ohm = {icarus:.6g}")
            print(f"transistor_gain_ohm = {transistor:.6g}")
            print(f"simulator_difference_pct = {100 * abs(verilator / icarus - 1):.3g}")
            print(f"model_rejection_db = {model_rejection(work, include):.4g}")
            print(f"psrr_rejection_db = {transistor_rejection(work):.4g}")
            print(f"model_noise_pa_rthz = {found['I_NOISE'] * 1e12:.4g}")
            print(f"model_if_noise_uv = {model_noise(work, include) * 1e6:.4g}")
            print(f"gain_error_db = {gain_error_db(icarus, transistor):.4g}")
            print(f"kq_model_ohm = {model_quadrature(work, include):.5g}")
            return 0

        tones_program = build("two_tone_tb.sv", "two_tone_tb", work, include, "verilator")
        levels = [0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6]
        tones = [two_tone(tones_program, os.path.join(work, f"tones_{level:.3g}"), level) for level in levels]
        iip3, slopes = intercept(levels, [t[0] for t in tones], [t[1] for t in tones])
        for level, (first, third) in zip(levels, tones):
            print(f"# {level * 1e6:.3g} uA a tone: IF {first * 1e3:.4g} mV, IM3 {third * 1e6:.4g} uV")
        print("# IM3 slopes between levels: " + " ".join(f"{s:.2f}" for s in slopes))
        single_program = build("conversion_tb.sv", "conversion_tb", work, include, "verilator")
        single = [0.5e-6, 2e-6, 4e-6, 8e-6, 12e-6, 16e-6, 24e-6, 32e-6]
        gains = [model_gain(single_program, os.path.join(work, f"single_{level:.3g}"), level) for level in single]
        print(f"p1db_ua = {compression(single, gains) * 1e6:.4g}")
        print(f"iip3_ua = {iip3 * 1e6:.4g}")
        return 0
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
