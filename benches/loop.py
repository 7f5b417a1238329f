#!/usr/bin/env python3
"""Whole-loop transistor bench"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, ROOT, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402

from model import loop as measure  # noqa: E402
from model import tables  # noqa: E402
from model.measure import load_wrdata  # noqa: E402

LOGIC_CYCLES = 19
PRESET_DISTANCE = 6
SOURCE_VPP = 0.2
SOURCE_EDGE = 20e-12
BRANCH_FF = 20.0
SUPPLY_RAMP = 200e-12
SETTLE_PERIODS = 14
PROBE_HOLD = 3
CODE_NAMES = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "line", "rx", "div8", "core"]
PROBE_LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "rx"]

# Detector offset and slew sensitivity at each corner (schematic), kept with the delay tables
DETECTOR = tables.DETECTOR


def bits(coarse, fine):
    return [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]


def supplies_and_source(period):
    half = SOURCE_VPP / 2
    return f"""* supplies, ramped from zero
Vvddc vddc 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})
Vvdda vdda 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})

* forwarded clock through a 50 ohm source
Vsrc src 0 pulse({-half} {half} 0 {SOURCE_EDGE} {SOURCE_EDGE} {period / 2 - SOURCE_EDGE} {period})
Rsrc src pad 50"""


def loop_circuit(corner, period):
    """The loop's analog part: receiver, line, detector ring, divider, dummy loads and spine roots."""
    return f"""{includes(corner, LEVELS)}

{supplies_and_source(period)}

* receiver, line, detectors and divider
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} vddc vddc vdda vdda 0 core

* spine roots as tap loads, each with its first branch
""" + "\n".join(f"Xroot{k} tap{k} sp{k} vddc 0 root\nCb{k} sp{k} 0 {{{BRANCH_FF}f*cscale*wload}}" for k in range(4))


def probe_circuit(corner, period):
    """Receiver and the first two cells, every tap with the loads it has in the loop."""
    qa = " ".join(f"qa{k}" for k in range(12))
    qb = " ".join(f"qb{k}" for k in range(12))
    return f"""{includes(corner, PROBE_LEVELS)}

{supplies_and_source(period)}

* receiver and two cells, each cell taking its code at its own falling edge
Xrx pad tap0 vdda 0 rx
X1 tap0 tap1 vddc {' '.join(CODE_NAMES)} {qa} vddc 0 dcell
X2 tap1 tap2 vddc {qa} {qb} vddc 0 dcell

* next cell input on tap 2
Xin tap2 vddc 0 cellin

* detector pins as in the ring, the first detector clocked by tap 2 as the real one is by tap 4
Xpd0 tap0 tap2 vdda late0 vdda 0 pd
Xpd1 tap1 tap0 vdda late1 vdda 0 pd
Xpd2 tap2 tap1 vdda late2 vdda 0 pd

* divider pin on tap 0 and its dummies, and the dummy local clock buffer of tap 0
Xdv0 tap0 dv0 vdda 0 ckbuf
Xdv1 tap1 dv1 vdda 0 ckbuf
Xdv2 tap2 dv2 vdda 0 ckbuf
Xdl0 tap0 dl0 vddc 0 ckbuf

* spine roots, each with its first branch
""" + "\n".join(f"Xroot{k} tap{k} sp{k} vddc 0 root\nCb{k} sp{k} 0 {{{BRANCH_FF}f*cscale*wload}}" for k in range(3)) + "\n"


def transient(stop, data_file, nets):
    """The transient from the supply ramp, and the waveforms it keeps."""
    return f""".options method=trap
.tran 2p {stop:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
{ACCOUNTING}
wrdata {data_file} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""


def window_ends(count, period):
    """End of each code window: the first code through the receiver's settling, then PROBE_HOLD periods each."""
    return [(SETTLE_PERIODS + index * PROBE_HOLD) * period for index in range(count)]


def probe_deck(corner, period, codes, data_file):
    """Open loop: the codes step by PWL sources at the end of each window."""
    ends = window_ends(len(codes), period)
    sources = []
    for index, name in enumerate(CODE_NAMES):
        points = [f"0 {bits(*codes[0])[index] * corner['vdd']:.4g}"]
        for step, code in enumerate(codes[1:], start=1):
            before = bits(*codes[step - 1])[index] * corner["vdd"]
            after = bits(*code)[index] * corner["vdd"]
            points.append(f"{ends[step - 1]:.6e} {before:.4g} {ends[step - 1] + 20e-12:.6e} {after:.4g}")
        sources.append(f"V{name} {name} 0 pwl({' '.join(points)})")
    return f"""* Outquad receiver and two cells, open loop, corner {corner['name']}
{probe_circuit(corner, period)}

* codes
{chr(10).join(sources)}

{transient(ends[-1], data_file, ["tap0", "tap1", "tap2"])}"""


def run_usage(text, name, log):
    seconds, points = measure.ngspice_usage(text)
    log.append(f"{name}: transient {seconds:.0f} s, {points} time points")
    return points


def probe(corner, period, codes, name, log):
    """Line error, scaled from two cells, and the tap 0 and tap 2 slews at each code."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text(probe_deck(corner, period, codes, f"{name}.txt"))
    ends = window_ends(len(codes), period)
    text, cpu = ngspice(deck, folder / f"{name}.log", stop=ends[-1])
    run_usage(text, name, log)
    time, waves = load_wrdata(folder / f"{name}.txt", ["v(tap0)", "v(tap1)", "v(tap2)"])
    time, waves = measure.unique_rows(time, waves)
    measure.check_end(time, ends[-1])
    errors, tap0, tap2 = measure.probe_windows(time, waves, period, corner["vdd"], ends)
    for (coarse, fine), error, first, last in zip(codes, errors, tap0, tap2):
        log.append(f"{name}, coarse {coarse} fine {fine}: line error {error * 1e12:+.3f} ps, "
                   f"slews tap 0 {first * 1e12:.2f} ps, tap 2 {last * 1e12:.2f} ps")
    return errors, tap0, tap2, cpu


def coarse_estimate(corner, period, log):
    """Coarse code and a first fine guess of the lock, from the receiver and two cells at three codes."""
    if corner["name"] not in DETECTOR:
        raise BenchError(f"no detector offset is recorded for corner {corner['name']}")
    offset, sensitivity = DETECTOR[corner["name"]]

    # Place the lock near mid fine from two coarse codes and a fine span
    codes = [(0, 64), (4, 64), (4, 96)]
    (zero, four, upper), tap0, tap2, cpu_coarse = probe(corner, period, codes, "probe_coarse", log)
    unit, lsb = (four - zero) / 4, (upper - four) / 32
    if unit <= 0 or lsb <= 0:
        raise BenchError(f"the line does not lengthen with its code (coarse step {unit * 1e12:.3f} ps, "
                         f"fine {lsb * 1e12:.4f} ps on the whole line)")
    threshold = measure.detector_threshold(offset, sensitivity, tap0[1], tap2[1])
    coarse = int(np.clip(round((threshold - zero) / unit), 0, 31))
    guess = 64 + (threshold - zero - coarse * unit) / lsb
    step_guess = unit / lsb
    log.append(f"coarse step {unit * 1e12:.3f} ps and fine LSB {lsb * 1e12:.4f} ps on the whole line; "
               f"first guess coarse {coarse} fine {guess:.1f}, step {step_guess:.1f} LSB")
    progress(log[-1])
    return {"coarse": coarse, "guess": guess, "step": step_guess, "threshold": threshold, "cpu": cpu_coarse}


def near_lock(corner, period, log):
    """Coarse code and the first fine guess of the lock from the coarse probe alone, and its CPU seconds."""
    found = coarse_estimate(corner, period, log)
    return found["coarse"], found["guess"], found["cpu"]


def loop_stop(period):
    return (SETTLE_PERIODS + LOGIC_CYCLES * 8 + 6) * period


def loop_deck(corner, period, vvp):
    settle = SETTLE_PERIODS * period
    digital = " ".join([f"c{k}d" for k in range(4, -1, -1)] + [f"f{k}d" for k in range(6, -1, -1)] + ["lockd"])
    analog = " ".join([f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(6, -1, -1)] + ["lock"])
    return f"""* Outquad whole loop, corner {corner['name']}
{loop_circuit(corner, period)}

* logic in Icarus, its clock held off until the receiver has settled
Vstart start 0 pwl(0 0 {settle:.6e} 0 {settle + 10e-12:.6e} {{vdd}})
Aadc [clk_logic late start] [clkd lated startd] tologic
.model tologic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
Agate [clkd startd] clkg gate
.model gate d_and rise_delay=1e-12 fall_delay=1e-12
Alogic [clkg lated] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
Adac [{digital}] [{analog}] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12

{transient(loop_stop(period), "loop.txt", ["tap0", "tap4", "clk_logic", "late", "lock", *CODE_NAMES])}"""


def compile_logic(folder, coarse, fine, step):
    """Build the RTL inside the bench's preset wrapper, for d_cosim."""
    wrapper = ROOT / "tb" / "loop_wrapper.sv"
    if not re.search(r"\bparameter\b[^;]*\bPRESET_STEP\b", wrapper.read_text()):
        raise BenchError(f"{wrapper} has no PRESET_STEP parameter, so the step calibration would not be preset")
    sources = [str(wrapper)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    target = folder / "loop.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_wrapper", "-o", str(target),
               f"-Ploop_wrapper.PRESET_COARSE={coarse}", f"-Ploop_wrapper.PRESET_FINE={fine}",
               f"-Ploop_wrapper.PRESET_STEP={step}", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return target


def read_loop(path, period, vdd):
    """The closed loop's waveforms, checked to run to the planned end with no unknown logic level."""
    names = ["v(tap0)", "v(tap4)", "v(clk_logic)", "v(lock)"] + [f"v({name})" for name in CODE_NAMES]
    time, waves = measure.unique_rows(*load_wrdata(path, names))
    measure.check_end(time, loop_stop(period))
    settle = SETTLE_PERIODS * period
    for name in ["v(lock)"] + [f"v({name})" for name in CODE_NAMES]:
        unknown = measure.unknown_levels(time, waves[name], vdd, settle)
        if unknown:
            raise BenchError(f"{name} is unknown (x or z) from {unknown[0] * 1e9:.3f} ns")
    return time, waves


def closed_loop(corner, period, coarse, preset, step, log):
    """Run the transistor loop from the preset and judge it; return the trajectory and the figures."""
    folder = corner["dir"]
    vdd = corner["vdd"]
    vvp = compile_logic(folder, coarse, preset, step)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(corner, period, vvp))
    text, cpu = ngspice(deck, folder / "loop.log", stop=loop_stop(period))
    points = run_usage(text, "closed loop", log)
    time, waves = read_loop(folder / "loop.txt", period, vdd)

    # Follow the codes and the line
    settle = SETTLE_PERIODS * period
    stop = loop_stop(period)
    times, errors = measure.line_errors(time, waves["v(tap0)"], waves["v(tap4)"], period, vdd, settle)
    edges, coarse_codes, fine_codes = measure.trajectory(time, waves, period, vdd, settle, stop)
    log.append("cycle  time_ns  coarse  fine  mean_error_ps")
    starts, ends = measure.cycle_windows(edges, period)
    means = []
    for index, edge in enumerate(edges):
        span = (times >= starts[index]) & (times < ends[index])
        means.append(float(np.mean(errors[span])) if span.any() else None)
        mean = f"{means[-1] * 1e12:+.3f}" if span.any() else "-"
        log.append(f"{index:5d} {edge * 1e9:8.3f} {coarse_codes[index]:7d} {fine_codes[index]:5d} {mean:>13}")

    # Judge the last two dither periods of the run
    locked, first, reason = measure.judge_lock(coarse_codes, fine_codes)
    log.append(f"locked {int(locked)}: {reason}")
    window = (times >= starts[first]) & (times < ends[-1])
    if not window.any():
        raise BenchError("no tap-4 edge in the last two dither periods")
    settled = float(np.mean(errors[window]))
    if locked:
        dither = measure.code_errors(times, errors, edges[first:], fine_codes[first:], period)
        log.append("dither codes: " + ", ".join(f"fine {code} line error {value * 1e12:+.3f} ps"
                                                for code, value in dither.items()))
        log.append(f"static phase error {settled * 1e12:+.3f} ps, mean over logic cycles {first} to "
                   f"{len(edges) - 1}, the last two dither periods")
        slew_window = (starts[first], ends[-1])
    else:
        slew_window = (starts[0], ends[-1])
    for tap in ("tap0", "tap4"):
        at, slews = measure.rise_slews(time, waves[f"v({tap})"], vdd)
        picked = slews[(at >= slew_window[0]) & (at < slew_window[1])]
        log.append(f"{tap} 20-80 % rise {np.mean(picked) * 1e12:.2f} ps over the judged cycles")
    log.append(f"closed loop: {cpu:.0f} CPU s, {stop * 1e9:.2f} ns in {points} time points, "
               f"mean step {stop / points * 1e12:.2f} ps")
    return {"locked": locked, "first": first, "settled": settled, "edges": edges, "coarse": coarse_codes,
            "fine": fine_codes, "means": means, "cpu": cpu}


def main():
    corner = environment()
    folder = corner["dir"]
    fclk = corner["fclk"] or 2.5e9
    period = 1.0 / fclk
    log = [f"Whole loop at {corner['name']}, {fclk / 1e9:g} GHz, {SOURCE_VPP * 1e3:.0f} mVpp "
           f"(schematic, logic RTL in Icarus by d_cosim)"]

    # Estimate the lock and the coarse step from the receiver and two cells at three codes
    found = coarse_estimate(corner, period, log)
    first_late = measure.first_late_code(found["guess"])
    preset = measure.preset_fine(first_late, PRESET_DISTANCE)
    step = int(round(found["step"]))
    log.append(f"preset: coarse {found['coarse']}, fine {preset} ({PRESET_DISTANCE} LSB below the first late "
               f"code {first_late}), STEP {step}, tracking with calibration done, 4 LSB gear")
    progress(log[-1])

    # Close the loop
    run = closed_loop(corner, period, found["coarse"], preset, step, log)
    log.append(f"CPU: open loop {found['cpu']:.0f} s, closed loop {run['cpu']:.0f} s")
    (folder / "loop_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-6:]:
        progress(line)

    print(f"locked = {int(run['locked'])}")
    if run["locked"]:
        print(f"static_phase_error_ps = {run['settled'] * 1e12:.4f}")


if __name__ == "__main__":
    run_bench(main, "loop")
