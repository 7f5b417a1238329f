#!/usr/bin/env python3
# Generated: writes the result table of doc/notes/crossings.md from signoff sim run folders
"""Crossing result table"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = "ss_cold|ff_lowv_hot|ss_passive_low|ff_passive_high|tt|ss|ff"

# Read the options and the run folders, in table order
parser = argparse.ArgumentParser(description="Write the crossing result table from signoff sim run folders.")
parser.add_argument("--config", default="signoff/crossings/crossings.toml", help="configuration the runs took")
parser.add_argument("--jobs", type=int, default=1, help="signoff's -j of the runs")
source = parser.add_mutually_exclusive_group(required=True)
source.add_argument("--commit", help="commit the runs were made on")
source.add_argument("--recorded", help="commit that recorded the runs, where the one they ran on is not known")
parser.add_argument("folders", nargs="+", type=Path, help="--out folders named BENCH_CORNER")
options = parser.parse_args()
revision = f"at commit {options.commit}" if options.commit else f"recorded in {options.recorded}"

print("| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |")
print("|---|---|---|---|---|---|---|---|")
for folder in options.folders:
    match = re.match(rf"(\w+?)_({CORNERS})$", folder.name)
    if not match:
        sys.exit(f"{folder} is not named BENCH_CORNER")
    bench, corner = match.groups()
    table = folder / "spec" / "table.md"
    if not table.is_file():
        sys.exit(f"{table} is missing")

    # Sum the ngspice CPU seconds that the bench logged
    cpu = 0.0
    for log in sorted(folder.glob("spec/*/*/command.log")):
        text = log.read_text(errors="replace")
        cpu += sum(float(value) for value in re.findall(r"(?m)^\S+\.sp: (\d+) CPU s", text))

    # Name the run by its command
    command = f"`signoff sim {options.config} {bench} --corner {corner} -j {options.jobs}`"
    run = f"{command} {revision}" if options.commit else f"{command}, {revision}"

    # Copy each row as signoff judged it
    rows = [line.split("|")[1:-1] for line in table.read_text().splitlines()[2:]]
    if not rows:
        sys.exit(f"{table} holds no rows")
    for row, limit, worst, unit, where, least, greatest, status in (map(str.strip, row) for row in rows):
        value = f"{worst} {unit}".strip() if worst else "none"
        name = row.split(" (schematic")[0]
        print(f"| {corner} | {bench} | {name} | {limit} | {value} | {status} | {cpu:.0f} | {run} |")
