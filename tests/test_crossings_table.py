"""The crossing result table's generator, doc/notes/crossings_table.py, on a small made-up run folder"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "doc" / "notes" / "crossings_table.py"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tap 0 duty cycle (schematic, 2.0 GHz) | at least 49, at most 51 | 50.409 | % | 2.0 GHz | 50.1 | 50.409 | met on the schematic |
| Hold latch keeps its decision (schematic) | at least 1 |  |  |  |  |  | not measured |
"""


def run_folder(tmp_path, name="rx_ss_cold", table=TABLE):
    folder = tmp_path / name
    for frequency, log in (("f2", "a.sp: 100 CPU s, 101 s\n"), ("f25", "b.sp: 23 CPU s, 24 s\nc: 5 CPU s\n")):
        (folder / "spec" / "rx" / frequency).mkdir(parents=True)
        (folder / "spec" / "rx" / frequency / "command.log").write_text(log)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    return folder


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], capture_output=True, text=True)


def test_rows_name_the_run_by_command_and_the_commit_that_recorded_it(tmp_path):
    print("generator: one folder, recording commit")
    done = generate("--recorded", "76eab6d", run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].endswith("| CPU (s) | Run |")
    command = "`signoff sim signoff/crossings/crossings.toml rx --corner ss_cold -j 1`, recorded in 76eab6d"
    assert lines[2] == ("| ss_cold | rx | Tap 0 duty cycle | at least 49, at most 51 | 50.409 % | met on the schematic "
                        f"| 123 | {command} |")
    assert lines[3] == f"| ss_cold | rx | Hold latch keeps its decision | at least 1 | none | not measured | 123 | {command} |"
    assert str(tmp_path) not in done.stdout


def test_a_known_commit_and_other_options_go_into_the_command(tmp_path):
    print("generator: commit the runs were made on")
    done = generate("--commit", "abc1234", "--config", "signoff/outquad.toml", "--jobs", "4",
                    run_folder(tmp_path, "rx_ff_passive_high"))
    assert done.returncode == 0, done.stderr
    assert "| `signoff sim signoff/outquad.toml rx --corner ff_passive_high -j 4` at commit abc1234 |" in done.stdout


def test_the_commit_must_be_given_once(tmp_path):
    print("generator: no commit, then both kinds")
    folder = run_folder(tmp_path)
    assert generate(folder).returncode != 0
    assert generate("--commit", "abc1234", "--recorded", "def5678", folder).returncode != 0


def test_a_missing_empty_or_misnamed_folder_fails(tmp_path):
    print("generator: missing table, empty table, folder without a corner")
    done = generate("--recorded", "76eab6d", run_folder(tmp_path / "a", table=None))
    assert done.returncode != 0 and "missing" in done.stderr
    done = generate("--recorded", "76eab6d", run_folder(tmp_path / "b", table=TABLE.split("\n", 2)[0] + "\n|---|\n"))
    assert done.returncode != 0 and "no rows" in done.stderr
    done = generate("--recorded", "76eab6d", run_folder(tmp_path / "c", name="rx_cold"))
    assert done.returncode != 0 and "BENCH_CORNER" in done.stderr
