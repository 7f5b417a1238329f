"""Delay tables for the edge model"""

import json
from pathlib import Path

import numpy as np

from model import detector as detector_table
from model.decks import ROOT, TABLE_MAX_STEP, benches, progress, run_together, transient
from model.measure import MeasureError, _increasing, _number, _vector

COARSE_CODES = 32
COARSE_FINE = 64
# The coarse table runs in two parts side by side. Four shortened the bench's wall time when it ended
# both checks, and two save two warm-ups a run (doc/notes/model-bench.md)
COARSE_RUNS = 2
FINE_CODES = list(range(0, 128, 4)) + [127]
SPAN_CODES = list(range(0, 128, 8)) + [127]
CELLS = 4

# Cell 2 is tabled: it is driven by a cell, as three of the loop's four cells are, and its edges
# fall wherever the cell before it ends, as theirs do. At the cell bench's 2.5 ps step that made its
# ff delays scatter by about 1 ps from code to code, and cell 1, whose edges start from the source's
# breakpoint, was tabled instead. At the 2 ps step cell 2's fine steps stay within 0.56 to 1.27 of
# each table's mean LSB at every corner, and it puts the lock within 0.5 LSB of the transistor
# loop's, against 1.3 LSB at ff for cell 1 (doc/notes/tables-time-step.md).
TABLED_CELL = 2
CELL_AGREEMENT = 3e-12

# Fine steps are judged over 8 codes, because the fine stage's own bit weights make the fall step
# of 4 codes from fine 12 to 16 as short as 0.2 of the mean LSB.
FINE_STEP_RANGE = (0.4, 1.6)

KEYS = ["generator", "corner", "vdd", "temp", "fclk_hz", "coarse", "fine", "detector", "slew_offset_ps",
        "supply_pct_per_pct", "retime_ps"]


def long_code(code, period):
    """True when a code's cell delay may pass half a period less the clock to select.

    The bound takes 90 ps plus 10 ps a coarse step and 0.25 ps a fine code, and 60 ps clock to
    select, which covers the slow corner.
    """
    return 90e-12 + 10e-12 * code[0] + 0.25e-12 * code[1] + 60e-12 > period / 2


def measured_long(delays, select, margin=15e-12):
    """A long_code test from measured cell delays by code and the measured clock to select."""
    def test(code, period):
        return delays(code) + select + margin > period / 2
    return test


def schedule(codes, period, warmup=3, long=long_code):
    """Input edge of each code window: the first one and the one measured.

    A window takes two periods when its own code or the one before it is long, because the first
    edge after such a change can pass the cell while its selects move.
    """
    if not codes:
        raise MeasureError("no codes to schedule")
    windows, edge, before = [], warmup, None
    for code in codes:
        count = 2 if long(code, period) or (before is not None and long(before, period)) else 1
        windows.append({"code": tuple(code), "first": edge, "measured": edge + count - 1})
        edge += count
        before = code
    return windows, edge


def search_lock(coarse_rise, coarse_fall, below, period):
    """The coarse code where the search hands over (the last whose line at fine 0 is short) and the one below.

    below is the delay that fine 0 takes off fine 64 in one cell.
    """
    delays = _cell_delays(coarse_rise, coarse_fall)
    below = _number(below, "fine span below 64", positive=True)
    period = _number(period, "period", positive=True)
    short = np.nonzero(CELLS * (delays - below) < period)[0]
    if short.size == 0:
        raise MeasureError("the line at coarse 0 fine 0 is already longer than a period")
    last = int(short[-1])
    if last == COARSE_CODES - 1:
        raise MeasureError("the line at coarse 31 fine 0 is still shorter than a period")
    return [max(last - 1, 0), last] if last > 0 else [0, 1]


def lock_span(coarse_rise, coarse_fall, below, periods):
    """Every coarse code that a cold start locks at from the shortest to the longest of periods.

    That is the search's hand-over code at each period and the code below it, where calibration
    moves the lock.
    """
    shortest, longest = min(periods), max(periods)
    low = search_lock(coarse_rise, coarse_fall, below, shortest)[0]
    high = search_lock(coarse_rise, coarse_fall, below, longest)[1]
    return list(range(low, high + 1))


def _cell_delays(rise, fall):
    rise = _vector(rise, "coarse rise delays", size=COARSE_CODES)
    fall = _vector(fall, "coarse fall delays", size=COARSE_CODES)
    if rise.size != COARSE_CODES or fall.size != COARSE_CODES:
        raise MeasureError(f"need {COARSE_CODES} coarse delays of each edge")
    return (rise + fall) / 2


def supply_sensitivity(nominal, lowered, drop):
    """Relative change of delay for a relative change of supply, positive when a lower supply slows the line."""
    nominal = _number(nominal, "nominal delay", positive=True)
    lowered = _number(lowered, "delay at the lower supply", positive=True)
    drop = _number(drop, "supply drop", positive=True)
    return (lowered - nominal) / nominal / drop


def slew_offset(sensitivity, tap0_slew, tap4_slew):
    """Line error that a slower tap 4 adds to the detector's input, in seconds.

    The sensitivity is the detector sweep's, of either sign, since a detector wired wrongly can
    turn the other way.
    """
    sensitivity = _number(sensitivity, "slew sensitivity")
    return sensitivity * (_number(tap4_slew, "tap 4 slew", positive=True)
                          - _number(tap0_slew, "tap 0 slew", positive=True))


def build(info, coarse, fine, detector, slew, supply, retime):
    """The table as the edge model reads it, in ps, checked.

    detector is the detector sweep's table (model/detector.py). coarse maps a coarse code to its
    (rise, fall) at fine 64, and fine maps a coarse code to a dict of fine code to (rise, fall), all
    in seconds.
    """
    ps = 1e12
    missing = [c for c in range(COARSE_CODES) if c not in coarse]
    if missing:
        raise MeasureError(f"no coarse delay at code {', '.join(map(str, missing))}")
    table = {
        "generator": info["generator"], "corner": info["corner"], "vdd": float(info["vdd"]),
        "temp": float(info["temp"]), "fclk_hz": float(info["fclk_hz"]),
        "coarse": {"fine": COARSE_FINE, "codes": list(range(COARSE_CODES)),
                   "rise_ps": [round(coarse[c][0] * ps, 4) for c in range(COARSE_CODES)],
                   "fall_ps": [round(coarse[c][1] * ps, 4) for c in range(COARSE_CODES)]},
        "fine": [],
        "detector": detector_table.check(dict(detector)),
        "slew_offset_ps": round(slew * ps, 4),
        "supply_pct_per_pct": round(float(supply), 4),
        "retime_ps": round(retime * ps, 3),
    }
    for c in sorted(fine):
        codes = sorted(fine[c])
        table["fine"].append({"coarse": int(c), "codes": codes,
                              "rise_ps": [round(fine[c][f][0] * ps, 4) for f in codes],
                              "fall_ps": [round(fine[c][f][1] * ps, 4) for f in codes]})
    check(table)
    return table


def linear_delay(period, zero, unit, lsb, coarse, fine):
    """One cell's delay on the behavioural line: a quarter of a line one period long plus zero at
    coarse 0, fine 64, lengthened by unit a coarse code and lsb a fine code."""
    return (period + zero + coarse * unit + (fine - COARSE_FINE) * lsb) / CELLS


def linear(info, period, zero, unit, lsb, coarse, detector, slew, retime):
    """A behavioural line: every cell a quarter of a line that grows linearly with both codes.

    zero is the line error at coarse 0, fine 64, unit the line's coarse step and lsb its fine LSB,
    all in seconds, as the loop bench's probe measures them. Rise and fall are alike. The one fine
    table sits at coarse, spans fine 0 to 127 and serves every coarse code.
    """
    period = _number(period, "period", positive=True)
    unit = _number(unit, "coarse step", positive=True)
    lsb = _number(lsb, "fine LSB", positive=True)
    zero = _number(zero, "line error at coarse 0")

    def cell(c, f):
        value = linear_delay(period, zero, unit, lsb, c, f)
        return value, value

    if cell(0, 0)[0] <= 0:
        raise MeasureError(f"the behavioural cell at coarse 0 fine 0 is {cell(0, 0)[0] * 1e12:.2f} ps")
    return build(info, {c: cell(c, COARSE_FINE) for c in range(COARSE_CODES)},
                 {coarse: {f: cell(coarse, f) for f in (0, 127)}}, detector, slew, 0.0, retime)


def check(table):
    """Raise ValueError on a missing key, a wrong length, codes out of order or a delay that is not positive."""
    if not isinstance(table, dict):
        raise MeasureError("the table is not a JSON object")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise MeasureError(f"table: no {', '.join(missing)}")
    coarse = table["coarse"]
    for key in ("fine", "codes", "rise_ps", "fall_ps"):
        if key not in coarse:
            raise MeasureError(f"table: coarse has no {key}")
    if list(coarse["codes"]) != list(range(COARSE_CODES)):
        raise MeasureError("table: coarse codes must be 0 to 31")
    for edge in ("rise_ps", "fall_ps"):
        if len(coarse[edge]) != COARSE_CODES:
            raise MeasureError(f"table: coarse {edge} holds {len(coarse[edge])} delays, not {COARSE_CODES}")
        _positive(coarse[edge], f"coarse {edge}")
    if not isinstance(table["fine"], list) or not table["fine"]:
        raise MeasureError("table: no fine table")
    for entry in table["fine"]:
        for key in ("coarse", "codes", "rise_ps", "fall_ps"):
            if key not in entry:
                raise MeasureError(f"table: a fine table has no {key}")
        codes = _increasing(entry["codes"], f"fine codes at coarse {entry['coarse']}", size=2)
        if codes[0] < 0 or codes[-1] > 127 or not 0 <= entry["coarse"] < COARSE_CODES:
            raise MeasureError(f"table: fine table at coarse {entry['coarse']} outside the codes")
        for edge in ("rise_ps", "fall_ps"):
            if len(entry[edge]) != codes.size:
                raise MeasureError(f"table: fine table at coarse {entry['coarse']} has {len(entry[edge])} "
                                   f"{edge} for {codes.size} codes")
            _positive(entry[edge], f"fine {edge} at coarse {entry['coarse']}")
    detector_table.check(table["detector"])
    for key in ("slew_offset_ps", "supply_pct_per_pct", "vdd", "fclk_hz"):
        _number(table[key], key)
    _number(table["retime_ps"], "retime_ps", positive=True)
    return table


def tabled_delays(results, limit=CELL_AGREEMENT):
    """The tabled cell's (rise, fall) by code, after checking that the other cell agrees within limit.

    results maps a code to a dict of cell number to (rise, fall), as model.cell.cell_delays gives
    it. Returns the delays and the largest difference of the other cell, in seconds.
    """
    if not results:
        raise MeasureError("no cell delays")
    limit = _number(limit, "cell agreement limit", positive=True)
    delays, worst = {}, 0.0
    for code, entry in results.items():
        if not isinstance(entry, dict) or 1 not in entry or 2 not in entry:
            raise MeasureError(f"code {code}: need the delays of cells 1 and 2")
        own = _vector(entry[TABLED_CELL], f"cell {TABLED_CELL} delays at {code}", size=2)
        other = _vector(entry[3 - TABLED_CELL], f"cell {3 - TABLED_CELL} delays at {code}", size=2)
        if own.size != 2 or other.size != 2 or np.any(own <= 0) or np.any(other <= 0):
            raise MeasureError(f"code {code}: a cell delay is missing or not positive")
        difference = float(np.max(np.abs(other - own)))
        if not difference <= limit:
            raise MeasureError(f"code {code}: cells 1 and 2 differ by {difference * 1e12:.2f} ps, "
                               f"over {limit * 1e12:.1f} ps")
        worst = max(worst, difference)
        delays[code] = (float(own[0]), float(own[1]))
    return delays, worst


def fine_steps(table, bounds=FINE_STEP_RANGE, span=8):
    """The smallest and largest fine step of the table's fine tables, each a multiple of its table's mean LSB.

    A step is the change over span codes, between tabled codes that are multiples of span (and the
    table's first and last code), over the codes between them. Raises when a step leaves bounds,
    since the fine stage has no such step and a scattered table misleads the logic's carries.
    """
    low, high = bounds
    ratios = []
    for entry in table["fine"]:
        where = f"at coarse {entry['coarse']}"
        codes = _increasing(entry["codes"], f"fine codes {where}", size=2)
        kept = [index for index, code in enumerate(codes)
                if code % span == 0 or index in (0, codes.size - 1)]
        for edge in ("rise_ps", "fall_ps"):
            values = _vector(entry[edge], f"fine {edge} {where}", size=codes.size)
            if values.size != codes.size:
                raise MeasureError(f"fine {edge} {where} has {values.size} delays for {codes.size} codes")
            mean = (values[-1] - values[0]) / (codes[-1] - codes[0])
            if not mean > 0:
                raise MeasureError(f"fine {edge} {where} does not grow with the code")
            steps = np.diff(values[kept]) / np.diff(codes[kept]) / mean
            worst = int(np.argmin(steps)) if steps.min() < low else int(np.argmax(steps))
            if not low <= steps[worst] <= high:
                raise MeasureError(f"fine {edge} {where}: the step from code {codes[kept][worst]:.0f} to "
                                   f"{codes[kept][worst + 1]:.0f} is {steps[worst]:.2f} of the mean LSB, "
                                   f"outside {low} to {high}")
            ratios += list(steps)
    return min(ratios), max(ratios)


def _positive(values, what):
    array = _vector(values, what)
    if np.any(array <= 0):
        raise MeasureError(f"table: {what} holds a delay that is not positive")


def load(path):
    """Read and check a table file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None
    return check(table)


def write(path, table):
    check(table)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def cell_delay(table, coarse, fine, edge="rise_ps"):
    """One cell's delay in ps at a code: the coarse table plus the nearest fine table's change from fine 64."""
    base = table["coarse"][edge][coarse]
    nearest = min(table["fine"], key=lambda entry: (abs(entry["coarse"] - coarse), entry["coarse"]))
    codes = nearest["codes"]
    values = nearest[edge]
    return base + float(np.interp(fine, codes, values)) - float(np.interp(table["coarse"]["fine"], codes, values))


def line_error(table, coarse, fine, period_ps):
    """Line error in ps at a code held by all four cells, for a rising edge at tap 4."""
    return CELLS * cell_delay(table, coarse, fine) - period_ps


def crossing(table, coarse, period_ps):
    """Fine code, continuous, where the detector turns late at a coarse code, by the table."""
    if table["detector"]["offset_ps"] is None:
        raise MeasureError("the detector has no turn near zero skew")
    threshold = table["detector"]["offset_ps"] - table["slew_offset_ps"]
    if table["detector"]["polarity"] != 1:
        raise MeasureError("the detector reads early above its turn, so no code locks the line")
    codes = np.arange(128)
    errors = np.array([line_error(table, coarse, f, period_ps) for f in codes])
    if np.any(np.diff(errors) <= 0):
        raise MeasureError(f"the tabled line does not lengthen with the fine code at coarse {coarse}")
    if not errors[0] <= threshold <= errors[-1]:
        raise MeasureError(f"the detector threshold lies outside the fine range at coarse {coarse}")
    return float(np.interp(threshold, errors, codes))


# Block runs

UPPER_LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell"]
SPAN_COARSE = 0
SUPPLY_DROP = 0.02
SUPPLY_PERIODS = 3
SLEW_PERIODS = 16
SOURCE_VPP = 0.2
CODE_NAMES = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
FIRST_EDGE = 100e-12


def table_deck(corner, period, windows, data_file, supply=None):
    """Tap driver from a 1 kohm source, two cells and the tap loads of the cell bench; cell 1 is tabled.

    Tap 2 carries a cell input replica, a spine root with its branch, a detector ref pin and clk pin
    and a divider pin, and cell 2's own local buffer, the six loads of every tap. supply is the
    window whose code is held while vddc drops by SUPPLY_DROP.
    """
    common, cell_bench = benches()
    vdd = corner["vdd"]
    last = windows[-1]["measured"] + 1
    stop = float(f"{FIRST_EDGE + (last + 2.2) * period:.4e}")
    _check_leaves(corner["netlist"])

    # change cell 1's code inputs just after the input's falling edge before each window
    change_times = [FIRST_EDGE + (window["first"] - 1) * period + 0.52 * period for window in windows]
    sources = []
    for index, name in enumerate(CODE_NAMES):
        levels = [cell_bench.bits_of(*window["code"])[index] for window in windows]
        sources.append(cell_bench.pwl_source(name, name, levels, change_times, vdd))
        sources.append(f"Cw_{name} {name} vss {{0.15f*cscale*wload}}")

    # lower vddc over one period before the supply window's measured edge less SUPPLY_PERIODS
    rail = f"0 0 {cell_bench.RAMP:.3e} {{vdd}}"
    if supply is not None:
        start = FIRST_EDGE + (supply["measured"] - SUPPLY_PERIODS) * period
        rail += f" {start:.4e} {{vdd}} {start + period:.4e} {{vdd*{1 - SUPPLY_DROP}}}"
    loads = []
    for tap in range(3):
        loads += cell_bench.tap_loads(tap)
    qa = " ".join(f"qa{k}" for k in range(12))
    qb = " ".join(f"qb{k}" for k in range(12))
    saved = ["tap0", "tap1", "tap2"] + [f"qa{k}" for k in range(12)] + [f"qb{k}" for k in range(12)]
    text = f"""* Delay tables, corner {corner['name']}
{common.includes(corner, UPPER_LEVELS)}

* supply, ramped because the flops and capacitor bits have no unique operating point
Vdd vddc vss pwl({rail})
Vss vss 0 0

* clock source, inverted by the tap driver
Vsrc src vss pulse({{vdd}} 0 {FIRST_EDGE - cell_bench.SOURCE_EDGE:.4e} {cell_bench.SOURCE_EDGE:.4e} \
{cell_bench.SOURCE_EDGE:.4e} {period / 2 - cell_bench.SOURCE_EDGE:.4e} {period:.4e})
Rsrc src drv {{1k*rscale}}
Cw_drv drv vss {{0.15f*cscale*wload}}
Xdrv drv tap0 vddc vss tapdrv

* code for cell 1
{chr(10).join(sources)}

* two cells, the first one tabled
X1 tap0 tap1 vddc {' '.join(CODE_NAMES)} {qa} vddc vss dcell
X2 tap1 tap2 vddc {qa} {qb} vddc vss dcell
Xin2 tap2 vddc vss cellin

* detector pins, each tap on one ref pin and one clk pin, latches transparent
Xpd1 tap1 tap0 vddc late1 vddc vss pd
Xpd2 tap2 tap1 vddc late2 vddc vss pd
Xpd0 tap0 tap2 vddc late0 vddc vss pd

* other tap loads
{chr(10).join(loads)}

{transient(saved, stop, data_file)}"""
    changes = [(0.0, windows[0]["code"], windows[0]["code"])]
    changes += [(moment, before["code"], window["code"])
                for moment, before, window in zip(change_times[1:], windows, windows[1:])
                if before["code"] != window["code"]]
    return text, {"stop": stop, "saved": saved, "changes": changes}


def _check_leaves(netlist):
    """Fail when the bench's netlist lacks a leaf block of the tap loads."""
    import re

    text = Path(netlist).read_text(errors="replace")
    missing = [name for name in ("pd", "root") if not re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text)]
    if missing:
        raise MeasureError(f"the netlist {netlist} lacks {', '.join(missing)}; list them in the bench's cells")


def slew_deck(corner, period, data_file):
    """The receiver from a 200 mVpp 50 ohm source, tap 0 with its six loads.

    The pad starts at its mean level, so the receiver's bias starts near where it settles. A tap
    driver a quarter period early stands in for the neighbouring tap on the detector pins.
    """
    common, cell_bench = benches()
    half, edge = SOURCE_VPP / 2, 10e-12
    points = [(0, 0), (edge, -half), (period / 2 - edge, -half), (period / 2 + edge, half),
              (period - edge, half), (period + edge, -half)]
    pad = " ".join(f"{moment:.6e} {level:.4g}" for moment, level in points)
    stop = SLEW_PERIODS * period
    return f"""* Tap 0 slew, corner {corner['name']}
{common.includes(corner, ['rx'])}

* supply and forwarded clock
Vdd vddc vss {{vdd}}
Vss vss 0 0
Vsrc src vss pwl({pad} r={edge:.6e})
Rsrc src pad 50

* receiver and the tap before it
Xrx pad tap0 vddc vss rx
Vnear near vss pulse({{vdd}} 0 {period / 2:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
Xnear near tapq vddc vss tapdrv

* tap 0 loads: cell input, detector pins, spine root, divider pin and local buffer
Xin0 tap0 vddc vss cellin
Xpda tap0 tapq vddc lata vddc vss pd
Xpdb tapq tap0 vddc latb vddc vss pd
{chr(10).join(cell_bench.tap_loads(0))}

* The receiver needs the loop's 2 ps step and default tolerances: at ff the cell bench's
* 2.5 ps and looser tolerances stopped on a time step too small at the pad.
.options method=trap
.tran 2p {stop:.4e} uic
.control
set wr_singlescale
set wr_vecnames
run
{common.ACCOUNTING}
wrdata {data_file} v(tap0)
.endc
.end
""", stop


def split_runs(codes, period, count, long=long_code):
    """The codes in order, in count runs of about equal length, each starting with the code that
    passes its share of the whole run's edges."""
    windows, total = schedule(codes, period, long=long)
    start = windows[0]["first"]
    cuts = []
    for k in range(1, count):
        goal = start + (total - start) * k / count
        cut = next((index for index, window in enumerate(windows) if window["first"] >= goal), len(codes))
        cuts.append(cut)
    bounds = [0, *cuts, len(codes)]
    if count < 1 or any(low >= high for low, high in zip(bounds, bounds[1:])):
        raise MeasureError(f"cannot split {len(codes)} codes into {count} runs")
    return [codes[low:high] for low, high in zip(bounds, bounds[1:])]


def fine_groups(chosen, fine_codes, period, limit, long=long_code):
    """The chosen coarse codes in the fewest runs of neighbouring codes, as even as possible, none
    passing more than limit reference edges with its fine codes and, in the first, the supply step.

    A code whose fine codes alone pass limit gets a run of its own.
    """
    chosen = list(chosen)
    if not chosen:
        raise MeasureError("no coarse codes for the fine tables")
    limit = _number(limit, "edge limit", positive=True)
    for count in range(1, len(chosen) + 1):
        groups = [list(map(int, part)) for part in np.array_split(chosen, count)]
        ends = [schedule([(c, f) for c in group for f in fine_codes], period, long=long)[1] for group in groups]
        ends[0] += SUPPLY_PERIODS + 3
        if max(ends) <= limit:
            return groups
    return [[c] for c in chosen]


def _delays(folder, name, saved, windows, period, vdd):
    from model.cell import cell_delays
    from model.measure import load_wrdata

    time, vectors = load_wrdata(folder / f"{name}.txt", [f"v({net})" for net in saved])
    keep = np.concatenate(([True], np.diff(time) > 0))
    waves = {net: vectors[f"v({net})"][keep] for net in saved}
    time = time[keep]
    results, _ = cell_delays(time, waves, windows, FIRST_EDGE, period, vdd)
    delays, worst = tabled_delays(results)
    return time, waves, delays, worst


def make(corner, period, folder, purpose, generator, log, periods=None, detector=None):
    """Measure the tables at the corner and write tables.json in folder; return the table and CPU seconds.

    purpose is "search" (fine tables where a cold start locks) or "span" (every code that holds
    lock at one of periods). detector is the detector's table when the bench has already swept it
    at this corner and frequency; otherwise the sweeps run here, beside the coarse run. Every
    group of runs goes side by side.
    """
    from concurrent.futures import ThreadPoolExecutor

    from model.cell import clock_to_select

    folder = Path(folder)
    vdd = corner["vdd"]
    cpu = 0.0
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep_log = []
        sweep = None if detector is not None else pool.submit(detector_table.run, corner, period, folder, sweep_log)

        # Coarse table at fine 64 and the fine span at one short code in COARSE_RUNS runs side by
        # side, beside tap 0's slew. The bench's row is the last of the limits, so signoff starts it
        # after every other bench, and its chain of runs (coarse, then fine) sets its wall time.
        codes = [(SPAN_COARSE, 0), (SPAN_COARSE, 127), (SPAN_COARSE, COARSE_FINE)]
        codes += [(c, COARSE_FINE) for c in range(COARSE_CODES) if c != SPAN_COARSE]
        decks, runs, coarse_edges = [], [], 0
        for index, part in enumerate(split_runs(codes, period, COARSE_RUNS), start=1):
            windows, edges = schedule(part, period)
            coarse_edges = max(coarse_edges, edges)
            text, run = table_deck(corner, period, windows, f"coarse{index}.txt")
            decks.append((f"coarse{index}", text, run["stop"]))
            runs.append((f"coarse{index}", windows, run))
        slew_text, slew_stop = slew_deck(corner, period, "slew.txt")
        cpu += run_together(folder, decks + [("slew", slew_text, slew_stop)], log)
        coarse, agreement, select = {}, 0.0, []
        for name, windows, run in runs:
            time, waves, delays, worst = _delays(folder, name, run["saved"], windows, period, vdd)
            coarse.update(delays)
            agreement = max(agreement, worst)
            select.append(clock_to_select(time, waves, run["changes"][1:], period, vdd))
        span = {f: sum(coarse[(SPAN_COARSE, f)]) / 2 for f in (0, 127, COARSE_FINE)}
        below, above = span[COARSE_FINE] - span[0], span[127] - span[COARSE_FINE]
        rise = [coarse[(c, COARSE_FINE)][0] for c in range(COARSE_CODES)]
        fall = [coarse[(c, COARSE_FINE)][1] for c in range(COARSE_CODES)]
        if purpose == "search":
            chosen = search_lock(rise, fall, below, period)
        elif purpose == "span":
            chosen = lock_span(rise, fall, below, periods)
        else:
            raise MeasureError(f"unknown table purpose {purpose!r}")
        log.append(f"fine span at coarse {SPAN_COARSE}: {below * 1e12:.2f} ps below fine 64, {above * 1e12:.2f} ps "
                   f"above; fine tables at coarse {', '.join(map(str, chosen))}")
        progress(log[-1])

        def estimate(code):
            middle = sum(coarse[(code[0], COARSE_FINE)]) / 2
            return middle + (code[1] - COARSE_FINE) * (below if code[1] < COARSE_FINE else above) / 64

        # Fine tables by 8 codes, as the logic bench's, in runs no longer than the coarse run
        long = measured_long(estimate, max(select))
        decks, runs = _fine_decks(corner, period, fine_groups(chosen, SPAN_CODES, period, coarse_edges, long),
                                  SPAN_CODES, long)
        cpu += run_together(folder, decks, log)
        fine, taps, fine_select, agreement, supply_ratio = _read_fine(folder, runs, period, vdd, agreement)
        select += fine_select
        if sweep is not None:
            detector, sweep_cpu = sweep.result()
            cpu += sweep_cpu
            log += sweep_log

    coarse = {c: coarse[(c, COARSE_FINE)] for c in range(COARSE_CODES)}
    table = _finish(corner, period, folder, generator, coarse, fine, chosen, SPAN_CODES, taps, detector,
                    supply_ratio, max(select), slew_stop, agreement, log)
    for c in chosen:
        log.append(f"coarse {c}: fine 64 in the coarse run {sum(coarse[c]) * 5e11:.3f} ps, "
                   f"in the fine run {sum(fine[(c, COARSE_FINE)]) * 5e11:.3f} ps (mean of rise and fall)")
        progress(log[-1])
    return table, cpu


def make_held(corner, period, folder, generator, log, code, unit, line, select, detector):
    """Tables for a run that holds one coarse code, beside the tap 0 slew run; returns the table and CPU seconds.

    The fine table at code is measured every 4 fine codes, since a phase step's crossing needs
    them, with the supply step after it. The coarse table is measured at code alone: every other
    code is given code's delay moved by unit, the line's coarse step, over the four cells, so a run
    that leaves code reads no measured delay and its bench must fail it. line(fine) is a cell's
    estimated delay at code, which sets the windows, and select the clock to select that the
    caller measured, which stands in the table with the fine run's own when longer.
    """
    folder = Path(folder)
    if not 0 <= code < COARSE_CODES:
        raise MeasureError(f"coarse code {code} is out of range")
    decks, runs = _fine_decks(corner, period, [[code]], FINE_CODES, measured_long(lambda entry: line(entry[1]), select))
    text, slew_stop = slew_deck(corner, period, "slew.txt")
    decks.append(("slew", text, slew_stop))
    cpu = run_together(folder, decks, log)
    fine, taps, fine_select, agreement, supply_ratio = _read_fine(folder, runs, period, corner["vdd"], 0.0)
    held = fine[(code, COARSE_FINE)]
    coarse = {c: tuple(value + (c - code) * unit / CELLS for value in held) for c in range(COARSE_CODES)}
    log.append(f"coarse {code} measured at fine 64, {sum(held) * 5e11:.3f} ps (mean of rise and fall); the other "
               f"coarse codes set {unit / CELLS * 1e12:.3f} ps a code from it, as no run here reaches them")
    progress(log[-1])
    table = _finish(corner, period, folder, generator, coarse, fine, [code], FINE_CODES, taps, detector,
                    supply_ratio, max([select, *fine_select]), slew_stop, agreement, log)
    return table, cpu


def _fine_decks(corner, period, groups, fine_codes, long):
    """One run a group of coarse codes over fine_codes, the first with the supply step at the fine 64
    of its first code after its last fine code."""
    decks, runs = [], []
    for index, group in enumerate(groups):
        name = f"fine{group[0]}" if len(group) == 1 else f"fine{group[0]}to{group[-1]}"
        windows, _ = schedule([(c, f) for c in group for f in fine_codes], period, long=long)
        held_windows, nominal = [], None
        if index == 0:
            hold = windows[-1]["measured"] + 1
            supply = {"code": (group[0], COARSE_FINE), "first": hold, "measured": hold + SUPPLY_PERIODS + 2}
            nominal = {"code": supply["code"], "first": hold, "measured": hold + 1}
            held_windows = [supply]
        text, run = table_deck(corner, period, windows + held_windows, f"{name}.txt",
                               supply=held_windows[0] if held_windows else None)
        decks.append((name, text, run["stop"]))
        runs.append({"name": name, "windows": windows, "run": run,
                     "supply": held_windows[0] if held_windows else None, "nominal": nominal})
    return decks, runs


def _read_fine(folder, runs, period, vdd, agreement):
    """Delays, tap 2 waves, clock to select and the supply sensitivity from the fine runs."""
    from model.cell import clock_to_select

    fine, taps, select, supply_ratio = {}, [], [], None
    for entry in runs:
        name, windows, run = entry["name"], entry["windows"], entry["run"]
        time, waves, delays, worst = _delays(folder, name, run["saved"], windows, period, vdd)
        fine.update(delays)
        agreement = max(agreement, worst)
        select.append(clock_to_select(time, waves, run["changes"][1:], period, vdd))
        taps.append((time, waves["tap2"], windows))
        if entry["supply"] is not None:
            code = entry["supply"]["code"]
            _, _, held, _ = _delays(folder, name, run["saved"], [entry["nominal"]], period, vdd)
            _, _, lowered, _ = _delays(folder, name, run["saved"], [entry["supply"]], period, vdd)
            supply_ratio = (code, supply_sensitivity(sum(held[code]), sum(lowered[code]), SUPPLY_DROP))
    if supply_ratio is None:
        raise MeasureError("no fine run held the supply step")
    return fine, taps, select, agreement, supply_ratio


def _finish(corner, period, folder, generator, coarse, fine, chosen, fine_codes, taps, detector, supply,
            select, slew_stop, agreement, log):
    """The table from the measured parts, with the slew offset from tap 0's run and tap 2's; written and logged."""
    from model.loop import rise_slews
    from model.measure import load_wrdata

    vdd = corner["vdd"]

    # Tap 0 with the receiver
    slew_time, slew_waves = load_wrdata(folder / "slew.txt", ["v(tap0)"])
    keep = np.concatenate(([True], np.diff(slew_time) > 0))
    at, slews = rise_slews(slew_time[keep], slew_waves["v(tap0)"][keep], vdd)
    tail = slews[at > slew_stop - 6 * period]
    if tail.size < 4:
        raise MeasureError(f"only {tail.size} tap 0 rises in the last 6 periods of the slew run")
    tap0_slew = float(np.mean(tail))

    # Tap 2, as tap 4, at the fine code nearest the detector's turn, or nearest one period without one
    (code, supply_ratio) = supply
    table = build(_info(corner, period, generator), coarse,
                  {c: {f: fine[(c, f)] for f in fine_codes} for c in chosen},
                  detector, 0.0, supply_ratio, select)
    period_ps = period * 1e12
    turn = detector["offset_ps"] if detector["offset_ps"] is not None else 0.0
    errors = {(c, f): line_error(table, c, f, period_ps) for c in chosen for f in fine_codes}
    nearest = min(errors, key=lambda key: abs(errors[key] - turn))
    time, tap2, windows = next(run for run in taps if any(entry["code"] == nearest for entry in run[2]))
    window = next(entry for entry in windows if entry["code"] == nearest)
    moment = FIRST_EDGE + window["measured"] * period
    at, slews = rise_slews(time, tap2, vdd)
    picked = slews[(at > moment) & (at < moment + period)]
    if picked.size != 1:
        raise MeasureError(f"{picked.size} tap 2 rises in the window of code {nearest}")
    tap4_slew = float(picked[0])
    sensitivity = detector["slew_ps_per_ps"]
    table["slew_offset_ps"] = round(slew_offset(sensitivity, tap0_slew, tap4_slew) * 1e12, 4)
    check(table)
    smallest, largest = fine_steps(table)
    log.append(f"slews: tap 0 {tap0_slew * 1e12:.2f} ps (receiver), tap 4 as tap 2 {tap4_slew * 1e12:.2f} ps at "
               f"coarse {nearest[0]} fine {nearest[1]}; slew offset {table['slew_offset_ps']:+.3f} ps "
               f"({sensitivity:+.3f} ps/ps, detector sweep)")
    log.append(f"supply: {supply_ratio:.3f} %/% at coarse {code[0]} fine {code[1]} for a {SUPPLY_DROP:.0%} drop; "
               f"clock to select {table['retime_ps']:.2f} ps")
    log.append(f"cells: cell {TABLED_CELL} tabled, the other within {agreement * 1e12:.2f} ps of it at every code; "
               f"fine steps {smallest:.2f} to {largest:.2f} of each table's mean LSB")
    for line in log[-3:]:
        progress(line)
    write(folder / "tables.json", table)
    return table


def _info(corner, period, generator):
    return {"generator": generator, "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
            "fclk_hz": 1 / period}
