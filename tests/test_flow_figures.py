import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_worst_of_setup_and_hold_in_either_order():
    worst = figures.slacks(CASES / "flow_slack_met.txt")
    # hold is the worse at slow, setup at fast, and the worse path group comes first or last
    assert worst == {"slow": pytest.approx(0.42), "fast": pytest.approx(0.35)}


def test_violated_slack_is_negative():
    assert figures.slacks(CASES / "flow_slack_violated.txt")["fast"] == pytest.approx(-0.12)


def test_missing_section_fails():
    with pytest.raises(figures.FigureError, match="no min paths at the fast corner"):
        figures.slacks(CASES / "flow_slack_truncated.txt")


def test_repeated_section_fails(tmp_path):
    text = (CASES / "flow_slack_met.txt").read_text()
    doubled = tmp_path / "slack.txt"
    doubled.write_text(text + "== slow max\n" + "           1.00   slack (MET)\n")
    with pytest.raises(figures.FigureError, match="twice"):
        figures.slacks(doubled)


def test_route_violations_from_last_iteration():
    assert figures.route_violations(CASES / "flow_route.json") == 2


def test_route_count_missing_fails(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 4}')
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics)


def test_command_prints_three_figures():
    done = run(CASES / "flow_route.json", CASES / "flow_slack_violated.txt")
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["route_violations = 2", "slow_slack_ns = 0.42", "fast_slack_ns = -0.12"]


def test_command_garbled_route_fails():
    done = run(CASES / "flow_route_garbled.json", CASES / "flow_slack_met.txt")
    assert done.returncode != 0 and done.stdout == ""


def test_command_truncated_report_fails():
    done = run(CASES / "flow_route.json", CASES / "flow_slack_truncated.txt")
    assert done.returncode != 0 and done.stdout == ""


def test_command_missing_report_fails(tmp_path):
    done = run(CASES / "flow_route.json", tmp_path / "slack.txt")
    assert done.returncode != 0 and done.stdout == ""
