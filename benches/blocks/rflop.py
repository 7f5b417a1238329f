#!/usr/bin/env python3
"""Retime flop check: clock to select, hold through a clock stop, clock pin load"""

import sys

import numpy as np

from blockrun import MeasureError, crossings, environment, figure, header, ngspice, progress, run, waves, wrdata

PERIOD = 400e-12
SOURCE_EDGE = 20e-12
RAMP = 100e-12
FIRST_EDGE = 300e-12
STOP = 2e-6
WARMUP_CYCLES = 4
TOGGLE_CYCLES = 6
SELECT_LIMIT = 60e-12
SETTLED = 0.1
GRID_STEP = 2e-12
QUIET = 2e-9

# Judge settling before the tap rises again, because the next edge of the fine stage output kicks
# the small plates that the flops drive directly.
SELECT_WINDOW = 0.4 * PERIOD

# Hold is judged where leakage is highest. An ff corner below 100 C gets a second .temp line after the
# header, so every deck of the check runs hot there, and ngspice keeps the last one.
# line after the header, and ngspice keeps the last one.
HOT = 100

BITS = 12
COARSE = 5
CODE_A = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
CODE_B = [1 - bit for bit in CODE_A]


def temperature(corner):
    return max(corner["temp"], HOT) if corner["process"] == "ff" else corner["temp"]


def hot(corner):
    """Extra deck lines that run an ff corner at the hold temperature."""
    return f".temp {HOT}\n" if temperature(corner) != corner["temp"] else ""


def pwl(points):
    """PWL text from (time, level) pairs, starting at time 0."""
    if points[0][0] > 0:
        points = [(0.0, points[0][1])] + points
    return " ".join(f"{time:.12e} {level:.4g}" for time, level in points)


def steps(changes, vdd, edge=SOURCE_EDGE):
    """PWL points of a logic level from (time, level) pairs, the first at time 0."""
    level = changes[0][1]
    points = [(0.0, level * vdd)]
    for time, new in changes[1:]:
        if new != level:
            points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
            level = new
    return points


def clock_points(rises, falls, vdd):
    """Source PWL of a clock from its rise and fall times, low at the start."""
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    return steps([(0.0, 0)] + events, vdd)


def step_grid(busy, spacing=GRID_STEP):
    """A source whose corners hold the time step at spacing inside each busy (start, stop) window.

    The kit's models fail to converge at an edge that follows a long step, and ngspice takes its
    largest step from .tran alone, so a short step is forced where edges are and a long one is let
    through the quiet stops.
    """
    times = np.concatenate([np.arange(max(start, 0.0), stop, spacing) for start, stop in busy])
    times = np.unique(np.round(times, 15))
    levels = 1e-3 * (np.arange(times.size) % 2)
    points = " ".join(f"{time:.12e} {level:.4g}" for time, level in zip(times, levels))
    return f"Vgrid grid 0 pwl({points})\nRgrid grid 0 1meg\n"


def tap_loads():
    """The tap's loads other than the local clock buffer, as the core places them.

    The tap is the data pin of the detector clocked by the tap before it and the clock pin of the
    detector that samples the next tap (tap2), with both hold latches transparent.
    """
    return [
        "Xroot tap bar vdda 0 root",
        "Cbar_near bar 0 {10f*cscale*wload}",
        "Rbar bar end {100*rscale}",
        "Cbar_far end 0 {10f*cscale*wload}",
        "Xfar end rep vdda 0 root",
        "Xpd_data tap tap_before vdda late_data vdda 0 pd",
        "Xpd_clock tap2 tap vdda late_clock vdda 0 pd",
        "Xdiv tap div vdda 0 ckbuf",
        "Xnext tap vdda 0 cellin",
    ]


def circuit(corner, source, data, enable):
    """Flops under test on one local buffer behind a real tap, with their real loads.

    source holds the rise and fall times of the clock source, which the flop clock follows. data holds
    one list of (time, level) changes a bit, enable the changes of the load enable.
    """
    vdd = corner["vdd"]
    rises, falls = source
    later = ([time + PERIOD / 4 for time in rises], [time + PERIOD / 4 for time in falls])
    earlier = ([time - PERIOD / 4 for time in rises], [time - PERIOD / 4 for time in falls])
    lines = [
        ".subckt driver in out vddc vss",
        "Np out in vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)}",
        "Nn out in vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)}",
        "Cw_out out vss {0.15f*cscale*wload}",
        ".ends driver",
        "",
        "* supply, ramped because the flops have no unique operating point",
        f"Vdd vdda 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "",
        "* tap of the cell under test, through the fine stage and the tap driver as in the cell",
        f"Vsrc src 0 pwl({pwl(clock_points(rises, falls, vdd))})",
        "Rsrc src drv {1k*rscale}",
        "Cw_drv drv 0 {0.15f*cscale*wload}",
        "Xy drv y vdda 0 tapdrv",
        f"Xf y xf {' '.join(f'q{bit}' for bit in range(COARSE, BITS))} vdda 0 fine",
        "Xd xf tap vdda 0 tapdrv",
        "",
        "* the other five tap loads",
        *tap_loads(),
        "",
        "* the tap before, a quarter period earlier, for the clock pin of the detector that samples this tap",
        f"Vsrc0 src0 0 pwl({pwl(clock_points(*earlier, vdd))})",
        "Rsrc0 src0 drv0 {1k*rscale}",
        "Cw_drv0 drv0 0 {0.15f*cscale*wload}",
        "Xd0 drv0 tap_before vdda 0 tapdrv",
        "",
        "* local clock buffer and the twelve flops under test",
        "Xck tap ck vdda 0 ckbuf",
    ]
    lines += [f"Xr{bit} d{bit} q{bit} ck en vdda 0 rflop" for bit in range(BITS)]

    # select and enable gates of the idle coarse segments, whose inputs are low in the window
    lines += ["", "* coarse select and enable loads"]
    for bit in range(COARSE):
        lines.append(f"Xu{bit} 0 q{bit} unit{bit} vdda 0 unit")
        lines.append(f"Xm{bit} 0 0 q{bit} mux{bit} vdda 0 mux2")

    # next cell's flops, clocked a quarter period later with the load enable tied high
    lines += [
        "",
        "* next cell's flops",
        f"Vsrc2 src2 0 pwl({pwl(clock_points(*later, vdd))})",
        "Rsrc2 src2 drv2 {1k*rscale}",
        "Cw_drv2 drv2 0 {0.15f*cscale*wload}",
        "Xd2 drv2 tap2 vdda 0 tapdrv",
        "Xck2 tap2 ck2 vdda 0 ckbuf",
    ]
    lines += [f"Xn{bit} q{bit} next{bit} ck2 vdda vdda 0 rflop" for bit in range(BITS)]

    # code and load enable through logic drivers, which invert
    lines += ["", "* code and load enable"]
    for bit, changes in enumerate(data):
        inverted = [(time, 1 - level) for time, level in changes]
        lines.append(f"Vd{bit} dsrc{bit} 0 pwl({pwl(steps(inverted, vdd))})")
        lines.append(f"Xdd{bit} dsrc{bit} d{bit} vdda 0 driver")
    inverted = [(time, 1 - level) for time, level in enable]
    lines.append(f"Ven ensrc 0 pwl({pwl(steps(inverted, vdd))})")
    lines.append("Xen ensrc en vdda 0 driver")
    return "\n".join(lines) + "\n"


def timing_schedule():
    """Rises and falls of the source, code changes and captures for the clock-to-select run."""
    cycles = WARMUP_CYCLES + TOGGLE_CYCLES + 1
    rises = [FIRST_EDGE + index * PERIOD for index in range(cycles)]
    falls = [rise + PERIOD / 2 for rise in rises]

    # change the code a quarter period before each capture, as the cell before it does
    captures = rises[WARMUP_CYCLES:WARMUP_CYCLES + TOGGLE_CYCLES]
    changes = [(0.0, CODE_A)] + [(capture - PERIOD / 4, CODE_B if index % 2 == 0 else CODE_A)
                                 for index, capture in enumerate(captures)]
    data = [[(time, code[bit]) for time, code in changes] for bit in range(BITS)]
    return (rises, falls), data, [(0.0, 1)], captures, rises[-1]


def hold_schedule():
    """Source edges, code changes and the windows to judge for the clock-stop run.

    The flop clock follows the source. The first stop leaves it high and the second low, and the code
    changes early in each stop, so the first capture after it must take the new code.
    """
    rises, falls = [], []
    changes = [(0.0, CODE_A)]

    def run(first, count):
        rises.extend(first + index * PERIOD for index in range(count))
        falls.extend(first + index * PERIOD + PERIOD / 2 for index in range(count))
        return first + count * PERIOD

    # clock high through the first stop
    time = run(FIRST_EDGE, WARMUP_CYCLES)
    rises.append(time)
    high_start = time + PERIOD / 4
    changes.append((high_start + STOP / 10, CODE_B))
    falls.append(time + STOP + PERIOD / 2)
    high_stop = time + STOP + PERIOD / 2 - SOURCE_EDGE
    restart_high = time + STOP + PERIOD

    # clock low through the second stop
    time = run(restart_high, WARMUP_CYCLES)
    low_start = time - PERIOD / 2 + PERIOD / 4
    changes.append((low_start + STOP / 10, CODE_A))
    restart_low = time + STOP
    low_stop = restart_low - SOURCE_EDGE

    # load enable low for three captures, then high for the fourth
    enable_low = run(restart_low, 2)
    end = run(enable_low, 6)
    enable = [(0.0, 1), (enable_low - PERIOD * 3 / 8, 0), (enable_low + 3 * PERIOD - PERIOD * 3 / 8, 1)]
    changes.append((enable_low - PERIOD / 4, CODE_B))
    held = (enable_low - PERIOD / 8, enable_low + 3 * PERIOD)
    loaded = enable_low + 3 * PERIOD + PERIOD * 0.9

    data = [[(at, code[bit]) for at, code in changes] for bit in range(BITS)]
    busy = [(0.0, high_start + QUIET), (restart_high - QUIET, low_start + QUIET), (restart_low - QUIET, end)]
    busy += [(at - QUIET, at + QUIET) for at, _ in changes[1:3]]
    windows = {
        "clk_high": dict(start=high_start, stop=high_stop, code=CODE_A, next_edge=restart_high, next_code=CODE_B),
        "clk_low": dict(start=low_start, stop=low_stop, code=CODE_B, next_edge=restart_low, next_code=CODE_A),
    }
    return (rises, falls), data, enable, windows, held, loaded, end, sorted(busy)


def vectors(what, *arrays):
    """Float arrays of one shape, at least two points, all finite."""
    arrays = [np.asarray(array, float) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays) or arrays[0].size < 2:
        raise MeasureError(f"{what}: vectors of {', '.join(str(array.shape) for array in arrays)}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{what}: NaN or infinite values")
    return arrays


def droop(time, value, start, stop, level, vdd):
    """Largest distance of value from the rail of level (0 or 1) between start and stop."""
    if level not in (0, 1):
        raise MeasureError(f"droop: level must be 0 or 1, not {level!r}")
    if not start < stop:
        raise MeasureError(f"droop: empty window {start:.6g} to {stop:.6g}")
    time, value = vectors("droop", time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"droop: window {start:.6g} to {stop:.6g} outside the run ({time[0]:.6g} to {time[-1]:.6g})")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"droop: fewer than two samples between {start:.6g} and {stop:.6g}")
    window = np.concatenate([np.interp([start], time, value), value[inside], np.interp([stop], time, value)])
    return float(np.max(vdd - window)) if level else float(np.max(window))


def settle_time(time, value, edge, stop, vdd, band=SETTLED):
    """Time from edge until value last enters the band around the rail it ends at by stop.

    Raises when value does not switch between rails after edge, so a missed capture never reads as fast.
    """
    time, value = vectors("settle", time, value)
    if not (time[0] <= edge < stop <= time[-1]):
        raise MeasureError(f"settle: window {edge:.6g} to {stop:.6g} outside the run")
    inside = (time >= edge) & (time <= stop)
    t, v = time[inside], value[inside]
    start, final = np.interp(edge, time, value), v[-1]
    if min(final, vdd - final) > band * vdd:
        raise MeasureError(f"settle: ends at {final:.3g} V, not at a rail (vdd {vdd:.3g} V)")
    if abs(start - final) < (1 - 2 * band) * vdd:
        raise MeasureError(f"settle: no switch after {edge:.6g} ({start:.3g} V to {final:.3g} V)")
    away = np.nonzero(np.abs(v - final) > band * vdd)[0]
    last = away[-1]
    level = final + band * vdd * np.sign(v[last] - final)
    crossing = t[last] + (level - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(crossing - edge)


def edge_charge(time, current, start, stop):
    """Charge a source delivers between start and stop, from ngspice's branch current."""
    time, current = vectors("charge", time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"charge: window {start:.6g} to {stop:.6g} outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([np.interp([start], time, current), current[inside], np.interp([stop], time, current)])

    # ngspice counts a source's current into its positive node, so delivered charge is the negative
    return float(-np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def rise_times(time, value, vdd):
    """20 to 80 % time of every rise that reaches 80 %, each from the last 20 % crossing before it.

    A bump below 80 % while the supply ramps up, seen at ss and 0 C, is left out, not paired with the
    next edge.
    """
    time, value = vectors("rise times", time, value)
    low = crossings(time, value, 0.2 * vdd, "rise")
    high = crossings(time, value, 0.8 * vdd, "rise")
    if high.size == 0 or low.size == 0 or low[0] > high[0]:
        raise MeasureError("rise times: no rise from 20 % to 80 %")
    return np.array([at - low[low < at][-1] for at in high])


def read_code(time, q, at, vdd):
    """Bits of the flops at one time, or None where a bit is not within the band of a rail."""
    levels = [float(np.interp(at, time, vector)) for vector in q]
    if any(min(level, vdd - level) > SETTLED * vdd for level in levels):
        return None
    return [int(level > vdd / 2) for level in levels]


def timing(corner, folder):
    """Clock to select of every flop at every capture, from the falling tap edge."""
    vdd = corner["vdd"]
    name = "timing"
    source, data, enable, captures, stop = timing_schedule()
    vectors = ["v(tap)", "v(ck)"] + [f"v(q{bit})" for bit in range(BITS)]
    extra = hot(corner)
    deck = header(corner, "Retime flop clock to select") + extra
    deck += circuit(corner, source, data, enable) + f"""
.tran 0.5p {stop:.6e}
.options method=trap
.control
run
{wrdata(folder, name, vectors)}
.endc
.end
"""
    progress(f"rflop {corner['name']}: clock to select, {len(captures)} captures")
    ngspice(folder, name, deck)
    time, v = waves(folder, name, vectors)
    q = [v[f"v(q{bit})"] for bit in range(BITS)]

    # time each flop from the falling tap edge nearest each capture
    taps = crossings(time, v["v(tap)"], vdd / 2, "fall")
    rising, falling, midway, wrong = [], [], [], 0
    for index, capture in enumerate(captures):
        edge = taps[np.argmin(np.abs(taps - capture))]
        if abs(edge - capture) > PERIOD / 4:
            raise MeasureError(f"rflop {corner['name']}: no tap fall near the capture at {capture:.6g}")
        code = CODE_B if index % 2 == 0 else CODE_A
        if read_code(time, q, edge + SELECT_WINDOW, vdd) != code:
            wrong += 1
        for bit in range(BITS):
            delay = settle_time(time, q[bit], edge, edge + SELECT_WINDOW, vdd)
            (rising if code[bit] else falling).append(delay)
            half = crossings(time, q[bit], vdd / 2, "rise" if code[bit] else "fall")
            midway.append(half[half > edge][0] - edge)

    # clock slew at the flop pins
    ck_rise = rise_times(time, v["v(ck)"], vdd)
    return dict(rise=np.array(rising), fall=np.array(falling), midway=np.array(midway), wrong=wrong,
                ck_slew=ck_rise.mean())


def hold(corner, folder):
    """Worst droop on q through each clock stop, and the code read after each restart."""
    vdd = corner["vdd"]
    name = "hold"
    source, data, enable, windows, held, loaded, stop, busy = hold_schedule()
    vectors = ["v(ck)"] + [f"v(q{bit})" for bit in range(BITS)]
    extra = hot(corner)
    deck = header(corner, "Retime flop hold through a clock stop") + extra

    # let the step grow through the stops only
    deck += circuit(corner, source, data, enable) + step_grid(busy) + f"""
.tran 1p {stop:.6e} 0 100p
.options method=trap
.control
run
{wrdata(folder, name, vectors)}
.endc
.end
"""
    progress(f"rflop {corner['name']}: hold through a {STOP * 1e6:.0f} us stop with the clock high, then low, at {temperature(corner)} C")
    ngspice(folder, name, deck)
    time, v = waves(folder, name, vectors)
    q = [v[f"v(q{bit})"] for bit in range(BITS)]
    ck = v["v(ck)"]

    result = {}
    for label, window in windows.items():
        # check the clock really stopped at the named level
        inside = (time >= window["start"]) & (time <= window["stop"])
        level = 1 if label == "clk_high" else 0
        if droop(time, ck, window["start"], window["stop"], level, vdd) > SETTLED * vdd:
            raise MeasureError(f"rflop {corner['name']}: the flop clock left its {label} level during the stop")
        if np.count_nonzero(inside) < 50:
            raise MeasureError(f"rflop {corner['name']}: only {np.count_nonzero(inside)} samples in the {label} stop")

        # droop of every bit, and the code one period after the restart
        droops = [droop(time, q[bit], window["start"], window["stop"], window["code"][bit], vdd) for bit in range(BITS)]
        before = read_code(time, q, window["start"], vdd)
        after = read_code(time, q, window["next_edge"] + PERIOD * 0.9, vdd)
        result[label] = dict(droop=max(droops), worst_bit=int(np.argmax(droops)),
                             before=before == window["code"], after=after == window["next_code"])

    # load enable low: the code must hold for three captures, then load
    samples = np.arange(held[0], held[1], PERIOD / 4)
    result["enable_held"] = all(read_code(time, q, at, vdd) == CODE_A for at in samples)
    result["enable_loaded"] = read_code(time, q, loaded, vdd) == CODE_B
    return result


def pin_load(corner, folder):
    """Charge drawn by one flop's clock pin on a rising and a falling edge, with q held at 0 and at 1."""
    vdd = corner["vdd"]
    name = "pin"
    edge = 20e-12
    times = [200e-12, 400e-12, 600e-12, 800e-12]
    points = steps([(0.0, 0)] + [(at, 1 - index % 2) for index, at in enumerate(times)], vdd, edge)
    extra = hot(corner)
    deck = header(corner, "Retime flop clock pin") + extra + f"""
Vdd vdda 0 pwl(0 0 {RAMP:.3e} {vdd})
Vck0 ck0 0 pwl({pwl(points)})
Vck1 ck1 0 pwl({pwl(points)})
Xr0 0 q0 ck0 vdda vdda 0 rflop
Xr1 vdda q1 ck1 vdda vdda 0 rflop
.tran 0.2p 1n
.options method=trap
.control
run
{wrdata(folder, name, ["i(vck0)", "i(vck1)"])}
.endc
.end
"""
    progress(f"rflop {corner['name']}: clock pin charge")
    ngspice(folder, name, deck)
    time, v = waves(folder, name, ["i(vck0)", "i(vck1)"])

    # judge the second rise and fall, after the first edge has set the state
    window = 150e-12
    rise = [edge_charge(time, v[f"i(vck{state})"], times[2] - edge, times[2] + window) for state in (0, 1)]
    fall = [edge_charge(time, v[f"i(vck{state})"], times[3] - edge, times[3] + window) for state in (0, 1)]
    return dict(rise=max(rise) / vdd, fall=max(-charge for charge in fall) / vdd)


def select(corner):
    """Clock pin load and clock to select of every flop."""
    folder = corner["dir"]
    pin = pin_load(corner, folder)
    figure("clock_pin_rise_ff", pin["rise"] * 1e15)
    figure("clock_pin_fall_ff", pin["fall"] * 1e15)

    t = timing(corner, folder)
    worst = max(t["rise"].max(), t["fall"].max())
    figure("clock_to_select_ps", worst * 1e12)
    figure("clock_to_select_rise_ps", t["rise"].max() * 1e12)
    figure("clock_to_select_fall_ps", t["fall"].max() * 1e12)
    figure("clock_to_q_half_ps", t["midway"].max() * 1e12)
    figure("ck_slew_ps", t["ck_slew"] * 1e12)
    figure("timing_wrong_codes", t["wrong"])
    return worst <= SELECT_LIMIT and t["wrong"] == 0


def stops(corner):
    """Hold through a clock stop high and low, then the load enable; the stop run takes ten minutes."""
    vdd = corner["vdd"]
    h = hold(corner, corner["dir"])
    ok = True
    for stop in ("clk_high", "clk_low"):
        r = h[stop]
        figure(f"{stop}_droop_mv", r["droop"] * 1e3)
        figure(f"{stop}_droop_pct", r["droop"] / vdd * 100)
        figure(f"{stop}_worst_bit", r["worst_bit"])
        figure(f"{stop}_code_before", int(r["before"]))
        figure(f"{stop}_code_after_restart", int(r["after"]))
        ok &= r["droop"] <= SETTLED * vdd and r["before"] and r["after"]
    figure("enable_held", int(h["enable_held"]))
    figure("enable_loaded", int(h["enable_loaded"]))
    return ok and h["enable_held"] and h["enable_loaded"]


def main():
    corner = environment()
    if temperature(corner) != corner["temp"]:
        progress(f"rflop {corner['name']}: every deck at {temperature(corner)} C in place of {corner['temp']:g} C")
    ok = stops(corner) if sys.argv[1:] == ["--hold"] else select(corner)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(run(main, "rflop"))
