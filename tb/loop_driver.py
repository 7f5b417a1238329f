"""Closed loop of the RTL and the edge model, and a register port master"""

from dataclasses import dataclass

from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time

# Read the outputs this long after a rising edge of clk_logic, once the flops have settled
READ_DELAY_FS = 1000


def level(handle):
    """A signal's value as an integer, or None when any bit is x or z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


@dataclass
class Row:
    cycle: int
    time_ps: float
    period_ps: float
    coarse: int
    fine: int
    lock: int
    late: int
    edges: list


class ClosedLoop:
    """Drives clk_logic and pd_late of a logic instance from the edge model.

    At each rising edge the code the logic has just issued goes through the model's logic cycle,
    and the decision of that cycle is set on pd_late at the falling edge, so the logic acts on it
    at the next rising edge, as the divider's hold strobe arranges in the hardware.
    """

    def __init__(self, model, clock, late, coarse, fine, lock):
        self.model = model
        self.clock = clock
        self.late = late
        self.coarse = coarse
        self.fine = fine
        self.lock = lock
        self.rows = []
        self.unknown = []
        self.running = False
        self.stopping = False
        self.resumed = Event()
        self.stopped = Event()
        self.watchers = []
        self.task = None
        self.last_code = None

    def start(self):
        self.running = True
        self.resumed.set()

    def stop(self):
        """Stop the clock low at the end of the present cycle."""
        self.stopping = self.running

    async def halt(self):
        """Stop the clock and wait until it has stopped."""
        if self.running:
            self.stopped.clear()
            self.stopping = True
            await self.stopped.wait()

    async def run(self):
        while True:
            if not self.running:
                self.resumed.clear()
                await self.resumed.wait()
                continue
            period = self.model.period_ps
            half_fs = int(round(4 * period * 1000))
            start = float(get_sim_time("ps"))
            self.clock.value = 1
            await Timer(READ_DELAY_FS, "fs")

            # Take the code just issued
            coarse, fine, lock = level(self.coarse), level(self.fine), level(self.lock)
            if coarse is None or fine is None or lock is None:
                self.unknown.append((len(self.rows), start))
                coarse, fine = self.last_code if self.last_code else (0, 0)
                lock = -1
            self.last_code = (coarse, fine)
            edges, late = self.model.logic_cycle(start, coarse, fine)
            row = Row(len(self.rows), start, period, coarse, fine, lock, late, edges)
            self.rows.append(row)
            for watch in self.watchers:
                watch(row)

            await Timer(half_fs - READ_DELAY_FS, "fs")
            self.clock.value = 0
            self.late.value = late
            await Timer(half_fs, "fs")
            if self.stopping:
                self.stopping = False
                self.running = False
                self.stopped.set()

    async def cycles(self, count):
        """Wait for count more rising edges of clk_logic and the rows they make."""
        for _ in range(count):
            await RisingEdge(self.clock)
        await Timer(2 * READ_DELAY_FS, "fs")

    def rows_since(self, time_ps):
        return [row for row in self.rows if row.time_ps >= time_ps]


class RegisterPort:
    """APB master on pclk, one access at a time."""

    def __init__(self, dut, limit=500):
        self.dut = dut
        self.limit = limit
        self.incomplete = 0

    async def access(self, write, address, data=0):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        waited = 0
        while True:
            await RisingEdge(dut.pclk)
            waited += 1
            if dut.pready.value == 1 or waited >= self.limit:
                break
        done = dut.pready.value == 1
        value = level(dut.prdata)
        dut.psel.value = 0
        dut.penable.value = 0
        if not done:
            self.incomplete += 1
        return value if done else None

    async def read(self, address):
        return await self.access(False, address)

    async def write(self, address, data):
        return await self.access(True, address, data)
