import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import quadrature  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "quadrature.py"
FREQ = 100e6
START = 20e-9
WIDTH = 200e-9


def write(path, *columns):
    # wrdata's layout: the scale before every vector
    scale = columns[0]
    numpy.savetxt(path, numpy.column_stack([part for column in columns[1:] for part in (scale, column)]))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}


def channel_output(gain=5000.0, current=1.6e-6, phase=30.0, second_lag=90.0, offset=2e-3, codes=quadrature.ORDER,
                   ripple=1e-3, second_gain=None, tau=10e-9):
    """Eight settling windows of V_off + K I cos(phi - theta), with ripple at fRF and 2 fRF."""
    time = numpy.arange(0, START + 8 * WIDTH + 1e-9, 0.05e-9)
    level = numpy.zeros_like(time)
    previous = offset
    for index in range(8):
        begin = START + index * WIDTH
        code = codes[index % 4]
        k = gain if index < 4 or second_gain is None else second_gain
        phi = phase + (second_lag if index >= 4 else 0.0)
        target = offset + k * current * math.cos(math.radians(phi - quadrature.THETA[code]))
        inside = (time >= begin) & (time < begin + WIDTH)
        level[inside] = target + (previous - target) * numpy.exp(-(time[inside] - begin) / tau)
        previous = target
    level[time < START] = offset
    output = level + ripple * numpy.cos(2 * math.pi * FREQ * time) + 0.5 * ripple * numpy.sin(4 * math.pi * FREQ * time)
    return time, output


# channel

def test_channel_recovers_gain_phase_and_offset():
    time, output = channel_output()
    figures = dict(quadrature.channel(time, output, 0.3 + output / 2, 0.3 - output / 2, START, WIDTH, FREQ, 10, 1.6e-6))
    assert figures["kq_ohm"] == pytest.approx(5000, rel=1e-3)
    assert figures["phi_deg"] == pytest.approx(30, abs=0.05)
    assert figures["phi_second_deg"] == pytest.approx(120, abs=0.05)
    assert figures["phase_error_deg"] < 0.05
    assert figures["ratio_error_pct"] < 0.05
    assert figures["offset_mv"] == pytest.approx(2, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(2 * 1.3, rel=0.1)
    assert figures["ripple_ifp_mv"] == pytest.approx(1.3, rel=0.1)


def test_channel_gain_is_not_half_or_double():
    time, output = channel_output(gain=8000.0)
    figures = dict(quadrature.channel(time, output, output, output, START, WIDTH, FREQ, 10, 1.6e-6))
    assert figures["kq_ohm"] == pytest.approx(8000, rel=1e-3)


def test_channel_sees_a_wrong_lag_and_its_sign():
    for lag, error in ((80.0, 10.0), (100.0, 10.0), (-90.0, 180.0)):
        time, output = channel_output(second_lag=lag)
        figures = dict(quadrature.channel(time, output, output, output, START, WIDTH, FREQ, 10, 1.6e-6))
        assert figures["phase_error_deg"] == pytest.approx(error, abs=0.05)


def test_channel_sees_unequal_amplitudes_in_both_orders():
    for second, ratio in ((5050.0, 1.0), (4950.0, 1.0)):
        time, output = channel_output(second_gain=second)
        figures = dict(quadrature.channel(time, output, output, output, START, WIDTH, FREQ, 10, 1.6e-6))
        assert figures["ratio_error_pct"] == pytest.approx(ratio, abs=0.01)


def test_channel_sees_swapped_codes():
    time, output = channel_output(codes=("00", "01", "10", "11"))
    figures = dict(quadrature.channel(time, output, output, output, START, WIDTH, FREQ, 10, 1.6e-6))
    assert figures["phi_deg"] != pytest.approx(30, abs=5)


def test_channel_window_must_hold_its_periods():
    time, output = channel_output()
    with pytest.raises(quadrature.MeasureError):
        quadrature.channel(time, output, output, output, START, 50e-9, FREQ, 10, 1.6e-6)


def test_channel_run_too_short_fails(tmp_path):
    time, output = channel_output()
    keep = time < START + 6 * WIDTH
    path = write(tmp_path / "quad.txt", time[keep], output[keep], output[keep], output[keep])
    result = run("channel", path, "--start", START, "--window", WIDTH, "--freq", FREQ, "--periods", 10, "--current", 1.6e-6)
    assert result.returncode != 0 and "outside the run" in result.stderr


def test_channel_command_prints_figures(tmp_path):
    time, output = channel_output()
    path = write(tmp_path / "quad.txt", time, output, output / 2, -output / 2)
    result = run("channel", path, "--start", START, "--window", WIDTH, "--freq", FREQ, "--periods", 10, "--current", 1.6e-6)
    assert result.returncode == 0, result.stderr
    assert printed(result)["kq_ohm"] == pytest.approx(5000, rel=1e-3)


# steps

def drive_windows(lags, codes, amplitude=0.1, delay=0.0):
    """A nearly square gate drive lagging a 100 MHz clock by each window's lag, 100 ns a window."""
    time = numpy.arange(0, 100e-9 * len(lags) + 1e-9, 0.01e-9)
    clock = 0.6 + 0.6 * numpy.tanh(5 * numpy.cos(2 * math.pi * FREQ * time))
    drive = numpy.zeros_like(time)
    marks = []
    for index, lag in enumerate(lags):
        inside = (time >= index * 100e-9) & (time < (index + 1) * 100e-9)
        angle = 2 * math.pi * FREQ * (time[inside] - delay) - math.radians(lag)
        drive[inside] = amplitude * numpy.tanh(5 * numpy.cos(angle))
        marks.append(((index + 1) * 100e-9, codes[index]))
    return time, drive, clock, marks


def test_steps_of_whole_quarters_read_no_error():
    codes = ["00", "01", "10", "11", "00", "11"]
    time, drive, clock, marks = drive_windows([quadrature.THETA[code] for code in codes], codes, delay=1.3e-9)
    error, lags = quadrature.steps(time, drive, clock, FREQ, 5, marks)
    assert error < 0.05
    assert lags[0][1] == pytest.approx(quadrature.wrap(360 * 1.3e-9 * FREQ), abs=0.05)


def test_steps_sees_swapped_codes():
    codes = ["00", "01", "10", "11"]
    time, drive, clock, marks = drive_windows([0, 180, 90, 270], codes)
    error, _ = quadrature.steps(time, drive, clock, FREQ, 5, marks)
    assert error == pytest.approx(90, abs=0.05)


def test_steps_worst_window_in_both_orders():
    codes = ["00", "01", "10", "11"]
    for lags in ([0, 90.4, 180, 270.2], [0, 90.2, 180, 270.4]):
        time, drive, clock, marks = drive_windows(lags, codes)
        error, _ = quadrature.steps(time, drive, clock, FREQ, 5, marks)
        assert error == pytest.approx(0.4, abs=0.02)


def test_steps_sign_of_the_lag():
    time, drive, clock, marks = drive_windows([0, 80], ["00", "01"])
    error, lags = quadrature.steps(time, drive, clock, FREQ, 5, marks)
    assert lags[1][1] - lags[0][1] == pytest.approx(80, abs=0.05)
    assert error == pytest.approx(10, abs=0.05)


def test_steps_command_needs_a_valid_code(tmp_path):
    time, drive, clock, marks = drive_windows([0], ["00"])
    path = write(tmp_path / "steps.txt", time, drive, clock)
    assert run("steps", path, "--freq", FREQ, "--periods", 5, "--at", "100e-9:02").returncode != 0
    result = run("steps", path, "--freq", FREQ, "--periods", 5, "--at", "100e-9:00")
    assert result.returncode == 0 and printed(result)["step_error_deg"] < 0.05


# phase

def test_phase_of_a_lagging_tone_and_of_a_leading_one():
    time = numpy.arange(0, 200e-9, 0.02e-9)
    reference = numpy.cos(2 * math.pi * FREQ * time)
    for shift in (3.6, -20.0):
        value = 2e-6 * numpy.cos(2 * math.pi * FREQ * time - math.radians(shift))
        assert quadrature.lag(time, value, reference, FREQ, 50e-9, 10) == pytest.approx(shift, abs=0.01)


def test_phase_needs_a_tone():
    time = numpy.arange(0, 200e-9, 0.02e-9)
    with pytest.raises(quadrature.MeasureError):
        quadrature.lag(time, numpy.zeros_like(time), numpy.cos(2 * math.pi * FREQ * time), FREQ, 50e-9, 10)


# drift

def test_drift_of_a_known_slope():
    time = numpy.arange(0, 11e-6, 10e-9)
    value = 10e-3 * (1 - 0.002 * time / 10e-6)
    change, held, last = quadrature.drift(time, value, 0.5e-6, 10e-6, 0.2e-6)
    assert change == pytest.approx(0.2, rel=0.02)
    assert held == pytest.approx(10e-3, rel=1e-3)


def test_drift_needs_a_held_output_and_a_long_enough_run():
    time = numpy.arange(0, 11e-6, 10e-9)
    with pytest.raises(quadrature.MeasureError):
        quadrature.drift(time, numpy.full_like(time, 1e-4), 0.5e-6, 10e-6, 0.2e-6)
    with pytest.raises(quadrature.MeasureError):
        quadrature.drift(time, numpy.full_like(time, 1e-2), 1e-6, 10e-6, 0.2e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    assert run("drift", tmp_path / "none.txt", "--start", 0, "--span", 1e-6, "--average", 1e-7).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1 2 1 y\n")
    assert run("phase", garbled, "--freq", FREQ, "--start", 0, "--periods", 1).returncode != 0
    assert run("channel", garbled, "--start", 0, "--window", 1e-7, "--freq", FREQ, "--periods", 1).returncode != 0
