#!/usr/bin/env python3
"""Whole-loop transistor bench"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402

from model import measure  # noqa: E402

LOGIC_CYCLES = 20
PRESET_OFFSET_LSB = 8
SOURCE_VPP = 0.3
SOURCE_EDGE = 20e-12
BRANCH_FF = 20.0
SUPPLY_RAMP = 200e-12
SETTLE_PERIODS = 14
CODE_NAMES = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "line", "rx", "div8", "core"]


def bits(coarse, fine):
    return [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]


def loop_circuit(corner, period):
    """The loop's analog part: receiver, line, detector ring, divider, dummy loads and spine roots."""
    half = SOURCE_VPP / 2
    return f"""{includes(corner, LEVELS)}

* supplies, ramped from zero
Vvddc vddc 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})
Vvdda vdda 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})

* forwarded clock through a 50 ohm source
Vsrc src 0 pulse({-half} {half} 0 {SOURCE_EDGE} {SOURCE_EDGE} {period / 2 - SOURCE_EDGE} {period})
Rsrc src pad 50

* receiver, line, detectors and divider
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} vddc vddc vdda vdda 0 core

* spine roots as tap loads, each with its first branch
""" + "\n".join(f"Xroot{k} tap{k} sp{k} vddc 0 root\nCb{k} sp{k} 0 {{{BRANCH_FF}f*cscale*wload}}" for k in range(4))


def transient(stop, data_file, nets):
    """The transient from the supply ramp, and the waveforms it keeps."""
    return f""".options method=trap
.tran 2p {stop:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
rusage trantime tranpoints
wrdata {data_file} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""


def probe_deck(corner, period, codes, hold_periods, data_file="probe.txt"):
    """Open loop: the codes step by PWL sources, one code for hold_periods reference periods each."""
    stop = len(codes) * hold_periods * period
    sources = []
    for index, name in enumerate(CODE_NAMES):
        points = [f"0 {bits(*codes[0])[index] * corner['vdd']:.4g}"]
        for step, code in enumerate(codes[1:], start=1):
            start = step * hold_periods * period
            before = bits(*codes[step - 1])[index] * corner["vdd"]
            after = bits(*code)[index] * corner["vdd"]
            points.append(f"{start:.6e} {before:.4g} {start + 20e-12:.6e} {after:.4g}")
        sources.append(f"V{name} {name} 0 pwl({' '.join(points)})")
    return f"""* Outquad open loop, corner {corner['name']}
{loop_circuit(corner, period)}

* codes
{chr(10).join(sources)}

{transient(stop, data_file, ["tap0", "tap4"])}"""


def loop_deck(corner, period, vvp, cycles):
    settle = SETTLE_PERIODS * period
    stop = settle + (cycles * 8 + 2) * period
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

{transient(stop, "loop.txt", ["tap0", "tap4", "clk_logic", "late", "lock", *CODE_NAMES])}"""


def compile_logic(folder, coarse, fine):
    """Build the RTL inside the bench's preset wrapper, for d_cosim."""
    sources = [str(ROOT / "tb" / "loop_wrapper.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    target = folder / "loop.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_wrapper", "-o", str(target),
               f"-Ploop_wrapper.PRESET_COARSE={coarse}", f"-Ploop_wrapper.PRESET_FINE={fine}", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return target


def unique_rows(time, vectors):
    """Drop rows whose printed time repeats the one before, which wrdata's nine digits can give."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: vector[keep] for name, vector in vectors.items()}


def line_errors(path, period, vdd):
    """Tap 4 against tap 0 plus one period, for every tap-4 rising edge after the receiver has settled."""
    time, waves = unique_rows(*measure.load_wrdata(path, ["v(tap0)", "v(tap4)"]))
    settled = SETTLE_PERIODS * period
    tap0 = measure.crossings(time, waves["v(tap0)"], vdd / 2, "rise")
    tap4 = measure.crossings(time, waves["v(tap4)"], vdd / 2, "rise")
    return measure.phase_errors(tap0[tap0 > settled - period], tap4[tap4 > settled], period)


def probe_errors(corner, period, codes, name, hold=12):
    """Mean line error over the last three periods of each code's window, open loop."""
    deck = corner["dir"] / f"{name}.sp"
    deck.write_text(probe_deck(corner, period, codes, hold, f"{name}.txt"))
    _, cpu = ngspice(deck, corner["dir"] / f"{name}.log")
    times, errors = line_errors(corner["dir"] / f"{name}.txt", period, corner["vdd"])
    found = []
    for window in range(1, len(codes)):
        stop = (window + 1) * hold * period
        picked = errors[(times > stop - 3.2 * period) & (times <= stop)]
        if picked.size < 2:
            raise BenchError(f"{name}: no settled edges at code {codes[window]}")
        found.append(float(np.mean(picked)))
    return found, cpu


def lock_estimate(corner, period, log):
    """Coarse and fine codes near one period, from two coarse and two fine codes on the loop's own transistors."""
    codes = [(0, 64), (0, 64), (4, 64), (4, 96)]
    (zero, four, upper), cpu = probe_errors(corner, period, codes, "probe_coarse")

    # Unwrap: the error is taken against the nearest tap-0 edge, so a line that grew past
    # half a period reads one period short
    four += period if four < zero else 0
    upper += period if upper < four - period / 2 else 0
    unit = (four - zero) / 4
    lsb = (upper - four) / 32
    for (coarse, fine), error in zip(codes[1:], (zero, four, upper)):
        log.append(f"open loop, coarse {coarse} fine {fine}: line error {error * 1e12:+.3f} ps")
    if unit <= 0 or lsb <= 0:
        raise BenchError(f"the line does not lengthen with its code (coarse step {unit * 1e12:.3f} ps, "
                         f"fine {lsb * 1e12:.4f} ps on the whole line)")
    coarse = int(np.clip(round(-zero / unit), 0, 31))
    fine = 64 - (zero + coarse * unit) / lsb
    log.append(f"coarse step {unit * 1e12:.3f} ps and fine LSB {lsb * 1e12:.4f} ps on the whole line; "
               f"estimate coarse {coarse} fine {fine:.1f}")
    progress(log[-1])
    return coarse, fine, cpu


def lock_code(corner, period, coarse, estimate, log):
    """Refine the fine code where the whole line is one period long, between two codes that bracket it."""
    probe = [int(np.clip(round(estimate) + offset, 0, 127)) for offset in (-12, 12)]
    codes = [(coarse, probe[0]), (coarse, probe[0]), (coarse, probe[1])]
    (low, high), cpu = probe_errors(corner, period, codes, "probe_fine")
    for fine, error in zip(probe, (low, high)):
        log.append(f"open loop, coarse {coarse} fine {fine}: line error {error * 1e12:+.3f} ps")
    slope = (high - low) / (probe[1] - probe[0])
    if slope <= 0:
        raise BenchError(f"the line gets shorter as fine rises ({slope * 1e12:.4f} ps a code)")
    fine = probe[0] - low / slope
    log.append(f"lock at fine {fine:.2f} by interpolation")
    if not 16 <= fine <= 111:
        raise BenchError(f"lock at fine {fine:.1f} sits in the carry band")
    return fine, cpu


def trajectory(path, period, vdd, stop):
    """Codes after each rising edge of clk_logic, and that edge's time."""
    names = ["v(clk_logic)"] + [f"v({name})" for name in CODE_NAMES]
    time, waves = unique_rows(*measure.load_wrdata(path, names))
    edges = measure.crossings(time, waves["v(clk_logic)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE_PERIODS * period]
    # keep edges whose codes reach tap 4 inside the run
    edges = edges[edges + 6 * period < stop]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} clk_logic edges in the run")
    moments = edges + period / 2
    coarse = measure.sample_bus(time, [waves[f"v(c{k})"] for k in range(5)], moments, vdd / 2)
    fine = measure.sample_bus(time, [waves[f"v(f{k})"] for k in range(7)], moments, vdd / 2)
    return edges, coarse, fine


def main():
    corner = environment()
    folder = corner["dir"]
    fclk = corner["fclk"] or 2.5e9
    period = 1.0 / fclk
    log = [f"Whole loop at {corner['name']}, {fclk / 1e9:g} GHz (schematic, logic RTL in Icarus by d_cosim)"]

    # Find the lock code
    coarse, estimate, cpu_coarse = lock_estimate(corner, period, log)
    fine_lock, cpu_fine = lock_code(corner, period, coarse, estimate, log)
    preset = int(np.ceil(fine_lock)) - PRESET_OFFSET_LSB
    log.append(f"preset: coarse {coarse}, fine {preset} ({PRESET_OFFSET_LSB} LSB below the first late code)")
    progress(log[-1])

    # Close the loop
    vvp = compile_logic(folder, coarse, preset)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(corner, period, vvp, LOGIC_CYCLES))
    _, cpu_loop = ngspice(deck, folder / "loop.log")
    stop = (SETTLE_PERIODS + LOGIC_CYCLES * 8 + 2) * period

    # Judge the dither and the phase error
    times, errors = line_errors(folder / "loop.txt", period, corner["vdd"])
    edges, coarse_codes, fine_codes = trajectory(folder / "loop.txt", period, corner["vdd"], stop)
    codes = coarse_codes * 128 + fine_codes

    # Judge the settling from the phase step up to the first coarse move. The logic steps coarse
    # on purpose after its first lock to measure the coarse step, and that calibration is judged
    # by the logic bench, not here.
    moved = np.nonzero(coarse_codes != coarse_codes[0])[0]
    settling = int(moved[0]) if moved.size else len(codes)
    if moved.size:
        log.append(f"coarse moved at cycle {settling} (step calibration after the first lock); "
                   f"the dither is judged on cycles 1 to {settling - 1}")
    locked, window = measure.dither_lock(codes[1:settling])
    if locked:
        first, last = window[0] + 1, window[1] + 1
        start, end = edges[first] + 5 * period, edges[last] + 5 * period
        how = f"mean over logic cycles {first} to {last}, the last two dither periods"
    else:
        # A coarse move in the first cycles leaves too short a window, which static_phase_error refuses
        first = max(settling - 3, 0)
        start, end = edges[first] + 5 * period, edges[settling - 1] + 5 * period
        how = f"not locked: mean over logic cycles {first} to {settling - 1}"
    error = measure.static_phase_error(times, errors, start, end)

    # Record the run
    rows = sum(1 for _ in open(folder / "loop.txt")) - 1
    log.append("cycle  time_ns  coarse  fine  mean_error_ps")
    for index, edge in enumerate(edges):
        span = (times >= edge + 5 * period) & (times < edge + 13 * period)
        mean = f"{np.mean(errors[span]) * 1e12:+.3f}" if span.any() else "-"
        log.append(f"{index:5d} {edge * 1e9:8.3f} {coarse_codes[index]:7d} {fine_codes[index]:5d} {mean:>13}")
    log.append(f"locked {int(locked)}; static phase error {error * 1e12:+.3f} ps, {how}")
    log.append(f"CPU: open loop {cpu_coarse + cpu_fine:.0f} s, closed loop {cpu_loop:.0f} s")
    log.append(f"closed loop: {stop * 1e9:.2f} ns in {rows} points, mean step {stop / rows * 1e12:.2f} ps")
    (folder / "loop_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-3:]:
        progress(line)

    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {error * 1e12:.4f}")


if __name__ == "__main__":
    run_bench(main, "loop")
