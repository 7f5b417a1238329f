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


def _waves(time, waves, period, vdd):
    time = _increasing(time, "time", size=2)
    period = _number(period, "period", positive=True)
    vdd = _number(vdd, "vdd", positive=True)
    needed = list(TAPS) + [f"{prefix}{k}" for prefix in CELL_BITS.values() for k in range(12)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"no waveform {', '.join(missing)}")
    checked = {}
    for name in needed:
        checked[name] = _vector(waves[name], name, size=2)
        if checked[name].shape != time.shape:
            raise MeasureError(f"{name} has {checked[name].size} points, time has {time.size}")
    return time, checked, period, vdd


def cell_delays(time, waves, windows, first_edge, period, vdd):
    """Rise and fall delay of cells 1 and 2 at each window's measured input edge.

    waves holds tap0 to tap2 and the retimed bits qa0 to qa11 and qb0 to qb11. Each window is a
    dict with its code (coarse, fine) and the index of its measured input edge. Returns the delays
    by code and the pulses under 0.2 periods that were dropped before pairing, by tap.
    """
    time, waves, period, vdd = _waves(time, waves, period, vdd)
    if not windows:
        raise MeasureError("no code windows")
    level = vdd / 2
    edges, dropped = {}, {}
    for tap in TAPS:
        rises, falls, dropped[tap] = clean_edges(time, waves[tap], level, 0.2 * period)
        edges[tap] = (rises, falls)
    cell_bits = {cell: [waves[f"{prefix}{k}"] for k in range(12)] for cell, prefix in CELL_BITS.items()}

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
        for cell, target in ((1, "tap1"), (2, "tap2")):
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


def quiet_window(delays, select, period):
    """The limit on the cell delay for a clean code change, and the codes under it.

    delays maps a code to its worse delay over both edges and both cells. A code is inside the
    window when that delay is under half a period less the clock-to-select time.
    """
    period = _number(period, "period", positive=True)
    select = _number(select, "clock to select", positive=True)
    if not delays:
        raise MeasureError("no delays")
    limit = period / 2 - select
    inside = {code for code, delay in delays.items() if _number(delay, f"delay of {code}", positive=True) < limit}
    coarse = sorted(code[0] for code in inside if code[1] == 0)
    longest = None
    for c in range(32):
        if c not in coarse:
            break
        longest = c
    return {"limit": limit, "inside": inside, "longest_coarse": longest}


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
