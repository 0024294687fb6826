import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "tests" / "cases" / "tone_harness.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    program = tmp_path_factory.mktemp("tone") / "tone.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb" / "tone.sv"), str(HARNESS)], check=True)
    return program


def amplitude(harness, *arguments):
    done = subprocess.run(["vvp", "-n", str(harness), *arguments], capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith("amplitude = ")]
    return done.returncode, float(lines[0].split("=")[1]) if lines else None


def test_amplitude_beside_dc_and_larger_tones(harness):
    assert amplitude(harness, "+signal=mixed") == (0, pytest.approx(0.012, rel=1e-6))


def test_amplitude_is_not_half_or_double(harness):
    assert amplitude(harness, "+signal=sine", "+count=400", "+interval=1.0") == (0, pytest.approx(2.0, rel=1e-6))


def test_window_of_partial_periods_fails(harness):
    code, found = amplitude(harness, "+signal=mixed", "+count=790")
    assert code != 0 and found is None


def test_sample_that_is_not_a_number_fails(harness):
    code, found = amplitude(harness, "+signal=nan")
    assert code != 0 and found is None


def test_empty_window_fails(harness):
    code, found = amplitude(harness, "+signal=mixed", "+count=0")
    assert code != 0 and found is None
