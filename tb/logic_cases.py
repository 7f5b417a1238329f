"""Logic bench cases against the edge model"""

import copy
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.edge import EdgeModel, boundary_step, load_tables
from tb.lock_gaps import gap_range, lock_gaps
from tb.loop_driver import ClosedLoop, RegisterPort

STATUS, COARSE, FINE, STEP, CONTROL, OVERRIDE_COARSE, OVERRIDE_FINE = range(7)
RESTART, FREEZE, OVERRIDE = 0b001, 0b010, 0b100
STATE_SEARCH_SHORT, STATE_TRACK, STATE_OVERRIDE = 0, 4, 5
LOSS = 0b10
DEFAULT_STEP = 33
PHASE_PS = 3.0
LOCK_TIME_NS = 1500.0
STEP_TOLERANCE = 2.0
# inside the README's safe override columns at every corner and both frequencies
READ_OVERRIDE = (2, 70)
COLD_FREQUENCIES = [2.0e9 + 0.5e9 * index / 19 for index in range(20)]
# Codes that a power-up can leave in the line's retime flops: at tt and ss, codes whose cell-1 delay
# puts a falling edge of tap 1 at the load strobe's rise at 2.5 GHz; at ff, the longest code
POWER_UP_CODES = {"tt": (28, 23), "ss": (23, 23), "ff": (31, 127)}


def boundary_class(lower):
    """Trailing ones of the lower coarse code, as the logic classes its steps."""
    count = 0
    while count < 4 and (lower >> count) & 1:
        count += 1
    return count


def table_step(tables, lower, fine):
    """The table's step across a boundary for the log, or the reason there is none."""
    try:
        return f"{boundary_step(tables, lower, fine):.2f} LSB"
    except ValueError as error:
        return f"none ({error})"


def class_steps(dut):
    """The logic's steps of each boundary class (up/down), class 0 first, with * on the measured ones."""
    up = int(dut.u_loop.class_steps.value)
    down = int(dut.u_loop.down_steps.value)
    known = int(dut.u_loop.class_known.value)
    return " ".join(f"{(up >> (7 * index)) & 0x7f}/{(down >> (7 * index)) & 0x7f}{'*' if known >> index & 1 else ''}"
                    for index in range(5))


class Bench:
    def __init__(self, dut, tables, seed):
        self.dut = dut
        self.tables = tables
        self.seed = seed
        self.checks = []
        self.port = RegisterPort(dut)
        self.pclk = None
        self.release = 0.0
        self.window_misses = 0
        self.lock_gaps = []
        model = EdgeModel(tables, 2.0e9, seed=seed)
        self.loop = ClosedLoop(model, dut.clk_logic, dut.pd_late, dut.coarse, dut.fine, dut.lock)

    @property
    def model(self):
        return self.loop.model

    def check(self, ok, name, figure=None):
        ok = bool(ok)
        record = {"name": name, "pass": ok}
        if figure is not None:
            record["figure"] = figure
        self.checks.append(record)
        self.dut._log.info("%s  %s", "PASS" if ok else "FAIL", name)
        return ok

    def note(self, text):
        self.dut._log.info("    %s", text)

    def now(self):
        return float(get_sim_time("ps"))

    def line_error(self):
        return self.loop.rows[-1].edges[-1].error_ps

    def start_pclk(self, period_ps):
        if self.pclk is not None:
            self.pclk.stop()
        self.pclk = Clock(self.dut.pclk, period_ps, "ps", impl="gpi")
        self.pclk.start()

    async def start_from_reset(self, fclk, tables=None, start=(0, 0)):
        """Reset the logic and start the line afresh, every cell at the start code."""
        dut = self.dut
        await self.loop.halt()
        dut.rst_n.value = 0
        dut.presetn.value = 0
        self.window_misses += self.model.window_misses
        self.loop.model = EdgeModel(tables or self.tables, fclk, seed=self.seed, coarse=start[0], fine=start[1])
        self.loop.last_code = None
        self.port.incomplete = 0
        await Timer(20, "ns")
        dut.presetn.value = 1
        self.loop.start()
        await RisingEdge(dut.clk_logic)
        await RisingEdge(dut.clk_logic)
        await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1
        self.release = self.now()

    async def run_to_lock(self, limit):
        """Cycles from now to the lock flag, or None after limit cycles."""
        for cycle in range(1, limit + 1):
            await self.loop.cycles(1)
            if self.loop.rows[-1].lock == 1:
                return cycle
        return None

    async def lock_from_reset(self, name, fclk, tables=None, verbose=False, start=(0, 0)):
        """Lock from reset and check the period, the lock time, STATUS and STEP."""
        tables = tables or self.tables
        await self.start_from_reset(fclk, tables, start)
        period = self.model.period_ps
        limit = int(LOCK_TIME_NS * 1000 / (8 * period))
        cycles = await self.run_to_lock(limit)
        lock_ns = "no lock" if cycles is None else f"{(self.loop.rows[-1].time_ps - self.release) / 1000:.1f} ns"
        error = self.line_error()
        status = await self.port.read(STATUS)
        step = await self.port.read(STEP)
        if verbose or cycles is None:
            self.note(f"{name}: lock after {cycles} cycles, line {error:+.2f} ps, STATUS {status}, STEP {step}")
        ok = (cycles is not None and abs(error) < PHASE_PS and status is not None and status & 1
              and not status & 0b100 and status >> 5 == STATE_TRACK)
        self.check(ok, f"{name}: locked at one period within 1.5 us ({lock_ns}, line {error:+.2f} ps)")
        return cycles, status, step

    def expected_step(self, tables):
        """The table's step across the boundary that calibration measured, at the lock's fine code."""
        coarse, fine = self.loop.last_code
        down = int(self.dut.u_loop.cal_down.value)
        lower = coarse if down else coarse - 1
        at_lower = fine if down else fine + boundary_step(tables, lower, 64)
        return lower, boundary_step(tables, lower, min(max(at_lower, 0), 127))

    async def cold_start(self, name, fclk):
        cycles, status, step = await self.lock_from_reset(name, fclk)
        if cycles is None or status is None or step is None:
            self.check(False, f"{name}: STEP within 2 LSB of the table's step (no lock)")
            return
        if status & 0b11000:
            self.check(False, f"{name}: STEP within 2 LSB of the table's step (calibration failed or skipped, "
                              f"STATUS {status})")
            return
        lower, expected = self.expected_step(self.tables)
        self.check(abs(step - expected) <= STEP_TOLERANCE,
                   f"{name}: STEP {step} within 2 LSB of the {lower}-to-{lower + 1} step, {expected:.1f} LSB")

    async def out_of_range(self, name, fclk):
        """Lock at one period or stop at an end, never lock at two periods."""
        await self.start_from_reset(fclk)
        period = self.model.period_ps
        cycles = await self.run_to_lock(int(LOCK_TIME_NS * 1000 / (8 * period)))
        error = self.line_error()
        status = await self.port.read(STATUS)
        self.note(f"{name}: lock after {cycles} cycles, line {error + period:.1f} ps against a {period:.1f} ps period, "
                  f"STATUS {status}")
        one_period = cycles is not None and abs(error) < PHASE_PS
        end_stop = status is not None and bool(status & 0b100) and not status & 1
        self.check(one_period or end_stop, f"{name}: locked at one period or stopped at an end, never at two periods")


async def corner_cases(bench, corner):
    """Cold starts across the band, the two frequencies outside it, drift ramps and power-up codes, at one corner."""
    for fclk in COLD_FREQUENCIES:
        await bench.cold_start(f"cold start {corner} {fclk / 1e9:.3f} GHz", fclk)
    for fclk in (1.9e9, 2.6e9):
        await bench.out_of_range(f"out of band {corner} {fclk / 1e9:.1f} GHz", fclk)
    await drift(bench, corner, 0.8, 1.2)
    await drift(bench, corner, 1.2, 0.8)
    code = POWER_UP_CODES[corner]
    for fclk in (2.5e9, 2.0e9):
        await bench.lock_from_reset(f"power-up code {corner} {fclk / 1e9:.1f} GHz, line from coarse {code[0]} "
                                    f"fine {code[1]}", fclk, verbose=True, start=code)


async def drift(bench, corner, first, second, per_unit=40000):
    """Scale the whole line to first, then second, then back; lock must hold across known classes."""
    name = f"drift {corner} {first:.2f} then {second:.2f}"
    cycles, status, step = await bench.lock_from_reset(f"{name} start", 2.0e9)
    if cycles is None:
        bench.check(False, f"{name}: no lock to start from")
        return
    known = set()
    if status is not None and not status & 0b11000:
        known.add(boundary_class(bench.expected_step(bench.tables)[0]))
    await bench.port.write(STATUS, 0b10)
    tally = {"up": 0, "down": 0, "first": 0, "wrong": 0, "worst": 0.0, "locked": 0, "at": None, "over": 0}
    last = {"coarse": bench.loop.last_code[0], "lock": bench.loop.rows[-1].lock,
            "fine": bench.loop.last_code[1], "error": bench.line_error()}
    locks, drops = [last["lock"]], []

    def watch(row):
        locks.append(row.lock)
        if row.lock == 1:
            tally["locked"] += 1
            worst = max(abs(edge.error_ps) for edge in row.edges)
            if worst > tally["worst"]:
                tally["worst"], tally["at"] = worst, (row.cycle, row.coarse, row.fine)
            if worst > PHASE_PS and tally["over"] < 5:
                tally["over"] += 1
                bench.note(f"cycle {row.cycle}: line error over 3 ps with lock high, edges "
                           + ", ".join(f"{edge.codes[0]} {edge.codes[3]} {edge.error_ps:+.2f}" for edge in row.edges))
        if row.coarse != last["coarse"]:
            up = row.coarse > last["coarse"]
            tally["up" if up else "down"] += 1
            boundary = last["coarse"] if up else row.coarse
            first_crossing = boundary_class(boundary) not in known
            if last["lock"] == 1:
                tally["first"] += first_crossing
                tally["wrong"] += (row.lock == 1) == first_crossing
                known.add(boundary_class(boundary))
                if first_crossing and row.lock == 0:
                    drops.append(len(locks) - 1)
            bench.note(f"cycle {row.cycle}: scale {bench.model.scale:.3f}, carry {last['coarse']} to {row.coarse}, "
                       f"class {boundary_class(boundary)} {'first' if first_crossing else 'repeat'}, fine {last['fine']} "
                       f"to {row.fine} (line {last['error']:+.2f} to {row.edges[-1].error_ps:+.2f} ps), "
                       f"table step {table_step(bench.tables, boundary, last['fine'] if up else row.fine)}, "
                       f"class steps {class_steps(bench.dut)}, lock {row.lock}")
        last["coarse"], last["lock"] = row.coarse, row.lock
        last["fine"], last["error"] = row.fine, row.edges[-1].error_ps

    bench.loop.watchers.append(watch)
    try:
        for target in (first, second, 1.0):
            start = bench.model.scale
            length = int(per_unit * abs(target - start))
            for index in range(length):
                await bench.loop.cycles(1)
                bench.model.scale = start + (target - start) * (index + 1) / length
        await bench.loop.cycles(80)
    finally:
        bench.loop.watchers.remove(watch)
    status = await bench.port.read(STATUS)
    bench.note(f"{name}: {tally['up']} carries up, {tally['down']} down, {tally['first']} first crossings, "
               f"worst line error with lock high {tally['worst']:.2f} ps over {tally['locked']} cycles "
               f"(cycle, coarse, fine {tally['at']})")
    bench.check(tally["up"] >= 3 and tally["down"] >= 3 and bench.loop.rows[-1].lock == 1
                and status is not None and not status & 0b10,
                f"{name}: three or more carries each way, locked at the end, no loss in STATUS")
    bench.check(tally["wrong"] == 0, f"{name}: lock kept across every repeat crossing, dropped at every first")
    # Give the worst error as printed, and no figure when lock never rose
    worst = round(tally["worst"], 2) if tally["locked"] else None
    bench.check(tally["locked"] > 0 and tally["worst"] <= PHASE_PS,
                f"{name}: line within 3 ps whenever lock is high (worst {tally['worst']:.2f} ps)", worst)

    # Count the cycles the lock pin stays low at each first carry
    try:
        gaps = lock_gaps(locks, drops)
        shortest, longest = gap_range(gaps)
        measured = f"{shortest} to {longest} logic cycles at {len(gaps)} first {'carry' if len(gaps) == 1 else 'carries'}"
    except ValueError as error:
        gaps, measured = [], str(error)
    bench.note(f"{name}: lock pin low for {gaps} logic cycles at its first carries")
    bench.lock_gaps.append({"case": name, "corner": corner, "gaps": gaps})
    bench.check(bool(gaps), f"{name}: lock pin high again after every first carry ({measured})")
    bench.model.scale = 1.0


def scaled_steps(tables, step, fclk=2.0e9):
    """The same tables with every coarse step scaled to about step fine codes, about the code that
    comes nearest a quarter period at fclk, so that the line still reaches one period there."""
    quarter = 1e12 / fclk / 4
    pivot = min(range(len(tables.coarse_rise)), key=lambda code: abs(tables.coarse_rise[code] - quarter))
    factor = step / boundary_step(tables, min(pivot, len(tables.coarse_rise) - 2), 64)
    scaled = copy.deepcopy(tables)
    for delays in (scaled.coarse_rise, scaled.coarse_fall):
        delays[:] = delays[pivot] + (delays - delays[pivot]) * factor
    scaled.cache = {}
    return scaled


def scaled_at_calibration(tables, step, fclk=2.0e9):
    """The tables with their coarse steps scaled, about the same code as scaled_steps, so that no step
    that calibration can measure exceeds step fine codes, with that largest step and the pivot's step
    at fine 64. Calibration hands over below the crossing, locks at a fine code under one step and
    steps coarse down, so it measures the boundaries up to two below the pivot at fine codes from 0
    to about two steps."""
    quarter = 1e12 / fclk / 4
    pivot = min(range(len(tables.coarse_rise)), key=lambda code: abs(tables.coarse_rise[code] - quarter))
    boundaries = [lower for lower in (pivot - 2, pivot - 1, pivot) if 0 <= lower < len(tables.coarse_rise) - 1]

    def scale(factor):
        scaled = copy.deepcopy(tables)
        for delays in (scaled.coarse_rise, scaled.coarse_fall):
            delays[:] = delays[pivot] + (delays - delays[pivot]) * factor
        scaled.cache = {}
        largest = max(boundary_step(scaled, lower, fine) for lower in boundaries
                      for fine in range(0, int(2 * step) + 2, 2))
        return scaled, largest

    # Refine the factor, since the fine LSB changes over the codes the steps span
    factor = 1.0
    for _ in range(4):
        factor *= step / scale(factor)[1]
    scaled, largest = scale(factor)
    return scaled, largest, boundary_step(scaled, min(pivot, len(tables.coarse_rise) - 2), 64)


async def calibration_cases(bench):
    # Steps of 10 LSB are below the accepted 12 LSB
    name = "calibration with 10 LSB steps, 2.0 GHz"
    cycles, status, step = await bench.lock_from_reset(name, 2.0e9, scaled_steps(bench.tables, 10.0), True)
    bench.check(status is not None and status & 0b1000 and not status & 0b10000 and step == DEFAULT_STEP,
                f"{name}: calibration failed in STATUS, default step kept (STATUS {status}, STEP {step})")

    # Steps of 8 LSB at fine 64 stay under 12 LSB at the low fine codes where calibration measures,
    # which the 10 LSB case above does not (it reads 12 LSB there and accepts)
    name = "calibration with 8 LSB steps, 2.0 GHz"
    cycles, status, step = await bench.lock_from_reset(name, 2.0e9, scaled_steps(bench.tables, 8.0), True)
    bench.check(status is not None and status & 0b1000 and not status & 0b10000 and step == DEFAULT_STEP,
                f"{name}: calibration failed in STATUS, default step kept (STATUS {status}, STEP {step})")

    # Steps of at most 10 LSB where calibration measures, whatever they are at fine 64
    name = "calibration with 10 LSB steps at the fine codes it measures, 2.0 GHz"
    tables, largest, at_64 = scaled_at_calibration(bench.tables, 10.0)
    bench.note(f"{name}: largest step {largest:.1f} LSB at the codes calibration measures, {at_64:.1f} LSB at fine 64")
    cycles, status, step = await bench.lock_from_reset(name, 2.0e9, tables, True)
    bench.check(status is not None and status & 0b1000 and not status & 0b10000 and step == DEFAULT_STEP,
                f"{name}: calibration failed in STATUS, default step kept (STATUS {status}, STEP {step})")

    # A line that reaches one period at coarse 0 cannot step below it
    name = "calibration at coarse 0, 2.0 GHz"
    tables = copy.deepcopy(bench.tables)
    shift = 125.5 - tables.cell_delay(1, 0)
    tables.coarse_rise += shift
    tables.coarse_fall += shift
    tables.cache = {}
    cycles, status, step = await bench.lock_from_reset(name, 2.0e9, tables, True)
    bench.check(status is not None and status & 0b10000 and not status & 0b1000 and step == DEFAULT_STEP,
                f"{name}: calibration skipped in STATUS, default step kept (STATUS {status}, STEP {step})")


async def line_jump(bench):
    name = "line jump of 30 ps, tap 4 against tap 0, 2.0 GHz"
    cycles, _, _ = await bench.lock_from_reset(f"{name} start", 2.0e9)
    await bench.port.write(STATUS, 0b10)
    bench.model.scale = 1.0 - 30.0 / 500.0
    dropped = None
    for cycle in range(40):
        await bench.loop.cycles(1)
        if bench.loop.rows[-1].lock != 1:
            dropped = cycle
            break
    before = bench.loop.last_code[1]
    await bench.loop.cycles(1)
    change = bench.loop.last_code[1] - before
    bench.note(f"{name}: lock dropped after {dropped} cycles at fine {before}, next fine change {change}")
    bench.check(dropped is not None and abs(change) == 4, f"{name}: lock drops, and tracking returns to 4 LSB")
    relock = await bench.run_to_lock(400)
    status = await bench.port.read(STATUS)
    bench.check(relock is not None and status is not None and status & 0b10 and abs(bench.line_error()) < PHASE_PS,
                f"{name}: loss of lock in STATUS, relocked at one period (STATUS {status})")
    bench.model.scale = 1.0


async def clock_stop(bench):
    name = "clock stop at 2.5 GHz, restart at 2.0 GHz"
    await bench.lock_from_reset(f"{name} start", 2.5e9)
    await bench.loop.halt()
    await Timer(2, "us")
    bench.check(bench.dut.lock.value == 0, f"{name}: lock clear while clk_logic is stopped")
    bench.model.set_frequency(2.0e9)
    tally = {"worst": 0.0, "locked": 0, "searched": False, "first": None}

    def watch(row):
        if row.lock == 1:
            tally["locked"] += 1
            tally["worst"] = max(tally["worst"], max(abs(edge.error_ps) for edge in row.edges))
            if tally["first"] is None:
                tally["first"] = len(bench.loop.rows) - start
        if row.coarse == 0 and int(bench.dut.u_loop.state.value) == STATE_SEARCH_SHORT:
            tally["searched"] = True

    start = len(bench.loop.rows)
    bench.loop.watchers.append(watch)
    bench.loop.start()
    try:
        await bench.loop.cycles(400)
    finally:
        bench.loop.watchers.remove(watch)
    status = await bench.port.read(STATUS)
    bench.note(f"{name}: search from coarse 0 {tally['searched']}, lock at cycle {tally['first']}, "
               f"worst line error with lock high {tally['worst']:.2f} ps, STATUS {status}")
    bench.check(tally["searched"] and tally["first"] is not None and tally["first"] > 40,
                f"{name}: search from minimum delay, lock qualified afresh")
    bench.check(tally["locked"] > 0 and tally["worst"] <= PHASE_PS,
                f"{name}: line within 3 ps whenever lock is high (worst {tally['worst']:.2f} ps)")
    bench.check(status is not None and status & 0b11 == 0b11, f"{name}: loss of lock kept in STATUS, locked")


async def controls(bench):
    """Freeze, override and its release, and restart."""
    name = "freeze"
    await bench.lock_from_reset(f"{name} start", 2.0e9)
    await bench.loop.cycles(64)
    await bench.port.write(CONTROL, FREEZE)
    await bench.loop.cycles(2)
    frozen = (bench.loop.last_code, bench.loop.rows[-1].lock)
    bench.model.scale = 1.0 + 2.0 / 500.0
    still = True
    for _ in range(40):
        await bench.loop.cycles(1)
        still &= (bench.loop.last_code, bench.loop.rows[-1].lock) == frozen
    bench.check(still and frozen[1] == 1, f"{name}: codes and lock held while the line moves 2 ps")
    await bench.port.write(CONTROL, 0)
    await bench.loop.cycles(60)
    status = await bench.port.read(STATUS)
    bench.check(status is not None and status & 0b11 == 0b01 and abs(bench.line_error()) < 1.0,
                f"{name} release: tracked again with no loss of lock (STATUS {status}, "
                f"line {bench.line_error():+.2f} ps)")
    bench.model.scale = 1.0

    name = "override"
    await bench.lock_from_reset(f"{name} start", 2.5e9)
    await bench.port.write(OVERRIDE_COARSE, 6)
    await bench.port.write(OVERRIDE_FINE, 20)
    await bench.port.write(CONTROL, OVERRIDE)
    await bench.loop.cycles(8)
    bench.check(bench.loop.last_code == (6, 20) and bench.loop.rows[-1].lock == 0,
                f"{name}: codes follow OVERRIDE, lock clear")
    start = len(bench.loop.rows)
    await bench.port.write(CONTROL, 0)
    await bench.loop.cycles(2)
    codes = [(row.coarse, row.fine) for row in bench.loop.rows[start:] if (row.coarse, row.fine) != (6, 20)]
    bench.check(codes and codes[0] == (0, 0), f"{name} release: search restarts at minimum delay")
    relock = await bench.run_to_lock(470)
    bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS,
                f"{name} release: locked at one period ({bench.line_error():+.2f} ps)")

    name = "restart"
    start = len(bench.loop.rows)
    await bench.port.write(CONTROL, RESTART)
    await bench.loop.cycles(2)
    restarted = any((row.coarse, row.fine, row.lock) == (0, 0, 0) for row in bench.loop.rows[start:])
    bench.check(restarted, f"{name}: search restarts at minimum delay, lock clear")
    relock = await bench.run_to_lock(470)
    control = await bench.port.read(CONTROL)
    bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS and control == 0,
                f"{name}: locked at one period again, CONTROL reads 0")


async def reset_with_command(bench):
    """rst_n alone while a CONTROL write is still in its handshake."""
    name = "logic reset with a freeze write pending"
    dut = bench.dut
    await bench.lock_from_reset(f"{name} start", 2.0e9)
    write = cocotb.start_soon(bench.port.write(CONTROL, FREEZE))
    while int(dut.u_regs.busy.value) == 0:
        await RisingEdge(dut.pclk)
    dut.rst_n.value = 0
    await Timer(20, "ns")
    await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1
    await write
    await bench.loop.cycles(8)
    control = await bench.port.read(CONTROL)
    freeze = int(dut.u_regs.freeze.value)
    bench.note(f"{name}: CONTROL reads {control}, freeze in force {freeze}, write incomplete {bench.port.incomplete}")
    bench.check(bench.port.incomplete == 0 and control is not None and (control >> 1) & 1 == freeze,
                f"{name}: the write completes, CONTROL reads back what is in force")
    await bench.port.write(CONTROL, 0)
    relock = await bench.run_to_lock(470)
    bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS, f"{name}: locked at one period again")


async def reset_hold_access(bench):
    """Writes and reads while rst_n is held low for 2.2 us, with clk_logic running and with it stopped."""
    dut = bench.dut
    for running, override in ((True, (12, 40)), (False, (9, 70))):
        name = f"logic reset held 2.2 us, clk_logic {'running' if running else 'stopped'}"
        await bench.lock_from_reset(f"{name} start", 2.0e9)
        await bench.port.write(STATUS, LOSS)
        if not running:
            await bench.loop.halt()
        held = bench.now()
        dut.rst_n.value = 0

        # Write early in the reset, read back early and late
        await Timer(200, "ns")
        await bench.port.write(OVERRIDE_COARSE, override[0])
        await bench.port.write(OVERRIDE_FINE, override[1])
        await bench.port.write(CONTROL, OVERRIDE)
        reads = []
        for wait_ns in (0, 1500):
            if wait_ns:
                await Timer(wait_ns, "ns")
            reads.append({address: await bench.port.read(address)
                          for address in (CONTROL, OVERRIDE_COARSE, OVERRIDE_FINE, STATUS, COARSE, FINE, STEP)})
        applied = (int(dut.u_regs.override_en.value), int(dut.coarse.value), int(dut.fine.value))
        remaining = held + 2.2e6 - bench.now()
        if remaining > 0:
            await Timer(int(remaining), "ps")
        dut.rst_n.value = 1
        released = bench.now()
        if not running:
            await Timer(200, "ns")
            bench.loop.start()
        for index, values in enumerate(reads):
            bench.note(f"{name}: reads {'early' if index == 0 else 'late'} " + ", ".join(
                f"{address} {value}" for address, value in values.items()))

        # Every read under reset answers from the loop's reset state and the held writes
        status_late = LOSS if not running else 0
        bench.check(bench.port.incomplete == 0 and all(
            (values[CONTROL], values[OVERRIDE_COARSE], values[OVERRIDE_FINE]) == (OVERRIDE, *override)
            for values in reads), f"{name}: every access completes, writes read back as written")
        bench.check(all((values[COARSE], values[FINE], values[STEP]) == (0, 0, DEFAULT_STEP) for values in reads)
                    and reads[0][STATUS] in (0, LOSS) and reads[1][STATUS] == status_late,
                    f"{name}: reads answer from the loop's reset state (STATUS {reads[0][STATUS]} "
                    f"then {reads[1][STATUS]})")
        bench.check(applied == (0, 0, 0), f"{name}: nothing applied under reset (override, coarse, fine {applied})")

        # The held override is in force after release, with no search between
        await bench.loop.cycles(40)
        codes = {(row.coarse, row.fine) for row in bench.loop.rows if row.time_ps > released}
        bench.note(f"{name}: codes after release {sorted(codes)}")
        bench.check(bench.loop.last_code == override and codes <= {(0, 0), override}
                    and int(dut.u_loop.state.value) == STATE_OVERRIDE and bench.loop.rows[-1].lock == 0,
                    f"{name}: override in force after release, no search")
        await bench.port.write(CONTROL, 0)
        relock = await bench.run_to_lock(470)
        bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS,
                    f"{name}: override released, locked at one period")


async def clock_stop_access(bench):
    """Writes held through a clock stop, and reads across the watchdog's clear."""
    name = "writes while clk_logic is stopped"
    dut = bench.dut
    await bench.lock_from_reset(f"{name} start", 2.0e9)
    await bench.loop.halt()
    await Timer(2, "us")
    await bench.port.write(OVERRIDE_COARSE, 12)
    await bench.port.write(OVERRIDE_FINE, 40)
    await bench.port.write(CONTROL, OVERRIDE)
    control = await bench.port.read(CONTROL)
    override = (await bench.port.read(OVERRIDE_COARSE), await bench.port.read(OVERRIDE_FINE))
    bench.check(control == OVERRIDE and override == (12, 40) and bench.port.incomplete == 0,
                f"{name}: accesses complete, read back as written while stopped")
    bench.check(int(dut.u_regs.override_en.value) == 0, f"{name}: nothing applied while stopped")
    bench.loop.start()
    await bench.loop.cycles(40)
    bench.check(bench.loop.last_code == (12, 40) and int(dut.u_loop.state.value) == STATE_OVERRIDE
                and bench.loop.rows[-1].lock == 0, f"{name}: override in force when the clock returns")
    await bench.port.write(CONTROL, 0)
    relock = await bench.run_to_lock(470)
    bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS,
                f"{name}: override released, locked at one period")

    # Reads back to back while the clock stops and returns, under an override whose COARSE, FINE and
    # STEP differ, so that a read answered for another register shows
    name = "reads around a clock stop"
    code = READ_OVERRIDE
    await bench.port.write(OVERRIDE_COARSE, code[0])
    await bench.port.write(OVERRIDE_FINE, code[1])
    await bench.port.write(CONTROL, OVERRIDE)
    await bench.loop.cycles(8)

    # Expect the default step once the clock has returned, since the loop leaves reset under the override
    in_force = {COARSE: code[0], FINE: code[1], STEP: DEFAULT_STEP}
    reset_state = {COARSE: 0, FINE: 0, STEP: DEFAULT_STEP}
    tally = {"wrong": 0, "dead": 0, "live": 0, "coarse": 0, "fine": 0}
    for delay in range(2, 10):
        await bench.port.read(STATUS)
        await bench.loop.halt()
        while int(dut.clock_dead.value) == 0:
            await RisingEdge(dut.pclk)

        async def restart_later(delay=delay):
            for _ in range(delay):
                await RisingEdge(dut.pclk)
            bench.loop.start()

        cocotb.start_soon(restart_later())
        for index in range(12):
            address = (STEP, COARSE, FINE)[index % 3]
            dead_before = int(dut.clock_dead.value)
            forced = not dead_before and (int(dut.coarse.value), int(dut.fine.value)) == code
            value = await bench.port.read(address)
            dead_after = int(dut.clock_dead.value)
            tally["dead"] += dead_before
            tally["live"] += not dead_before

            # Take the reset state while stopped throughout, the override once it drives the line, either between
            if dead_before and dead_after:
                allowed = {reset_state[address]}
            elif forced:
                allowed = {in_force[address]}
            else:
                allowed = {reset_state[address], in_force[address]}
            if value not in allowed:
                tally["wrong"] += 1
                bench.note(f"restart after {delay}: read {index} of register {address} returned {value}, "
                           f"expected {' or '.join(str(item) for item in sorted(allowed))}")
            elif address in (COARSE, FINE) and value == in_force[address] != reset_state[address]:
                tally["coarse" if address == COARSE else "fine"] += 1
        await bench.loop.cycles(20)
    control = await bench.port.read(CONTROL)
    bench.check(tally["wrong"] == 0 and tally["dead"] > 0 and tally["live"] > 0 and tally["coarse"] > 0
                and tally["fine"] > 0,
                f"{name}: each read returns the register it addressed (COARSE {code[0]}, FINE {code[1]}, "
                f"STEP {in_force[STEP]} in force; {tally['dead']} started while stopped, {tally['live']} after, "
                f"{tally['coarse']} COARSE and {tally['fine']} FINE read the override)")
    bench.check(control == OVERRIDE and int(dut.u_regs.override_en.value) == 1 and bench.loop.last_code == code,
                f"{name}: override restored and in force after the clock returns")
    await bench.port.write(CONTROL, 0)


async def pclk_ratios(bench):
    """Register port at 10 to 400 MHz against clk_logic at 250 MHz."""
    dut = bench.dut
    for megahertz in (10, 25, 50, 100, 125, 200, 250, 400):
        name = f"pclk {megahertz} MHz"
        bench.start_pclk(int(round(1e6 / megahertz)))
        await bench.lock_from_reset(f"{name} start", 2.0e9)
        false_dead = 0
        for _ in range(100):
            await bench.loop.cycles(1)
            false_dead += int(dut.clock_dead.value)
        status = await bench.port.read(STATUS)
        coarse = await bench.port.read(COARSE)
        await bench.port.write(CONTROL, FREEZE)
        control = await bench.port.read(CONTROL)
        await bench.port.write(CONTROL, 0)
        bench.check(false_dead == 0 and bench.port.incomplete == 0 and status is not None and status & 0b11 == 1
                    and coarse == bench.loop.last_code[0] and control == FREEZE,
                    f"{name}: no false clock stop, reads and writes complete and read back")
        await bench.loop.halt()
        waited = 0
        while dut.lock.value == 1 and waited < 200:
            await RisingEdge(dut.pclk)
            waited += 1
        bench.check(dut.lock.value == 0 and waited < 80, f"{name}: clock stop clears lock ({waited} pclk cycles)")
        bench.loop.start()
        relock = await bench.run_to_lock(470)
        bench.check(relock is not None and abs(bench.line_error()) < PHASE_PS,
                    f"{name}: relocked at one period after the clock returns")
    bench.start_pclk(10000)


COMMON = [calibration_cases, line_jump, clock_stop, controls, reset_with_command, reset_hold_access, clock_stop_access,
          pclk_ratios]


@cocotb.test()
async def logic_bench(dut):
    config = json.loads(Path(os.environ["OUTQUAD_RUN"]).read_text())
    tables = load_tables(config["tables"])
    bench = Bench(dut, tables, config["seed"])
    for name in ("pd_late", "clk_logic", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    dut.presetn.value = 0
    bench.start_pclk(10000)
    cocotb.start_soon(bench.loop.run())

    if config["group"] == "corner":
        cases = [lambda bench: corner_cases(bench, tables.corner)]
    else:
        cases = COMMON
    crashed = []
    for case in cases:
        try:
            await case(bench)
        except Exception:
            crashed.append(getattr(case, "__name__", "case"))
            bench.check(False, f"{crashed[-1]}: crashed\n{traceback.format_exc()}")
            await bench.loop.halt()
    bench.check(not bench.loop.unknown and bench.loop.rows, f"{config['group']} cases: no unknown logic output at "
                f"any clk_logic edge ({len(bench.loop.unknown)} of {len(bench.loop.rows)} edges read had one)")
    result = {"checks": bench.checks, "window_misses": bench.window_misses + bench.model.window_misses,
              "lock_gaps": bench.lock_gaps, "crashed": crashed, "complete": True}
    Path(config["result"]).write_text(json.dumps(result, indent=1) + "\n")
