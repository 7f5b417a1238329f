"""Logic tests in Icarus"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model.detector import ideal
from model.run import cold_start, from_preset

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


def linear_tables(path, corner="tt"):
    """A made-up line: 59 ps at code 0, 7.67 ps a coarse code, 0.2325 ps a fine code."""
    def cell(coarse, fine):
        return 59.0 + 7.67 * coarse + 0.2325 * fine

    fine_codes = list(range(0, 125, 4)) + [127]
    data = {"generator": "tests/test_logic.py, made-up line", "corner": corner, "vdd": 0.7, "temp": 25.0,
            "fclk_hz": 2.0e9,
            "coarse": {"fine": 64, "codes": list(range(32)), "rise_ps": [cell(c, 64) for c in range(32)],
                       "fall_ps": [cell(c, 64) for c in range(32)]},
            "fine": [{"coarse": coarse, "codes": fine_codes, "rise_ps": [cell(coarse, f) for f in fine_codes],
                      "fall_ps": [cell(coarse, f) for f in fine_codes]} for coarse in (4, 8)],
            "detector": ideal(0.0, 0.2, 500.0), "slew_offset_ps": 0.0,
            "supply_pct_per_pct": 1.3, "retime_ps": 36.5}
    path.write_text(json.dumps(data))
    return path


def test_cold_start_locks_at_one_period(tmp_path):
    print("cold start at 2.0 GHz on a made-up line")
    result = cold_start(linear_tables(tmp_path / "tables.json"), 2.0e9, tmp_path / "run")
    assert result["locked"] and 0 < result["lock_time_ns"] < 1500
    assert 25 <= result["step"] <= 40
    rows = result["cycles"]
    assert [row["cycle"] for row in rows] == list(range(len(rows)))
    assert rows[0]["coarse"] == 0 and rows[0]["fine"] == 0
    assert abs(rows[-1]["error_ps"]) < 3.0 and rows[-1]["lock"] == 1
    assert result["log"].is_file()


def test_preset_run_starts_at_the_preset(tmp_path):
    print("preset run of 12 cycles at 2.5 GHz")
    result = from_preset(linear_tables(tmp_path / "tables.json"), 2.5e9, 4, 30, 33, 12, tmp_path / "run")
    rows = result["cycles"]
    assert len(rows) == 12
    assert (rows[0]["cycle"], rows[0]["coarse"], rows[0]["fine"]) == (0, 4, 30)
    assert rows[0]["time_ns"] == pytest.approx(14 * 0.4)
    assert rows[1]["fine"] == 34


def fake_vvp(folder):
    """A vvp that dies at once, as a crashed simulator does."""
    folder.mkdir()
    script = folder / "vvp"
    script.write_text("#!/bin/sh\nkill -SEGV $$\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_model_run_fails_on_a_crashed_simulator(tmp_path, monkeypatch):
    tables = linear_tables(tmp_path / "tables.json")
    monkeypatch.setenv("PATH", fake_vvp(tmp_path / "bin"))
    with pytest.raises(RuntimeError):
        cold_start(tables, 2.0e9, tmp_path / "run")


def run_bench(tables, folder, path=None):
    environment = dict(os.environ, PATH=path or os.environ["PATH"])
    print(f"running tb/run_logic.py --tables {tables}")
    return subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--tables", str(tables),
                           "--folder", str(folder)], capture_output=True, text=True, cwd=ROOT, env=environment)


def test_logic_bench_fails_on_a_missing_table(tmp_path):
    for corner in ("tt", "ss"):
        linear_tables(tmp_path / f"tables_{corner}.json", corner)
    done = run_bench(tmp_path, tmp_path / "bench")
    assert done.returncode != 0
    assert "tables_ff.json" in done.stderr
    assert "failures =" not in done.stdout


def test_logic_bench_fails_on_a_crashed_simulator(tmp_path):
    for corner in ("tt", "ss", "ff"):
        linear_tables(tmp_path / f"tables_{corner}.json", corner)
    done = run_bench(tmp_path, tmp_path / "bench", fake_vvp(tmp_path / "bin"))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def logic_bench_module():
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        import run_logic
    finally:
        sys.path.remove(str(ROOT / "tb"))
    return run_logic


def test_listed_miss_is_not_a_failure_while_its_row_stands():
    judge = logic_bench_module().judge
    listed = {"case a": "row_a"}
    checks = [{"name": "case a: first", "pass": False}, {"name": "case b: other", "pass": False},
              {"name": "case a: second", "pass": True}]
    verdicts = judge(checks, {"row_a"}, listed)
    assert [verdict for verdict, _ in verdicts] == ["MISS", "FAIL", "PASS"]
    # The same checks in the other order give the same verdicts, check by check
    verdicts = judge(list(reversed(checks)), {"row_a"}, listed)
    assert [verdict for verdict, _ in verdicts] == ["PASS", "FAIL", "MISS"]


def test_listed_miss_fails_without_its_row_or_when_it_passes():
    judge = logic_bench_module().judge
    listed = {"case a": "row_a"}
    verdicts = judge([{"name": "case a: first", "pass": False}], {"other"}, listed)
    assert [verdict for verdict, _ in verdicts] == ["FAIL"]
    verdicts = judge([{"name": "case a: first", "pass": True}], {"row_a"}, listed)
    assert [verdict for verdict, _ in verdicts] == ["PASS", "FAIL"]


def test_pending_keys_need_the_file(tmp_path):
    module = logic_bench_module()
    (tmp_path / "pending").write_text("# comment\n\nrow_a   reason one\nname:spec:item   reason two\n")
    assert module.pending_keys(tmp_path / "pending") == {"row_a", "name:spec:item"}
    with pytest.raises(module.BenchError):
        module.pending_keys(tmp_path / "missing")
