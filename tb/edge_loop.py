"""Model runs of the RTL against the edge model"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.edge import EdgeModel, load_tables, window_errors
from tb.loop_driver import ClosedLoop, RegisterPort

ADDRESS_STATUS = 0
ADDRESS_STEP = 3
STATE_TRACK = 4
PCLK_NS = 10
# A lock flag counts only with the line within the static phase error's bound of one period
PHASE_PS = 3.0

# The loop bench gates clk_logic off for 14 reference periods while the receiver settles
SETTLE_PERIODS = 14


def rows_out(rows, origin_ps, first_cycle):
    """Rows as the interface gives them, each with its windowed line error."""
    tap4 = [edge.tap4_ps for row in rows for edge in row.edges]
    errors = [edge.error_ps for row in rows for edge in row.edges]
    means = window_errors([row.time_ps for row in rows], tap4, errors, [row.period_ps for row in rows])
    out = []
    for row, mean in zip(rows, means):
        if mean is None:
            break
        out.append({"cycle": row.cycle - first_cycle, "time_ns": (row.time_ps - origin_ps) / 1000.0,
                    "coarse": row.coarse, "fine": row.fine, "late": row.late, "lock": row.lock,
                    "error_ps": mean})
    return out


async def cold_start(dut, config, tables):
    fclk = config["fclk_hz"]
    for name in ("pd_late", "clk_logic", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    dut.presetn.value = 0
    Clock(dut.pclk, PCLK_NS, "ns").start()
    await Timer(20, "ns")
    dut.presetn.value = 1

    # Start the clock, then release reset at a falling edge
    model = EdgeModel(tables, fclk, seed=config["seed"])
    loop = ClosedLoop(model, dut.clk_logic, dut.pd_late, dut.coarse, dut.fine, dut.lock)
    cocotb.start_soon(loop.run())
    loop.start()
    await RisingEdge(dut.clk_logic)
    await RisingEdge(dut.clk_logic)
    await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1
    release = float(get_sim_time("ps"))
    dut._log.info("reset released at %.3f ns, %.4f GHz, tables %s", release / 1000, fclk / 1e9, tables.path)

    # Run to the lock flag at one period, or the limit. A flag raised with the line elsewhere is a
    # false lock, which is logged, and the run goes on.
    lock_ps, false_locks, before = None, [], 0
    while lock_ps is None and float(get_sim_time("ps")) - release < config["max_ns"] * 1000.0:
        await loop.cycles(1)
        row = loop.rows[-1]
        if loop.unknown:
            break
        error = row.edges[-1].error_ps
        if row.lock == 1 and abs(error) < PHASE_PS:
            lock_ps = row.time_ps
        elif row.lock == 1 and before == 0:
            false_locks.append({"time_ns": (row.time_ps - release) / 1000.0, "error_ps": error})
            dut._log.info("lock flag at %.1f ns with the line %+.2f ps from one period", false_locks[-1]["time_ns"],
                          error)
        before = row.lock
    await loop.cycles(2)

    # Read STATUS and STEP through the register port while the loop runs on
    port = RegisterPort(dut)
    status = await port.read(ADDRESS_STATUS)
    step = await port.read(ADDRESS_STEP)
    rows = loop.rows_since(release)
    first = rows[0].cycle
    calibrated = status is not None and (status >> 5) == STATE_TRACK
    return {"locked": lock_ps is not None,
            "lock_time_ns": None if lock_ps is None else (lock_ps - release) / 1000.0,
            "status": status, "step": step if calibrated else None,
            "cycles": rows_out(rows, release, first),
            "end_ns": (loop.rows[-1].time_ps - release) / 1000.0, "false_locks": false_locks,
            "unknown": loop.unknown, "incomplete": port.incomplete, "window_misses": model.window_misses,
            "metastable_draws": model.detector.draws}


async def preset(dut, config, tables):
    model = EdgeModel(tables, config["fclk_hz"], seed=config["seed"], coarse=config["coarse"],
                      fine=config["fine"])
    dut.clk_logic.value = 0
    dut.pd_late.value = 0
    await Timer(int(round(SETTLE_PERIODS * model.period_ps * 1000)), "fs")
    loop = ClosedLoop(model, dut.clk_logic, dut.pd_late, dut.coarse, dut.fine, dut.lock)
    cocotb.start_soon(loop.run())
    loop.start()

    # Two cycles more than asked, so that the last rows have their whole error window
    await loop.cycles(config["cycles"] + 2)
    rows = rows_out(loop.rows, 0.0, 0)[:config["cycles"]]
    return {"cycles": rows, "unknown": loop.unknown, "window_misses": model.window_misses,
            "metastable_draws": model.detector.draws}


@cocotb.test()
async def model_run(dut):
    config = json.loads(Path(os.environ["OUTQUAD_RUN"]).read_text())
    tables = load_tables(config["tables"])
    runs = {"cold_start": cold_start, "preset": preset}
    result = await runs[config["mode"]](dut, config, tables)
    result["complete"] = True
    Path(config["result"]).write_text(json.dumps(result, indent=1) + "\n")
    assert not result["unknown"], f"unknown outputs at cycles {result['unknown'][:5]}"
