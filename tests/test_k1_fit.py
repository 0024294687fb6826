import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import k1_fit  # noqa: E402

SCRIPT = ROOT / "doc" / "k1_fit.py"
CASES = Path(__file__).resolve().parent / "cases"

# gain = 90 ohm/mv * va + 700 ohm, so 9 kohm per 100 mv and 0.7 kohm
VA = numpy.array([33.2, 53.4, 73.6, 100.4, 126.9, 153.2])
GAIN = 90 * VA + 700


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def printed(result):
    return dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines()))


def leverage(va, index):
    return 1 / len(va) + (va[index] - va.mean()) ** 2 / numpy.sum((va - va.mean()) ** 2)


# fit

def test_exact_line_gives_its_slope_and_intercept():
    slope, intercept, residual = k1_fit.fit(VA, GAIN)
    assert slope == pytest.approx(90, rel=1e-9)
    assert intercept == pytest.approx(700, rel=1e-6)
    assert numpy.max(numpy.abs(residual)) < 1e-9


def test_falling_line_keeps_its_sign():
    slope, intercept, _ = k1_fit.fit(VA, 20000 - 40 * VA)
    assert slope == pytest.approx(-40, rel=1e-9)
    assert intercept == pytest.approx(20000, rel=1e-9)


def test_moved_point_gives_its_residual():
    gain = GAIN.copy()
    gain[5] += 300
    _, _, residual = k1_fit.fit(VA, gain)
    expected = 100 * 300 * (1 - leverage(VA, 5)) / gain[5]
    assert residual[5] == pytest.approx(expected, rel=1e-6)


def test_point_below_the_line_has_a_negative_residual():
    gain = GAIN.copy()
    gain[2] -= 200
    _, _, residual = k1_fit.fit(VA, gain)
    assert residual[2] == pytest.approx(-100 * 200 * (1 - leverage(VA, 2)) / gain[2], rel=1e-6)


def test_reverse_order_gives_the_same_fit():
    gain = GAIN + numpy.array([40, -90, 15, 0, 70, -120])
    forward = k1_fit.fit(VA, gain)
    backward = k1_fit.fit(VA[::-1], gain[::-1])
    assert backward[0] == pytest.approx(forward[0], rel=1e-12)
    assert backward[1] == pytest.approx(forward[1], rel=1e-12)
    assert backward[2][::-1] == pytest.approx(forward[2], rel=1e-9)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert k1_fit.worst(numpy.array([1.0, -3.0, 2.0])) == 1
    assert k1_fit.worst(numpy.array([2.0, -3.0, 1.0])) == 1
    assert k1_fit.worst(numpy.array([-1.0, 3.0, -2.0])) == 1


def test_fewer_than_two_points_fail():
    with pytest.raises(k1_fit.FitError):
        k1_fit.fit([100.0], [9700.0])


def test_equal_amplitudes_fail():
    with pytest.raises(k1_fit.FitError):
        k1_fit.fit([100.0, 100.0, 100.0], [9000.0, 9700.0, 9900.0])


# result lines

def test_points_skip_other_lines_and_keep_order():
    found = k1_fit.points((CASES / "k1_sweep_line.log").read_text())
    assert [figures["va_mv"] for _, figures in found] == pytest.approx(list(VA))
    assert found[3][0] == "typical tail_step=0.0"
    assert k1_fit.at_zero(found[3][0]) and not k1_fit.at_zero(found[4][0])


def test_points_without_gain_or_with_words_fail():
    with pytest.raises(k1_fit.FitError):
        k1_fit.points("k1_sweep typical tail_step=0: va_mv=100\nk1_sweep typical tail_step=1e-05: va_mv=110, gain_ohm=1e4\n")
    with pytest.raises(k1_fit.FitError):
        k1_fit.points("k1_sweep typical tail_step=0: failed, ngspice error\nk1_sweep typical tail_step=1e-05: va_mv=110, gain_ohm=1e4\n")
    with pytest.raises(k1_fit.FitError):
        k1_fit.points("k1_sweep typical tail_step=0: va_mv=nan, gain_ohm=1e4\nk1_sweep typical tail_step=1e-05: va_mv=110, gain_ohm=1e4\n")


def test_blocks_follow_the_configuration():
    blocks = dict(k1_fit.netlists(ROOT / "signoff" / "susfmtia.toml"))
    assert blocks["core_amp"].startswith("extracted")
    assert blocks["tnet"].startswith("extracted")
    assert blocks["cmfb"].startswith("extracted")
    assert blocks["lo_driver"] == "schematic"
    assert blocks["dc_servo"] == "schematic"


# command

def test_command_prints_slope_intercept_and_residual():
    result = run(CASES / "k1_sweep_line.log")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["slope_kohm_per_100mv"] == pytest.approx(9.0, rel=1e-4)
    assert figures["intercept_kohm"] == pytest.approx(0.7, rel=1e-3)
    assert abs(figures["worst_residual_pct"]) < 1e-3


def test_command_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.log")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_command_garbled_line_fails():
    result = run(CASES / "k1_sweep_garbled.log")
    assert result.returncode != 0
    assert "seven" in result.stderr


def test_command_one_point_fails(tmp_path):
    path = tmp_path / "one.log"
    path.write_text((CASES / "k1_sweep_line.log").read_text().splitlines()[0] + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "at least two" in result.stderr


def test_command_record_names_the_run():
    result = run(CASES / "k1_sweep_line.log", "--record", "make k1-sweep")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(".. Generated by doc/k1_fit.py")
    assert "9.000 kOhm per 100 mV" in result.stdout
    assert "0.33 to 1.53 times the nominal 100.4 mV" in result.stdout
    assert "Every point lies within 2 % of the line" in result.stdout
    assert "111.1 Ohm at 33.2 mV and 94.6 Ohm at 153.2 mV" in result.stdout
    assert "     - 100.0\n" in result.stdout


def test_record_says_when_the_line_is_not_straight():
    found = k1_fit.points((CASES / "k1_sweep_line.log").read_text())
    found[0][1]["gain_ohm"] *= 0.9
    text = k1_fit.record(found, "make k1-sweep", "0000000", ROOT / "signoff" / "susfmtia.toml", "k1_va.png")
    assert "The gain is not straight in VA: the points at 33.2 mV" in text
    assert "Every point lies within" not in text
