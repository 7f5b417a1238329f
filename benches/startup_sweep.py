#!/usr/bin/env python3
"""Start-up load sweep outside CI"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup_sweep.csv"
CONFIG = "signoff/crossings/crossings.toml"
FIGURE = re.compile(r"startup \S+ fclk=\S+: load_misses=(\d+), line_error_ps=(\S+)")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read_cases(path):
    """The sweep's runs, each with its corner, frequency and codes or power-up."""
    with open(path, newline="") as handle:
        cases = list(csv.DictReader(handle))
    if not cases:
        raise SystemExit(f"{path} lists no run")
    for case in cases:
        if bool(case["start"]) == bool(case["power_up"]):
            raise SystemExit(f"{case['name']}: give a start code or a power-up, not both or neither")
    return cases


def run(case, out):
    """One signoff sim of the startup bench; returns the case, its figures or its failure, and its log."""
    folder = out / case["name"]
    environment = dict(os.environ, OUTQUAD_STARTUP_DRIVEN=case["driven"])
    environment.pop("OUTQUAD_STARTUP_CODE", None)
    environment.pop("OUTQUAD_STARTUP_POWERUP", None)
    if case["start"]:
        environment["OUTQUAD_STARTUP_CODE"] = case["start"]
    else:
        environment["OUTQUAD_STARTUP_POWERUP"] = case["power_up"]
    command = ["signoff", "sim", CONFIG, "startup", "--corner", case["corner"], "--at", f"fclk={case['fclk']}",
               "-j", "1", "--out", str(folder)]
    progress(f"{case['name']}: {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    match = FIGURE.search(done.stdout)
    logs = sorted(folder.glob("spec/startup/*/startup_log.txt"))
    text = logs[0].read_text() if logs else ""
    if not match:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return case, None, " ".join(tail) or "no output", text
    return case, (int(match.group(1)), float(match.group(2))), None, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "startup_sweep"))
    parser.add_argument("--runs", type=int, default=4, help="signoff sims at once; ngspice slots hold the rest")
    parser.add_argument("--only", nargs="*", help="names of the runs to make")
    args = parser.parse_args()
    cases = read_cases(CASES)
    if args.only:
        cases = [case for case in cases if case["name"] in args.only]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Run every case, then print one table row a run
    with ThreadPoolExecutor(max_workers=args.runs) as pool:
        results = list(pool.map(lambda case: run(case, out), cases))
    print("| Run | Corner, clock | Start | Code pins | Misses after the second strobe on | Line at the end | "
          "Tap 1 falls under the first strobe |")
    print("|---|---|---|---|---|---|---|")
    failed = 0
    for case, figures, error, text in results:
        first = next((line for line in text.splitlines() if line.startswith("strobe 1:")), "")
        falls = first.partition("tap 1 falls at ")[2].partition(" ps from its rise")[0]
        start = f"coarse {case['start'].replace(',', ', fine ')}" if case["start"] else f"power-up {case['power_up']}"
        clock = f"{case['corner']}, {float(case['fclk']) / 1e9:g} GHz"
        driven = f"coarse {case['driven'].replace(',', ', fine ')}"
        if figures is None:
            failed += 1
            print(f"| {case['name']} | {clock} | {start} | {driven} | failed: {error} | | |")
            continue
        failed += figures[0] != 0
        print(f"| {case['name']} | {clock} | {start} | {driven} | {figures[0]} | {figures[1]:+.1f} ps | {falls} ps |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
