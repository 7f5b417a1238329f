#!/usr/bin/env python3
"""Spine check: tap-to-lane delay, lane-end duty and slew, spine power, with kit flops at the lane ends"""

import re
import sys

import numpy as np

from blockrun import (CORNERS, ROOT, MeasureError, corners, crossings, duty_cycle, figure, header, kit_flop,
                      ngspice, progress, run_folder, spice, waves, wrdata)

PHASES = ["0", "90", "180", "270"]
LANES = [f"l{lane}_{phase}" for lane in range(4) for phase in PHASES]
CYCLES = 8
MEASURED = 4


def mismatched_spine(seed):
    """Spine and root netlists with a threshold offset on every root device, drawn for one seed.

    Each of the twelve root instances gets its own copy of the root subcircuit. The offset's sigma is
    1.0 mV um over the square root of the gate area, with 70.5 nm of gate width a fin.
    """
    rng = np.random.default_rng(seed)
    root = (ROOT / "spice" / "root.sp").read_text().splitlines()
    spine = (ROOT / "spice" / "spine.sp").read_text().splitlines()
    copies, lines, count = [], [], 0
    for line in spine:
        fields = line.split()
        if line.startswith("X") and fields[-1] == "root":
            count += 1
            line = " ".join(fields[:-1] + [f"root_{count}"])
            for device in root:
                if device.startswith(".subckt"):
                    copies.append(device.replace(" root ", f" root_{count} "))
                elif device.startswith("N"):
                    text, _, comment = device.partition(" ;")
                    nfin = float(re.search(r"nfin=(\S+)", text).group(1))
                    length = float(re.search(r"l=(\S+)n", text).group(1)) * 1e-3
                    sigma = 1.0e-3 / np.sqrt(nfin * 0.0705 * length)
                    copies.append(f"{text} delvtrand={rng.normal(0, sigma):.5f}")
                elif device.startswith((".ends", "Cw_")):
                    copies.append(device.replace(".ends root", f".ends root_{count}"))
        lines.append(line)
    return "\n".join(copies + lines) + "\n"


def deck(corner, folder, name, frequency, seed=None):
    vdd = CORNERS[corner]["vdd"]
    period = 1 / frequency
    flop = kit_flop(folder)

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
    if seed is None:
        blocks = spice("tapdrv", "ckbuf", "root", "spine")
    else:
        mismatched = folder / f"spine_seed{seed}.sp"
        mismatched.write_text(mismatched_spine(seed))
        blocks = spice("tapdrv", "ckbuf") + f".include {mismatched}\n"
    return header(corner, "Spine check") + blocks + f""".include {flop}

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

.tran 0.5p {CYCLES * period:.6e} uic
.options method=trap maxstep=1p
.control
run
{wrdata(folder, name, ["i(vspine)"] + [f"v(p{phase})" for phase in PHASES] + [f"v({lane})" for lane in LANES])}
.endc
.end
"""


def pin_deck(corner, folder, name):
    """One kit flop whose clock pin is ramped up and down by an ideal source, data low."""
    vdd = CORNERS[corner]["vdd"]
    return header(corner, "Kit flop clock pin") + f""".include {kit_flop(folder)}
Vflop vflop 0 {vdd}
Vclk clk 0 pwl(0 0 100p 0 120p {vdd} 300p {vdd} 320p 0)
Xff 0 vflop clk 0 qn DFFHQNx1_ASAP7_75t_R
.tran 0.2p 500p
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
    return np.mean(np.abs(charges)) / CORNERS[corner]["vdd"] * 1e15


def lane_delays(corner, folder, name, frequency):
    """Rise and fall delay from each tap to its lane ends over the last cycles, in lane order."""
    vdd = CORNERS[corner]["vdd"]
    period = 1 / frequency
    vectors = [f"v(p{phase})" for phase in PHASES] + [f"v({lane})" for lane in LANES]
    time, v = waves(folder, name, vectors)
    rise, fall = [], []
    for lane in LANES:
        tap = f"v(p{lane.split('_')[1]})"
        tap_up = crossings(time, v[tap], vdd / 2, "rise")
        tap_down = crossings(time, v[tap], vdd / 2, "fall")
        tap_up = tap_up[tap_up > time[-1] - (MEASURED + 1) * period]
        tap_down = tap_down[tap_down > tap_up[0]]
        lane_up = crossings(time, v[f"v({lane})"], vdd / 2, "rise")
        lane_down = crossings(time, v[f"v({lane})"], vdd / 2, "fall")
        rise.append(np.mean([lane_up[lane_up > t][0] - t for t in tap_up if np.any(lane_up > t)]))
        fall.append(np.mean([lane_down[lane_down > t][0] - t for t in tap_down if np.any(lane_down > t)]))
    return np.array(rise), np.array(fall)


def mismatch(corner, seeds):
    """Path delay spread over seeds, against the nominal spine, at 2.5 GHz."""
    folder = run_folder("spine", corner)
    frequency = 2.5e9
    progress(f"spine {corner}: nominal paths")
    ngspice(folder, "nominal", deck(corner, folder, "nominal", frequency))
    rise0, fall0 = lane_delays(corner, folder, "nominal", frequency)
    rise_error, fall_error = [], []
    for seed in seeds:
        progress(f"spine {corner}: mismatch seed {seed}")
        name = f"seed{seed}"
        ngspice(folder, name, deck(corner, folder, name, frequency, seed))
        rise, fall = lane_delays(corner, folder, name, frequency)
        rise_error.append(rise - rise0)
        fall_error.append(fall - fall0)
    rise_error, fall_error = np.concatenate(rise_error), np.concatenate(fall_error)
    figure(f"{corner}.mismatch_seeds", len(seeds))
    figure(f"{corner}.path_rise_rms_ps", np.sqrt(np.mean(rise_error ** 2)) * 1e12)
    figure(f"{corner}.path_fall_rms_ps", np.sqrt(np.mean(fall_error ** 2)) * 1e12)
    return 0


def main(argv):
    if argv[:1] == ["--mismatch"]:
        return mismatch(argv[1] if len(argv) > 1 else "tt", range(1, 5))
    ok = True
    for corner in corners(argv):
        folder = run_folder("spine", corner)
        vdd = CORNERS[corner]["vdd"]
        progress(f"spine {corner}: kit flop clock pin")
        figure(f"{corner}.flop_clock_pin_ff", pin_capacitance(corner, folder))
        for frequency in (2.5e9, 2.0e9):
            name = f"spine_{frequency / 1e9:.1f}g"
            tag = f"{corner}.{frequency / 1e9:.1f}g"
            period = 1 / frequency
            progress(f"spine {corner}: {frequency / 1e9:.1f} GHz, 16 lane flops")
            ngspice(folder, name, deck(corner, folder, name, frequency))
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

            figure(f"{tag}.delay_rise_ps", rise_delay.mean() * 1e12)
            figure(f"{tag}.delay_fall_ps", fall_delay.mean() * 1e12)
            figure(f"{tag}.delay_spread_ps", max(np.ptp(rise_delay), np.ptp(fall_delay)) * 1e12)
            figure(f"{tag}.lane_duty_pct", np.mean(duty))
            figure(f"{tag}.duty_error_pct", duty_error[np.argmax(np.abs(duty_error))])
            figure(f"{tag}.lane_slew_ps", np.mean(slew) * 1e12)
            figure(f"{tag}.power_mw", power * 1e3)
            ok &= np.all(np.isfinite(rise_delay)) and np.all(np.isfinite(fall_delay))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
