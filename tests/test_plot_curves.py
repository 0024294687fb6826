import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plot_curves as curves  # noqa: E402

SCRIPT = ROOT / "doc" / "plot_curves.py"
CASES = Path(__file__).resolve().parent / "cases"


def make_run(folder, out, bench, name, cells="cells_extracted.spice", run_log="", post_log=""):
    run = folder / out / "spec" / bench / name
    run.mkdir(parents=True)
    shutil.copy(CASES / "curves" / cells, run / "cells.spice")
    (run / "run.log").write_text(run_log)
    (run / "post.log").write_text(post_log)
    return run


def write(path, scale, *vectors):
    # wrdata's layout: the scale before every vector
    numpy.savetxt(path, numpy.column_stack([part for vector in vectors for part in (scale, vector)]))


def two_pole_loop(freq, dc=100, first=1e6, second=100e6):
    return dc / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


# run folders and figures

def test_point_of_each_kind_of_run_folder():
    assert curves.point("slow_cold_lo_extreme_-1.0") == ("slow_cold", 0, -1)
    assert curves.point("fast_hot_lo_extreme_1.0") == ("fast_hot", 0, 1)
    assert curves.point("typical_sample_17") == ("typical", 17, None)
    assert curves.point("fast") == ("fast", 0, None)


def test_point_of_a_garbled_name_fails():
    with pytest.raises(curves.CurveError):
        curves.point("Typical run")


def test_figure_from_deck_and_post_logs(tmp_path):
    run = make_run(tmp_path, "noise", "noise", "typical_lo_extreme_1.0",
                   run_log="Doing analysis\ninput_pa_rthz = 4.876\n", post_log="drive_error_pct = 1.65\n")
    assert curves.figure(run, "input_pa_rthz") == pytest.approx(4.876)
    assert curves.figure(run, "drive_error_pct") == pytest.approx(1.65)


def test_figure_missing_or_garbled_fails(tmp_path):
    run = make_run(tmp_path, "loop", "loop", "typical_lo_extreme_1.0", post_log="crossover_mhz = 180\n")
    with pytest.raises(curves.CurveError):
        curves.figure(run, "phase_margin_deg")
    shutil.copy(CASES / "curves" / "garbled_post.log", run / "post.log")
    with pytest.raises(curves.CurveError):
        curves.figure(run, "crossover_mhz")


def test_check_extracted_refuses_a_schematic_block(tmp_path):
    curves.check_extracted(make_run(tmp_path, "a", "loop", "typical"))
    with pytest.raises(curves.CurveError, match="tnet"):
        curves.check_extracted(make_run(tmp_path, "b", "loop", "typical", cells="cells_schematic_tnet.spice"))
    (tmp_path / "a" / "spec" / "loop" / "typical" / "cells.spice").unlink()
    with pytest.raises(curves.CurveError):
        curves.check_extracted(tmp_path / "a" / "spec" / "loop" / "typical")


def test_least_in_either_order():
    assert curves.least({"slow": 2.0, "fast": 1.0}) == "fast"
    assert curves.least({"fast": 1.0, "slow": 2.0}) == "fast"
    assert curves.least({"fast": 3.0, "slow": 2.0}) == "slow"
    with pytest.raises(curves.CurveError):
        curves.least({})


# data from the runs

def test_conversion_reads_each_corner_and_refuses_a_missing_one(tmp_path):
    gains = {"typical": 10640, "fast_hot": 5760}
    for corner, gain in gains.items():
        make_run(tmp_path, "conversion", "conversion", corner, post_log=f"gain_ohm = {gain}\nif_dc_mv = 0.46\n")
    assert curves.conversion(tmp_path, ["typical", "fast_hot"]) == gains
    with pytest.raises(curves.CurveError, match="slow"):
        curves.conversion(tmp_path, ["typical", "slow", "fast_hot"])


def test_loop_margin_from_the_waveform_agrees_with_the_printed_one(tmp_path):
    freq = numpy.logspace(5, 10, 401)
    gain = two_pole_loop(freq)
    exact = curves.measure.margin(freq, gain)[0]
    assert 45 < exact < 60
    for extreme in (-1, 1):
        run = make_run(tmp_path, "loop", "loop", f"typical_lo_extreme_{extreme}.0", post_log=f"phase_margin_deg = {exact:.4g}\n")
        # injections at a break whose source-to-load impedance ratio is 0.2
        voltage, current = gain * 1.2 + 0.2, gain * 6 + 5
        numpy.savetxt(run / "loop_v.txt", numpy.column_stack([freq, voltage.real, voltage.imag]))
        numpy.savetxt(run / "loop_i.txt", numpy.column_stack([freq, current.real, current.imag]))
    found = curves.loop(tmp_path, ["typical"])
    assert found["typical", -1][2] == pytest.approx(exact)
    (run / "post.log").write_text(f"phase_margin_deg = {exact / 2:.4g}\n")
    with pytest.raises(curves.CurveError):
        curves.loop(tmp_path, ["typical"])


def test_loop_corners_add_the_corners_of_least_margin():
    def found(margins):
        return {(corner, extreme): (None, None, degrees, 1e8)
                for corner, pair in margins.items() for extreme, degrees in zip((-1, 1), pair)}
    assert curves.loop_corners(found({"typical": (70, 72), "slow": (80, 55), "slow_cold": (62, 65), "fast_hot": (85, 90)})) \
        == ["slow", "slow_cold", "fast_hot"]
    assert curves.loop_corners(found({"typical": (72, 70), "slow": (55, 80), "slow_cold": (62, 65), "fast_hot": (85, 90)})) \
        == ["slow", "slow_cold", "fast_hot"]
    assert curves.loop_corners(found({"typical": (60, 72), "fast": (65, 58), "slow_cold": (63, 66), "fast_hot": (85, 90)})) \
        == ["typical", "fast", "slow_cold", "fast_hot"]
    assert curves.loop_corners(found({"fast_hot": (52, 90), "typical": (70, 72), "slow_cold": (63, 62)})) \
        == ["fast_hot", "slow_cold"]
    with pytest.raises(curves.CurveError):
        curves.loop_corners({})


def write_psrr(run, lit_peak, printed=None):
    freq = numpy.logspace(1, math.log10(20e6), 121)
    bump = numpy.exp(-numpy.log(freq / 1e6) ** 2)
    for light in ("dark", "lit"):
        for extreme in ("trough", "crest"):
            peak = lit_peak if (light, extreme) == ("lit", "crest") else 0.001
            write(run / f"psrr_{light}_{extreme}.txt", freq, 0.001 + (peak - 0.001) * bump, 0.05 * numpy.ones_like(freq))
    worst = -20 * math.log10(max(lit_peak, 0.001))
    (run / "post.log").write_text(f"rejection_db = {worst if printed is None else printed:.4g}\n")
    return worst


def test_supply_rejection_takes_the_worst_case(tmp_path):
    run = make_run(tmp_path, "psrr_corners", "psrr", "slow_cold")
    worst = write_psrr(run, 0.02)
    cases, found = curves.rejection_runs(run)
    assert found == pytest.approx(worst, abs=0.01)
    assert 33 < found < 35
    assert set(cases) == {("dark", "trough"), ("dark", "crest"), ("lit", "trough"), ("lit", "crest")}


def test_supply_rejection_refuses_a_wrong_figure_or_missing_case(tmp_path):
    run = make_run(tmp_path, "psrr_corners", "psrr", "slow")
    write_psrr(run, 0.02, printed=40.0)
    with pytest.raises(curves.CurveError):
        curves.rejection_runs(run)
    write_psrr(run, 0.02)
    (run / "psrr_dark_crest.txt").unlink()
    with pytest.raises(curves.CurveError):
        curves.rejection_runs(run)


def test_supply_samples_envelope_and_count(tmp_path):
    peaks = {0: 0.005, 1: 0.01, 2: 0.02}
    for sample, peak in peaks.items():
        name = "typical" if sample == 0 else f"typical_sample_{sample}"
        write_psrr(make_run(tmp_path, "psrr_mismatch", "psrr", name), peak)
    envelopes = curves.supply_samples(tmp_path, 2)
    assert max(envelopes[2][1]) == pytest.approx(0.02, rel=0.01)
    assert envelopes[1][2] > envelopes[2][2]
    with pytest.raises(curves.CurveError, match="samples"):
        curves.supply_samples(tmp_path, 3)


def test_noise_at_100_mhz_agrees_with_the_printed_figure(tmp_path):
    freq = numpy.logspace(5, 9, 81)
    current = 2.4e-12 + 2.4e-12 * (freq / 100e6) ** 2
    for extreme in (-1, 1):
        run = make_run(tmp_path, "noise", "noise", f"typical_lo_extreme_{extreme}.0", run_log="input_pa_rthz = 4.8\n")
        write(run / "noise_spectrum.txt", freq, current, 1e3 * current)
    spectra = curves.noise(tmp_path)
    assert spectra[1][2] == pytest.approx(4.8, rel=1e-3)
    (run / "run.log").write_text("input_pa_rthz = 2.4\n")
    with pytest.raises(curves.CurveError):
        curves.noise(tmp_path)


def test_noise_garbled_spectrum_fails(tmp_path):
    for extreme in (-1, 1):
        run = make_run(tmp_path, "noise", "noise", f"typical_lo_extreme_{extreme}.0", run_log="input_pa_rthz = 4.8\n")
        shutil.copy(CASES / "garbled_wrdata.txt", run / "noise_spectrum.txt")
    with pytest.raises(curves.CurveError):
        curves.noise(tmp_path)


# command

def test_command_without_runs_fails(tmp_path):
    (tmp_path / "commit").write_text("58264e1\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "plots")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "error:" in done.stderr
    assert not (tmp_path / "plots").exists()


def test_command_without_commit_or_arguments_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "plots")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "commit" in done.stderr
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode != 0


# quadrature

def quad_waveform(gain=5000.0, phase=30.0):
    time = numpy.arange(0, curves.QUAD_START + 8 * curves.QUAD_WINDOW + 1e-9, 0.1e-9)
    output = numpy.zeros_like(time)
    for index in range(8):
        begin = curves.QUAD_START + index * curves.QUAD_WINDOW
        theta = curves.quadrature.THETA[curves.quadrature.ORDER[index % 4]]
        lag = phase + (90 if index >= 4 else 0)
        output[time >= begin] = 1e-3 + gain * 1.6e-6 * math.cos(math.radians(lag - theta))
    return time, output + 0.5e-3 * numpy.cos(2 * math.pi * 100e6 * time)


def test_quad_reads_the_typical_run_and_checks_its_print(tmp_path):
    time, output = quad_waveform()
    printed = dict(curves.quadrature.channel(time, output, output, output, curves.QUAD_START, curves.QUAD_WINDOW, 100e6,
                                             curves.QUAD_PERIODS, curves.QUAD_CURRENT))["kq_ohm"]
    run = make_run(tmp_path, "quad", "quad", "typical", post_log=f"kq_ohm = {printed:.6g}\n")
    write(run / "quad.txt", time, output)
    _, _, levels, gain, phase, second = curves.quad(tmp_path)
    assert gain == pytest.approx(5000, rel=1e-3)
    assert (phase, second) == pytest.approx((30, 120), abs=0.1)
    assert levels[0] == pytest.approx(1e-3 + 8e-3 * math.cos(math.radians(30)), rel=1e-3)
    (run / "post.log").write_text("kq_ohm = 2500\n")
    with pytest.raises(curves.CurveError):
        curves.quad(tmp_path)


def test_quad_refuses_a_short_run(tmp_path):
    run = make_run(tmp_path, "quad", "quad", "typical", post_log="kq_ohm = 5000\n")
    time, output = quad_waveform()
    keep = time < curves.QUAD_START + 5 * curves.QUAD_WINDOW
    write(run / "quad.txt", time[keep], output[keep])
    with pytest.raises(curves.CurveError):
        curves.quad(tmp_path)
