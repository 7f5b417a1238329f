"""Edge model of the master line"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.detector import Decision
from model.detector import check as check_detector

CELLS = 4
COARSE_CODES = 32
FINE_MAX = 127
EDGES_PER_CYCLE = 8

# Cell 1 takes the logic's code at the falling edge of tap 1 in the fifth reference period of a
# logic cycle (load strobe), and the hold strobe in the seventh period keeps the decision made on
# the sixth rising edge, the first that has passed all four cells at the new code. The strobe lasts
# a period and a half, so that edge lies inside it at every code. A cell 1 longer than half a
# period and the strobe's delay from tap 0 (43 to 82 ps) puts the fourth period's falling edge
# inside it too, and the circuit then takes the code a period earlier than the model. Only a
# power-up code gives such a cell.
LOAD_EDGE = 4
DECISION_EDGE = 5

KEYS = ["generator", "corner", "vdd", "temp", "fclk_hz", "coarse", "fine", "detector", "slew_offset_ps",
        "supply_pct_per_pct", "retime_ps"]


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what}: not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what}: not finite")
    if positive and value <= 0:
        raise ValueError(f"{what}: must be positive, got {value!r}")
    return float(value)


def _delays(values, what, length):
    if not isinstance(values, list) or len(values) != length:
        size = len(values) if isinstance(values, list) else type(values).__name__
        raise ValueError(f"{what}: expected {length} delays, got {size}")
    return np.array([_number(value, f"{what}[{index}]", positive=True) for index, value in enumerate(values)])


def _codes(values, what, highest):
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{what}: expected a list of two or more codes")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= highest:
            raise ValueError(f"{what}[{index}]: not a code from 0 to {highest}: {value!r}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{what}: codes not in increasing order")
    return np.array(values, dtype=float)


def _section(data, key, what):
    if not isinstance(data, dict):
        raise ValueError(f"{what}: expected an object")
    if key not in data:
        raise ValueError(f"{what}: missing key {key!r}")
    return data[key]


@dataclass
class FineTable:
    coarse: int
    codes: np.ndarray
    rise: np.ndarray
    fall: np.ndarray

    def delay(self, fine, edge):
        """Cell delay at this table's coarse code, linear between codes and past the end codes."""
        delays = self.rise if edge == "rise" else self.fall
        index = int(np.clip(np.searchsorted(self.codes, fine, side="right") - 1, 0, self.codes.size - 2))
        low, high = self.codes[index], self.codes[index + 1]
        return delays[index] + (delays[index + 1] - delays[index]) * (fine - low) / (high - low)


@dataclass
class Tables:
    generator: str
    corner: str
    vdd: float
    temp: float
    fclk_hz: float
    coarse_fine: int
    coarse_rise: np.ndarray
    coarse_fall: np.ndarray
    fine: list
    detector: dict
    slew_offset_ps: float
    supply_pct_per_pct: float
    retime_ps: float
    path: str = ""
    cache: dict = field(default_factory=dict, repr=False)

    def fine_table(self, coarse):
        """The fine table nearest the coarse code, the lower one on a tie."""
        return min(self.fine, key=lambda table: (abs(table.coarse - coarse), table.coarse))

    def cell_delay(self, coarse, fine, edge="rise"):
        """One cell's delay in ps at (coarse, fine) for an output rising or falling edge."""
        key = (coarse, fine, edge)
        if key not in self.cache:
            self.cache[key] = self._cell_delay(coarse, fine, edge)
        return self.cache[key]

    def _cell_delay(self, coarse, fine, edge):
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge: 'rise' or 'fall', not {edge!r}")
        if not 0 <= coarse < COARSE_CODES or not 0 <= fine <= FINE_MAX:
            raise ValueError(f"code out of range: coarse {coarse}, fine {fine}")
        base = (self.coarse_rise if edge == "rise" else self.coarse_fall)[coarse]
        table = self.fine_table(coarse)
        return float(base + table.delay(fine, edge) - table.delay(self.coarse_fine, edge))


def parse_tables(data, path=""):
    """Delay tables from their JSON object; any missing or malformed entry raises ValueError."""
    if not isinstance(data, dict):
        raise ValueError("tables: expected a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ValueError(f"tables: missing keys {', '.join(missing)}")
    if not isinstance(data["generator"], str) or not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError("tables: generator and corner must be text")

    # coarse table, every code at one fine code
    coarse = data["coarse"]
    coarse_fine = _section(coarse, "fine", "coarse")
    if isinstance(coarse_fine, bool) or not isinstance(coarse_fine, int) or not 0 <= coarse_fine <= FINE_MAX:
        raise ValueError(f"coarse.fine: not a fine code: {coarse_fine!r}")
    codes = _section(coarse, "codes", "coarse")
    if codes != list(range(COARSE_CODES)):
        raise ValueError(f"coarse.codes: expected 0 to {COARSE_CODES - 1} in order")
    rise = _delays(_section(coarse, "rise_ps", "coarse"), "coarse.rise_ps", COARSE_CODES)
    fall = _delays(_section(coarse, "fall_ps", "coarse"), "coarse.fall_ps", COARSE_CODES)

    # fine tables, each at one coarse code
    if not isinstance(data["fine"], list) or not data["fine"]:
        raise ValueError("fine: expected a list of one or more tables")
    fine = []
    for index, entry in enumerate(data["fine"]):
        what = f"fine[{index}]"
        at = _section(entry, "coarse", what)
        if isinstance(at, bool) or not isinstance(at, int) or not 0 <= at < COARSE_CODES:
            raise ValueError(f"{what}.coarse: not a coarse code: {at!r}")
        fine_codes = _codes(_section(entry, "codes", what), f"{what}.codes", FINE_MAX)
        fine.append(FineTable(at, fine_codes,
                              _delays(_section(entry, "rise_ps", what), f"{what}.rise_ps", fine_codes.size),
                              _delays(_section(entry, "fall_ps", what), f"{what}.fall_ps", fine_codes.size)))
    if len({table.coarse for table in fine}) != len(fine):
        raise ValueError("fine: two tables at one coarse code")

    detector = check_detector(data["detector"])
    return Tables(
        generator=data["generator"], corner=data["corner"],
        vdd=_number(data["vdd"], "vdd", positive=True), temp=_number(data["temp"], "temp"),
        fclk_hz=_number(data["fclk_hz"], "fclk_hz", positive=True),
        coarse_fine=coarse_fine, coarse_rise=rise, coarse_fall=fall, fine=fine,
        detector=detector,
        slew_offset_ps=_number(data["slew_offset_ps"], "slew_offset_ps"),
        supply_pct_per_pct=_number(data["supply_pct_per_pct"], "supply_pct_per_pct"),
        retime_ps=_number(data["retime_ps"], "retime_ps", positive=True),
        path=str(path))


def load_tables(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    try:
        return parse_tables(data, path)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


class Detector:
    """Sense-amplifier flop that samples tap 0 on the rising edge of tap 4, read from its measured table."""

    def __init__(self, tables, seed):
        self.slew_offset_ps = tables.slew_offset_ps
        self.decision = Decision(tables.detector, np.random.default_rng(seed))

    @property
    def draws(self):
        return self.decision.draws

    def late(self, error_ps, period_ps):
        """The table's decision at the line error plus the slew offset, over the whole period.

        A sound detector reads late between its offset and half a period, so a line shorter than
        half a period also reads late, and it decides at random within its window of either turn.
        """
        return self.decision.late(error_ps + self.slew_offset_ps, period_ps)


@dataclass
class Cell:
    """A cell's code history: (time from which it is in force, coarse, fine)."""
    history: list = field(default_factory=list)

    def code_at(self, time_ps):
        for start, coarse, fine in reversed(self.history):
            if start <= time_ps:
                return coarse, fine
        return self.history[0][1:]

    def take(self, time_ps, code):
        if self.history[-1][1:] != tuple(code):
            self.history.append((time_ps, *code))
        del self.history[:-4]


@dataclass
class Edge:
    index: int
    tap0_ps: float
    tap4_ps: float
    error_ps: float
    codes: list
    late: int


class EdgeModel:
    """Four cells that pass every reference edge at the codes they hold, and the detector."""

    def __init__(self, tables, fclk_hz, seed=1, coarse=0, fine=0, start_ps=0.0):
        self.tables = tables
        self.period_ps = 1e12 / _number(fclk_hz, "fclk_hz", positive=True)
        self.detector = Detector(tables, seed)
        self.cells = [Cell([(-math.inf, int(coarse), int(fine))]) for _ in range(CELLS)]
        self.scale = 1.0
        self.supply_pct = 0.0
        self.next_edge_ps = start_ps
        self.edges = 0
        self.window_misses = 0

    def set_frequency(self, fclk_hz):
        self.period_ps = 1e12 / _number(fclk_hz, "fclk_hz", positive=True)

    def factor(self):
        """Delay multiplier for drift and for the supply's departure from nominal."""
        return self.scale * (1.0 - self.tables.supply_pct_per_pct * self.supply_pct / 100.0)

    def delay(self, cell, time_ps, edge):
        coarse, fine = self.cells[cell].code_at(time_ps)
        return self.tables.cell_delay(coarse, fine, edge) * self.factor()

    def reference_edge(self, tap0_ps, load=None):
        """Pass one rising and one falling edge of tap 0 through the line.

        Every cell retimes at the falling edge at its own output and holds the new code from
        retime_ps later. Cell 1 takes load, when given, and every other cell the code that the cell
        before it then holds. A code that lands after the next rising edge has entered the cell
        falls outside the quiet window, and is counted.
        """
        period = self.period_ps
        rise, fall = tap0_ps, tap0_ps + period / 2
        codes = []
        for cell in range(CELLS):
            codes.append(self.cells[cell].code_at(rise))
            rise_in, fall_in = rise, fall
            rise = rise_in + self.delay(cell, rise_in, "rise")
            fall = fall_in + self.delay(cell, fall_in, "fall")
            source = load if cell == 0 else self.cells[cell - 1].code_at(fall)
            if source is not None:
                ready = fall + self.tables.retime_ps
                if tuple(source) != self.cells[cell].code_at(ready) and ready > rise_in + period:
                    self.window_misses += 1
                self.cells[cell].take(ready, source)
        error = rise - tap0_ps - period
        edge = Edge(self.edges, tap0_ps, rise, error, codes, self.detector.late(error, period))
        self.edges += 1
        return edge

    def logic_cycle(self, start_ps, coarse, fine):
        """The eight reference edges of one logic cycle that starts at start_ps with a new code.

        Returns the edges and the decision that the logic reads at its next rising edge.
        """
        edges = []
        for index in range(EDGES_PER_CYCLE):
            load = (int(coarse), int(fine)) if index == LOAD_EDGE else None
            edges.append(self.reference_edge(start_ps + index * self.period_ps, load))
        self.next_edge_ps = start_ps + EDGES_PER_CYCLE * self.period_ps
        return edges, edges[DECISION_EDGE].late


def window_errors(edge_times_ps, tap4_ps, errors_ps, period_ps):
    """Mean line error over the tap 4 rises from 5.5 to 13.5 reference periods after each logic edge.

    These are the rises of the sixth to the thirteenth reference edges, the eight that the transistor
    loop bench averages for the code issued at that edge. The model's logic edge falls on a tap 0
    rise, so a window from 5 periods would take in the fifth edge, still at the previous code, on a
    line of one period or longer. An edge whose window reaches past the last tap 4 rise gets None.
    """
    tap4 = np.asarray(tap4_ps, dtype=float)
    errors = np.asarray(errors_ps, dtype=float)
    means = []
    for edge, period in zip(edge_times_ps, period_ps):
        start, stop = edge + 5.5 * period, edge + 13.5 * period
        if tap4.size == 0 or tap4[-1] < stop:
            means.append(None)
            continue
        inside = (tap4 >= start) & (tap4 < stop)
        means.append(float(np.mean(errors[inside])) if inside.any() else None)
    return means


def boundary_step(tables, lower, fine):
    """Coarse step from lower to lower + 1 in fine codes, as the fine code at lower + 1 that matches
    the delay at (lower, fine), counted down from fine. Solved by bisection on the table."""
    if not 0 <= lower < COARSE_CODES - 1:
        raise ValueError(f"no coarse boundary above code {lower}")
    target = tables.cell_delay(lower, fine)
    low, high = -4.0 * FINE_MAX, float(fine)
    upper = tables.fine_table(lower + 1)
    base = tables.coarse_rise[lower + 1] - upper.delay(tables.coarse_fine, "rise")

    def delay(code):
        return base + upper.delay(code, "rise")

    if delay(high) < target:
        raise ValueError(f"coarse {lower + 1} is shorter than coarse {lower} at fine {fine}")
    for _ in range(60):
        middle = (low + high) / 2
        if delay(middle) < target:
            low = middle
        else:
            high = middle
    return fine - (low + high) / 2
