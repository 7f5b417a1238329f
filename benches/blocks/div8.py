#!/usr/bin/env python3
"""Divider check: count, strobe timing and glitches from several power-up states"""

import sys

import numpy as np

from blockrun import (MeasureError, crossings, environment, farthest, figure, frequency, header, ngspice, progress,
                      run, waves, wrdata)

LOGIC_CYCLES = 7
SETTLE_CYCLES = 8

# counter outputs o0..o3 and strobe flop outputs lb, hb: a legal state, and two illegal ones that take
# four and five edges to reach the legal count
STATES = {
    "legal": (1, 0, 1, 0, 1, 1),
    "illegal_a": (0, 0, 0, 1, 0, 0),
    "illegal_b": (1, 1, 1, 0, 0, 1),
}

# figures judged by their cycle farthest from target over every state
WORST = [
    ("period_t", 8, "period_worst_t"),
    ("high_t", 4, "high_worst_t"),
    ("load_slot", 4, "load_slot_worst"),
    ("hold_slot", 6, "hold_slot_worst"),
    ("load_width_t", 1.5, "load_width_worst_t"),
    ("hold_width_t", 1, "hold_width_worst_t"),
]


def deck(corner, folder, name, fclk, state):
    vdd = corner["vdd"]
    period = 1 / fclk
    stop = (LOGIC_CYCLES * 8 + SETTLE_CYCLES) * period
    nodes = ["o0", "o1", "o2", "o3", "lb", "hb"]
    initial = " ".join(f"v(xdiv.{node})={value * vdd}" for node, value in zip(nodes, state))
    loads = "\n".join(f"Xen{index} load en{index} vdda 0 ckbuf_small" for index in range(12))
    holds = "\n".join(f"Xho{index} hold ho{index} vdda 0 ckbuf_small" for index in range(10))
    return header(corner, "Divider check", "div8") + f"""
.subckt ckbuf_small in out vddc vss
Np out in vddc vddc pmos_rvt nfin=1 l=20n
Nn out in vss vss nmos_rvt nfin=1 l=20n
.ends ckbuf_small

Vdd vdda 0 {vdd}
Vsrc src 0 pulse({vdd} 0 {period / 2:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Xtap src ck vdda 0 tapdrv
Ctap ck 0 {{4f*cscale}}
Xdiv ck clk_logic load hold vdda 0 div8

* retime-flop enables (12 gates), detector hold pins (5 x 2 gates), logic clock input
{loads}
{holds}
Xadc clk_logic adc vdda 0 ckbuf_small
Cwire_load load 0 {{1f*cscale*wload}}
Cwire_hold hold 0 {{1f*cscale*wload}}
Cwire_clk clk_logic 0 {{1f*cscale*wload}}

.ic {initial}
.tran 0.5p {stop:.6e} uic
.options method=trap maxstep=2p
.control
run
{wrdata(folder, name, ["v(ck)", "v(clk_logic)", "v(load)", "v(hold)"])}
.endc
.end
"""


def check(vdd, folder, name, fclk):
    """Figures of one run; raise when the count or a strobe is wrong."""
    period = 1 / fclk
    time, v = waves(folder, name, ["v(ck)", "v(clk_logic)", "v(load)", "v(hold)"])
    ck = crossings(time, v["v(ck)"], vdd / 2, "rise")
    edges = {key: (crossings(time, v[f"v({key})"], vdd / 2, "rise"),
                   crossings(time, v[f"v({key})"], vdd / 2, "fall")) for key in ("clk_logic", "load", "hold")}

    # judge the count from the first clk_logic rise after the settling edges
    start = ck[SETTLE_CYCLES]
    rises, falls = edges["clk_logic"]
    rises = rises[rises > start]
    if rises.size < LOGIC_CYCLES - 1:
        raise MeasureError(f"{name}: {rises.size} clk_logic rises after settling")
    cycles = np.diff(rises) / period
    high = np.array([falls[falls > rise][0] - rise for rise in rises[:-1]]) / period

    def index(at):
        """Reference edge index of a time, counted from the last ck rise at or before it."""
        return np.searchsorted(ck, at, side="right") - 1

    result = dict(period_t=cycles, high_t=high)
    for key in ("load", "hold"):
        up, down = edges[key]
        up, down = up[up > rises[0]], down[down > rises[0]]
        count = np.array([np.sum((up >= a) & (up < b)) for a, b in zip(rises[:-1], rises[1:])])
        if np.any(count != 1):
            raise MeasureError(f"{name}: {key} rises {count.tolist()} times a logic cycle, expected once")
        widths = np.array([down[down > rise][0] - rise for rise in up[:-1]]) / period
        slot = index(up[:len(rises) - 1]) - index(rises[:-1])
        result[f"{key}_slot"] = slot
        result[f"{key}_width_t"] = widths
        result[f"{key}_delay_ps"] = (up - ck[index(up)]) * 1e12

        # lowest level inside each strobe, away from its edges
        floors = []
        for rise in up[:-1]:
            fall = down[down > rise][0]
            within = (time > rise + 30e-12) & (time < fall - 30e-12)
            floors.append(v[f"v({key})"][within].min() / vdd * 100)
        result[f"{key}_floor_pct"] = np.array(floors)

        # largest excursion toward vdd/2 outside the strobe, after settling
        inside = np.zeros(time.size, bool)
        for rise in up:
            fall = down[down > rise][0] if np.any(down > rise) else time[-1]
            inside |= (time > rise - 30e-12) & (time < fall + 30e-12)
        outside = (time > rises[0]) & ~inside
        result[f"{key}_bump_mv"] = v[f"v({key})"][outside].max() * 1e3

    # the first correct logic cycle, counted in reference cycles
    all_rises = edges["clk_logic"][0]
    good = np.abs(np.diff(all_rises) / period - 8) < 0.5
    result["start_cycles"] = index(all_rises[np.argmax(good)]) if np.any(good) else np.nan
    result["clk_delay_ps"] = (rises - ck[index(rises)]) * 1e12
    return result


def main():
    corner = environment()
    folder = corner["dir"]
    fclk = frequency(corner, (1.5e9, 3.0e9))
    results = {}
    for label, state in STATES.items():
        name = f"div8_{fclk / 1e9:.1f}g_{label}"
        progress(f"div8 {corner['name']}: {fclk / 1e9:.1f} GHz from {label} state {state}")
        ngspice(folder, name, deck(corner, folder, name, fclk, state))
        r = results[label] = check(corner["vdd"], folder, name, fclk)
        figure(f"{label}_period_t", r["period_t"].mean())
        figure(f"{label}_period_spread_t", np.ptp(r["period_t"]))
        figure(f"{label}_high_t", r["high_t"].mean())
        figure(f"{label}_load_slot", np.median(r["load_slot"]))
        figure(f"{label}_load_width_t", r["load_width_t"].mean())
        figure(f"{label}_hold_slot", np.median(r["hold_slot"]))
        figure(f"{label}_hold_width_t", r["hold_width_t"].mean())
        figure(f"{label}_load_bump_mv", r["load_bump_mv"])
        figure(f"{label}_load_floor_pct", r["load_floor_pct"].min())
        figure(f"{label}_hold_bump_mv", r["hold_bump_mv"])
        figure(f"{label}_start_cycles", r["start_cycles"])
        figure(f"{label}_ck_to_clk_logic_ps", r["clk_delay_ps"].mean())
        figure(f"{label}_ck_to_load_ps", r["load_delay_ps"].mean())
        figure(f"{label}_ck_to_hold_ps", r["hold_delay_ps"].mean())

    # worst cycle of every state against its target, for the rows
    worst = {}
    for key, target, name in WORST:
        worst[key] = farthest(np.concatenate([r[key] for r in results.values()]), target)
        figure(name, worst[key])
    floor = min(r["load_floor_pct"].min() for r in results.values())
    figure("load_floor_worst_pct", floor)
    ok = (floor > 90 and abs(worst["period_t"] - 8) < 0.1 and abs(worst["high_t"] - 4) < 0.1
          and worst["load_slot"] == 4 and worst["hold_slot"] == 6
          and abs(worst["load_width_t"] - 1.5) < 0.1 and abs(worst["hold_width_t"] - 1) < 0.1)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(run(main, "div8"))
