#!/usr/bin/env python3
"""Receiver check: swing, duty and start-up from a 200 mVpp forwarded clock"""

import sys

import numpy as np

from blockrun import crossings, duty_cycle, environment, figure, frequency, header, ngspice, progress, run, waves, wrdata

SWING = 0.2
EDGE = 40e-12
CYCLES = 40
RAMP = 200e-12


def deck(corner, folder, name, fclk):
    """50 ohm source with 40 ps edges into the receiver, the output loaded as tap 0."""
    vdd = corner["vdd"]
    period = 1 / fclk
    stop = CYCLES * period
    return header(corner, "Receiver check", "rx") + f"""
Vdd vdda 0 pwl(0 0 {RAMP} {vdd})
Vsrc src 0 pulse({-SWING / 2} {SWING / 2} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
Rsrc src pad 50
Xrx pad tap vdda 0 rx

* tap 0 load: spine root, detector ref and clk pins, divider and spare ckbufs, cell input
Xroot tap root_out vdda 0 root
Xpdr tap other vdda late_r vdda 0 pd
Xpdc other tap vdda late_c vdda 0 pd
Xdiv tap div_out vdda 0 ckbuf
Xbuf tap buf_out vdda 0 ckbuf
Ccell tap 0 {{2f*cscale}}
Vother other 0 0

* The receiver with detector loads has no ff operating point that ngspice finds, so the run
* starts from zero with the supply ramping up and the start-up includes the bias settling.
.tran 0.5p {stop:.6e} uic
.options method=trap maxstep=1p 
.control
run
{wrdata(folder, name, ["v(pad)", "v(xrx.in)", "v(xrx.amp)", "v(tap)", "i(vdd)"])}
.endc
.end
"""


def main():
    corner = environment()
    folder = corner["dir"]
    vdd = corner["vdd"]
    fclk = frequency(corner, (2.0e9, 2.5e9))
    name = f"rx_{fclk / 1e9:.1f}g"
    progress(f"rx {corner['name']}: {fclk / 1e9:.1f} GHz, {SWING * 1e3:.0f} mVpp")
    ngspice(folder, name, deck(corner, folder, name, fclk))
    time, v = waves(folder, name, ["v(pad)", "v(xrx.in)", "v(tap)", "i(vdd)"])
    period = 1 / fclk
    settled = time > time[-1] - 10 * period

    # swing and duty over the last ten cycles
    low, high = v["v(tap)"][settled].min(), v["v(tap)"][settled].max()
    rises = crossings(time, v["v(tap)"], vdd / 2, "rise")
    falls = crossings(time, v["v(tap)"], vdd / 2, "fall")
    last = rises[rises > time[-1] - 10 * period]
    duty = duty_cycle(last, falls)
    start = crossings(time, v["v(tap)"], 0.2 * vdd, "rise")
    end = crossings(time, v["v(tap)"], 0.8 * vdd, "rise")
    start = start[(start > time[-1] - 10 * period) & (start < end[-1])]
    slew = np.mean([end[end > t][0] - t for t in start])

    # start-up: first cycle after which every duty lies within 1 % of the settled value
    all_duty = duty_cycle(rises, falls)
    wrong = np.nonzero(np.abs(all_duty - np.mean(duty)) > 1.0)[0]
    startup = rises[wrong[-1] + 1] if wrong.size else rises[0]

    figure("swing_pct", 100 * (high - low) / vdd)
    figure("duty_pct", np.mean(duty))
    figure("duty_spread_pct", np.ptp(duty))
    figure("slew_ps", slew * 1e12)
    figure("startup_ns", startup * 1e9)
    figure("power_uw", -np.mean(v["i(vdd)"][settled]) * vdd * 1e6)
    ok = (high - low) > 0.95 * vdd and abs(np.mean(duty) - 50) <= 1.0
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(run(main, "rx"))
