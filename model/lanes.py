"""Lane-end measurements"""

import re

import numpy as np

from model.measure import MeasureError, _increasing, _number, _vector, crossings

PHASES = (0, 90, 180, 270)
PERIOD_LIMIT = 0.05e-12
DUTY_RANDOM_BUDGET = 1.5


def first_after(edges, time, what, before=None):
    """The first edge at or after time, and before the given limit when one is set."""
    edges = _increasing(edges, what)
    index = int(np.searchsorted(edges, time, side="left"))
    if index >= edges.size or (before is not None and edges[index] >= before):
        limit = f" and before {before:.6g}" if before is not None else ""
        raise MeasureError(f"{what}: no edge after {time:.6g}{limit}")
    return float(edges[index])


def slew(time, value, vdd, edge, start, stop):
    """20 to 80 % transition time of the first edge of the given direction in [start, stop)."""
    vdd = _number(vdd, "vdd", positive=True)
    low = crossings(time, value, 0.2 * vdd, edge)
    high = crossings(time, value, 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = first_after(first, start, f"{edge} through {'20' if edge == 'rise' else '80'} %", stop)
    end = first_after(second, begin, f"{edge} through {'80' if edge == 'rise' else '20'} %", stop)
    return end - begin


def line_error(tap_rises, anchor, period):
    """Tap 4 against tap 0 plus one period, for the tap-0 rise at anchor.

    The edge is followed cell by cell, so a line between half a period and 1.5 periods is read
    correctly. Every cell must pass the edge within half a period.
    """
    if len(tap_rises) != 5:
        raise MeasureError("tap rises: need five edge vectors (taps 0 to 4)")
    period = _number(period, "period", positive=True)
    anchor = _number(anchor, "anchor")
    edge = anchor
    for tap in range(1, 5):
        edge = first_after(tap_rises[tap], edge, f"tap {tap} rises", edge + period / 2)
    return edge - anchor - period


def cycle_rises(phase_rises, anchor, period):
    """Rises of phases 0, 90, 180, 270 and the next 0 in the cycle from the first phase-0 rise at or after anchor.

    Each later phase is the first rise after the one before it, within half a period.
    """
    if len(phase_rises) != 4:
        raise MeasureError("phase rises: need four edge vectors (phases 0, 90, 180 and 270)")
    period = _number(period, "period", positive=True)
    edges = [first_after(phase_rises[0], anchor, "phase 0 rises", anchor + period / 2)]
    for index in (1, 2, 3, 0):
        edges.append(first_after(phase_rises[index], edges[-1] + 1e-15, f"phase {PHASES[index]} rises",
                                 edges[-1] + period / 2))
    return np.array(edges)


def cycle_spacing(phase_rises, anchor, period):
    """Spacing errors 0-90, 90-180, 180-270 and 270-0 of one cycle, less a quarter period."""
    return np.diff(cycle_rises(phase_rises, anchor, period)) - period / 4


def lane_spacings(lane_rises, period):
    """Spacing errors of the four lanes, each less a quarter period, lane by lane.

    Each lane gives its cycle's rises of phases 0, 90, 180, 270 and the next 0, as cycle_rises
    returns them, so each lane's fourth spacing is the wrap from 270 to the next 0.
    """
    if not isinstance(lane_rises, (list, tuple)) or len(lane_rises) != 4:
        raise MeasureError("lane rises: need the cycle rises of four lanes")
    period = _number(period, "period", positive=True)
    spacing = []
    for lane, rises in enumerate(lane_rises):
        rises = _increasing(rises, f"lane {lane} cycle rises", size=5)
        if rises.size != 5:
            raise MeasureError(f"lane {lane} cycle rises: need phases 0, 90, 180, 270 and the next 0, "
                               f"got {rises.size} edges")
        spacing.extend(np.diff(rises) - period / 4)
    return np.array(spacing)


def cycle_duty(rise, falls, period):
    """High time of the pulse that rises at rise, over the period, in percent."""
    period = _number(period, "period", positive=True)
    rise = _number(rise, "rise")
    fall = first_after(falls, np.nextafter(rise, np.inf), "falls", rise + period)
    return 100.0 * (fall - rise) / period


def bracket_weight(error_low, error_high, target=0.0):
    """Weight of the second code where the line error crosses target between two codes.

    The errors less target must have opposite signs (zero counts as either), else the codes do
    not bracket the lock point and the result would be an extrapolation.
    """
    target = _number(target, "target line error")
    low = _number(error_low, "line error at the first code") - target
    high = _number(error_high, "line error at the second code") - target
    if low == high:
        raise MeasureError(f"equal line errors ({low:.6g}) give no lock point")
    if low * high > 0:
        raise MeasureError(f"line errors {low + target:.6g} and {high + target:.6g} lie on the same side of "
                           f"{target:.6g} (the same sign); the codes do not bracket the lock point")
    return low / (low - high)


def interpolate(value_low, value_high, weight):
    """Values at the lock point, element by element."""
    low = _vector(value_low, "values at the first code", flat=True)
    high = _vector(value_high, "values at the second code", flat=True)
    if low.shape != high.shape:
        raise MeasureError(f"{low.size} values at the first code but {high.size} at the second")
    weight = _number(weight, "weight")
    if not 0.0 <= weight <= 1.0:
        raise MeasureError(f"weight {weight:.6g} lies outside the bracket")
    return low + weight * (high - low)


def lock_fine(fine_low, error_low, fine_high, error_high):
    """Fine code where the line is one period, by linear interpolation or extrapolation."""
    if fine_high == fine_low:
        raise MeasureError("the two fine codes are equal")
    low = _number(error_low, "line error at the first code")
    high = _number(error_high, "line error at the second code")
    slope = (high - low) / (fine_high - fine_low)
    if slope <= 0:
        raise MeasureError(f"the line does not lengthen with the fine code ({slope:.6g} a code)")
    return fine_low - low / slope, slope


def bracket_codes(point, half, top=127):
    """Fine codes half below the floor and half above the ceiling of point; fails past 0 or top."""
    point = _number(point, "fine lock point")
    low, high = int(np.floor(point)) - half, int(np.ceil(point)) + half
    if low < 0 or high > top:
        raise MeasureError(f"lock at fine {point:.2f} leaves no room for codes {half} either side (0 to {top})")
    return low, high


def worst_signed(values, centre=0.0):
    """The value farthest from centre, sign kept; the first one wins a tie."""
    array = _vector(values, "values", flat=True)
    return float(array[np.argmax(np.abs(array - centre))])


def jitter_pp(input_edges, output_edges, period):
    """Peak-to-peak of each output edge's lag behind its input edge, and the lags.

    The first output edge is paired with the latest input edge before it, and every later one
    with the input edge that keeps its lag within half a period of that first lag. Output edges
    whose input edge would lie past the end of the input record are dropped.
    """
    inputs = _increasing(input_edges, "input edges", size=2)
    outputs = _increasing(output_edges, "output edges", size=2)
    period = _number(period, "period", positive=True)
    cycles = np.diff(inputs)
    if np.any(np.abs(cycles - period) > period / 8):
        index = int(np.argmax(np.abs(cycles - period) > period / 8))
        raise MeasureError(f"input cycle at {inputs[index]:.6g} lasts {cycles[index]:.6g}, period is {period:.6g}")

    # pair each output edge with an input edge by the first lag
    outputs = outputs[outputs > inputs[0]]
    if outputs.size < 2:
        raise MeasureError("fewer than two output edges after the first input edge")
    lag = outputs[0] - inputs[np.searchsorted(inputs, outputs[0], side="left") - 1]
    outputs = outputs[outputs < inputs[-1] + lag + period / 2]
    index = np.searchsorted(inputs, outputs - lag + period / 2, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge has no input edge before it")
    lags = outputs - inputs[index]
    if np.any(np.abs(lags - lag) >= period / 2):
        raise MeasureError("an output edge has no input edge near its first lag")
    return float(np.ptp(lags)), lags


def union_pp(lag_sets, period):
    """Peak-to-peak of one lane end's lags over several runs, each run's lags taken together.

    jitter_pp pairs a run's first edge with the latest source edge before it, so a lag near a
    whole period can come out one period apart in two runs. Every run's lags are therefore moved
    by whole periods to the first run's, and must then lie within half a period of them.
    """
    period = _number(period, "period", positive=True)
    if lag_sets is None or len(lag_sets) == 0:
        raise MeasureError("lags: no runs")
    runs = [_vector(lags, f"lags of run {index + 1}", flat=True) for index, lags in enumerate(lag_sets)]
    reference = float(np.median(runs[0]))
    moved = []
    for index, lags in enumerate(runs):
        lags = lags - period * round((float(np.median(lags)) - reference) / period)
        if np.any(np.abs(lags - reference) >= period / 2):
            raise MeasureError(f"lags of run {index + 1} lie half a period or more from run 1's")
        moved.append(lags)
    return float(np.ptp(np.concatenate(moved)))


def ripple_phase(frequency, moment, extreme):
    """Phase in degrees that puts sin(2 pi f t + phase) at its trough or crest at moment."""
    frequency = _number(frequency, "ripple frequency", positive=True)
    moment = _number(moment, "moment")
    if extreme not in ("trough", "crest"):
        raise MeasureError(f"extreme: 'trough' or 'crest', got {extreme!r}")
    phase = (90.0 if extreme == "crest" else -90.0) - 360.0 * frequency * moment
    return float((phase + 180.0) % 360.0 - 180.0)


def ripple_extremes(frequency, phase, start, stop):
    """Times of the troughs and of the crests of sin(2 pi f t + phase) in [start, stop)."""
    frequency = _number(frequency, "ripple frequency", positive=True)
    phase, start, stop = _number(phase, "phase"), _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window: stop {stop:.6g} is not after start {start:.6g}")
    found = []
    for angle in (-90.0, 90.0):
        # extremes at 2 pi f t + phase = angle + 360 k, in degrees
        first = np.ceil((360.0 * frequency * start + phase - angle) / 360.0 - 1e-9)
        turns = np.arange(first, np.ceil((360.0 * frequency * stop + phase - angle) / 360.0 - 1e-9))
        found.append((angle + 360.0 * turns - phase) / (360.0 * frequency))
    return found[0], found[1]


def cycle_period(tap0_rises, start, period, limit=PERIOD_LIMIT):
    """Tap 0's cycle from its rise at start, less the source period; fails beyond limit.

    A receiver that still settles from its starting bias stretches or shrinks every cycle, so a
    cycle off the source period means the figures of that cycle are not the steady state's.
    """
    period = _number(period, "period", positive=True)
    start = first_after(tap0_rises, _number(start, "start"), "tap 0 rises", np.nextafter(start, np.inf))
    end = first_after(tap0_rises, start + period / 2, "tap 0 rises again", start + 1.5 * period)
    error = end - start - period
    if abs(error) > limit:
        raise MeasureError(f"tap 0's cycle from {start * 1e12:.2f} ps lasts {(end - start) * 1e12:.3f} ps, "
                           f"{error * 1e12:+.3f} ps off the source period, beyond {limit * 1e12:.3f} ps")
    return float(error)


def cycle_periods(tap0_rises, start, stop, period):
    """Tap 0's period less the source's for every cycle that starts in [start, stop), unjudged."""
    rises = _increasing(tap0_rises, "tap 0 rises")
    start, stop = _number(start, "start"), _number(stop, "stop")
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size == 0:
        raise MeasureError(f"tap 0 rises: none from {start:.6g} to {stop:.6g}")
    return np.array([cycle_period(rises, rise, period, limit=np.inf) for rise in inside])


def period_margin(errors, limit=PERIOD_LIMIT):
    """The tap-0 period check's margin: limit less the largest period error in magnitude.

    A negative margin is a failed check.
    """
    errors = _vector(errors, "tap 0 period errors", flat=True)
    limit = _number(limit, "period limit", positive=True)
    return float(limit - np.max(np.abs(errors)))


def duty_split(duty, nominal):
    """The lane end farthest from 50 %, its duty error, and that error's systematic and random parts.

    The systematic part is the same lane end's error without mismatch, and the random part is the rest.
    """
    duty = _vector(duty, "duties", flat=True)
    nominal = _vector(nominal, "duties without mismatch", flat=True)
    if duty.shape != nominal.shape:
        raise MeasureError(f"{duty.size} duties but {nominal.size} without mismatch")
    index = int(np.argmax(np.abs(duty - 50.0)))
    total, systematic = duty[index] - 50.0, nominal[index] - 50.0
    return index, float(total), float(systematic), float(total - systematic)


# subcircuit expansion

def _statements(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """Every .subckt of a netlist text: its ports and body statements, by lower-case name."""
    found, current = {}, None
    for line in _statements(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current]["body"].append(words)
    return found


def flatten(text, name, prefix=""):
    """Transistors and internal nets of subcircuit name, nested instances expanded ('xf.np1').

    Transistors are the N elements (the kit's devices); C and R elements carry no offset.
    """
    blocks = text if isinstance(text, dict) else subcircuits(text)
    if name not in blocks:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    ports = set(blocks[name]["ports"]) | {"0"}
    devices, nets = [], []
    for words in blocks[name]["body"]:
        element = words[0]
        if element.startswith("n"):
            devices.append(prefix + element)
            terminals = words[1:5]
        elif element.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasureError(f"instance {prefix}{element} names no subcircuit")
            inner, terminals = flatten(blocks, plain[-1], f"{prefix}{element}.")
            devices += inner["devices"]
            nets += inner["nets"]
            terminals = plain[:-1]
        elif element[0] in "crlv":
            terminals = words[1:3]
        else:
            continue
        nets += [prefix + net for net in terminals if net not in ports and prefix + net not in nets]
    return {"devices": devices, "nets": list(dict.fromkeys(nets))}, ports


def read_offsets(text, names):
    """Each named device's delvtrand (volts) from printed lines '@n.NAME[delvtrand] = VALUE'.

    A missing or unreadable value fails, and so do offsets that are all zero, which means the
    mismatch draw did not take effect.
    """
    if not names:
        raise MeasureError("no devices to read back")
    printed = {}
    for match in re.finditer(r"(?im)^\s*@n\.(\S+?)\[delvtrand\]\s*=\s*(\S*)\s*$", text or ""):
        printed[match.group(1).lower()] = match.group(2)
    offsets = {}
    for name in names:
        if name.lower() not in printed:
            raise MeasureError(f"no delvtrand printed for {name}")
        try:
            offsets[name] = float(printed[name.lower()])
        except ValueError:
            raise MeasureError(f"delvtrand of {name} reads {printed[name.lower()]!r}") from None
        if not np.isfinite(offsets[name]):
            raise MeasureError(f"delvtrand of {name} is {offsets[name]}")
    if not any(offsets.values()):
        raise MeasureError(f"all {len(offsets)} read-back offsets are zero; the mismatch draw did not take effect")
    return offsets
