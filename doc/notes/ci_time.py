#!/usr/bin/env python3
# Generated: writes the tables of doc/notes/ci-time.md from a signoff run folder
"""CI time table"""

import json
import re
import sys
from pathlib import Path

# Read the run's report and every bench folder
build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/outquad")
report = json.loads((build / "report.json").read_text())
print(f"Verdict: {report['verdict']}\n")
print("| Check | Wall (s) |")
print("|---|---|")
for name, check in report["checks"].items():
    print(f"| {name} | {check.get('seconds', 'not given')} |")

# Sum the ngspice CPU seconds that each bench logged at each corner
def bench_cpu(log):
    """The ngspice CPU seconds that one bench logged, a row each run; None for a bench stopped before any run."""
    text = log.read_text(errors="replace")
    runs = [float(value) for value in re.findall(r"(?m)^\S+\.sp: (\d+) CPU s", text)]

    # Take the logic bench's own CPU line, or the reason it stopped before any run
    if not runs:
        own = re.findall(r"(?m)checks, \d+ failed[^;\n]*; CPU ([\d.]+) s", text)
        stopped = re.search(r"(?m)^logic bench cannot run: (.+)$", text)
        if own:
            runs = [float(own[-1])]
        elif stopped:
            return None, stopped.group(1)
        else:
            sys.exit(f"{log}: no CPU line")
    return runs, ""


# Each check's benches: its folder pattern and the table's columns that name a bench's folder
CHECKS = (("spec check", "spec/*/*/command.log", ("Bench", "Corner")),
          ("faults check", "faults/*/run/spec/*/*/command.log", ("Planted fault", "Bench", "Corner")))

for title, pattern, columns in CHECKS:
    logs = sorted(build.glob(pattern))
    if not logs:
        sys.exit(f"{build}: no bench log of the {title}")
    print("\n| " + " | ".join((*columns, "ngspice runs", "CPU (s)")) + " |")
    print("|" + "---|" * (len(columns) + 2))
    total = 0.0
    for log in logs:
        runs, stopped = bench_cpu(log)
        # the fault's name, the bench and the corner, without the run/spec folders between them
        where = " | ".join(part for part in log.relative_to(build).parts[1:-1] if part not in ("run", "spec"))
        if runs is None:
            print(f"| {where} | 0 | stopped before any run: {stopped} |")
            continue
        total += sum(runs)
        print(f"| {where} | {len(runs)} | {sum(runs):.0f} |")
    print(f"\nCPU of the {title}'s benches: {total / 60:.0f} minutes")
