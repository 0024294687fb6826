import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def cells(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if f"({name})" in line)
    return [line.strip()[2:] for line in lines[start + 1:start + 10]]


def test_worst_of_each_corner_against_its_limit():
    text = results_table.table("test", [(os.path.join(CASES, "rows.toml"), os.path.join(CASES, "values.csv"))])
    gain = cells(text, "gain")
    assert gain[0] == "4000 Ohm min"
    assert gain[1] == "7000"             # typical: the lower of 9000 and 7000
    assert gain[5] == "3900"             # fast_hot: the lower, given first
    assert gain[6] == "3900 Ohm" and gain[8] == "unmet"
    assert gain[7] == "-100 Ohm (-2 % of the limit)"
    ripple = cells(text, "ripple")
    assert ripple[1] == "0.01" and ripple[2] == "0.05"
    assert ripple[6] == "0.05 V/V" and ripple[8] == "unmet"


def test_worse_in_both_orders():
    low, high = {"min": 1}, {"max": 1}
    assert results_table.worse(low, 2.0, 3.0) == results_table.worse(low, 3.0, 2.0) == 2.0
    assert results_table.worse(high, 2.0, 3.0) == results_table.worse(high, 3.0, 2.0) == 3.0


def test_worse_between_two_limits_is_the_nearer_in_both_orders():
    band = {"min": 45, "max": 120}
    assert results_table.worse(band, 50.0, 83.0) == results_table.worse(band, 83.0, 50.0) == 50.0
    assert results_table.worse(band, 118.0, 60.0) == results_table.worse(band, 60.0, 118.0) == 118.0


def test_garbled_and_missing_values_fail():
    rows = os.path.join(CASES, "rows.toml")
    with pytest.raises(results_table.TableError):
        results_table.table("test", [(rows, os.path.join(CASES, "garbled.csv"))])
    with pytest.raises(results_table.TableError):
        results_table.table("test", [(rows, os.path.join(CASES, "missing.csv"))])
    assert results_table.main(["--run", "test", rows, os.path.join(CASES, "garbled.csv")]) == 1


def test_margin_against_a_minimum_and_a_maximum():
    assert results_table.margin({"min": 34}, 40.0) == (6.0, pytest.approx(100 * 6 / 34))
    assert results_table.margin({"max": 10}, 2.5) == (7.5, 75.0)
    assert results_table.margin({"max": 10}, 12.5) == (-2.5, -25.0)
    assert results_table.margin({}, 3.0) is None


def test_margin_picks_the_nearer_limit_in_both_orders():
    assert results_table.margin({"min": 45, "max": 120}, 50.0) == (5.0, pytest.approx(100 * 5 / 45))
    assert results_table.margin({"min": 45, "max": 120}, 118.0) == (2.0, pytest.approx(100 * 2 / 120))


def test_margin_to_a_zero_limit_has_no_percent():
    assert results_table.margin({"min": 0}, 226.0) == (226.0, None)
    assert results_table.margin_text({"min": 0, "unit": "mV"}, 226.0) == "226 mV"
