"""Start-up load measurements"""

import numpy as np

from model.measure import MeasureError, _increasing, _number, _vector, crossings, sample_bus


def strobes(time, load, vdd, open_end=False):
    """Rise and fall times of every whole load strobe, as (rise, fall) pairs in time order.

    The strobe must start low, and each rise must be followed by its fall before the next rise.
    A strobe still high at the run's end is an error, since its code can't be read after it,
    unless open_end says that the run may end inside one, which is then left out.
    """
    vdd = _number(vdd, "vdd", positive=True)
    load = _vector(load, "load", size=2)
    if load[0] > vdd / 2:
        raise MeasureError("load strobe: high at the start of the run")
    rises = crossings(time, load, vdd / 2, "rise")
    falls = crossings(time, load, vdd / 2, "fall")
    if open_end and load[-1] > vdd / 2 and rises.size:
        rises = rises[:-1]
    if rises.size == 0:
        raise MeasureError("load strobe: never rises")
    if falls.size != rises.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError(f"load strobe: {rises.size} rises and {falls.size} falls do not pair up")
    return list(zip(rises.tolist(), falls.tolist()))


def codes_after(time, bits, vdd, pairs, delay):
    """The bus code delay seconds after the fall of each strobe."""
    delay = _number(delay, "delay", positive=True)
    moments = np.array([fall for _, fall in pairs]) + delay
    return sample_bus(time, bits, moments, _number(vdd, "vdd", positive=True) / 2).tolist()


def misses(codes, wanted, first=1):
    """Count of strobes, from index first on, after which the bus does not hold wanted.

    At least one strobe must lie at or past first, or nothing would be judged.
    """
    if not isinstance(codes, (list, tuple)) or len(codes) <= first:
        raise MeasureError(f"codes: need more than {first} strobes, got {codes!r}")
    return sum(1 for code in codes[first:] if int(code) != int(wanted))


def falls_under(falls, rise, fall, period):
    """Offsets from the strobe's rise of every falling edge from a period before it to a period after it.

    These are the edges that clock the flops the strobe enables, so an offset near zero or near the
    strobe's width marks a capture at the strobe's edge.
    """
    period = _number(period, "period", positive=True)
    rise, fall = _number(rise, "rise"), _number(fall, "fall")
    if fall <= rise:
        raise MeasureError(f"strobe falls at {fall:.6g}, before its rise at {rise:.6g}")
    falls = _increasing(falls, "falls")
    near = falls[(falls > rise - period) & (falls < fall + period)]
    return (near - rise).tolist()


def line_length(tap_rises, anchor, period):
    """Tap 4's rise less the tap-0 rise at anchor that it came from, less one period.

    The edge is followed cell by cell, each within one period, so a line of up to four periods
    whose cells are each shorter than a period is read, as a power-up code can leave it.
    """
    if len(tap_rises) != 5:
        raise MeasureError("tap rises: need five edge vectors (taps 0 to 4)")
    period = _number(period, "period", positive=True)
    edge = _number(anchor, "anchor")
    for tap in range(1, 5):
        rises = _increasing(tap_rises[tap], f"tap {tap} rises")
        later = rises[rises > edge]
        if later.size == 0 or later[0] >= edge + period:
            raise MeasureError(f"tap {tap} rises: no edge within a period of {edge:.6g}")
        edge = float(later[0])
    return edge - anchor - period


def code_word(bits):
    """The bus word of a list of bits, LSB first."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"bits: expected a list of 0 and 1, got {bits!r}")
    return sum(bit << index for index, bit in enumerate(bits))
