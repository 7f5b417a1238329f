#!/usr/bin/env python3
"""Phase detector check: timing offset, resolution time and hold latch"""

import sys

import numpy as np

from blockrun import MeasureError, crossings, environment, figure, header, ngspice, progress, run, waves, wrdata

PERIOD = 400e-12
START = 200e-12
HOLD_CYCLES = 6


def nodeset(vdd):
    """Clock-low state of both detectors: outputs precharged high, q set, late following qb through the hold latch."""
    levels = dict(q=vdd, qb=0, sq=vdd, rq=vdd, oa=vdd, ob=vdd, ia=0, ib=0, xa=vdd, xb=vdd)
    return " ".join(f"v({instance}.{node})={level:.4g}" for instance in ("xdut", "xnext") for node, level in levels.items())


def deck(corner, folder, name, skews, extra=0.0):
    """One clk edge a cycle, ref offset by the next skew; then a hold-latch sequence of large skews."""
    vdd = corner["vdd"]
    hold_skews = [-20e-12, 20e-12, 20e-12, 20e-12, -20e-12, -20e-12]
    holds = [1, 0, 0, 1, 0, 0]
    cycles = len(skews) + HOLD_CYCLES
    stop = START + cycles * PERIOD

    # ideal clock sources with 15 ps ramps feed the tap drivers
    clk_points, ref_points, hold_points = [], [], []
    for index, skew in enumerate(list(skews) + hold_skews):
        edge = START + index * PERIOD
        for points, at in ((clk_points, edge), (ref_points, edge + skew)):
            points += [(at - 7.5e-12, 0), (at + 7.5e-12, vdd),
                       (at + PERIOD / 2 - 7.5e-12, vdd), (at + PERIOD / 2 + 7.5e-12, 0)]
    level = 1
    hold_points.append((0, vdd))
    for index, value in enumerate(holds):
        # hold changes mid-way between clk edges
        at = START + (len(skews) + index) * PERIOD - PERIOD / 2
        if value != level:
            hold_points += [(at - 10e-12, level * vdd), (at + 10e-12, value * vdd)]
            level = value

    def pwl(points):
        points = [(0, points[0][1])] + points if points[0][0] > 0 else points
        return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)

    # the taps are driven by the inverting tap driver, so feed it the inverse
    inverse = lambda points: [(t, vdd - v) for t, v in points]
    return header(corner, "Phase detector check") + f"""
Vdd vdda 0 {vdd}
Vclk clk_src 0 pwl({pwl(inverse(clk_points))})
Vref ref_src 0 pwl({pwl(inverse(ref_points))})
Vhold hold 0 pwl({pwl(hold_points)})

* taps with their detector pins, a root, a ckbuf and the cell input
Xtc clk_src clk vdda 0 tapdrv
Xtr ref_src ref vdda 0 tapdrv
Xdut ref clk hold late vdda 0 pd
Xnext clk ref vdda late_dummy vdda 0 pd
Xrc clk root_c vdda 0 root
Xrr ref root_r vdda 0 root
Xbc clk buf_c vdda 0 ckbuf
Xbr ref buf_r vdda 0 ckbuf
Cin_c clk 0 {{2f*cscale}}
Cin_r ref 0 {{2f*cscale}}
Cextra clk 0 {extra + 1e-21:.4e}

* The set-reset latches are bistable, so the operating point needs a hint. At ff the latch outputs
* were enough, but at ss and 0 C gmin stepping still went singular, so every latch and precharged node
* of both detectors is set to its clock-low state.
.nodeset {nodeset(vdd)}

.tran 0.5p {stop:.4e}
.options method=trap maxstep=0.5p
.control
run
{wrdata(folder, name, ["v(clk)", "v(ref)", "v(late)", "v(xdut.q)", "v(hold)"])}
.endc
.end
"""


def decisions(corner, folder, name, skews, extra=0.0):
    """Measured skew, decision and resolution time for every sweep cycle, plus the hold-latch result."""
    vdd = corner["vdd"]
    ngspice(folder, name, deck(corner, folder, name, skews, extra))
    time, v = waves(folder, name, ["v(clk)", "v(ref)", "v(late)", "v(xdut.q)"])
    clk = crossings(time, v["v(clk)"], vdd / 2, "rise")
    ref = crossings(time, v["v(ref)"], vdd / 2, "rise")
    if clk.size != len(skews) + HOLD_CYCLES or ref.size != clk.size:
        raise MeasureError(f"{name}: {clk.size} clk and {ref.size} ref edges, expected {len(skews) + HOLD_CYCLES}")
    measured = ref - clk

    # read each decision just before the next clk edge and time its settling
    late = np.interp(clk + PERIOD - 20e-12, time, v["v(late)"]) > vdd / 2
    settle = []
    for index, edge in enumerate(clk[:len(skews)]):
        window = (time > edge) & (time < edge + PERIOD)
        final = v["v(xdut.q)"][window][-1]
        away = np.abs(v["v(xdut.q)"][window] - final) > 0.1 * vdd
        settle.append(time[window][np.nonzero(away)[0][-1]] - edge if np.any(away) else 0.0)
    return measured, late, np.array(settle)


def main():
    corner = environment()
    folder = corner["dir"]
    label = corner["name"]

    # find the flip coarsely, then step the skew by 0.1 ps around it
    progress(f"pd {label}: coarse sweep")
    coarse = np.arange(-8e-12, 8.01e-12, 1e-12)
    measured, late, _ = decisions(corner, folder, "coarse", coarse)
    sweep = late[:coarse.size]
    if sweep[0] != 1 or sweep[-1] != 0:
        raise MeasureError(f"pd {label}: decision does not flip across +-8 ps ({sweep.astype(int)})")
    flip = coarse[np.nonzero(sweep)[0][-1]] + (measured[0] - coarse[0])

    # sweep up and down, so a decision that favours the last one shows as two flips
    offsets, settles = [], []
    for direction in ("up", "down"):
        progress(f"pd {label}: fine sweep {direction} around {flip * 1e12:.2f} ps")
        fine = np.round(np.arange(-2e-12, 2.001e-12, 0.1e-12) + flip, 16)
        fine = fine if direction == "up" else fine[::-1]
        measured, late, settle = decisions(corner, folder, f"fine_{direction}", fine)
        sweep = late[:fine.size]
        ones, zeros = measured[:fine.size][sweep], measured[:fine.size][~sweep]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError(f"pd {label}: fine sweep {direction} holds one decision only")
        if ones.max() > zeros.min():
            raise MeasureError(f"pd {label}: decisions not monotonic in skew ({direction})")
        offsets.append((ones.max() + zeros.min()) / 2)
        settles.append(settle.max())
        step = np.median(np.abs(np.diff(measured[:fine.size])))
    offset = np.mean(offsets)

    # slow the clk tap by 1 fF to show what a tap slew mismatch costs
    progress(f"pd {label}: fine sweep with 1 fF more on the clk tap")
    wide = np.round(np.arange(-4e-12, 4.001e-12, 0.2e-12) + flip, 16)
    measured, late, _ = decisions(corner, folder, "fine_slow_clk", wide, 1e-15)
    sweep = late[:wide.size]
    ones, zeros = measured[:wide.size][sweep], measured[:wide.size][~sweep]
    if ones.size == 0 or zeros.size == 0 or ones.max() > zeros.min():
        raise MeasureError(f"pd {label}: no single flip with the slower clk tap")
    slow_offset = (ones.max() + zeros.min()) / 2
    time, v = waves(folder, "fine_slow_clk", ["v(clk)", "v(ref)"])
    vdd = corner["vdd"]
    slews = {}
    for node in ("v(clk)", "v(ref)"):
        slews[node] = np.mean(crossings(time, v[node], 0.8 * vdd, "rise")[:10]
                              - crossings(time, v[node], 0.2 * vdd, "rise")[:10])

    # hold latch: late keeps 1 over a 0 decision, follows when hold rises, then keeps 0 over 1s
    tail = late[wide.size:]
    held = list(tail.astype(int)) == [1, 1, 0, 0, 0, 0]

    figure("offset_ps", offset * 1e12)
    figure("offset_up_ps", offsets[0] * 1e12)
    figure("offset_down_ps", offsets[1] * 1e12)
    figure("hysteresis_ps", (offsets[1] - offsets[0]) * 1e12)
    figure("step_ps", step * 1e12)
    figure("resolve_ps", max(settles) * 1e12)
    figure("hold_ok", int(held))
    figure("slow_clk_offset_ps", slow_offset * 1e12)
    figure("slow_clk_slew_difference_ps", (slews["v(clk)"] - slews["v(ref)"]) * 1e12)
    ok = held and max(abs(value) for value in offsets) <= 0.6e-12 and max(settles) < PERIOD
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(run(main, "pd"))
