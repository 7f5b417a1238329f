#!/usr/bin/env python3
"""Edge-model bench: the delay tables at the corner and a cold start of the RTL through the edge model"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, environment, progress, run_bench  # noqa: E402

from model import tables  # noqa: E402

# Put the root ahead of benches/ again, since the model runs' Python inherits this path
while str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

MODEL_FCLK = 2.0e9
SPAN_FCLK = (2.0e9, 2.5e9)
SEED = 1

# Set to a folder to also write the table with fine tables at every code that holds lock from
# 2.0 to 2.5 GHz, for the logic bench (see the README)
SPAN_VARIABLE = "OUTQUAD_TABLES_OUT"


def model_runs():
    """The edge model's entry points, which fail the bench when they are missing."""
    try:
        from model import run
    except ImportError as error:
        raise BenchError(f"the edge model (model/run.py) can't be imported: {error}") from None
    return run


def tree_commit():
    """The commit of the tree the tables are made from, marked when the tree holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the span tables need the tree's commit for their generator field: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def own_cpu():
    """CPU seconds of this process and its finished children."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds


def trajectory_lines(cycles):
    lines = ["cycle  time_ns  coarse  fine  late  lock  error_ps"]
    for row in cycles:
        lines.append(f"{row['cycle']:5d} {row['time_ns']:8.2f} {row['coarse']:7d} {row['fine']:5d} "
                     f"{row['late']:5d} {row['lock']:5d} {row['error_ps']:+9.3f}")
    return lines


def model_main():
    corner = environment()
    folder = corner["dir"]
    fclk = corner["fclk"] or MODEL_FCLK
    period = 1.0 / fclk
    log = [f"Edge model at {corner['name']}, {fclk / 1e9:g} GHz: delay tables and the detector's decision table "
           f"from block runs (schematic), logic RTL in Icarus under cocotb"]

    # Take the tables at the corner
    span_folder = os.environ.get(SPAN_VARIABLE)
    if span_folder:
        generator = (f"benches/model_bench.py with OUTQUAD_TABLES_OUT set, under signoff sim, bench model, corner {corner['name']}, "
                     f"{fclk / 1e9:g} GHz, fine tables at every code that holds lock from 2.0 to 2.5 GHz, schematic, "
                     f"cell {tables.TABLED_CELL} tabled, detector swept in the same run, run by OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml "
                     f"model --corner {corner['name']} at {tree_commit()}")
        table, cpu_tables = tables.make(corner, period, folder, "span", generator, log,
                                        periods=[1 / frequency for frequency in SPAN_FCLK])
    else:
        generator = f"benches/model_bench.py, bench model, corner {corner['name']}, {fclk / 1e9:g} GHz, schematic"
        table, cpu_tables = tables.make(corner, period, folder, "search", generator, log)
    path = folder / "tables.json"
    if span_folder:
        target = Path(span_folder) / f"tables_{corner['name']}.json"
        shutil.copyfile(path, target)
        log.append(f"table copied to {target}")
        progress(log[-1])

    # Run the model from reset, at most twice the specification's lock time
    run = model_runs()
    limit = run.lock_limit_ns()
    before = own_cpu()
    started = time.monotonic()
    result = run.cold_start(path, fclk, folder / "cold_start", seed=SEED, max_ns=run.run_length_ns(limit))
    cpu_model = own_cpu() - before
    log += trajectory_lines(result["cycles"])
    for false in result["false_locks"]:
        log.append(f"false lock: the lock flag rose at {false['time_ns']:.1f} ns with the line "
                   f"{false['error_ps']:+.2f} ps from one period")
    figure = run.lock_figure(result, limit)
    if result["locked"]:
        log.append(f"locked at one period, lock time {figure:.1f} ns, STEP {result['step']}")
    else:
        log.append(f"no lock at one period was seen in the {figure:.1f} ns of the run, {run.RUN_PER_LIMIT:g} times the "
                   f"specification's {limit:g} ns, so its end stands as the lock time")
    log.append(f"CPU: tables {cpu_tables:.0f} s (ngspice, runs side by side), model {cpu_model:.0f} s "
               f"({time.monotonic() - started:.0f} s wall); model log {result['log']}")
    (folder / "model_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-2 - len(result["false_locks"]):]:
        progress(line)
    print(f"lock_time_ns = {figure:.3f}")


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else "model"
    if bench != "model":
        sys.exit(f"unknown bench {bench!r}; the loop bench is benches/loop.py")
    run_bench(model_main, bench)
