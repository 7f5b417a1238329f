"""Delay cell figures"""

import numpy as np

from model.measure import MeasureError, _increasing, _number, _vector, crossings, residue_fit

LOW_TARGET = 100e-12
HIGH_TARGET = 125e-12
TAPS = ("tap0", "tap1", "tap2")
CELL_BITS = {1: "qa", 2: "qb"}


def pulses(time, value, level):
    """Every whole pulse between two opposite crossings, as rows of (start, width, high)."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    events = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    rows = [(first[0], second[0] - first[0], first[1]) for first, second in zip(events, events[1:])]
    return np.array(rows, dtype=float).reshape(-1, 3)


def short_pulses(time, taps, level, limit):
    """Every pulse under limit on the taps, given as waves in tap order, as rows of (tap, start, width, high)."""
    limit = _number(limit, "limit", positive=True)
    if not taps:
        raise MeasureError("no tap waves")
    rows = []
    for tap, wave in enumerate(taps.values()):
        for start, width, high in pulses(time, wave, level):
            if width < limit:
                rows.append((tap, start, width, int(high)))
    return sorted(rows, key=lambda row: row[1])


def clean_edges(time, value, level, minimum):
    """Rising and falling crossings with pulses shorter than minimum removed, and the removed pulses.

    The removed pulses come back as rows of (start, width, high), so that none goes unseen.
    """
    minimum = _number(minimum, "minimum", positive=True)
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    events = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    kept, dropped = [], []
    for event in events:
        if kept and kept[-1][1] != event[1] and event[0] - kept[-1][0] < minimum:
            start, high = kept.pop()
            dropped.append((start, event[0] - start, high))
            continue
        if kept and kept[-1][1] == event[1]:
            continue
        kept.append(event)
    return (np.array([moment for moment, edge in kept if edge == 1]),
            np.array([moment for moment, edge in kept if edge == 0]),
            np.array(dropped, dtype=float).reshape(-1, 3))


def low_pulses(time, value, level, start):
    """Start and width of every whole low pulse that falls after start, as rows of (start, width)."""
    start = _number(start, "start")
    rows = pulses(_increasing(time, "time", size=2), _vector(value, "wave", size=2), level)
    rows = rows[(rows[:, 2] == 0) & (rows[:, 0] >= start)]
    if rows.shape[0] == 0:
        raise MeasureError(f"no whole low pulse after {start:.4e} s")
    return rows[:, :2]


def held_code_faults(time, cells, checks, level):
    """Cells that do not hold the expected code at a moment, as rows of (cell, moment, expected, seen).

    cells maps a cell number to its twelve retimed bits; checks lists (moment, code), each checked
    on every cell.
    """
    if not cells or not checks:
        raise MeasureError("no cells or no moments to check codes at")
    time = _increasing(time, "time", size=2)
    faults = []
    for moment, code in checks:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment:.4e} s is outside the record")
        for cell, bits in sorted(cells.items()):
            seen = code_at(time, bits, moment, level)
            if seen != tuple(code):
                faults.append((cell, moment, tuple(code), seen))
    return faults


def after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise MeasureError(f"no edge after {moment:.4e} s")
    return later[0]


def code_at(time, bits, moment, level):
    """(coarse, fine) held on twelve bit vectors, coarse bits first and LSB first, at one moment."""
    if len(bits) != 12:
        raise MeasureError(f"need 12 code bits, got {len(bits)}")
    index = min(np.searchsorted(time, moment), len(time) - 1)
    word = [int(bit[index] > level) for bit in bits]
    return sum(word[k] << k for k in range(5)), sum(word[5 + k] << k for k in range(7))


def _waves(time, waves, period, vdd, cells=2):
    time = _increasing(time, "time", size=2)
    period = _number(period, "period", positive=True)
    vdd = _number(vdd, "vdd", positive=True)
    needed = [f"tap{k}" for k in range(cells + 1)]
    needed += [f"{CELL_BITS[cell]}{k}" for cell in range(1, cells + 1) for k in range(12)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"no waveform {', '.join(missing)}")
    checked = {}
    for name in needed:
        checked[name] = _vector(waves[name], name, size=2)
        if checked[name].shape != time.shape:
            raise MeasureError(f"{name} has {checked[name].size} points, time has {time.size}")
    return time, checked, period, vdd


def cell_delays(time, waves, windows, first_edge, period, vdd, cells=2):
    """Rise and fall delay of cells 1 and 2 (or cell 1 alone) at each window's measured input edge.

    waves holds tap0 to tap2 and the retimed bits qa0 to qa11 and qb0 to qb11 (tap0, tap1 and qa
    for one cell). Each window is a dict with its code (coarse, fine) and the index of its
    measured input edge. Returns the delays by code and the pulses under 0.2 periods that were
    dropped before pairing, by tap.
    """
    if cells not in CELL_BITS:
        raise MeasureError(f"{cells} cells; the bench measures 1 or 2")
    time, waves, period, vdd = _waves(time, waves, period, vdd, cells)
    if not windows:
        raise MeasureError("no code windows")
    level = vdd / 2
    taps = [f"tap{k}" for k in range(cells + 1)]
    edges, dropped = {}, {}
    for tap in taps:
        rises, falls, dropped[tap] = clean_edges(time, waves[tap], level, 0.2 * period)
        edges[tap] = (rises, falls)
    cell_bits = {cell: [waves[f"{CELL_BITS[cell]}{k}"] for k in range(12)] for cell in range(1, cells + 1)}

    results = {}
    for window in windows:
        code = tuple(window["code"])
        expected = first_edge + window["measured"] * period
        rise_source = after(edges["tap0"][0], expected - 0.2 * period)
        if abs(rise_source - expected) > 0.2 * period:
            raise MeasureError(f"code {code}: input edge at {rise_source:.4e} s, not near {expected:.4e} s")
        fall_source = after(edges["tap0"][1], rise_source)
        entry = {}

        # Pair each edge with the first like edge after it one tap on, since every delay is under a period.
        for cell, target in zip(range(1, cells + 1), taps[1:]):
            rise_out = after(edges[target][0], rise_source)
            fall_out = after(edges[target][1], fall_source)
            rise, fall = rise_out - rise_source, fall_out - fall_source
            if not (0 < rise < period and 0 < fall < period):
                raise MeasureError(f"code {code}: cell {cell} delays {rise:.3e} s and {fall:.3e} s out of range")
            for moment in (rise_source, fall_out - 2e-12):
                seen = code_at(time, cell_bits[cell], moment, level)
                if seen != code:
                    raise MeasureError(f"code {code}: cell {cell} held {seen} at {moment:.4e} s")
            entry[cell] = (rise, fall)
            rise_source, fall_source = rise_out, fall_out
        results[code] = entry
    return results, dropped


def clock_to_select(time, waves, changes, period, vdd):
    """Longest time from a cell's falling output to the last of its retimed bits that a code change moves.

    changes lists (moment, old code, new code), the moment being when the code inputs of cell 1
    change. Cell 1 is clocked by tap 1 and cell 2 by tap 2.
    """
    time, waves, period, vdd = _waves(time, waves, period, vdd)
    level = vdd / 2
    worst = None
    for moment, old, new in changes:
        old_word, new_word = _word(*old), _word(*new)
        for cell, (prefix, clock) in {1: ("qa", "tap1"), 2: ("qb", "tap2")}.items():
            falls = crossings(time, waves[clock], level, "fall")
            for bit in np.nonzero(old_word != new_word)[0]:
                moves = crossings(time, waves[f"{prefix}{bit}"], level, "rise" if new_word[bit] else "fall")
                moves = moves[moves > moment]
                if moves.size == 0:
                    raise MeasureError(f"cell {cell} bit {bit} never moves for {old} to {new}")
                before = falls[falls < moves[0]]
                if before.size == 0 or moves[0] - before[-1] > period / 2:
                    raise MeasureError(f"cell {cell} bit {bit} moves at {moves[0]:.4e} s with no falling "
                                       f"{clock} in the half period before it")
                delay = moves[0] - before[-1]
                if worst is None or delay > worst:
                    worst = delay
    if worst is None:
        raise MeasureError("no code change moves a bit")
    return worst


def _word(coarse, fine):
    return np.array([(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)])


def low_time(period, duty, sigma):
    """Shortest low time of a clock whose high time is duty of the period, less three sigma of its random part."""
    period = _number(period, "period", positive=True)
    duty = _number(duty, "duty")
    sigma = _number(sigma, "duty sigma")
    if not 0 < duty < 1:
        raise MeasureError(f"duty {duty:.6g} is not a fraction of the period")
    if sigma < 0:
        raise MeasureError(f"duty sigma {sigma:.6g} is negative")
    low = period * (1 - duty - 3 * sigma)
    if low <= 0:
        raise MeasureError(f"a duty of {duty:.6g} with a sigma of {sigma:.6g} leaves no low time")
    return low


def quiet_window(delays, select, period, duty=0.5, sigma=0.0):
    """The limit on the cell delay for a clean code change, and the codes under it.

    delays maps a code to its worse delay over both edges and both cells. A code is inside the
    window when that delay is under the tap's low time (low_time) less the clock-to-select time.
    """
    select = _number(select, "clock to select", positive=True)
    limit = low_time(period, duty, sigma) - select
    if not delays:
        raise MeasureError("no delays")
    inside = {code for code, delay in delays.items() if _number(delay, f"delay of {code}", positive=True) < limit}
    coarse = sorted(code[0] for code in inside if code[1] == 0)
    longest = None
    for c in range(32):
        if c not in coarse:
            break
        longest = c
    return {"limit": limit, "inside": inside, "longest_coarse": longest}


def largest_fine_span(results):
    """Largest delay that fine 127 adds over fine 0, over both edges and both cells, at coarse 0 and 31."""
    spans = []
    for coarse in (0, 31):
        for fine in (0, 127):
            if (coarse, fine) not in results:
                raise MeasureError(f"no delay at code {(coarse, fine)}")
        for cell in (1, 2):
            low, high = (results[(coarse, fine)].get(cell) for fine in (0, 127))
            if low is None or high is None:
                raise MeasureError(f"no delay of cell {cell} at coarse {coarse}")
            spans += [_number(high[edge], "delay") - _number(low[edge], "delay") for edge in (0, 1)]
    return max(spans)


def safe_codes(delays, span, select, period, duty, sigma, guard=1):
    """Longest override coarse code that is safe at fine 0 and at any fine code.

    delays maps each coarse code at fine 0, as (coarse, 0), to its worse delay over both edges and
    both cells; any fine code adds at most span to it. A code is inside the window from
    quiet_window at the given duty, and the safe codes stop guard coarse codes below the last
    code inside. A coarse code with no safe code is given as None.
    """
    missing = [c for c in range(32) if (c, 0) not in delays]
    if missing:
        raise MeasureError(f"no delay at coarse {', '.join(map(str, missing))} fine 0")
    span = _number(span, "fine span", positive=True)
    if int(guard) != guard or guard < 0:
        raise MeasureError(f"guard {guard!r} is not a count of coarse codes")
    at_zero = {(c, 0): delays[(c, 0)] for c in range(32)}
    at_any = {(c, 0): _number(delays[(c, 0)], f"delay of {(c, 0)}") + span for c in range(32)}
    result = {"low": low_time(period, duty, sigma)}
    for name, table in (("fine0", at_zero), ("any_fine", at_any)):
        window = quiet_window(table, select, period, duty, sigma)
        result["limit"] = window["limit"]
        last = window["longest_coarse"]
        result[f"inside_{name}"] = last
        result[f"safe_{name}"] = None if last is None or last < guard else last - int(guard)
    return result


def change_of(moment, changes):
    """The (old, new) code of the change in force at a moment; changes lists (moment, old, new) in time order."""
    moments = np.array([change[0] for change in changes])
    index = int(np.searchsorted(moments, moment, side="right")) - 1
    if index < 0:
        raise MeasureError(f"{moment:.4e} s comes before the first code")
    return changes[index][1], changes[index][2]


def split_pulses(short, changes, inside):
    """The short pulses, rows of (tap, start, width, high), at a change whose two codes are inside the window."""
    flagged = []
    for row in short:
        old, new = change_of(row[1], changes)
        if old in inside and new in inside:
            flagged.append((*row, old, new))
    return flagged


def coarse_figures(results):
    """Per-cell delays of cell 2 and the bench's figures, each edge judged apart."""
    delay = {code: results[code][2] for code in results}
    missing = [c for c in range(32) if (c, 0) not in delay]
    if missing:
        raise MeasureError(f"no delay at coarse {', '.join(map(str, missing))} fine 0")
    for code in ((0, 127), (31, 127)):
        if code not in delay:
            raise MeasureError(f"no delay at code {code}")
    coarse = [delay[(c, 0)] for c in range(32)]
    steps = [[coarse[c + 1][edge] - coarse[c][edge] for c in range(31)] for edge in (0, 1)]
    largest = max(max(steps[0]), max(steps[1]))
    if not largest > 0:
        raise MeasureError(f"the largest coarse step is {largest:.3e} s")
    covered = [c for c in range(32) if (c, 127) in delay]
    spans = [delay[(c, 127)][edge] - delay[(c, 0)][edge] for c in covered for edge in (0, 1)]
    zero = max(delay[(0, 0)])
    longest = min(delay[(31, 127)])
    fits = [residue_fit([value[edge] for value in coarse]) for edge in (0, 1)]
    return {
        "delay": delay,
        "steps": steps,
        "largest": largest,
        "zero": zero,
        "longest": longest,
        "fine_span": min(spans),
        "fits": fits,
        "spare_low_steps": (LOW_TARGET - zero) / largest,
        "spare_high_steps": (longest - HIGH_TARGET) / largest,
        "fine_cover_steps": min(spans) / largest,
    }


RESOLVED_COARSE = (0, 1, 2, 4, 8, 15, 16, 30, 31)
FINE_STEPS = (16, 64, 112)
SPANNED_COARSE = (0, 31)


def selected_segments(code):
    return bin(int(code)).count("1")


def _coarse_rows(codes, delays, columns, name):
    codes = [int(c) for c in codes]
    if len(set(codes)) != len(codes) or any(not 0 <= c < 32 for c in codes):
        raise MeasureError(f"{name}: coarse codes {codes} must be distinct and 0 to 31")
    delays = _vector(delays, "coarse delays", size=1)
    if delays.size != len(codes):
        raise MeasureError(f"{name}: {delays.size} delays for {len(codes)} codes")
    design = np.array([columns(c) for c in codes], dtype=float)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError(f"{name}: coarse codes {codes} do not fix every term")
    return codes, delays, design


def segment_fit(codes, delays):
    """Least-squares fit of coarse delays at any codes to d0 + u c + o s(c), s(c) the selected segments.

    s(c) is the popcount of c, the same as residue_fit's sum of 1 - t(k) over the codes below c.
    """
    codes, delays, design = _coarse_rows(codes, delays, lambda c: (1, c, selected_segments(c)), "segment fit")
    (d0, u, o), *_ = np.linalg.lstsq(design, delays, rcond=None)
    residue = delays - design @ np.array([d0, u, o])
    return {"d0": float(d0), "u": float(u), "o": float(o), "rms": float(np.sqrt(np.mean(residue ** 2)))}


def segment_terms(codes, delays):
    """d0 and the delay that each segment adds when selected, fitted to coarse delays at any codes.

    Returns the terms, the delay they give at every coarse code and, at each measured code, the
    fitted less the measured delay.
    """
    def columns(c):
        return [1] + [(c >> k) & 1 for k in range(5)]

    codes, delays, design = _coarse_rows(codes, delays, columns, "segment terms")
    terms, *_ = np.linalg.lstsq(design, delays, rcond=None)
    fitted = [float(np.dot(columns(c), terms)) for c in range(32)]
    miss = {c: fitted[c] - float(value) for c, value in zip(codes, delays)}
    return {"d0": float(terms[0]), "segments": [float(value) for value in terms[1:]], "fitted": fitted, "miss": miss}


def _pair(entry, code, cell=1):
    if not isinstance(entry, dict) or cell not in entry:
        raise MeasureError(f"code {code}: no delay of cell {cell}")
    pair = _vector(entry[cell], f"delays of {code}", size=2)
    if pair.size != 2 or not np.all(pair > 0):
        raise MeasureError(f"code {code}: cell {cell} delays {list(pair)} are not a positive rise and fall")
    return float(pair[0]), float(pair[1])


def resolved_figures(results, repeat, cell=1):
    """Rise minus fall and segment residue of one cell of the resolving deck.

    results maps each code to {cell: (rise, fall)}. repeat maps the first code of each run of the
    deck, measured again at its end, to the same; the resolution is the largest change of any. Coarse
    codes not measured at fine 0 are given by segment_terms.
    """
    delay = {tuple(code): _pair(entry, code, cell) for code, entry in results.items()}
    measured = sorted(c for c in range(32) if (c, 0) in delay)
    missing = [f"({c}, 0)" for c in RESOLVED_COARSE if c not in measured]
    missing += [f"({c}, {f})" for c in SPANNED_COARSE for f in FINE_STEPS if (c, f) not in delay]
    if missing:
        raise MeasureError(f"the resolving deck has no delay at {', '.join(missing)}")
    if not repeat:
        raise MeasureError("0 repeated codes, expected one a run")
    repeats = []
    for code, entry in repeat.items():
        code = tuple(code)
        if code not in delay:
            raise MeasureError(f"the repeated code {code} was not measured first")
        again = _pair(entry, code, cell)
        repeats.append((code, (again[0] - delay[code][0], again[1] - delay[code][1])))
    worst = max(repeats, key=lambda row: max(abs(row[1][0]), abs(row[1][1])))

    terms = [segment_terms(measured, [delay[(c, 0)][edge] for c in measured]) for edge in (0, 1)]
    fits = [segment_fit(measured, [delay[(c, 0)][edge] for c in measured]) for edge in (0, 1)]
    coarse = []
    for c in range(32):
        rise, fall = delay[(c, 0)] if c in measured else (terms[0]["fitted"][c], terms[1]["fitted"][c])
        coarse.append({"coarse": c, "measured": c in measured, "rise": rise, "fall": fall,
                       "rise_minus_fall": rise - fall})
    fine = []
    for c in SPANNED_COARSE:
        for f in FINE_STEPS:
            rise, fall = (delay[(c, f)][edge] - delay[(c, 0)][edge] for edge in (0, 1))
            fine.append({"coarse": c, "fine": f, "rise": rise, "fall": fall, "rise_minus_fall": rise - fall})
    return {
        "cell": cell,
        "measured": measured,
        "coarse": coarse,
        "fine": fine,
        "fits": fits,
        "terms": terms,
        "fit_miss": max(abs(value) for term in terms for value in term["miss"].values()),
        "repeats": repeats,
        "repeat_code": worst[0],
        "repeat": worst[1],
    }


def missing_edges(time, wave, level, start, stop, period):
    """Moments where a rising edge of one tap was due between start and stop and none came.

    One edge is due every period. Pulses under 0.2 periods are dropped first (clean_edges), so a
    runt left by a swallowed pulse counts as missing. A gap of n periods between two edges misses
    n - 1, and from start to the first edge or from the last edge to stop, more than 1.5 periods
    miss one and each further period another.
    """
    period = _number(period, "period", positive=True)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not stop - start > 2 * period:
        raise MeasureError(f"{start:.4e} to {stop:.4e} s is too short to count edges in")
    rises, _, _ = clean_edges(time, wave, level, 0.2 * period)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise MeasureError(f"no rising edge from {start:.4e} to {stop:.4e} s")
    due = [rises[0] - k * period for k in range(int(np.floor((rises[0] - start) / period - 0.5)), 0, -1)]
    for first, second in zip(rises, rises[1:]):
        count = int(round((second - first) / period)) - 1
        due += [first + (second - first) * k / (count + 1) for k in range(1, count + 1)]
    due += [rises[-1] + k * period for k in range(1, int(np.floor((stop - rises[-1]) / period - 0.5)) + 1)]
    return due


def edge_counts(time, taps, level, start, period):
    """Rising edges of every tap against tap 0's, over a run that ends at the code it starts from.

    taps holds the waves in tap order, tap 0 first. Every mid-rail crossing counts, however short
    its pulse. The count of each tap runs from its edge after tap 0's first rising edge after start
    to its edge after tap 0's last rising edge that the record holds on that tap too, so a change
    that stretches or shortens the line's delay for a while moves no edge in or out of the count.
    Returns rows of (tap, tap 0's count, the tap's count, delay at the start, delay at the end).
    """
    if not taps:
        raise MeasureError("no tap waves")
    time = _increasing(time, "time", size=2)
    period = _number(period, "period", positive=True)
    waves = []
    for tap, wave in enumerate(taps.values()):
        wave = _vector(wave, f"tap {tap}", size=2)
        if wave.shape != time.shape:
            raise MeasureError(f"tap {tap} has {wave.size} points, time has {time.size}")
        waves.append(crossings(time, wave, level, "rise"))
    reference = waves[0][waves[0] >= _number(start, "start")]
    if reference.size < 3:
        raise MeasureError(f"tap 0 has {reference.size} rising edges after {start:.4e} s, too few to count")
    rows = []
    for tap, rises in enumerate(waves[1:], start=1):
        first = rises[rises >= reference[0]]
        if first.size == 0:
            raise MeasureError(f"tap {tap} has no rising edge after {reference[0]:.4e} s")
        lead = first[0] - reference[0]
        if not lead < period:
            raise MeasureError(f"tap {tap} follows tap 0 by {lead:.4e} s, a period or more")

        # the last tap 0 edge whose own edge on this tap is inside the record
        last = reference[reference + lead < time[-1]]
        ends = rises[rises >= last[-1]] if last.size else rises[:0]
        if ends.size == 0:
            raise MeasureError(f"tap {tap} has no rising edge after tap 0's last")
        trail = ends[0] - last[-1]
        if abs(trail - lead) > period / 4:
            raise MeasureError(f"tap {tap} follows tap 0 by {lead:.4e} s at the start and {trail:.4e} s at the "
                               "end, so the run does not end at the code it starts from")
        count = int(np.count_nonzero((rises >= first[0]) & (rises <= ends[0])))
        rows.append((tap, int(np.count_nonzero(reference <= last[-1])), count, float(lead), float(trail)))
    return rows


def swallowed_edges(time, taps, level, start, stop, period, first_edge):
    """Missing rising edges on every tap, as rows of (tap, due moment, reference period).

    Reference period k runs from first_edge + k periods to the next input edge.
    """
    if not taps:
        raise MeasureError("no tap waves")
    time = _increasing(time, "time", size=2)
    rows = []
    for tap, wave in enumerate(taps.values()):
        wave = _vector(wave, f"tap {tap}", size=2)
        if wave.shape != time.shape:
            raise MeasureError(f"tap {tap} has {wave.size} points, time has {time.size}")
        for moment in missing_edges(time, wave, level, start, stop, period):
            rows.append((tap, float(moment), int(np.floor((moment - first_edge) / period))))
    return sorted(rows, key=lambda row: row[1])
