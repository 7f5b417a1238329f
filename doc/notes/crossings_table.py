#!/usr/bin/env python3
# Generated: writes the result table of doc/notes/crossings.md from signoff sim run folders
"""Crossing result table"""

import re
import sys
from pathlib import Path

# Take every run folder named on the command line, in order
print("| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run folder |")
print("|---|---|---|---|---|---|---|---|")
for folder in map(Path, sys.argv[1:]):
    bench, corner = re.match(r"(\w+?)_(ss_cold|ff_lowv_hot|ss_passive_low|ff_passive_high|tt|ss|ff)$", folder.name).groups()
    table = folder / "spec" / "table.md"
    if not table.is_file():
        sys.exit(f"{table} is missing")

    # Sum the ngspice CPU seconds that the bench logged
    cpu = 0.0
    for log in sorted(folder.glob("spec/*/*/command.log")):
        text = log.read_text(errors="replace")
        cpu += sum(float(value) for value in re.findall(r"(?m)^\S+\.sp: (\d+) CPU s", text))

    # Copy each row as signoff judged it
    rows = [line.split("|")[1:-1] for line in table.read_text().splitlines()[2:]]
    if not rows:
        sys.exit(f"{table} holds no rows")
    for row, limit, worst, unit, where, least, greatest, status in (map(str.strip, row) for row in rows):
        value = f"{worst} {unit}".strip() if worst else "none"
        name = row.split(" (schematic")[0]
        print(f"| {corner} | {bench} | {name} | {limit} | {value} | {status} | {cpu:.0f} | {folder} |")
