"""Logic tests in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run(script, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    print(f"running tb/{script} {' '.join(arguments)}")
    done = subprocess.run(["bash", str(ROOT / "tb" / script), *arguments], capture_output=True, text=True,
                          cwd=ROOT)
    failures = [line for line in done.stdout.splitlines() if line.lstrip().startswith("FAIL")]
    print("\n".join(failures) or "no failed case")
    summaries = SUMMARY.findall(done.stdout)
    return done, failures, summaries


def assert_clean(done, failures, summaries):
    assert summaries, "no summary line:\n" + done.stdout[-2000:] + done.stderr[-2000:]
    passed, failed = (int(count) for count in summaries[-1])
    print(f"{passed} passed, {failed} failed")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed > 0


def test_reset():
    assert_clean(*run("run_reset_test.sh"))


def test_reset_catches_unknown_output():
    done, failures, summaries = run("run_reset_test.sh", "+plant_unknown")
    assert done.returncode != 0
    assert any("unknown output" in line for line in failures), failures


def test_behavioural_loop():
    assert_clean(*run("run_behav_loop.sh"))
