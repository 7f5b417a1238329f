#!/usr/bin/env python3
"""Logic bench: the RTL against the edge model, and the Icarus reset test"""

import argparse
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

CORNERS = ["tt", "ss", "ff"]
PENDING = ROOT / "signoff" / "pending"

# Cases that fail and stay in, each with its row in signoff/pending: the case name, before the
# first colon of its check, and the row's key. They are printed as MISS and not counted in
# failures; a listed case that passes, or one whose row is gone, counts as a failure.
LISTED_MISSES = {
    "calibration with 10 LSB steps, 2.0 GHz": "logic_calibration_10_lsb",
}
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
    """Checks of one cocotb run of the bench's cases."""
    if not tables.is_file():
        raise BenchError(f"missing delay tables {tables}")
    config = {"tables": str(tables.resolve()), "group": group, "seed": SEED}
    try:
        result = simulate(folder, "outquad_logic", RTL, {}, config, module="tb.logic_cases", seed=SEED)
    except (RuntimeError, ValueError) as error:
        raise BenchError(str(error)) from None
    if not result["checks"]:
        raise BenchError(f"no check ran; see {result['log']}")
    progress(f"  {len(result['checks'])} checks, {result['window_misses']} code changes outside the quiet window, "
             f"log {result['log']}")
    return result["checks"]


def pending_keys(path):
    """The keys of signoff/pending, which must be readable."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(checks, keys, listed=None):
    """Each check as (PASS, FAIL or MISS, name). A listed case's failed check is a MISS while its row
    stands in pending; a listed case that passes every check, or whose row is gone, is a FAIL."""
    listed = LISTED_MISSES if listed is None else listed
    verdicts = []
    seen = {case: False for case in listed}
    for check in checks:
        name = check["name"].splitlines()[0]
        case = name.split(":", 1)[0]
        if case in listed:
            key = listed[case]
            seen[case] = seen[case] or not check["pass"]
            if key not in keys:
                verdicts.append(("FAIL", f"{name} (listed miss, but signoff/pending has no row {key})"))
            elif check["pass"]:
                verdicts.append(("PASS", name))
            else:
                verdicts.append(("MISS", f"{name} (listed in signoff/pending as {key})"))
        else:
            verdicts.append(("PASS" if check["pass"] else "FAIL", name))
    for case, failed in seen.items():
        if not failed:
            verdicts.append(("FAIL", f"{case}: listed as a miss ({listed[case]}) but no check of it failed; "
                                     "remove it from the list and from signoff/pending"))
    return verdicts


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

    checks = []
    progress("reset test in Icarus")
    checks += reset_test()
    for corner in CORNERS:
        progress(f"corner {corner}: cold starts, out-of-band starts and drift, tables {tables[corner]}")
        checks += cases(tables[corner], "corner", arguments.folder / corner)
    progress("calibration, line jump, clock stop, controls, resets and register port, tt tables")
    checks += cases(tables["tt"], "common", arguments.folder / "common")

    # Name every case with its verdict
    verdicts = judge(checks, pending_keys(PENDING))
    for verdict, name in verdicts:
        print(f"{verdict:4}  {name}")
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
