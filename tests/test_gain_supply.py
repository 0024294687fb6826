import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import gain_supply  # noqa: E402

SCRIPT = ROOT / "doc" / "gain_supply.py"
CORNERS = ROOT / "signoff" / "corners.toml"


def gain_lines(corner, low, nominal, high):
    return "\n".join(f"gain_supply {corner} supply_scale={scale}: gain_ohm={gain}"
                     for scale, gain in (("0.95", low), ("1", nominal), ("1.05", high)))


def side_line(corner, carrier, lower, upper, ripple="0.02"):
    return (f"am_sideband {corner} ripple={ripple} stop=2.3e-06: carrier_mv={carrier}, lower_mv={lower}, "
            f"upper_mv={upper}, ripple_mv=0.5")


def run(tmp_path, gain_text, side_text, *extra):
    gain_log, side_log = tmp_path / "gain.log", tmp_path / "side.log"
    gain_log.write_text(gain_text)
    side_log.write_text(side_text)
    return subprocess.run([sys.executable, str(SCRIPT), str(gain_log), str(side_log), "--corners", str(CORNERS), *extra],
                          capture_output=True, text=True, cwd=ROOT)


def printed(result):
    return dict((name, value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines()))


# sensitivity

def test_gain_straight_in_supply_gives_its_slope():
    # 10 % of gain across 10 % of supply is 1 % per %
    table = gain_supply.gains(gain_lines("typical", 9500, 10000, 10500))
    assert gain_supply.sensitivity(table["typical"]) == pytest.approx(1.0, rel=1e-12)


def test_gain_falling_with_supply_keeps_its_sign():
    table = gain_supply.gains(gain_lines("typical", 10200, 10000, 9800))
    assert gain_supply.sensitivity(table["typical"]) == pytest.approx(-0.4, rel=1e-12)


def test_twice_the_change_gives_twice_the_sensitivity():
    one = gain_supply.sensitivity(gain_supply.gains(gain_lines("typical", 9900, 10000, 10100))["typical"])
    two = gain_supply.sensitivity(gain_supply.gains(gain_lines("typical", 9800, 10000, 10200))["typical"])
    assert two == pytest.approx(2 * one, rel=1e-12)


def test_swapped_ends_swap_the_sign():
    up = gain_supply.sensitivity(gain_supply.gains(gain_lines("typical", 9000, 10000, 11000))["typical"])
    down = gain_supply.sensitivity(gain_supply.gains(gain_lines("typical", 11000, 10000, 9000))["typical"])
    assert up == pytest.approx(-down) and up > 0


@pytest.mark.parametrize("order", [("slow", "fast_hot"), ("fast_hot", "slow")])
def test_worst_corner_is_the_largest_either_way_in_both_orders(order):
    texts = {"slow": gain_lines("slow", 9900, 10000, 10100), "fast_hot": gain_lines("fast_hot", 6300, 6000, 5700)}
    table = gain_supply.gains("\n".join(texts[corner] for corner in order))
    assert gain_supply.worst(table) == "fast_hot"


# sidebands

def test_sideband_level_in_dbc():
    assert gain_supply.dbc(1.0, 100.0) == pytest.approx(-40.0, abs=1e-12)


def test_prediction_from_the_slope():
    # 1 %/% and 20 mV on 1.2 V: m = 1/60, each sideband m/2
    assert gain_supply.predicted_dbc(1.0, 0.02, 1.2) == pytest.approx(20 * math.log10(1 / 120), abs=1e-9)
    assert gain_supply.predicted_dbc(-2.0, 0.02, 1.2) == pytest.approx(20 * math.log10(1 / 60), abs=1e-9)


def test_script_prints_sensitivity_and_sidebands(tmp_path):
    result = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), side_line("typical", 100, 1, 0.5))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert float(figures["typical_sensitivity_pct_per_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(figures["typical_lower_dbc"]) == pytest.approx(-40.0, abs=0.01)
    assert float(figures["typical_upper_dbc"]) == pytest.approx(-46.02, abs=0.01)
    assert figures["worst_corner"] == "typical"


def test_record_names_the_run(tmp_path):
    result = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), side_line("typical", 100, 1, 1), "--record", "make gain-supply")
    assert result.returncode == 0, result.stderr
    assert "``make gain-supply``" in result.stdout
    assert "+1.000" in result.stdout


# missing or garbled input

def test_missing_supply_point_fails(tmp_path):
    text = "\n".join(gain_lines("typical", 9500, 10000, 10500).splitlines()[:2])
    result = run(tmp_path, text, side_line("typical", 100, 1, 1))
    assert result.returncode == 1 and "supply_scale 1.05" in result.stderr


def test_garbled_gain_fails(tmp_path):
    result = run(tmp_path, gain_lines("typical", 9500, "nan", 10500), side_line("typical", 100, 1, 1))
    assert result.returncode == 1 and "no number" in result.stderr


def test_run_without_figures_fails(tmp_path):
    text = gain_lines("typical", 9500, 10000, 10500) + "\ngain_supply slow supply_scale=1: ngspice: Error: timestep too small"
    result = run(tmp_path, text, side_line("typical", 100, 1, 1))
    assert result.returncode == 1


def test_sideband_without_its_tone_fails(tmp_path):
    result = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), "am_sideband typical ripple=0.02: lower_mv=1, upper_mv=1")
    assert result.returncode == 1 and "carrier_mv" in result.stderr


def test_sideband_run_without_its_ripple_fails(tmp_path):
    text = "am_sideband typical: carrier_mv=100, lower_mv=1, upper_mv=1"
    result = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), text)
    assert result.returncode == 1 and "names no ripple" in result.stderr
    result = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), side_line("typical", 100, 1, 1, ripple="0"))
    assert result.returncode == 1 and "no ripple" in result.stderr


def test_prediction_uses_the_ripple_that_the_run_names(tmp_path):
    # 1 %/% at typical (1.2 V): 20 mV gives m/2 = 1/120, 40 mV twice that
    twenty = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), side_line("typical", 100, 1, 1), "--record", "x")
    forty = run(tmp_path, gain_lines("typical", 9500, 10000, 10500), side_line("typical", 100, 1, 1, ripple="0.04"), "--record", "x")
    assert f"{20 * math.log10(1 / 120):.1f}" in twenty.stdout
    assert f"{20 * math.log10(1 / 60):.1f}" in forty.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.log"), str(tmp_path / "none2.log")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "none.log" in result.stderr


def test_empty_logs_fail(tmp_path):
    result = run(tmp_path, "", "")
    assert result.returncode == 1 and "no result lines" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = run(tmp_path, gain_lines("unlisted", 9500, 10000, 10500), side_line("unlisted", 100, 1, 1))
    assert result.returncode == 1 and "no supply" in result.stderr
