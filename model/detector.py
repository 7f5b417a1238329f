"""Detector decision against skew"""

from pathlib import Path

import numpy as np

from model import regeneration
from model.decks import TABLE_MAX_STEP, benches, run_together, transient
from model.measure import MeasureError, _number, _vector, crossings, load_wrdata

# Skew is the line error as the detector sees it: the clk pin's (tap 4's) mid-rail rise after the
# ref pin's (tap 0's), less whole periods. A sound detector reads late above its offset and below
# half a period.
WARMUP = [-0.45, -0.45, -0.45]
FAR_BELOW = [-0.45, -0.375, -0.25, -0.125]
FAR_ABOVE = [0.125, 0.25, 0.375, 0.45]
NEAR_PS = [4.0, 2.0, 1.0]
FIRST_HALF_PS, FIRST_STEP_PS = 1.0, 0.1
FINE_HALF_PS, FINE_STEP_PS = 0.3, 0.02

# The second detector's clk net carries this much more, so its turn shows the slew sensitivity.
# Its first sweep is wider and coarser, since the heavier net's own delay moves the pin skew from the
# source's by up to 3 ps (ss) and the turn by about a picosecond.
SLOW_LOAD = "2f*cscale"
SLOW_NEAR_PS = [8.0]
SLOW_FIRST_HALF_PS, SLOW_FIRST_STEP_PS = 6.0, 0.4
SLOW_FINE_HALF_PS, SLOW_FINE_STEP_PS = 0.5, 0.05

# Points within this share of the period of zero are skews in ps at any frequency; the others
# are phases, which the model scales to its own period
NEAR_SHARE = 0.1
NEAR_RANGE_PS = 5.0
EDGE = 20e-12
START_PERIODS = 1
SAMPLE_SHARE = 0.8
SETTLE_BAND = 0.1

# A decision must settle at late within half a period of the clk rise. When clk falls the amplifier
# is precharged, and one still regenerating is reset, leaving the set-reset latch at the decision
# before. The hold latch closes later, about a period after the last clk rise of the divider's hold
# strobe, and the logic reads pd_late a period after that, so neither sets the time.
ALLOWED_SHARE = 0.5


def _alternating(half, step, centre=0.0):
    """Skews from centre + half down to centre + step and the same below, one after the other, then centre."""
    count = int(round(half / step))
    values = []
    for k in range(count, 0, -1):
        values += [centre + k * step, centre - k * step]
    return values + [centre]


def plan(period, slow=False, centre=None):
    """Skews of one sweep in run order, in seconds, warm-up first.

    Without a centre the sweep spans the period: far points in order of skew, so no clk pulse
    closes on the next one, then near points and a first fine sweep. With a centre (the source
    skew where the first sweep turned) it is a finer sweep around it. The fine points alternate in
    sign, so the late output changes at nearly every edge and shows its settling time.
    """
    period = _number(period, "period", positive=True)
    skews = [share * period for share in WARMUP]
    if centre is None:
        half, step = (SLOW_FIRST_HALF_PS, SLOW_FIRST_STEP_PS) if slow else (FIRST_HALF_PS, FIRST_STEP_PS)
        skews += [share * period for share in FAR_BELOW]
        for value in SLOW_NEAR_PS if slow else NEAR_PS:
            skews += [-value * 1e-12, value * 1e-12]
        skews += [value * 1e-12 for value in _alternating(half, step)]
        skews += [share * period for share in FAR_ABOVE]
    else:
        half, step = (SLOW_FINE_HALF_PS, SLOW_FINE_STEP_PS) if slow else (FINE_HALF_PS, FINE_STEP_PS)
        skews += [value * 1e-12 for value in _alternating(half, step, _number(centre, "centre") * 1e12)]
    return {"skews": skews, "warmup": len(WARMUP), "step": step * 1e-12}


def _pwl(edges, period, vdd):
    """Inverted clock with rises at edges, for a tap driver, which inverts it again."""
    points = [(0.0, vdd)]
    for at in edges:
        points += [(at - EDGE / 2, vdd), (at + EDGE / 2, 0.0),
                   (at + period / 2 - EDGE / 2, 0.0), (at + period / 2 + EDGE / 2, vdd)]
    return " ".join(f"{moment:.9e} {level:.4g}" for moment, level in points)


def deck(corner, period, data_file, centres=None):
    """Two detectors with their real tap loads under swept skew: the second's clk net slower.

    Each detector has a ref net and a clk net, each driven by a tap driver and carrying the six
    loads of a tap: a detector ref pin and clk pin (its own and a ring neighbour's), a cell input,
    a spine root with its branch, a divider pin and a local buffer. The hold latch is held
    transparent, so late follows every decision.
    """
    common, cell_bench = benches()
    vdd = corner["vdd"]
    centres = centres or {"a": None, "b": None}
    runs = {"a": plan(period, centre=centres["a"]), "b": plan(period, slow=True, centre=centres["b"])}
    start = START_PERIODS * period
    count = max(len(run["skews"]) for run in runs.values())
    stop = start + (count + 1) * period
    sources, loads = [], []
    for index, (name, run) in enumerate(runs.items()):
        ref, clk = 2 * index, 2 * index + 1
        refs = [start + k * period for k in range(len(run["skews"]))]
        clks = [moment + skew for moment, skew in zip(refs, run["skews"])]
        sources += [f"Vref_{name} ref_{name} vss pwl({_pwl(refs, period, vdd)})",
                    f"Vclk_{name} clk_{name} vss pwl({_pwl(clks, period, vdd)})",
                    f"Xdrv{ref} ref_{name} tap{ref} vdda vss tapdrv",
                    f"Xdrv{clk} clk_{name} tap{clk} vdda vss tapdrv",
                    f"Xpd_{name} tap{ref} tap{clk} vdda late_{name} vdda vss pd",
                    f"Xring_{name} tap{clk} tap{ref} vdda ring_{name} vdda vss pd"]
        for tap in (ref, clk):
            loads += cell_bench.tap_loads(tap)
            loads.append(f"Xin{tap} tap{tap} vdda vss cellin")
            if tap != 0:
                loads.append(f"Xlocal{tap} tap{tap} local{tap} vdda vss ckbuf")
    loads.append(f"Cslow tap3 vss {{{SLOW_LOAD}}}")
    saved = ["tap0", "tap1", "tap2", "tap3", "late_a", "late_b"]
    text = f"""* Detector sweep, corner {corner['name']}
{common.includes(corner, [])}

* supply, ramped because the latches have no unique operating point
Vdd vdda vss pwl(0 0 {cell_bench.RAMP:.3e} {{vdd}})
Vss vss 0 0

* sources, tap drivers and detectors, each with a ring neighbour on its pins
{chr(10).join(sources)}

* the other tap loads, and the slower clk net of the second detector
{chr(10).join(loads)}

{transient(saved, stop, data_file, tolerances=False)}"""
    return text, {"stop": stop, "runs": runs, "saved": saved}


def slews(time, value, vdd, count):
    """Mean 20 to 80 % rise time of the first count rises."""
    low = crossings(time, value, 0.2 * vdd, "rise")
    high = crossings(time, value, 0.8 * vdd, "rise")
    if low.size < count or high.size < count:
        raise MeasureError(f"{min(low.size, high.size)} rises, expected {count}")
    return float(np.mean(high[:count] - low[:count]))


def decisions(time, ref, clk, late, period, vdd, skews, warmup):
    """Measured skew, decision and settling time of late at each clk rise after the warm-up.

    The decision is late's level at SAMPLE_SHARE of a period after the clk rise. The settling time
    runs from the clk rise to the last moment late is more than SETTLE_BAND of the supply from that
    level, and a level inside the band around mid-rail counts as undecided (-1).
    """
    count = len(skews)
    ref_rises = crossings(time, ref, vdd / 2, "rise")
    clk_rises = crossings(time, clk, vdd / 2, "rise")
    if ref_rises.size != count or clk_rises.size != count:
        raise MeasureError(f"{ref_rises.size} ref and {clk_rises.size} clk rises, planned {count}")
    measured = clk_rises - ref_rises
    if np.any(np.abs(measured - np.asarray(skews)) > 0.1 * period):
        index = int(np.argmax(np.abs(measured - np.asarray(skews))))
        raise MeasureError(f"skew {measured[index] * 1e12:.2f} ps at edge {index}, planned {skews[index] * 1e12:.2f} ps")
    rows = []
    for index in range(warmup, count):
        edge = clk_rises[index]
        sample = edge + SAMPLE_SHARE * period
        if sample > time[-1]:
            raise MeasureError(f"the run ends before the decision of edge {index}")
        level = float(np.interp(sample, time, late))
        settle = _settling(time, late, edge, sample, level, SETTLE_BAND * vdd)
        decided = abs(level - vdd / 2) > (0.5 - SETTLE_BAND) * vdd
        rows.append((float(measured[index]), int(level > vdd / 2) if decided else -1, settle, skews[index]))
    return rows


def _settling(time, late, edge, sample, level, band):
    """Time from edge to late's last entry into the band around level before sample, interpolated
    between time points, since the solver's step is as long as a tenth of the settling time."""
    inside = np.nonzero((time > edge) & (time < sample))[0]
    away = inside[np.abs(late[inside] - level) > band]
    if away.size == 0:
        return 0.0
    last = away[-1]
    outer, inner = abs(late[last] - level), abs(late[last + 1] - level)
    share = (outer - band) / (outer - inner) if outer > inner else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def turns(skews, late):
    """Midpoints between neighbouring decided points whose decisions differ, with the decision above."""
    found = []
    for low, high, below, above in zip(skews, skews[1:], late, late[1:]):
        if below != above:
            found.append(((low + high) / 2, above))
    return found


def figures(rows, period):
    """The decision table of one sweep: points sorted by skew, its turn nearest zero, and the window
    of its points that did not settle within the time allowed (twice the largest distance of one
    from the turn, zero when every point settled)."""
    period = _number(period, "period", positive=True)
    allowed = ALLOWED_SHARE * period
    decided = sorted((skew, late) for skew, late, settle, _ in rows if late >= 0 and settle <= allowed)
    slow = [skew for skew, late, settle, _ in rows if late < 0 or settle > allowed]

    # Merge points that the table's rounding would make equal, and call one that both sweeps
    # decided both ways undecided
    merged = []
    for skew, late in decided:
        if merged and skew - merged[-1][0] < 1e-17:
            if merged[-1][1] != late:
                slow.append(merged.pop()[0])
            continue
        merged.append((skew, late))
    decided = merged
    if len(decided) < 2:
        raise MeasureError(f"{len(decided)} decided points in the sweep")
    skews = [skew for skew, _ in decided]
    late = [value for _, value in decided]
    near = [(at, above) for at, above in turns(skews, late) if abs(at) <= NEAR_RANGE_PS * 1e-12]
    offset, polarity = min(near, key=lambda item: abs(item[0])) if near else (None, None)
    slow = [skew for skew in slow if offset is not None and abs(skew - offset) <= NEAR_RANGE_PS * 1e-12]
    window = 2 * max(abs(skew - offset) for skew in slow) if slow else 0.0
    return {"skews": skews, "late": late, "offset": offset, "polarity": polarity, "near_turns": len(near),
            "window": window, "undecided": len(slow),
            "settle": max(settle for _, late, settle, _ in rows if late >= 0)}


def sensitivity(sound, slow, slews_sound, slews_slow):
    """Turn shift for each ps by which the clk pin is slower than the ref pin, and why when none.

    A positive figure moves the turn to a shorter line as clk slows. Slews are (ref, clk).
    """
    difference = (slews_slow[1] - slews_slow[0]) - (slews_sound[1] - slews_sound[0])
    if sound["offset"] is None or slow["offset"] is None:
        return 0.0, "not measured, since a sweep has no turn near zero"
    if sound["polarity"] != slow["polarity"]:
        return 0.0, "not measured, since the two sweeps turn in opposite senses"
    if abs(difference) < 0.5e-12:
        return 0.0, f"not measured, since the slews differ by only {difference * 1e12:.2f} ps"
    return (sound["offset"] - slow["offset"]) / difference, None


def sweep_rows(path, plan_run, period, vdd):
    """Each detector's rows (measured skew, decision, settling, source skew) and pin slews (ref, clk)."""
    runs = plan_run["runs"]
    time, waves = load_wrdata(path, [f"v({net})" for net in plan_run["saved"]])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {name: value[keep] for name, value in waves.items()}
    rows, rises = {}, {}
    for index, name in enumerate(runs):
        ref, clk = waves[f"v(tap{2 * index})"], waves[f"v(tap{2 * index + 1})"]
        rows[name] = decisions(time, ref, clk, waves[f"v(late_{name})"], period, vdd, runs[name]["skews"],
                               runs[name]["warmup"])
        rises[name] = (slews(time, ref, vdd, 4), slews(time, clk, vdd, 4))
    return rows, rises


def centre(rows, period):
    """The source skew at which a first sweep turned, for the finer sweep; zero when it did not turn."""
    found = figures(rows, period)
    if found["offset"] is None:
        return 0.0
    near = [measured - source for measured, _, _, source in rows if abs(source) <= NEAR_RANGE_PS * 1e-12]
    return found["offset"] - float(np.median(near))


def table_of(sweeps, rises, period):
    """The detector's table for the model and the lines for the log.

    sweeps maps each detector to its sweeps' rows, each sweep's in run order. The window is the
    skew range whose decision the regeneration fit of the sound detector's settling times puts past
    the time allowed, or the range of the points that did not settle in that time when wider.
    """
    rows = {name: [row for sweep in value for row in sweep] for name, value in sweeps.items()}
    found = {name: figures(rows[name], period) for name in rows}
    gain, why = sensitivity(found["a"], found["b"], rises["a"], rises["b"])
    sound = found["a"]
    allowed = ALLOWED_SHARE * period
    ps = 1e12
    if sound["offset"] is None:
        fitted, window = None, sound["window"]
    else:
        fitted = regeneration.fit(regeneration.transitions(sweeps["a"]), sound["polarity"])
        window = max(regeneration.window(fitted, allowed), sound["window"])

    # Refer the table to equal slews on both pins
    shift = gain * (rises["a"][1] - rises["a"][0])
    table = {"period_ps": round(period * ps, 4),
             "skew_ps": [round((skew + shift) * ps, 5) for skew in sound["skews"]],
             "late": sound["late"],
             "offset_ps": None if sound["offset"] is None else round((sound["offset"] + shift) * ps, 5),
             "polarity": sound["polarity"],
             "window_ps": float(f"{window * ps:.4g}"),
             "window_resolved": fitted is not None or sound["undecided"] > 0,
             "slew_ps_per_ps": round(gain, 4),
             "regeneration": None if fitted is None else {
                 "tau_ps": round(fitted["tau"] * ps, 4), "tau_error_ps": round(fitted["tau_error"] * ps, 4),
                 "t0_rise_ps": round(fitted["t0_rise"] * ps, 3), "t0_fall_ps": round(fitted["t0_fall"] * ps, 3),
                 "rms_ps": round(fitted["rms"] * ps, 4), "points": fitted["points"],
                 "allowed_ps": round(allowed * ps, 3)}}
    lines = [describe(table)]
    lines.append(f"detector slew sensitivity {gain:+.3f} ps/ps"
                 + (f" ({why})" if why else f": turn {found['b']['offset'] * ps:+.3f} ps with the clk pin "
                    f"{(rises['b'][1] - rises['b'][0]) * ps:+.2f} ps slower than ref, against "
                    f"{found['a']['offset'] * ps:+.3f} ps at {(rises['a'][1] - rises['a'][0]) * ps:+.2f} ps"))
    if sound["near_turns"] > 1:
        lines.append(f"detector: {sound['near_turns']} turns within {NEAR_RANGE_PS:g} ps of zero skew; the model "
                     f"reads every one")
    if fitted is None:
        lines.append(f"detector window {table['window_ps']:.4g} ps: no turn, so no regeneration to fit")
        return table, lines
    lines.append(f"detector regeneration: tau {fitted['tau'] * ps:.3f} ps (standard error "
                 f"{fitted['tau_error'] * ps:.3f} ps), t0 {fitted['t0_rise'] * ps:.2f} ps rising and "
                 f"{fitted['t0_fall'] * ps:.2f} ps falling, rms residual {fitted['rms'] * ps:.3f} ps over "
                 f"{fitted['points']} settling times within {regeneration.FIT_RANGE * ps:g} ps of the turn")
    lines.append(f"detector window {table['window_ps']:.4g} ps: the skews whose decision settles at late later "
                 f"than {allowed * ps:.0f} ps, half a period, when clk falls and precharges the amplifier "
                 f"(longest settling seen {sound['settle'] * ps:.1f} ps, {sound['undecided']} points unsettled)")
    return table, lines


def describe(table):
    """One log line on the sense of a decision table: sound, inverted or stuck."""
    if table["offset_ps"] is None:
        values = sorted(set(table["late"]))
        state = f"stuck at late = {values[0]}" if len(values) == 1 else "turning only far from zero"
        return f"detector: no turn within {NEAR_RANGE_PS:g} ps of zero skew, {state}; the model reads its table as it is"
    sense = "late above it, as it should" if table["polarity"] == 1 else "EARLY above it, an inverted detector"
    return f"detector turns at {table['offset_ps']:+.4f} ps of line error, {sense}"


def check(table):
    """Raise MeasureError on a detector table the model cannot read."""
    if not isinstance(table, dict):
        raise MeasureError("detector: not an object")
    for key in ("period_ps", "skew_ps", "late", "offset_ps", "polarity", "window_ps", "window_resolved",
                "slew_ps_per_ps"):
        if key not in table:
            raise MeasureError(f"detector: no {key}")
    period = _number(table["period_ps"], "detector period_ps", positive=True)
    skews = _vector(table["skew_ps"], "detector skew_ps", size=2)
    if np.any(np.diff(skews) <= 0) or np.any(np.abs(skews) >= period / 2):
        raise MeasureError("detector: skews must increase and lie within half a period")
    late = table["late"]
    if not isinstance(late, list) or len(late) != skews.size or any(value not in (0, 1) for value in late):
        raise MeasureError("detector: late must hold a 0 or 1 for every skew")
    if table["offset_ps"] is not None:
        _number(table["offset_ps"], "detector offset_ps")
    if table["polarity"] not in (None, 0, 1):
        raise MeasureError(f"detector: polarity {table['polarity']!r}")
    if _number(table["window_ps"], "detector window_ps") < 0:
        raise MeasureError("detector: negative window")
    fitted = table.get("regeneration")
    if fitted is not None:
        if not isinstance(fitted, dict) or "tau_ps" not in fitted:
            raise MeasureError("detector: regeneration holds no tau_ps")
        _number(fitted["tau_ps"], "detector tau_ps", positive=True)
    _number(table["slew_ps_per_ps"], "detector slew_ps_per_ps")
    return table


def ideal(offset_ps, window_ps, period_ps, slew_ps_per_ps=0.0, inverted=False):
    """The table of a detector that turns cleanly at offset_ps, for behavioural lines and tests."""
    period = _number(period_ps, "period", positive=True)
    offset = _number(offset_ps, "offset")
    far = [share * period for share in FAR_BELOW + FAR_ABOVE]
    skews = sorted(far + [offset - 0.01, offset + 0.01])
    late = [int((skew > offset) != inverted) for skew in skews]
    return {"period_ps": period, "skew_ps": skews, "late": late, "offset_ps": offset,
            "polarity": 0 if inverted else 1, "window_ps": float(window_ps), "window_resolved": False,
            "slew_ps_per_ps": float(slew_ps_per_ps)}


class Decision:
    """Reads a decision table at any line error, wrapping it over the period.

    Points within NEAR_SHARE of the table's period of zero keep their skew in ps, the others keep
    their share of the period. Between two points of the same decision the decision holds, and
    between two that differ it turns at their midpoint, with a random decision within half the
    window of the turn. Past the last point the table wraps to its first one.
    """

    def __init__(self, table, random):
        check(table)
        self.table = table
        self.random = random
        self.draws = 0
        self.cache = {}

    def points(self, period_ps):
        """Points at this period, extended by one wrapped point each side, and the turns between them."""
        if period_ps not in self.cache:
            own = float(self.table["period_ps"])
            skews = np.array([skew if abs(skew) < NEAR_SHARE * own else skew * period_ps / own
                              for skew in self.table["skew_ps"]])
            late = np.array(self.table["late"])
            skews = np.concatenate(([skews[-1] - period_ps], skews, [skews[0] + period_ps]))
            late = np.concatenate(([late[-1]], late, [late[0]]))
            changes = np.nonzero(np.diff(late))[0]
            self.cache[period_ps] = (skews, late, (skews[changes] + skews[changes + 1]) / 2)
        return self.cache[period_ps]

    def late(self, skew_ps, period_ps):
        skews, late, turns = self.points(period_ps)
        wrapped = (skew_ps + period_ps / 2) % period_ps - period_ps / 2
        if turns.size:
            distance = np.abs((wrapped - turns + period_ps / 2) % period_ps - period_ps / 2)
            if distance.min() < self.table["window_ps"] / 2:
                self.draws += 1
                return int(self.random.random() < 0.5)
        above = int(np.searchsorted(skews, wrapped, side="right"))
        if late[above - 1] == late[above]:
            return int(late[above])
        turn = (skews[above - 1] + skews[above]) / 2
        return int(late[above] if wrapped > turn else late[above - 1])


def threshold(table, tap0_slew, tap4_slew):
    """Line error at which a sound detector turns, for tap slews in seconds; None when it has no turn."""
    if table["offset_ps"] is None:
        return None
    difference = _number(tap4_slew, "tap 4 slew", positive=True) - _number(tap0_slew, "tap 0 slew", positive=True)
    return table["offset_ps"] * 1e-12 - table["slew_ps_per_ps"] * difference


def run(corner, period, folder, log):
    """Both sweeps, the second finer around the first one's turn; returns the table and CPU seconds."""
    common, _ = benches()
    folder = Path(folder)
    sweeps, rises, cpu, centres = {}, {}, 0.0, None
    for name in ("detector_first", "detector_fine"):
        text, plan_run = deck(corner, period, f"{name}.txt", centres)
        cpu += run_together(folder, [(name, text, plan_run["stop"])], log)
        found, slopes = sweep_rows(folder / f"{name}.txt", plan_run, period, corner["vdd"])
        if centres is None:
            centres = {key: centre(found[key], period) for key in found}
            rises = slopes
        for key in found:
            sweeps.setdefault(key, []).append(found[key])
    table, lines = table_of(sweeps, rises, period)
    log += lines
    for line in lines:
        common.progress(line)
    return table, cpu


# One detector with a seed's offsets, swept finely around the turn without mismatch. The span
# holds about three sigma of the detector's offset.
SEED_HALF_PS, SEED_STEP_PS = 2.8, 0.2


def seed_plan(period, centre):
    """Skews of a seed's sweep in run order, in seconds, warm-up first, around centre (seconds)."""
    period = _number(period, "period", positive=True)
    skews = [share * period for share in WARMUP]
    skews += [value * 1e-12 for value in _alternating(SEED_HALF_PS, SEED_STEP_PS, _number(centre, "centre") * 1e12)]
    return {"skews": skews, "warmup": len(WARMUP), "step": SEED_STEP_PS * 1e-12}


def seed_deck(corner, period, data_file, centre, offsets):
    """The first detector of deck() alone, with its real tap loads, its devices at the given offsets.

    offsets maps a device of the pd subcircuit ('nina') to its delvtrand in volts. The deck runs
    without mismatch, so every other device keeps a zero offset.
    """
    common, cell_bench = benches()
    vdd = corner["vdd"]
    run = seed_plan(period, centre)
    start = START_PERIODS * period
    stop = start + (len(run["skews"]) + 1) * period
    refs = [start + k * period for k in range(len(run["skews"]))]
    clks = [moment + skew for moment, skew in zip(refs, run["skews"])]
    loads = []
    for tap in (0, 1):
        loads += cell_bench.tap_loads(tap)
        loads.append(f"Xin{tap} tap{tap} vdda vss cellin")
    loads.append("Xlocal1 tap1 local1 vdda vss ckbuf")
    alters = "\n".join(f"alter @n.xpd_a.{name}[delvtrand]={value:.10e}" for name, value in offsets.items())
    saved = ["tap0", "tap1", "late_a"]
    nets = " ".join(f"v({net})" for net in saved)
    text = f"""* Detector sweep with a seed's offsets, corner {corner['name']}
{common.includes(corner, [])}

* supply, ramped because the latches have no unique operating point
Vdd vdda vss pwl(0 0 {cell_bench.RAMP:.3e} {{vdd}})
Vss vss 0 0

* sources, tap drivers and the detector, with a ring neighbour on its pins
Vref_a ref_a vss pwl({_pwl(refs, period, vdd)})
Vclk_a clk_a vss pwl({_pwl(clks, period, vdd)})
Xdrv0 ref_a tap0 vdda vss tapdrv
Xdrv1 clk_a tap1 vdda vss tapdrv
Xpd_a tap0 tap1 vdda late_a vdda vss pd
Xring_a tap1 tap0 vdda ring_a vdda vss pd

* the other tap loads
{chr(10).join(loads)}

.save {nets}
.options method=trap
.tran 1p {stop:.4e} 0 {TABLE_MAX_STEP:.3e} uic
.control
set wr_singlescale
set wr_vecnames
{alters}
run
{common.ACCOUNTING}
wrdata {data_file} {nets}
.endc
.end
"""
    return text, {"stop": stop, "run": run}


def seed_turn(path, plan_run, period, vdd, gain):
    """A seed's detector turn from its sweep, referred to equal pin slews; fails without a sound turn.

    Returns the turn (seconds), the turn as swept, and the pin slews (ref, clk).
    """
    run = plan_run["run"]
    time, waves = load_wrdata(path, ["v(tap0)", "v(tap1)", "v(late_a)"])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    ref, clk, late = (waves[name][keep] for name in ("v(tap0)", "v(tap1)", "v(late_a)"))
    rows = decisions(time, ref, clk, late, period, vdd, run["skews"], run["warmup"])
    found = figures(rows, period)
    low, high = min(found["skews"]), max(found["skews"])
    if found["offset"] is None or not low < found["offset"] < high:
        raise MeasureError(f"the seed's detector does not turn between {low * 1e12:+.2f} and {high * 1e12:+.2f} ps")
    if found["polarity"] != 1:
        raise MeasureError(f"the seed's detector reads early above its turn at {found['offset'] * 1e12:+.3f} ps")
    rises = (slews(time, ref, vdd, 4), slews(time, clk, vdd, 4))
    return found["offset"] + _number(gain, "slew sensitivity") * (rises[1] - rises[0]), found["offset"], rises
