"""Edge measurements on ngspice waveforms"""

import io
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, what, size=1, flat=False):
    """A finite 1-D float array of at least size points."""
    if values is None:
        raise MeasureError(f"{what}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not numbers: {error}") from None
    if flat:
        array = array.ravel()
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected a vector, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{what}: empty")
    if array.size < size:
        raise MeasureError(f"{what}: needs at least {size} points, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds NaN or infinite values")
    return array


def _increasing(values, what, size=1):
    """A finite vector in strictly increasing order."""
    array = _vector(values, what, size)
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"{what}: not increasing at index {index + 1} ({array[index]:.6g}, {array[index + 1]:.6g})")
    return array


def _number(value, what, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{what}: not finite")
    if positive and number <= 0:
        raise MeasureError(f"{what}: must be positive, got {number:.6g}")
    return number


def _one_per_cycle(anchors, edges, what):
    """The single edge inside each cycle [anchors[i], anchors[i+1])."""
    first = np.searchsorted(edges, anchors[:-1], side="left")
    count = np.searchsorted(edges, anchors[1:], side="left") - first
    if np.any(count != 1):
        index = int(np.argmax(count != 1))
        raise MeasureError(f"{what}: {count[index]} edges in the cycle starting at {anchors[index]:.6g}, expected 1")
    return edges[first]


def load_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return time and a dict of vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        with path.open() as stream:
            header = stream.readline().split()
            body = stream.read()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    # check the header
    if not header:
        raise MeasureError(f"{path}: empty waveform file")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names (wr_vecnames not set)")
    lowered = [name.lower() for name in header]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: repeated vector names {' '.join(header)} (wr_singlescale not set?)")

    # parse the numbers
    if not body.strip():
        raise MeasureError(f"{path}: header but no data")
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data: {error}") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")

    # pick the vectors
    columns = dict(zip(lowered, data.T))
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header)})")
    return data[:, 0], {name: columns[name.lower()] for name in names}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time = _increasing(time, "time", size=2)
    value = _vector(value, "value", size=2)
    level = _number(level, "level")
    if time.shape != value.shape:
        raise MeasureError(f"time has {time.size} points but value has {value.size}")

    # find the samples either side of each crossing
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # interpolate between them
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(start_edges, end_edges):
    """Delay from each start edge to the first end edge after it; start edges with none are dropped."""
    start = _increasing(start_edges, "start edges")
    end = _increasing(end_edges, "end edges")

    # match each start to the next end
    index = np.searchsorted(end, start, side="right")
    matched = index < end.size
    if not np.any(matched):
        raise MeasureError(f"no end edge after any start edge (last end at {end[-1]:.6g}, first start at {start[0]:.6g})")
    return end[index[matched]] - start[matched]


def phase_errors(tap0_rises, tap4_rises, period):
    """Return (tap-4 edge times, errors): each tap-4 rise less its nearest tap-0 rise, positive for a long line.

    A tap-4 edge at either end of the tap-0 record whose nearest tap-0 edge is half a period or more
    away is dropped, because its partner lies outside the record.
    """
    tap0 = _increasing(tap0_rises, "tap-0 rises")
    tap4 = _increasing(tap4_rises, "tap-4 rises")
    period = _number(period, "period", positive=True)

    # pick the nearer neighbour
    after = np.searchsorted(tap0, tap4, side="left")
    before = np.clip(after - 1, 0, tap0.size - 1)
    after = np.clip(after, 0, tap0.size - 1)
    to_before = tap4 - tap0[before]
    to_after = tap4 - tap0[after]
    errors = np.where(np.abs(to_before) <= np.abs(to_after), to_before, to_after)

    # drop edges whose partner is outside the record
    inside = (tap4 >= tap0[0]) & (tap4 <= tap0[-1])
    near = np.abs(errors) < period / 2
    if np.any(inside & ~near):
        index = int(np.argmax(inside & ~near))
        raise MeasureError(f"tap-4 rise at {tap4[index]:.6g} has no tap-0 rise within half a period")
    if not np.any(near):
        raise MeasureError("no tap-4 rise has a tap-0 rise within half a period")
    return tap4[near], errors[near]


def spacing_errors(phase_rises, period):
    """Spacing errors 0-90, 90-180, 180-270 and 270-0 less a quarter period, one row a phase-0 cycle."""
    if not isinstance(phase_rises, (list, tuple, np.ndarray)) or len(phase_rises) != 4:
        raise MeasureError("phase rises: need four edge vectors (phases 0, 90, 180 and 270)")
    phases = [_increasing(edges, f"phase {90 * index} rises") for index, edges in enumerate(phase_rises)]
    period = _number(period, "period", positive=True)
    anchors = phases[0]
    if anchors.size < 2:
        raise MeasureError("phase 0 rises: needs two edges for one cycle")

    # check the cycle length against the period
    cycles = np.diff(anchors)
    wrong = np.abs(cycles - period) > period / 8
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise MeasureError(f"phase 0 cycle at {anchors[index]:.6g} lasts {cycles[index]:.6g}, period is {period:.6g}")

    # collect one edge of each phase per cycle
    edges = [anchors[:-1]]
    for index in (1, 2, 3):
        edges.append(_one_per_cycle(anchors, phases[index], f"phase {90 * index} rises"))
    edges.append(anchors[1:])
    edges = np.column_stack(edges)
    spacing = np.diff(edges, axis=1)
    if np.any(spacing <= 0):
        row = int(np.argmax(np.any(spacing <= 0, axis=1)))
        raise MeasureError(f"phases out of order in the cycle starting at {anchors[row]:.6g}")
    return spacing - period / 4


def _farthest(values, centre, what):
    array = _vector(values, what, flat=True)
    return float(array[np.argmax(np.abs(array - centre))])


def worst_spacing(errors):
    """The spacing error of largest magnitude, sign kept."""
    return _farthest(errors, 0.0, "spacing errors")


def duty_cycle(rises, falls):
    """High time over period in percent, one value a rise-to-rise cycle."""
    rises = _increasing(rises, "rises", size=2)
    falls = _increasing(falls, "falls")

    # pair each cycle with its fall
    fall = _one_per_cycle(rises, falls, "falls")
    return 100.0 * (fall - rises[:-1]) / np.diff(rises)


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    return _farthest(duties, 50.0, "duty cycles")


def sample_bus(time, bits, sample_times, level):
    """Integer code of a bus (bit vectors, LSB first) at each sample time."""
    time = _increasing(time, "time", size=2)
    samples = _vector(sample_times, "sample times")
    level = _number(level, "level")
    if not isinstance(bits, (list, tuple)) or len(bits) == 0:
        raise MeasureError("bits: expected a list of bit vectors, LSB first")
    outside = (samples < time[0]) | (samples > time[-1])
    if np.any(outside):
        raise MeasureError(f"sample time {samples[np.argmax(outside)]:.6g} is outside {time[0]:.6g} to {time[-1]:.6g}")

    # weigh each bit read at the sample times
    codes = np.zeros(samples.size, dtype=np.int64)
    for weight, bit in enumerate(bits):
        bit = _vector(bit, f"bit {weight}", size=2)
        if bit.shape != time.shape:
            raise MeasureError(f"bit {weight} has {bit.size} points, time has {time.size}")
        codes += (np.interp(samples, time, bit) > level).astype(np.int64) << weight
    return codes


def dither_lock(codes, min_periods=2):
    """Judge lock from one code a logic cycle: (locked, (first cycle, last cycle) of the last periods).

    The settled tail is the longest suffix whose codes span at most one LSB. A dither period runs
    from one move to the next move in the same direction, and lock needs min_periods complete
    periods, that is 2 * min_periods + 1 moves. Moves inside a one-LSB span always alternate.
    """
    codes = _vector(codes, "codes")
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes: not whole numbers")
    codes = codes.astype(np.int64)
    if isinstance(min_periods, bool) or not isinstance(min_periods, (int, np.integer)) or min_periods < 1:
        raise MeasureError(f"min_periods: must be a whole number of 1 or more, not {min_periods!r}")

    # find the settled tail
    start = codes.size - 1
    low = high = codes[start]
    while start > 0:
        low, high = min(low, codes[start - 1]), max(high, codes[start - 1])
        if high - low > 1:
            break
        start -= 1

    # list the moves inside it
    moves = np.nonzero(np.diff(codes[start:]))[0] + start + 1
    needed = 2 * min_periods + 1
    if moves.size < needed:
        return False, None
    return True, (int(moves[-needed]), int(moves[-1]))


def static_phase_error(phase_error_times, phase_errors, t_start, t_stop):
    """Mean phase error over the tap-4 edges in [t_start, t_stop)."""
    times = _vector(phase_error_times, "phase error times")
    errors = _vector(phase_errors, "phase errors")
    if times.shape != errors.shape:
        raise MeasureError(f"{times.size} phase error times but {errors.size} phase errors")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"empty window {t_start:.6g} to {t_stop:.6g}")

    # average the window
    inside = (times >= t_start) & (times < t_stop)
    if not np.any(inside):
        raise MeasureError(f"no phase error between {t_start:.6g} and {t_stop:.6g}")
    return float(np.mean(errors[inside]))


def trailing_ones(value):
    count = 0
    while value & 1:
        value >>= 1
        count += 1
    return count


def residue_fit(delays):
    """Least-squares fit of coarse delays d(c), c from 0, to d0 + u c + o s(c).

    s(c) sums 1 - t(k) over k below c, t(k) being the trailing ones of k, so the step from c to
    c + 1 is u + o (1 - t(c)). Returns d0, u, o and the rms residue.
    """
    delays = _vector(delays, "coarse delays", size=4)
    codes = np.arange(delays.size)
    steps = np.array([1 - trailing_ones(int(c)) for c in codes])
    overhead = np.concatenate([[0], np.cumsum(steps)[:-1]])
    design = np.column_stack([np.ones(delays.size), codes, overhead])
    (d0, u, o), *_ = np.linalg.lstsq(design, delays, rcond=None)
    residue = delays - design @ np.array([d0, u, o])
    return {"d0": float(d0), "u": float(u), "o": float(o), "rms": float(np.sqrt(np.mean(residue ** 2)))}
