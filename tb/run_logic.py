#!/usr/bin/env python3
"""Logic bench: the RTL against the edge model, and the Icarus reset test"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.run import RTL, simulate  # noqa: E402
from tb.lock_gaps import gap_range  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
PENDING = ROOT / "signoff" / "pending"

# Checks that fail and stay in, each with its row in signoff/pending and the bound of the figure it
# failed with. A check is named without the figures in parentheses at the end of its name, so that
# only that check is listed, and the other checks of its case still pass or fail. A listed check
# that fails within its bound is printed as MISS and not counted in failures. One beyond its bound,
# one with no readable figure, one that passes, one whose row is gone and one that no longer runs
# count as failures.
LISTED_MISSES = {
    "drift tt 0.80 then 1.20: line within 3 ps whenever lock is high":
        {"row": "logic_drift_tt_landing", "bound": 3.14, "unit": "ps"},
}
FIGURES = re.compile(r"\s*\([^()]*\)$")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
SEED = 1


class BenchError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reset_test():
    """Failed checks of the Icarus reset test; a run without its summary line cannot be judged."""
    done = subprocess.run(["bash", str(ROOT / "tb" / "run_reset_test.sh")], capture_output=True, text=True, cwd=ROOT)
    summaries = SUMMARY.findall(done.stdout)
    if not summaries:
        raise BenchError(f"the reset test gave no summary line:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    checks = []
    for line in done.stdout.splitlines():
        match = re.match(r"^\s+(pass|FAIL)\s+(.*)$", line)
        if match:
            checks.append({"name": f"reset test: {match.group(2)}", "pass": match.group(1) == "pass"})
    passed, failed = (int(count) for count in summaries[-1])
    if passed + failed != len(checks) or sum(not check["pass"] for check in checks) != failed:
        raise BenchError(f"the reset test's summary ({passed} passed, {failed} failed) does not match its "
                         f"{len(checks)} check lines")
    return checks


def cases(tables, group, folder):
    """Checks of one cocotb run of the bench's cases, and the lock pin's gaps at first carries."""
    if not tables.is_file():
        raise BenchError(f"missing delay tables {tables}")
    config = {"tables": str(tables.resolve()), "group": group, "seed": SEED}
    try:
        result = simulate(folder, "outquad_logic", RTL, {}, config, module="tb.logic_cases", seed=SEED)
    except (RuntimeError, ValueError) as error:
        raise BenchError(str(error)) from None
    if not result["checks"]:
        raise BenchError(f"no check ran; see {result['log']}")
    if not isinstance(result.get("lock_gaps"), list):
        raise BenchError(f"the run gave no lock pin gaps; see {result['log']}")
    progress(f"  {len(result['checks'])} checks, {result['window_misses']} code changes outside the quiet window, "
             f"log {result['log']}")
    return result["checks"], result["lock_gaps"]


def pending_keys(path):
    """The keys of signoff/pending, which must be readable."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def check_key(name):
    """A check's name without the figures in parentheses at its end, on its first line."""
    return FIGURES.sub("", name.splitlines()[0])


def figure_of(check):
    """A check's figure as a finite number, or None when it is missing or garbled."""
    figure = check.get("figure")
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        return None
    return float(figure)


def judge(checks, keys, listed=None):
    """Each check as (PASS, FAIL or MISS, name). A listed check that fails is a MISS while its row stands
    in pending and its figure is within the bound it was listed with; beyond that bound, with no readable
    figure, when it passes or when its row is gone it is a FAIL, and so is a listed check that did not run."""
    listed = LISTED_MISSES if listed is None else listed
    verdicts = []
    seen = set()
    for check in checks:
        name = check["name"].splitlines()[0]
        key = check_key(name)
        if key not in listed:
            verdicts.append(("PASS" if check["pass"] else "FAIL", name))
            continue
        seen.add(key)
        row, bound, unit = listed[key]["row"], listed[key]["bound"], listed[key]["unit"]
        figure = figure_of(check)
        if row not in keys:
            verdicts.append(("FAIL", f"{name} (listed miss, but signoff/pending has no row {row})"))
        elif check["pass"]:
            verdicts.append(("FAIL", f"{name} (listed as a miss in {row}, but it passes; remove it from the list "
                                     "and from signoff/pending)"))
        elif figure is None:
            verdicts.append(("FAIL", f"{name} (listed as a miss in {row} up to {bound:g} {unit}, but its figure "
                                     f"{check.get('figure')!r} cannot be read)"))
        elif figure > bound:
            verdicts.append(("FAIL", f"{name} (past its bound: {figure:g} {unit}, where {row} lists it as a miss "
                                     f"up to {bound:g} {unit})"))
        else:
            verdicts.append(("MISS", f"{name} (listed in signoff/pending as {row}, within its bound of "
                                     f"{bound:g} {unit})"))
    for key, entry in listed.items():
        if key not in seen:
            verdicts.append(("FAIL", f"{key}: listed as a miss ({entry['row']}) but no such check ran"))
    return verdicts


def gap_lines(gaps):
    """One line a corner with the range of cycles the lock pin stays low at the drift cases' first carries."""
    lines = []
    for corner in CORNERS:
        found = [gap for case in gaps if case["corner"] == corner for gap in case["gaps"]]
        try:
            shortest, longest = gap_range(found)
            text = f"{shortest} to {longest} logic cycles at {len(found)} first {'carry' if len(found) == 1 else 'carries'}"
        except ValueError as error:
            text = f"not measured ({error})"
        lines.append(f"lock pin low at first carries, drift at {corner}: {text}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of tables_tt.json, tables_ss.json and tables_ff.json")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    arguments = parser.parse_args()
    started = time.time()

    # Check every table before any run
    tables = {corner: arguments.tables / f"tables_{corner}.json" for corner in CORNERS}
    missing = [str(path) for path in tables.values() if not path.is_file()]
    if missing:
        raise BenchError(f"missing delay tables: {', '.join(missing)}")

    checks, gaps = [], []
    progress("reset test in Icarus")
    checks += reset_test()
    for corner in CORNERS:
        progress(f"corner {corner}: cold starts, out-of-band starts and drift, tables {tables[corner]}")
        corner_checks, corner_gaps = cases(tables[corner], "corner", arguments.folder / corner)
        checks += corner_checks
        gaps += corner_gaps
    progress("calibration, line jump, clock stop, controls, resets and register port, tt tables")
    checks += cases(tables["tt"], "common", arguments.folder / "common")[0]

    # Name every case with its verdict
    verdicts = judge(checks, pending_keys(PENDING))
    for verdict, name in verdicts:
        print(f"{verdict:4}  {name}")
    for line in gap_lines(gaps):
        print(line)
    failures = sum(verdict == "FAIL" for verdict, _ in verdicts)
    misses = sum(verdict == "MISS" for verdict, _ in verdicts)
    print(f"{len(checks)} checks, {failures} failed, {misses} listed misses (signoff/pending); "
          f"CPU {cpu_seconds():.1f} s, wall {time.time() - started:.0f} s")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
