#!/usr/bin/env python3
"""Edge-model and whole-loop benches"""

import os
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, environment, progress, run_bench  # noqa: E402

# Import the model package before the loop bench, which puts benches/ first on the path again
from model import loop as measure  # noqa: E402
from model import tables  # noqa: E402
from model.agreement import settled_error, trajectory_error  # noqa: E402

import loop as transistors  # noqa: E402

# Put the root ahead of benches/ again, since the model runs' Python inherits this path
while str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

MODEL_FCLK = 2.0e9
LOOP_FCLK = 2.5e9
SPAN_FCLK = (2.0e9, 2.5e9)
SEED = 1

# Set to a folder to also write the table with fine tables at every code that holds lock from
# 2.0 to 2.5 GHz, for the logic bench (see the README)
SPAN_VARIABLE = "OUTQUAD_TABLES_OUT"


def model_runs():
    """The edge model's entry points, which fail the bench when they are missing."""
    try:
        from model.run import cold_start, from_preset
    except ImportError as error:
        raise BenchError(f"the edge model (model/run.py) can't be imported: {error}") from None
    return cold_start, from_preset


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
    log = [f"Edge model at {corner['name']}, {fclk / 1e9:g} GHz: delay tables from block runs (schematic), "
           f"logic RTL in Icarus under cocotb"]

    # Take the tables at the corner
    span_folder = os.environ.get(SPAN_VARIABLE)
    if span_folder:
        generator = (f"benches/model_bench.py with OUTQUAD_TABLES_OUT set, under signoff sim, bench model, corner {corner['name']}, "
                     f"{fclk / 1e9:g} GHz, fine tables at every code that holds lock from 2.0 to 2.5 GHz, schematic, "
                     f"cell {tables.TABLED_CELL} tabled, run folder {folder}")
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

    # Run the model from reset
    cold_start, _ = model_runs()
    before = own_cpu()
    started = time.monotonic()
    result = cold_start(path, fclk, folder / "cold_start", seed=SEED)
    cpu_model = own_cpu() - before
    log += trajectory_lines(result["cycles"])
    log.append(f"locked {int(result['locked'])}, lock time "
               f"{'none' if result['lock_time_ns'] is None else format(result['lock_time_ns'], '.1f') + ' ns'}, "
               f"STEP {result['step']}")
    log.append(f"CPU: tables {cpu_tables:.0f} s (ngspice), model {cpu_model:.0f} s "
               f"({time.monotonic() - started:.0f} s wall); model log {result['log']}")
    (folder / "model_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-2:]:
        progress(line)
    if not result["locked"] or result["lock_time_ns"] is None:
        raise BenchError(f"the model did not lock at {corner['name']}; see {folder / 'model_log.txt'}")
    print(f"lock_time_ns = {result['lock_time_ns']:.3f}")


def loop_main():
    corner = environment()
    folder = corner["dir"]
    fclk = corner["fclk"] or LOOP_FCLK
    period = 1.0 / fclk
    period_ps = period * 1e12
    log = [f"Whole loop at {corner['name']}, {fclk / 1e9:g} GHz, {transistors.SOURCE_VPP * 1e3:.0f} mVpp "
           f"(schematic, logic RTL in Icarus by d_cosim), then the edge model from the same preset"]

    # Place the preset from the tables
    generator = f"benches/model_bench.py, bench loop, corner {corner['name']}, {fclk / 1e9:g} GHz, schematic"
    table, cpu_tables = tables.make(corner, period, folder, "preset", generator, log)
    found = tables.preset(table, period_ps)
    first_late = measure.first_late_code(found["crossing"])
    preset = measure.preset_fine(first_late, transistors.PRESET_DISTANCE)
    step = int(round(found["step"]))
    lsb = tables.CELLS * (tables.cell_delay(table, found["coarse"], 127)
                          - tables.cell_delay(table, found["coarse"], 0)) / 127
    phase_step = (found["crossing"] - preset) * lsb
    log.append(f"tables: crossing at coarse {found['coarse']} fine {found['crossing']:.2f}, at coarse "
               f"{found['other']} fine {found['other_crossing']:.2f}; coarse step {found['step']:.2f} LSB, "
               f"line LSB {lsb:.3f} ps")
    log.append(f"preset: coarse {found['coarse']}, fine {preset} ({transistors.PRESET_DISTANCE} LSB below the first "
               f"late code {first_late}), STEP {step}; phase step {phase_step:.2f} ps")
    progress(log[-1])

    # Close the loop on transistors
    run = transistors.closed_loop(corner, period, found["coarse"], preset, step, log)
    (folder / "loop_log.txt").write_text("\n".join(log) + "\n")
    print(f"locked = {int(run['locked'])}", flush=True)
    if run["locked"]:
        print(f"static_phase_error_ps = {run['settled'] * 1e12:.4f}", flush=True)

    # Run the model from the same preset and compare
    _, from_preset = model_runs()
    before = own_cpu()
    result = from_preset(folder / "tables.json", fclk, found["coarse"], preset, step, len(run["fine"]),
                         folder / "from_preset", seed=SEED)
    cpu_model = own_cpu() - before
    rows = result["cycles"]
    log += ["model from the preset:"] + trajectory_lines(rows)
    transistor = {"coarse": run["coarse"], "fine": run["fine"]}
    trajectory, worst = trajectory_error(transistor, rows, step, lsb, phase_step)
    settled = settled_error(run["settled"] * 1e12, rows, run["first"], len(run["fine"]), phase_step)
    log.append(f"trajectory: largest line-code difference {worst['difference']:.0f} LSB at cycle {worst['cycle']}, "
               f"{trajectory:.1f} % of the {phase_step:.2f} ps phase step")
    log.append(f"settled: transistors {run['settled'] * 1e12:+.3f} ps, model {settled['model_ps']:+.3f} ps over "
               f"cycles {run['first']} to {len(run['fine']) - 1}, {settled['pct']:.1f} % of the phase step")
    log.append(f"CPU: tables {cpu_tables:.0f} s, closed loop {run['cpu']:.0f} s (ngspice), model {cpu_model:.0f} s")
    (folder / "loop_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-3:]:
        progress(line)

    print(f"trajectory_error_pct = {trajectory:.3f}")
    print(f"settled_phase_error_pct = {settled['pct']:.3f}")


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else "model"
    if bench not in ("model", "loop"):
        sys.exit(f"unknown bench {bench!r}; use model or loop")
    run_bench(model_main if bench == "model" else loop_main, bench)
