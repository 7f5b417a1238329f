"""The CI time tables' generator, doc/notes/ci_time.py, on a small made-up run folder"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "doc" / "notes" / "ci_time.py"


def run_folder(tmp_path, faults=True, spec_log="a.sp: 100 CPU s, 101 s\nb.sp: 23 CPU s, 24 s\n"):
    build = tmp_path / "outquad"
    (build / "spec" / "cell" / "ss").mkdir(parents=True)
    (build / "spec" / "cell" / "ss" / "command.log").write_text(spec_log)
    (build / "spec" / "logic" / "tt").mkdir(parents=True)
    (build / "spec" / "logic" / "tt" / "command.log").write_text("logic: 261 checks, 0 failed; CPU 60.0 s\n")
    if faults:
        folder = build / "faults" / "segment_and_gate" / "run" / "spec" / "cell" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("a.sp: 300 CPU s, 301 s\nb.sp: 60 CPU s, 61 s\n")
    (build / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"seconds": 10.0},
                                                                                 "faults": {"seconds": 5.0}}}))
    return build


def generate(build):
    return subprocess.run([sys.executable, str(GENERATOR), str(build)], capture_output=True, text=True)


def test_both_checks_are_summed_apart(tmp_path):
    done = generate(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "| cell | ss | 2 | 123 |" in done.stdout
    assert "| logic | tt | 1 | 60 |" in done.stdout
    assert "CPU of the spec check's benches: 3 minutes" in done.stdout
    assert "| segment_and_gate | cell | tt | 2 | 360 |" in done.stdout
    assert "CPU of the faults check's benches: 6 minutes" in done.stdout


def test_a_bench_log_with_no_cpu_line_fails(tmp_path):
    done = generate(run_folder(tmp_path, spec_log="cell: ss: no run\n"))
    assert done.returncode != 0 and "no CPU line" in done.stderr


def test_a_run_without_the_faults_check_fails(tmp_path):
    done = generate(run_folder(tmp_path, faults=False))
    assert done.returncode != 0 and "faults check" in done.stderr
