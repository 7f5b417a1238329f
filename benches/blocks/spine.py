#!/usr/bin/env python3
"""Spine check: tap-to-lane delay, lane-end duty and slew, spine power, with kit flops at the lane ends"""

import re
import sys

import numpy as np

from blockrun import (MeasureError, crossings, duty_cycle, environment, figure, frequency, header, ngspice, progress,
                      run, waves, wrdata)
from model.measure import edge_delays

PHASES = ["0", "90", "180", "270"]
LANES = [f"l{lane}_{phase}" for lane in range(4) for phase in PHASES]
CYCLES = 8
MEASURED = 4

# The path delays settle within two cycles of the supply ramp, so the mismatch runs are cut to six cycles.
MISMATCH_CYCLES = 6
MISMATCH_MEASURED = 2
SEEDS = range(1, 9)
PATH_RMS_PS = 0.45
POWER_MW = 1.0
ROOT_DEVICES = ["np1", "nn1", "np2", "nn2"]


def deck(corner, folder, name, fclk, seed=None, cycles=CYCLES):
    vdd = corner["vdd"]
    period = 1 / fclk

    # taps a quarter period apart, each through a tap driver with part of a tap's load
    taps = []
    for index, phase in enumerate(PHASES):
        delay = period / 4 * (index + 1)
        taps += [f"Vsrc{phase} src{phase} 0 pulse({vdd} 0 {delay:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
                 f"Xtap{phase} src{phase} p{phase} vtap 0 tapdrv",
                 f"Xbuf{phase}a p{phase} nc{phase}a vtap 0 ckbuf",
                 f"Xbuf{phase}b p{phase} nc{phase}b vtap 0 ckbuf",
                 f"Cload{phase} p{phase} 0 {{3f*cscale}}"]
    flops = [f"Xff_{lane} 0 vflop {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES]
    ports = " ".join(f"p{phase}" for phase in PHASES) + " " + " ".join(LANES)
    # draw every device's offset under the seed, after a first parse with the offsets at zero
    switch = "alterparam mismatch=1\nreset\n" if seed is not None else ""
    return header(corner, "Spine check", "spine", seed=seed) + f"""

* spine on its own supply, so its current is the spine's power
* The deck with sixteen kit flops has no operating point that ngspice finds, so the supplies ramp up
* from zero and the measurement skips the first half of the run.
Vspine vddc 0 pwl(0 0 200p {vdd})
Vtap vtap 0 pwl(0 0 200p {vdd})
Vflop vflop 0 pwl(0 0 200p {vdd})
{chr(10).join(taps)}
Xspine {ports} vddc 0 spine

* sampling flops at the lane ends, data low
{chr(10).join(flops)}

.tran 0.5p {cycles * period:.6e} uic
.options method=trap maxstep=1p
.control
{switch}run
{wrdata(folder, name, ["i(vspine)"] + [f"v(p{phase})" for phase in PHASES] + [f"v({lane})" for lane in LANES])}
.endc
.end
"""


def pin_deck(corner, folder, name):
    """One kit flop whose clock pin is ramped up and down by an ideal source, data low."""
    vdd = corner["vdd"]
    return header(corner, "Kit flop clock pin") + f"""
* The kit netlist shorts nets with 10 uohm resistors, so no operating point is found and the supply
* ramps up from zero before the first clock edge.
Vflop vflop 0 pwl(0 0 50p {vdd})
Vclk clk 0 pwl(0 0 100p 0 120p {vdd} 300p {vdd} 320p 0)
Xff 0 vflop clk 0 qn DFFHQNx1_ASAP7_75t_R
.tran 0.2p 500p uic
.options method=trap
.control
run
meas tran charge_up integ i(vclk) from=90p to=250p
meas tran charge_down integ i(vclk) from=290p to=450p
.endc
.end
"""


def pin_capacitance(corner, folder):
    """Clock-pin capacitance of the kit flop from the charge of a full-swing edge, in fF."""
    log = ngspice(folder, "flop_pin", pin_deck(corner, folder, "flop_pin")).read_text()
    charges = [float(line.split("=")[1].split()[0]) for line in log.splitlines()
               if line.startswith(("charge_up", "charge_down"))]
    if len(charges) != 2:
        raise MeasureError(f"{folder}/flop_pin.log: clock-pin charge not measured")
    return np.mean(np.abs(charges)) / corner["vdd"] * 1e15


def lane_delays(vdd, folder, name, fclk, measured):
    """Rise and fall delay from each tap to its lane ends, averaged over the last cycles, in lane order."""
    period = 1 / fclk
    vectors = [f"v(p{phase})" for phase in PHASES] + [f"v({lane})" for lane in LANES]
    time, v = waves(folder, name, vectors)
    start = time[-1] - (measured + 1) * period
    rise, fall = [], []
    for lane in LANES:
        tap = v[f"v(p{lane.split('_')[1]})"]
        lane_wave = v[f"v({lane})"]
        for edge, delays in (("rise", rise), ("fall", fall)):
            tap_edges = crossings(time, tap, vdd / 2, edge)
            lane_edges = crossings(time, lane_wave, vdd / 2, edge)
            tap_edges = tap_edges[tap_edges > start]
            if tap_edges.size < measured or lane_edges.size == 0:
                raise MeasureError(f"{folder}/{name}: {lane} has too few {edge} edges in the last {measured} cycles")
            delays.append(np.mean(edge_delays(tap_edges, lane_edges)))
    return np.array(rise), np.array(fall)


def spine_power(vdd, folder, name, fclk, measured):
    """Mean power drawn from the spine supply over the last cycles, in W."""
    time, v = waves(folder, name, ["i(vspine)"])
    window = time > time[-1] - measured / fclk
    return -np.mean(v["i(vspine)"][window]) * vdd


def path_rms(delays, nominal):
    """Rms shift of every path over every seed from its nominal delay.

    delays holds one row of path delays a seed, nominal one delay a path.
    """
    delays = np.asarray(delays, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if delays.ndim != 2 or delays.size == 0:
        raise MeasureError(f"path delays: expected seeds by paths, got shape {delays.shape}")
    if nominal.shape != delays.shape[1:]:
        raise MeasureError(f"nominal delays: {nominal.size} paths against {delays.shape[1]}")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(nominal))):
        raise MeasureError("path delays hold NaN or infinite values")
    return np.sqrt(np.mean((delays - nominal) ** 2))


def offsets(log, instances):
    """Threshold offsets printed in a log, as {instance: [offset of each root device]}, in V."""
    values = {}
    for instance in instances:
        row = []
        for device in ROOT_DEVICES:
            found = re.findall(rf"^@n\.{instance}\.{device}\[delvtrand\]\s*=\s*(\S+)", log, re.MULTILINE)
            if len(found) != 1:
                raise MeasureError(f"offset of {instance}.{device}: {len(found)} values in the log, expected 1")
            try:
                row.append(float(found[0]))
            except ValueError:
                raise MeasureError(f"offset of {instance}.{device}: not a number: {found[0]!r}") from None
        values[instance] = row
    return values


def seed_deck(corner, seed, mismatch):
    """Two roots side by side, printing every device's offset with the mismatch switch at 0 or 1."""
    switch = "alterparam mismatch=1\nreset\n" if mismatch else ""
    prints = " ".join(f"@n.{instance}.{device}[delvtrand]" for instance in ("xa", "xb") for device in ROOT_DEVICES)
    return header(corner, "Root offset draw", seed=seed) + f"""
Vsupply vddc 0 {corner['vdd']}
Vin in 0 0
Xa in out_a vddc 0 root
Xb in out_b vddc 0 root

* a short transient, because the shared runner judges a run by its time points
.tran 1p 10p
.control
{switch}run
print {prints}
.endc
.end
"""


def seed_check(corner, folder, seed):
    """Offsets are zero with the switch off, differ between instances and repeat on a rerun of one seed."""
    progress(f"spine {corner['name']}: offset draws under seed {seed}")
    off = offsets(ngspice(folder, "draw_off", seed_deck(corner, seed, False)).read_text(), ("xa", "xb"))
    first = offsets(ngspice(folder, "draw_first", seed_deck(corner, seed, True)).read_text(), ("xa", "xb"))
    again = offsets(ngspice(folder, "draw_again", seed_deck(corner, seed, True)).read_text(), ("xa", "xb"))
    other = offsets(ngspice(folder, "draw_other", seed_deck(corner, seed + 1, True)).read_text(), ("xa", "xb"))
    for instance in ("xa", "xb"):
        progress(f"  {instance}: " + ", ".join(f"{device} {value * 1e3:+.3f} mV"
                                            for device, value in zip(ROOT_DEVICES, first[instance])))
    if any(value != 0 for row in off.values() for value in row):
        raise MeasureError("offsets are drawn with the mismatch switch off")
    if any(a == b for a, b in zip(first["xa"], first["xb"])) or 0 in first["xa"] + first["xb"]:
        raise MeasureError("two instances of the root draw the same offset under one seed")
    if first != again:
        raise MeasureError("a rerun under the same seed draws other offsets")
    if first == other:
        raise MeasureError("another seed draws the same offsets")


def mismatch(corner, seeds):
    """Path delay shifts over the seeds against the nominal spine, and the spine power, at 2.5 GHz."""
    folder = corner["dir"]
    label = corner["name"]
    vdd = corner["vdd"]
    fclk = 2.5e9
    seed_check(corner, folder, seeds[0])

    # measure the nominal spine
    progress(f"spine {label}: nominal paths")
    ngspice(folder, "nominal", deck(corner, folder, "nominal", fclk, cycles=MISMATCH_CYCLES))
    rise0, fall0 = lane_delays(vdd, folder, "nominal", fclk, MISMATCH_MEASURED)
    power = spine_power(vdd, folder, "nominal", fclk, MISMATCH_MEASURED)

    # measure every seed
    rise, fall = [], []
    for seed in seeds:
        progress(f"spine {label}: mismatch seed {seed}")
        name = f"seed{seed}"
        ngspice(folder, name, deck(corner, folder, name, fclk, seed, MISMATCH_CYCLES))
        seed_rise, seed_fall = lane_delays(vdd, folder, name, fclk, MISMATCH_MEASURED)
        rise.append(seed_rise)
        fall.append(seed_fall)
        progress(f"  worst path shift: rise {np.max(np.abs(seed_rise - rise0)) * 1e12:.3f} ps, "
                 f"fall {np.max(np.abs(seed_fall - fall0)) * 1e12:.3f} ps")
    rise_rms = path_rms(rise, rise0) * 1e12
    fall_rms = path_rms(fall, fall0) * 1e12

    figure("mismatch_seeds", len(seeds))
    figure("delay_rise_ps", np.mean(rise0) * 1e12)
    figure("delay_fall_ps", np.mean(fall0) * 1e12)
    figure("path_rise_rms_ps", rise_rms)
    figure("path_fall_rms_ps", fall_rms)
    figure("power_mw", power * 1e3)
    return max(rise_rms, fall_rms) <= PATH_RMS_PS and power * 1e3 <= POWER_MW


def nominal(corner):
    """Delay, duty, slew and power at every lane end at the row's frequency, with the kit flop's pin load."""
    folder = corner["dir"]
    label = corner["name"]
    vdd = corner["vdd"]
    fclk = frequency(corner, (2.0e9, 2.5e9))
    progress(f"spine {label}: kit flop clock pin")
    figure("flop_clock_pin_ff", pin_capacitance(corner, folder))

    name = f"spine_{fclk / 1e9:.1f}g"
    period = 1 / fclk
    progress(f"spine {label}: {fclk / 1e9:.1f} GHz, 16 lane flops")
    ngspice(folder, name, deck(corner, folder, name, fclk))
    vectors = ["i(vspine)"] + [f"v(p{phase})" for phase in PHASES] + [f"v({lane})" for lane in LANES]
    time, v = waves(folder, name, vectors)
    window = time > time[-1] - MEASURED * period

    # delay, slew and duty at every lane end against its tap
    rise_delay, fall_delay, duty, duty_error, slew = [], [], [], [], []
    for lane in LANES:
        tap = f"v(p{lane.split('_')[1]})"
        edges = {}
        for node in (tap, f"v({lane})"):
            up = crossings(time, v[node], vdd / 2, "rise")
            down = crossings(time, v[node], vdd / 2, "fall")
            edges[node] = (up[up > time[-1] - (MEASURED + 1) * period], down)
        tap_up, tap_down = edges[tap]
        lane_up, lane_down = edges[f"v({lane})"]
        rise_delay.append(np.mean([lane_up[lane_up > t][0] - t for t in tap_up if np.any(lane_up > t)]))
        fall_delay.append(np.mean([lane_down[lane_down > t][0] - t
                                   for t in tap_down[tap_down > tap_up[0]] if np.any(lane_down > t)]))
        lane_duty = np.mean(duty_cycle(lane_up, lane_down))
        duty.append(lane_duty)
        duty_error.append(lane_duty - np.mean(duty_cycle(tap_up, tap_down)))
        low = crossings(time, v[f"v({lane})"], 0.2 * vdd, "rise")
        high = crossings(time, v[f"v({lane})"], 0.8 * vdd, "rise")
        low = low[(low > time[-1] - MEASURED * period) & (low < high[-1])]
        slew.append(np.mean([high[high > t][0] - t for t in low]))
    rise_delay, fall_delay = np.array(rise_delay), np.array(fall_delay)
    duty_error = np.array(duty_error)
    power = -np.mean(v["i(vspine)"][window]) * vdd
    timed = int(np.sum(np.isfinite(rise_delay) & np.isfinite(fall_delay)))

    figure("lanes_timed", timed)
    figure("delay_rise_ps", rise_delay.mean() * 1e12)
    figure("delay_fall_ps", fall_delay.mean() * 1e12)
    figure("delay_spread_ps", max(np.ptp(rise_delay), np.ptp(fall_delay)) * 1e12)
    figure("lane_duty_pct", np.mean(duty))
    figure("duty_error_pct", duty_error[np.argmax(np.abs(duty_error))])
    figure("lane_slew_ps", np.mean(slew) * 1e12)
    figure("power_mw", power * 1e3)
    return timed == len(LANES)


def main():
    corner = environment()
    ok = mismatch(corner, list(SEEDS)) if sys.argv[1:] == ["--mismatch"] else nominal(corner)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(run(main, "spine"))
