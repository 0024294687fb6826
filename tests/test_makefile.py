import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments, **environment):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                          env={**os.environ, **environment}, timeout=60)


def test_gds_without_the_kit_names_pdk_root(tmp_path):
    done = make("gds", f"PDK_ROOT={tmp_path}")
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert str(tmp_path) in done.stderr
    assert "klayout -zz" not in done.stdout


def test_signoff_without_the_kit_stops_before_any_tool(tmp_path):
    done = make("signoff", f"PDK_ROOT={tmp_path}")
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert "signoff run" not in done.stdout
