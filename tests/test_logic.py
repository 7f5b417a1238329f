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


def test_steps_scaled_where_calibration_measures(tmp_path):
    from model.edge import boundary_step, load_tables
    sys.path.insert(0, str(ROOT))
    from tb.logic_cases import scaled_at_calibration
    print("made-up line with 33 LSB steps scaled to 10 LSB")
    tables = load_tables(linear_tables(tmp_path / "tables.json"))
    scaled, largest, at_64 = scaled_at_calibration(tables, 10.0)
    assert largest == pytest.approx(10.0, abs=0.01)
    assert at_64 == pytest.approx(10.0, abs=0.01)
    assert boundary_step(scaled, 5, 8) == pytest.approx(10.0, abs=0.01)
    assert boundary_step(tables, 5, 8) == pytest.approx(7.67 / 0.2325, abs=0.01)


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


LISTED = {"case a: first": {"row": "row_a", "bound": 3.14, "unit": "ps"}}


def verdicts_of(checks, keys, listed=LISTED):
    return [verdict for verdict, _ in logic_bench_module().judge(checks, keys, listed)]


def test_check_key_drops_the_figures_at_the_end():
    key = logic_bench_module().check_key
    assert key("case a: first (STATUS 129, STEP 13)") == "case a: first"
    assert key("case a: first") == "case a: first"
    assert key("case a: line (worst 2.08 ps) within 3 ps") == "case a: line (worst 2.08 ps) within 3 ps"
    assert key("case a: crashed\nTraceback (most recent call last)") == "case a: crashed"


def test_listed_check_that_fails_is_a_miss_and_no_other_check_of_its_case():
    checks = [{"name": "case a: first (3.10 ps)", "pass": False, "figure": 3.1},
              {"name": "case a: second", "pass": False},
              {"name": "case a: third (1.2 ps)", "pass": True}, {"name": "case b: first", "pass": False}]
    print("listed check failing beside a failing check of the same case")
    assert verdicts_of(checks, {"row_a"}) == ["MISS", "FAIL", "PASS", "FAIL"]
    assert verdicts_of(list(reversed(checks)), {"row_a"}) == ["FAIL", "PASS", "FAIL", "MISS"]


def test_listed_check_that_passes_is_a_failure():
    checks = [{"name": "case a: first (2.90 ps)", "pass": True, "figure": 2.9},
              {"name": "case a: second", "pass": True}]
    assert verdicts_of(checks, {"row_a"}) == ["FAIL", "PASS"]


def test_listed_check_without_its_row_is_a_failure():
    assert verdicts_of([{"name": "case a: first", "pass": False, "figure": 3.1}], {"other"}) == ["FAIL"]
    assert verdicts_of([{"name": "case a: first", "pass": True, "figure": 2.9}], {"other"}) == ["FAIL"]


def test_listed_check_that_did_not_run_is_a_failure():
    verdicts = logic_bench_module().judge([{"name": "case a: renamed", "pass": False}], {"row_a"}, LISTED)
    assert [verdict for verdict, _ in verdicts] == ["FAIL", "FAIL"]
    assert "no such check ran" in verdicts[1][1]


def drift_check(worst, passed=False):
    """The listed drift check at tt as the bench records it."""
    name = f"drift tt 0.80 then 1.20: line within 3 ps whenever lock is high (worst {worst:.2f} ps)"
    return {"name": name, "pass": passed, "figure": round(worst, 2)}


def test_listed_drift_check_is_a_miss_only_up_to_its_bound():
    module = logic_bench_module()
    keys = {"logic_drift_tt_landing"}
    print("listed drift check at 12.5, 3.15, 3.14 and 3.05 ps, and passing at 2.9 ps")
    verdicts = module.judge([drift_check(12.5)], keys)
    assert verdicts[0][0] == "FAIL" and "past its bound: 12.5 ps" in verdicts[0][1] and "3.14 ps" in verdicts[0][1]
    assert [verdict for verdict, _ in module.judge([drift_check(3.15)], keys)] == ["FAIL"]
    assert [verdict for verdict, _ in module.judge([drift_check(3.14)], keys)] == ["MISS"]
    assert [verdict for verdict, _ in module.judge([drift_check(3.05)], keys)] == ["MISS"]
    assert [verdict for verdict, _ in module.judge([drift_check(2.9, passed=True)], keys)] == ["FAIL"]


def test_listed_check_beyond_its_bound_is_a_failure_in_either_order():
    checks = [{"name": "case a: first (12.50 ps)", "pass": False, "figure": 12.5},
              {"name": "case b: first (3.00 ps)", "pass": True}]
    assert verdicts_of(checks, {"row_a"}) == ["FAIL", "PASS"]
    assert verdicts_of(list(reversed(checks)), {"row_a"}) == ["PASS", "FAIL"]


@pytest.mark.parametrize("figure", [{}, {"figure": None}, {"figure": "3.14"}, {"figure": "garbled"},
                                    {"figure": float("nan")}, {"figure": float("inf")}, {"figure": True},
                                    {"figure": [3.14]}])
def test_listed_check_with_a_missing_or_garbled_figure_is_a_failure(figure):
    verdicts = logic_bench_module().judge([{"name": "case a: first (3.14 ps)", "pass": False, **figure}], {"row_a"},
                                          LISTED)
    print(f"listed check with figure {figure}: {verdicts[0][1]}")
    assert [verdict for verdict, _ in verdicts] == ["FAIL"]
    assert "cannot be read" in verdicts[0][1]


def test_lock_gaps_count_the_cycles_low_from_each_first_carry():
    from tb.lock_gaps import gap_range, lock_gaps
    print("lock pin falling at cycles 2 and 8, high again 3 and 6 cycles later")
    locks = [1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert lock_gaps(locks, [2, 8]) == [3, 6]
    assert lock_gaps(locks, [8, 2]) == [6, 3]
    assert gap_range([3, 6]) == (3, 6)
    assert gap_range([6, 3]) == (3, 6)


def test_lock_gaps_refuse_a_gap_that_cannot_be_measured():
    from tb.lock_gaps import gap_range, lock_gaps
    with pytest.raises(ValueError, match="still low"):
        lock_gaps([1, 0, 0, 0], [1])
    with pytest.raises(ValueError, match="did not fall"):
        lock_gaps([1, 1, 0, 1], [1])
    with pytest.raises(ValueError, match="not 0 or 1"):
        lock_gaps([1, 0, -1, 1], [1])
    with pytest.raises(ValueError, match="outside"):
        lock_gaps([1, 0, 1], [5])
    with pytest.raises(ValueError, match="outside"):
        lock_gaps([], [0])
    with pytest.raises(ValueError, match="no first carry"):
        gap_range([])


def test_gap_lines_name_each_corner_and_a_corner_left_unmeasured():
    lines = logic_bench_module().gap_lines([{"case": "drift tt", "corner": "tt", "gaps": [33, 40]},
                                            {"case": "drift ss", "corner": "ss", "gaps": [99]},
                                            {"case": "drift ff", "corner": "ff", "gaps": []}])
    assert lines == ["lock pin low at first carries, drift at tt: 33 to 40 logic cycles at 2 first carries",
                     "lock pin low at first carries, drift at ss: 99 to 99 logic cycles at 1 first carry",
                     "lock pin low at first carries, drift at ff: not measured (no first carry dropped the lock pin)"]


def test_pending_keys_need_the_file(tmp_path):
    module = logic_bench_module()
    (tmp_path / "pending").write_text("# comment\n\nrow_a   reason one\nname:spec:item   reason two\n")
    assert module.pending_keys(tmp_path / "pending") == {"row_a", "name:spec:item"}
    with pytest.raises(module.BenchError):
        module.pending_keys(tmp_path / "missing")
