"""Lane-end measurements"""

import numpy as np

from model.measure import MeasureError, _increasing, _number, _vector, crossings

PHASES = (0, 90, 180, 270)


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


def bracket_weight(error_low, error_high):
    """Weight of the second code where the line error crosses zero between two codes.

    The errors must have opposite signs (zero counts as either), else the codes do not bracket
    the lock point and the result would be an extrapolation.
    """
    low = _number(error_low, "line error at the first code")
    high = _number(error_high, "line error at the second code")
    if low == high:
        raise MeasureError(f"equal line errors ({low:.6g}) give no lock point")
    if low * high > 0:
        raise MeasureError(f"line errors {low:.6g} and {high:.6g} have the same sign; "
                           f"the codes do not bracket the lock point")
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
