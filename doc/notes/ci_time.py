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
print("\n| Bench | Corner | ngspice runs | CPU (s) |")
print("|---|---|---|---|")
total = 0.0
for log in sorted(build.glob("spec/*/*/command.log")):
    text = log.read_text(errors="replace")
    runs = [float(value) for value in re.findall(r"(?m)^\S+\.sp: (\d+) CPU s", text)]

    # Take the logic bench's own CPU line, or the reason it stopped before any run
    if not runs:
        own = re.findall(r"(?m)checks, \d+ failed[^;\n]*; CPU ([\d.]+) s", text)
        stopped = re.search(r"(?m)^logic bench cannot run: (.+)$", text)
        if own:
            runs = [float(own[-1])]
        elif stopped:
            print(f"| {log.parent.parent.name} | {log.parent.name} | 0 | stopped before any run: {stopped.group(1)} |")
            continue
        else:
            sys.exit(f"{log}: no CPU line")
    total += sum(runs)
    print(f"| {log.parent.parent.name} | {log.parent.name} | {len(runs)} | {sum(runs):.0f} |")
print(f"\nCPU of the spec check's benches: {total / 60:.0f} minutes")
