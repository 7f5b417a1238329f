"""Loop and power bench measurements"""

import math
import re

import numpy as np

from model.measure import MeasureError, _increasing, _number, _vector, crossings, edge_delays, phase_errors, sample_bus

# Cycles of one two-code dither in the 1 LSB gear, and the periods that lock is judged on
DITHER_CYCLES = 4
JUDGED_PERIODS = 2


def unique_rows(time, vectors):
    """Drop rows whose printed time repeats the one before, which wrdata's nine digits can give."""
    time = _vector(time, "time", size=2)
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform file")
    return time[keep], {name: _vector(vector, name)[keep] for name, vector in vectors.items()}


def check_end(time, stop, tolerance=1e-12):
    """Fail when the waveforms stop short of the planned end of the run."""
    time = _vector(time, "time")
    stop = _number(stop, "stop", positive=True)
    if time[-1] < stop - tolerance:
        raise MeasureError(f"the data end at {time[-1] * 1e9:.4f} ns, short of the planned {stop * 1e9:.4f} ns")


def rise_slews(time, value, vdd):
    """20 to 80 % rise time of every rising edge."""
    vdd = _number(vdd, "vdd", positive=True)
    low = crossings(time, value, 0.2 * vdd, "rise")
    high = crossings(time, value, 0.8 * vdd, "rise")
    if low.size == 0 or high.size == 0:
        raise MeasureError("no complete rising edge")
    starts = np.searchsorted(high, low, side="right")
    ends = np.append(low[1:], np.inf)
    whole = (starts < high.size) & (high[np.minimum(starts, high.size - 1)] < ends)
    if not np.any(whole):
        raise MeasureError("no complete rising edge")
    return low[whole], high[starts[whole]] - low[whole]


def line_errors(time, tap0, tap4, period, vdd, settled):
    """Tap 4 against tap 0 plus one period, for every tap-4 rise after the receiver has settled."""
    vdd = _number(vdd, "vdd", positive=True)
    period = _number(period, "period", positive=True)
    first = crossings(time, tap0, vdd / 2, "rise")
    last = crossings(time, tap4, vdd / 2, "rise")
    first, last = first[first > settled - period], last[last > settled]
    if first.size < 2 or last.size == 0:
        raise MeasureError(f"too few tap rises after {settled * 1e9:.3f} ns")
    return phase_errors(first, last, period)


def probe_windows(time, waves, period, vdd, ends, measured=(2.7, 0.5)):
    """Line error estimated from two cells, and the tap 0 and tap 2 slews, for each code window.

    Each window ends at one of ends. The tap-0 rises between measured[0] and measured[1] periods
    before that end count, so the new code has passed both cells' retime flops. Cell 1 is driven
    by the receiver and cell 2 by a cell, so the line is cell 1 plus three times cell 2.
    """
    vdd = _number(vdd, "vdd", positive=True)
    period = _number(period, "period", positive=True)
    ends = _increasing(ends, "window ends")
    for name in ("v(tap0)", "v(tap1)", "v(tap2)"):
        if name not in waves:
            raise MeasureError(f"probe waveforms: no vector {name}")
    rises = {name: crossings(time, waves[name], vdd / 2, "rise") for name in ("v(tap0)", "v(tap1)", "v(tap2)")}
    if any(edges.size < 2 for edges in rises.values()):
        raise MeasureError("probe waveforms: the taps do not toggle")
    slews = {name: rise_slews(time, waves[name], vdd) for name in ("v(tap0)", "v(tap2)")}

    # measure the cells in each window
    first_cell = edge_delays(rises["v(tap0)"], rises["v(tap1)"])
    starts = rises["v(tap0)"][:first_cell.size]
    rows = []
    for end in ends:
        picked = (starts >= end - measured[0] * period) & (starts < end - measured[1] * period)
        if not np.any(picked):
            raise MeasureError(f"no tap-0 rise in the window ending at {end * 1e9:.3f} ns")
        cell1 = first_cell[picked]
        middles = starts[picked] + cell1
        following = np.searchsorted(rises["v(tap2)"], middles, side="right")
        if np.any(following >= rises["v(tap2)"].size):
            raise MeasureError(f"tap 2 does not follow tap 1 in the window ending at {end * 1e9:.3f} ns")
        cell2 = rises["v(tap2)"][following] - middles
        if np.any(cell1 >= period / 2) or np.any(cell2 >= period / 2):
            raise MeasureError(f"a cell delay reaches half a period in the window ending at {end * 1e9:.3f} ns")
        slew = {}
        for name, crossing in (("v(tap0)", starts[picked]), ("v(tap2)", middles + cell2)):
            edges, values = slews[name]
            index = np.searchsorted(edges, crossing) - 1
            if np.any(index < 0) or np.any(crossing - edges[np.maximum(index, 0)] > period / 4):
                raise MeasureError(f"a {name} rise has no 20 % crossing before its middle")
            slew[name] = float(np.mean(values[index]))
        rows.append((float(np.mean(cell1) + 3 * np.mean(cell2) - period), slew["v(tap0)"], slew["v(tap2)"]))
    errors, tap0, tap2 = (np.array(column) for column in zip(*rows))
    return errors, tap0, tap2


def code_at(codes, errors, threshold, reach=8.0):
    """Fine code, by linear interpolation, where the line error reaches threshold.

    The codes must rise and the error must grow with them. Extrapolation past the table is
    allowed by at most reach codes.
    """
    codes = _increasing(codes, "codes", size=2)
    errors = _vector(errors, "errors", size=2)
    threshold = _number(threshold, "threshold")
    if codes.shape != errors.shape:
        raise MeasureError(f"{codes.size} codes but {errors.size} errors")
    if np.any(np.diff(errors) <= 0):
        index = int(np.argmax(np.diff(errors) <= 0))
        raise MeasureError(f"the line does not lengthen from code {codes[index]:g} to {codes[index + 1]:g}")

    # pick the segment around the threshold, or the end one
    index = int(np.clip(np.searchsorted(errors, threshold) - 1, 0, codes.size - 2))
    slope = (errors[index + 1] - errors[index]) / (codes[index + 1] - codes[index])
    code = codes[index] + (threshold - errors[index]) / slope
    if code < codes[0] - reach or code > codes[-1] + reach:
        raise MeasureError(f"the threshold lies at code {code:.1f}, beyond the table {codes[0]:g} to {codes[-1]:g}")
    return float(code)


def first_late_code(code):
    """The first whole code whose line is longer than the crossing at code."""
    return int(math.floor(_number(code, "crossing code"))) + 1


def preset_fine(first_late, distance, low=16, high=111):
    """Preset fine code distance LSB below the first late code, kept clear of the carry thresholds."""
    if isinstance(distance, bool) or not isinstance(distance, int) or distance < 2 or distance % 4 != 2:
        raise MeasureError(f"distance must be 4m + 2 LSB, not {distance!r}")
    preset = int(first_late) - distance
    if preset < low or first_late + 3 > high:
        raise MeasureError(f"first late code {first_late} leaves no room for a preset {distance} LSB below it "
                           f"inside fine {low} to {high}")
    return preset


def trajectory(time, waves, period, vdd, after, stop):
    """Codes after each rising edge of the logic's clock, clk_logic gated on at after, and that edge's time.

    The gate opens at after, so a clk_logic that is high then clocks the logic at once: that
    moment is the first edge. An edge counts only if its code has reached tap 4 for a whole logic
    cycle inside the run, which is 13 reference periods after it.
    """
    period = _number(period, "period", positive=True)
    vdd = _number(vdd, "vdd", positive=True)
    names = ["v(clk_logic)"] + [f"v(c{k})" for k in range(5)] + [f"v(f{k})" for k in range(7)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"loop waveforms: no vector {', '.join(missing)}")
    edges = crossings(time, waves["v(clk_logic)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if np.interp(after, time, waves["v(clk_logic)"]) > vdd / 2:
        edges = np.concatenate(([after], edges))
    edges = edges[edges + 13 * period <= stop + period / 100]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} whole clk_logic cycles in the run")
    moments = edges + period / 2
    coarse = sample_bus(time, [waves[f"v(c{k})"] for k in range(5)], moments, vdd / 2)
    fine = sample_bus(time, [waves[f"v(f{k})"] for k in range(7)], moments, vdd / 2)
    return edges, coarse, fine


def line_holds(time, bits, moment, coarse, fine, vdd):
    """Fail unless retime flop outputs (twelve, LSB first, coarse below fine) hold the code at moment.

    Each bit must sit in a rail's band, since a level between them reads as either code.
    """
    vdd = _number(vdd, "vdd", positive=True)
    if not isinstance(bits, (list, tuple)) or len(bits) != 12:
        raise MeasureError("flop outputs: expected twelve bit vectors, LSB first")
    for name, code, top in (("coarse", coarse, 31), ("fine", fine, 127)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise MeasureError(f"{name} code: not a whole number from 0 to {top}: {code!r}")
    held = int(sample_bus(time, list(bits), [moment], vdd / 2)[0])
    levels = np.array([np.interp(moment, time, bit) for bit in bits])
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise MeasureError(f"a flop output is between levels at {moment * 1e9:.3f} ns")
    if held != coarse | fine << 5:
        raise MeasureError(f"the flops hold coarse {held & 31} fine {held >> 5} at {moment * 1e9:.3f} ns, "
                           f"not coarse {coarse} fine {fine}")


def unknown_levels(time, value, vdd, after, dwell=30e-12, band=(0.3, 0.7)):
    """Start times of every stretch after after where a logic level rests inside the band for over dwell.

    The bridge from the logic drives an unknown (x or z) bit to half the supply, so a level that
    stays between the two bands is an unknown. A clean edge crosses the band in a fraction of its
    20 ps ramp.
    """
    time = _increasing(time, "time", size=2)
    value = _vector(value, "value", size=2)
    vdd = _number(vdd, "vdd", positive=True)
    if time.shape != value.shape:
        raise MeasureError(f"time has {time.size} points but value has {value.size}")
    inside = (value > band[0] * vdd) & (value < band[1] * vdd) & (time > after)
    if not np.any(inside):
        return []

    # find each run of points inside the band
    change = np.diff(inside.astype(np.int8))
    starts = list(np.nonzero(change == 1)[0] + 1)
    stops = list(np.nonzero(change == -1)[0] + 1)
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        stops.append(inside.size)
    found = []
    for begin, end in zip(starts, stops):
        left = time[max(begin - 1, 0)]
        right = time[min(end, time.size - 1)]
        if right - left > dwell:
            found.append(float(time[begin]))
    return found


def judge_lock(coarse, fine, periods=JUDGED_PERIODS, cycles=DITHER_CYCLES, late=None):
    """Lock judged on the last periods dither periods of the run: (locked, first judged cycle, reason).

    Every coarse code must equal the first. Over the last periods x cycles logic cycles the fine
    code must stay on two adjacent codes and, counting the move into the first of them, move at
    least twice a period, which a dither in the 1 LSB gear does. With late, the detector's
    decision on each cycle's code, three adjacent codes also hold lock when the detector called
    the middle one both ways (its line error lies inside the metastable window), the lower one
    only early and the upper one only late, so the loop corrects towards the middle from both sides.
    """
    coarse = _vector(coarse, "coarse codes")
    fine = _vector(fine, "fine codes")
    if coarse.shape != fine.shape:
        raise MeasureError(f"{coarse.size} coarse codes but {fine.size} fine codes")
    if np.any(coarse != np.round(coarse)) or np.any(fine != np.round(fine)):
        raise MeasureError("codes: not whole numbers")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"periods: must be a whole number of 1 or more, not {periods!r}")
    span = periods * cycles
    first = fine.size - span
    if first < 1:
        raise MeasureError(f"{fine.size} logic cycles cannot hold {periods} dither periods and the code before them")
    if late is not None:
        late = _vector(late, "decisions")
        if late.shape != fine.shape or np.any(~np.isin(late, (0, 1))):
            raise MeasureError("decisions: one 0 or 1 for every cycle")

    # judge the whole run's coarse code, then the tail's fine code
    moved = np.nonzero(coarse != coarse[0])[0]
    if moved.size:
        return False, first, f"coarse moved from {int(coarse[0])} to {int(coarse[moved[0]])} at cycle {moved[0]}"
    moves = np.count_nonzero(np.diff(fine[first - 1:]))
    if moves < 2 * periods:
        return False, first, f"only {moves} fine moves in the last {span} cycles, a dither makes {2 * periods}"
    tail = fine[first:]
    low, high = int(tail.min()), int(tail.max())
    if high - low == 1:
        return True, first, f"two-code dither between {low} and {high} over the last {span} cycles"
    if high - low == 2 and late is not None:
        calls = late[first:]
        middle = set(calls[tail == low + 1].astype(int))
        if middle == {0, 1} and not calls[tail == low].any() and calls[tail == high].all():
            return True, first, (f"three-code dither about {low + 1} over the last {span} cycles, the detector "
                                 f"calling {low + 1} both ways, {low} early and {high} late")
    return False, first, f"fine spans {low} to {high} over the last {span} cycles"


def dither_codes(fine, first):
    """The codes that fine[first:] visits, which must be two or three adjacent codes."""
    tail = _vector(fine, "fine codes")[first:]
    if tail.size == 0 or not 1 <= tail.max() - tail.min() <= 2:
        raise MeasureError("the judged cycles do not hold a dither of two or three codes")
    return [int(code) for code in np.unique(tail)]


def pair_share(fine, first, lower, upper):
    """The share of the cycles at lower or upper, from first on, that sit at upper, or None when
    fine[first:] does not visit both."""
    tail = _vector(fine, "fine codes")[first:]
    at_lower, at_upper = np.count_nonzero(tail == lower), np.count_nonzero(tail == upper)
    if not at_lower or not at_upper:
        return None
    return float(at_upper / (at_lower + at_upper))


def static_error(fine, first, lower, upper, errors):
    """Static phase error of a closed loop that turns between fine codes lower and upper = lower + 1.

    errors holds the closed loop's line error at each code. The two are weighted by the share of the
    settling run's judged cycles, fine[first:], at each code, or equally when those cycles do not
    visit both. Returns the error, the weight of upper, and whether the settling run gave it.
    """

    # Check the codes and the errors
    fine = _vector(fine, "settling fine codes")
    if np.any(fine != np.round(fine)):
        raise MeasureError("settling fine codes: not whole numbers")
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or not 0 <= first < fine.size:
        raise MeasureError(f"first judged cycle {first!r} lies outside the {fine.size} settling cycles")
    for name, code in (("lower", lower), ("upper", upper)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"{name} code: not a whole number: {code!r}")
    if upper != lower + 1:
        raise MeasureError(f"codes {lower} and {upper} are not a lower code and the one above it")
    if not isinstance(errors, dict):
        raise MeasureError("line errors: expected one value a code")
    missing = [code for code in (lower, upper) if code not in errors]
    if missing:
        raise MeasureError(f"line errors: none at fine {missing[0]}")
    at_lower = _number(errors[lower], f"line error at fine {lower}")
    at_upper = _number(errors[upper], f"line error at fine {upper}")

    # Weight by the settling run, or equally without both codes
    share = pair_share(fine, first, lower, upper)
    settled = share is not None
    if not settled:
        share = 0.5
    return (1 - share) * at_lower + share * at_upper, share, settled


def line_lengths(time, waves, period, vdd, start):
    """Each tap's rises, the tap-4 rises after start, and the line's length at each of them.

    The length is the sum of the four cells' delays, each cell's taken from the last rise of the tap
    before it, so a line one period too long shows as two periods rather than as a small error.
    """
    rises = [crossings(time, waves[f"v(tap{k})"], vdd / 2, "rise") for k in range(5)]
    last = rises[4][rises[4] > start]
    if last.size < 2:
        raise MeasureError(f"only {last.size} tap-4 rises after {start * 1e9:.3f} ns")

    # walk each tap-4 rise back through the cells
    lengths = np.zeros(last.size)
    edge = last.copy()
    for k in range(4, 0, -1):
        index = np.searchsorted(rises[k - 1], edge, side="left") - 1
        if np.any(index < 0):
            raise MeasureError(f"a tap-{k} rise has no tap-{k - 1} rise before it")
        delay = edge - rises[k - 1][index]
        if np.any(delay >= period / 2):
            raise MeasureError(f"a cell delay of {delay.max() * 1e12:.1f} ps into tap {k} reaches half a period")
        lengths += delay
        edge = rises[k - 1][index]
    return rises, last, lengths


def held_code(time, waves, period, vdd, start):
    """Line error, line length in periods and detector decisions of a run whose codes are held.

    The tap-4 rises after start count. Each one's line length is the sum of the four cells' delays,
    each cell's taken from the last rise of the tap before it, so a line one period too long shows
    as two periods rather than as a small error. The decisions are the detector's output at every
    rising edge of clk_logic after start, where the logic reads it.
    """
    period = _number(period, "period", positive=True)
    vdd = _number(vdd, "vdd", positive=True)
    names = [f"v(tap{k})" for k in range(5)] + ["v(clk_logic)", "v(late)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"held-code waveforms: no vector {', '.join(missing)}")
    rises, last, lengths = line_lengths(time, waves, period, vdd, start)
    _, errors = phase_errors(rises[0], last, period)

    # read the detector where the logic does
    clocks = crossings(time, waves["v(clk_logic)"], vdd / 2, "rise")
    clocks = clocks[clocks > start]
    if clocks.size == 0:
        raise MeasureError(f"no rising edge of clk_logic after {start * 1e9:.3f} ns")
    levels = np.interp(clocks, time, waves["v(late)"])
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise MeasureError("the detector output is between levels at a clk_logic edge")
    return {"error": float(np.mean(errors)), "edges": int(errors.size),
            "periods": float(np.mean(lengths) / period), "decisions": [int(level > vdd / 2) for level in levels]}


def cycle_decisions(time, late, clock, edges, vdd):
    """The detector's decision on each logic cycle's code: its output at the first rising edge of
    clk_logic after the cycle's own edge, where the logic reads it. A level between the bands fails."""
    vdd = _number(vdd, "vdd", positive=True)
    edges = _increasing(edges, "edges")
    rises = crossings(time, clock, vdd / 2, "rise")
    decisions = []
    for edge in edges:
        later = rises[rises > edge + 1e-12]
        if later.size == 0:
            raise MeasureError(f"no clk_logic rise after the cycle at {edge * 1e9:.3f} ns")
        moment = later[0]
        level = float(np.interp(moment, time, late))
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"the detector output is between levels at {moment * 1e9:.3f} ns")
        decisions.append(int(level > vdd / 2))
    return decisions


def judge_bracket(coarse, fine, decisions):
    """Where a closed run's detector turns: (found, lower, upper, reason).

    Every coarse code must equal the first. Each fine code that the run held is early when the
    detector called every one of its cycles early, late when it called every one late, and mixed
    otherwise. The bracket is the pair of adjacent codes, both held, that is early below and late
    above, so the loop corrects towards it from either side.
    """
    coarse = _vector(coarse, "coarse codes")
    fine = _vector(fine, "fine codes")
    decisions = _vector(decisions, "decisions")
    if not coarse.shape == fine.shape == decisions.shape:
        raise MeasureError(f"{coarse.size} coarse codes, {fine.size} fine codes and {decisions.size} decisions")
    if np.any(~np.isin(decisions, (0, 1))):
        raise MeasureError("decisions: not 0 or 1")
    moved = np.nonzero(coarse != coarse[0])[0]
    if moved.size:
        return False, None, None, f"coarse moved from {int(coarse[0])} to {int(coarse[moved[0]])} at cycle {moved[0]}"
    called = {}
    for code in np.unique(fine):
        values = set(decisions[fine == code].astype(int))
        called[int(code)] = "late" if values == {1} else "early" if values == {0} else "mixed"
    summary = ", ".join(f"{code} {verdict}" for code, verdict in sorted(called.items()))
    pairs = [code for code in called if called[code] == "early" and called.get(code + 1) == "late"]
    if not pairs:
        return False, None, None, f"no held code called early next to one called late ({summary})"
    if len(pairs) > 1:
        return False, None, None, f"more than one place where the detector turns ({summary})"
    return True, pairs[0], pairs[0] + 1, f"early at fine {pairs[0]} and late at fine {pairs[0] + 1} ({summary})"


def arrival(fine, codes):
    """The first cycle whose fine code is one of the dither's codes and at most one code from the
    cycle before it, where the loop reaches its dither in the 1 LSB gear rather than passing it by a
    4 LSB step."""
    fine = _vector(fine, "fine codes")
    at = [k for k in range(1, fine.size) if int(fine[k]) in codes and abs(fine[k] - fine[k - 1]) <= 1]
    if not at:
        raise MeasureError(f"the run never reaches fine {', '.join(map(str, codes))} in the 1 LSB gear")
    return int(at[0])


def cycle_windows(edges, period):
    """Tap-4 span of each logic cycle's code: from 5 to 13 reference periods after its edge."""
    edges = _increasing(edges, "edges")
    period = _number(period, "period", positive=True)
    return edges + 5 * period, edges + 13 * period


def code_errors(times, errors, edges, codes, period):
    """Mean line error at each code, over every tap-4 edge that the code's logic cycles reach."""
    times = _vector(times, "error times")
    errors = _vector(errors, "errors")
    codes = _vector(codes, "codes")
    if times.shape != errors.shape or codes.size != np.size(edges):
        raise MeasureError("code_errors: mismatched inputs")
    starts, stops = cycle_windows(edges, period)
    found = {}
    for code in np.unique(codes):
        inside = np.zeros(times.size, dtype=bool)
        for start, stop in zip(starts[codes == code], stops[codes == code]):
            inside |= (times >= start) & (times < stop)
        if not np.any(inside):
            raise MeasureError(f"no tap-4 edge at code {int(code)}")
        found[int(code)] = float(np.mean(errors[inside]))
    return found


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def ngspice_usage(text):
    """Transient CPU seconds and time points from the log of rusage trantime tranpoints."""
    found = {}
    for key, pattern in (("seconds", r"^\s*Transient analysis time\s*=\s*(\S+)"),
                         ("points", r"^\s*Transient timepoints\s*=\s*(\S+)")):
        values = re.findall(pattern, text, flags=re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"ngspice log: {len(values)} lines of {key}, expected 1")
        if not re.fullmatch(_NUMBER, values[0]):
            raise MeasureError(f"ngspice log: {key} is not a number: {values[0]!r}")
        found[key] = float(values[0])
    if found["points"] < 1 or found["points"] != round(found["points"]):
        raise MeasureError(f"ngspice log: {found['points']:g} time points")
    return found["seconds"], int(found["points"])


def measures(text, names):
    """Values of the named .meas results in an ngspice log.

    Every copy of a measure must agree, since a batch deck with .meas lines that does not quit
    runs its transient twice, and a name that is missing, unparsed or reported as failed is an error.
    """
    if not names:
        raise MeasureError("no measure names given")
    found = {}
    for name in names:
        values = set()
        for line in text.splitlines():
            head = line.strip()
            if not head.lower().startswith(f"{name.lower()} ") and not head.lower().startswith(f"{name.lower()}="):
                continue
            if "failed" in head.lower():
                raise MeasureError(f"measure {name} failed: {head}")
            match = re.match(rf"{re.escape(name)}\s*=\s*({_NUMBER})(\s|$)", head, flags=re.IGNORECASE)
            if not match:
                raise MeasureError(f"measure {name}: unparsed line {head!r}")
            values.add(float(match.group(1)))
        if len(values) != 1:
            raise MeasureError(f"measure {name} missing or ambiguous: {sorted(values)}")
        found[name] = values.pop()
    return found
