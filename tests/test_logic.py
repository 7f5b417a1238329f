"""Logic tests in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(script):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    done = subprocess.run(["bash", str(ROOT / "tb" / script)], capture_output=True, text=True, cwd=ROOT)
    print(done.stdout[-4000:])
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_reset():
    assert "0 failed" in run("run_reset_test.sh")


def test_behavioural_loop():
    assert "0 failed" in run("run_behav_loop.sh")
