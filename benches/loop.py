#!/usr/bin/env python3
"""Whole-loop transistor bench"""

import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import (ACCOUNTING, ROOT, BenchError, environment, includes, ngspice,  # noqa: E402
                    progress, run_bench)

from model import detector as detector_sweep  # noqa: E402
from model import loop as measure  # noqa: E402
from model import tables  # noqa: E402
from model.agreement import settled_error, trajectory_error  # noqa: E402
from model.cell import clock_to_select  # noqa: E402
from model.measure import load_wrdata  # noqa: E402

# The preset's distance below the estimated first late code, 4m + 2 LSB. At 10 LSB one code of
# difference between the model's trajectory and the transistors' is a tenth of the phase step
PRESET_DISTANCE = 10
# The closed loop on transistors runs this many logic cycles past the settling run's arrival at one
# of its dither codes in the 1 LSB gear. A transistor threshold one code further reaches its own
# pair two cycles later and is read at the third, so it is covered. Never more than CLOSED_MOST.
CLOSED_MARGIN = 3
CLOSED_MOST = 14
SOURCE_VPP = 0.2
SOURCE_EDGE = 20e-12
BRANCH_FF = 20.0
SUPPLY_RAMP = 200e-12
# The closed loop starts from the receiver's settled state under the clock, with the divider's count
# and the retime flops set, as the lanes bench's decks do, and its logic's clock is gated on after
# SETTLE_PERIODS, once the strobes of the divider's way back to its cycle have loaded the preset.
# The probe still ramps its supplies and settles for PROBE_SETTLE periods: from the settled start
# its fine LSB moved by up to 1.2 %, and settled_phase_error_pct with it (doc/notes/loop-cpu.md).
SETTLE_PERIODS = 6
PROBE_SETTLE = 14
# The start source that gates clk_logic crosses half the supply 5 ps after the settling ends
GATE_OPEN = 5e-12
PROBE_HOLD = 3
SETTLING_CYCLES = 64
SEED = 1
CODE_NAMES = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "line", "rx", "div8", "core"]
PROBE_LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "rx"]
LAST_CELL_CODE = [f"xcore.xline.qd{k}" for k in range(12)]

def bits(coarse, fine):
    return [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]


def forwarded_clock(period):
    # lanes imports this module, so it is imported here and not at the top
    import lanes
    return f"""* forwarded clock through a 50 ohm source, at the phase of the receiver's settled state
{lanes.source(period)}
Rsrc src pad 50"""


def supplies_and_source(period):
    half = SOURCE_VPP / 2
    return f"""* supplies, ramped from zero
Vvddc vddc 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})
Vvdda vdda 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})

* forwarded clock through a 50 ohm source
Vsrc src 0 pulse({-half} {half} 0 {SOURCE_EDGE} {SOURCE_EDGE} {period / 2 - SOURCE_EDGE} {period})
Rsrc src pad 50"""


def settled_supplies_and_source(period):
    return f"""* supplies, already up
Vvddc vddc 0 {{vdd}}
Vvdda vdda 0 {{vdd}}

{forwarded_clock(period)}"""


def core_start(corner, state):
    """Initial conditions of the core: the receiver's settled state, the divider's count, the line at code zero."""
    import lanes
    return f"""* receiver at its settled state, divider count and retime flops
{lanes.receiver_start(state)}
{lanes.divider_start(corner['vdd'])}
{lanes.zero_code(corner['vdd'])}"""


def loop_circuit(corner, period, state):
    """The loop's analog part: receiver, line, detector ring, divider, dummy loads and spine roots."""
    return f"""{includes(corner, LEVELS)}

{settled_supplies_and_source(period)}

* receiver, line, detectors and divider
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} vddc vddc vdda vdda 0 core

{core_start(corner, state)}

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


def transient(stop, data_file, nets, solver=""):
    """The transient from time zero, and the waveforms it keeps.

    solver "klu" takes the KLU solver, the faster one for the whole loop's deck; the probe's two
    cells run faster on ngspice's default SPARSE solver (doc/notes/loop-cpu.md). The closed loop
    keeps ngspice's default abstol and vntol, since the looser ones moved its edges at the code
    changes by up to 0.35 ps (doc/notes/loop-cpu.md).
    """
    # Keep only the written nets, which saves about a tenth of the CPU and changes no value
    return f""".save {' '.join(f'v({net})' for net in nets)}
.options method=trap {solver}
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
    return [(PROBE_SETTLE + index * PROBE_HOLD) * period for index in range(count)]


def probe_deck(corner, period, codes, data_file, extra=()):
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

{transient(ends[-1], data_file, ["tap0", "tap1", "tap2", *extra])}"""


def run_usage(text, name, log):
    seconds, points = measure.ngspice_usage(text)
    log.append(f"{name}: transient {seconds:.0f} s, {points} time points")
    return points


def probe(corner, period, codes, name, log):
    """Line error, scaled from two cells, the tap 0 and tap 2 slews at each code, and the clock to select."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    bits_saved = [f"{prefix}{k}" for prefix in ("qa", "qb") for k in range(12)]
    deck.write_text(probe_deck(corner, period, codes, f"{name}.txt", bits_saved))
    ends = window_ends(len(codes), period)
    text, cpu = ngspice(deck, folder / f"{name}.log", stop=ends[-1])
    run_usage(text, name, log)
    names = ["tap0", "tap1", "tap2", *bits_saved]
    time, waves = load_wrdata(folder / f"{name}.txt", [f"v({net})" for net in names])
    time, waves = measure.unique_rows(time, waves)
    measure.check_end(time, ends[-1])
    errors, tap0, tap2 = measure.probe_windows(time, waves, period, corner["vdd"], ends)
    changes = [(ends[index], codes[index], codes[index + 1]) for index in range(len(codes) - 1)]
    select = clock_to_select(time, {net: waves[f"v({net})"] for net in names}, changes, period, corner["vdd"])
    for (coarse, fine), error, first, last in zip(codes, errors, tap0, tap2):
        log.append(f"{name}, coarse {coarse} fine {fine}: line error {error * 1e12:+.3f} ps, "
                   f"slews tap 0 {first * 1e12:.2f} ps, tap 2 {last * 1e12:.2f} ps")
    log.append(f"{name}: clock to select {select * 1e12:.2f} ps")
    return errors, tap0, tap2, select, cpu


def coarse_estimate(corner, period, log, settle_receiver=False):
    """Coarse code and a first fine guess of the lock, from the receiver and two cells at three codes,
    with the detector swept beside them, and with settle_receiver the receiver's settled state."""
    # lanes imports this module, so it is imported here and not at the top
    import lanes
    folder = corner["dir"] / "detector"
    folder.mkdir(exist_ok=True)
    sweep_log = []

    # Place the lock near mid fine from two coarse codes and a fine span, and settle the receiver alone
    codes = [(0, 64), (4, 64), (4, 96)]
    receiver_log = []
    state, cpu_receiver = None, 0.0
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(detector_sweep.run, corner, period, folder, sweep_log)
        if settle_receiver:
            receiver = pool.submit(lanes.settled_receiver, corner, period, receiver_log)
        (zero, four, upper), tap0, tap2, select, cpu_coarse = probe(corner, period, codes, "probe_coarse", log)
        detector, cpu_detector = sweep.result()
        if settle_receiver:
            state, cpu_receiver = receiver.result()
    log += receiver_log + sweep_log
    unit, lsb = (four - zero) / 4, (upper - four) / 32
    if unit <= 0 or lsb <= 0:
        raise BenchError(f"the line does not lengthen with its code (coarse step {unit * 1e12:.3f} ps, "
                         f"fine {lsb * 1e12:.4f} ps on the whole line)")
    threshold = detector_sweep.threshold(detector, tap0[1], tap2[1])
    if threshold is None or detector["polarity"] != 1:
        raise BenchError(f"no preset: {detector_sweep.describe(detector)}")
    coarse = int(np.clip(round((threshold - zero) / unit), 0, 31))
    guess = 64 + (threshold - zero - coarse * unit) / lsb
    step_guess = unit / lsb
    log.append(f"coarse step {unit * 1e12:.3f} ps and fine LSB {lsb * 1e12:.4f} ps on the whole line; "
               f"detector threshold {threshold * 1e12:+.3f} ps; first guess coarse {coarse} fine {guess:.1f}, "
               f"step {step_guess:.1f} LSB")
    progress(log[-1])
    return {"coarse": coarse, "guess": guess, "step": step_guess, "threshold": threshold,
            "cpu": cpu_receiver + cpu_coarse + cpu_detector, "state": state, "zero": zero, "unit": unit, "lsb": lsb,
            "slews": (tap0[1], tap2[1]), "select": select, "detector": detector}


def near_lock(corner, period, log):
    """Coarse code and the first fine guess of the lock from the coarse probe alone, and its CPU seconds."""
    found = coarse_estimate(corner, period, log)
    return found["coarse"], found["guess"], found["cpu"]


def loop_stop(period, cycles):
    """The divider's count at time zero puts clk_logic high from about 4.2 to 8.25 periods, so the
    gate's opening is the logic's first edge and every later edge follows within 8 periods; the
    last cycle's code then needs 13 periods to pass tap 4, and one more is kept.

    A clk_logic low at the gate would leave the run a cycle short, which the bench fails.
    """
    return (SETTLE_PERIODS + (cycles - 1) * 8 + 14) * period


def loop_deck(corner, period, vvp, cycles, state):
    settle = SETTLE_PERIODS * period
    digital = " ".join([f"c{k}d" for k in range(4, -1, -1)] + [f"f{k}d" for k in range(6, -1, -1)] + ["lockd"])
    analog = " ".join([f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(6, -1, -1)] + ["lock"])
    return f"""* Outquad whole loop, corner {corner['name']}
{loop_circuit(corner, period, state)}

* logic in Icarus, its clock held off until the line holds the preset
Vstart start 0 pwl(0 0 {settle:.6e} 0 {settle + 10e-12:.6e} {{vdd}})
Aadc [clk_logic late start] [clkd lated startd] tologic
.model tologic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
Agate [clkd startd] clkg gate
.model gate d_and rise_delay=1e-12 fall_delay=1e-12
Alogic [clkg lated] [{digital}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
Adac [{digital}] [{analog}] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12

{transient(loop_stop(period, cycles), "loop.txt", [*(f"tap{k}" for k in range(5)), "clk_logic", "late", "lock",
                                                   *CODE_NAMES, *LAST_CELL_CODE], solver="klu")}"""


def check_wrapper():
    """The preset wrapper, which must take PRESET_STEP, since a step left at its default goes unnoticed."""
    wrapper = ROOT / "tb" / "loop_wrapper.sv"
    if not re.search(r"\bparameter\b[^;]*\bPRESET_STEP\b", wrapper.read_text()):
        raise BenchError(f"{wrapper} has no PRESET_STEP parameter, so the step calibration would not be preset")
    return wrapper


def compile_logic(folder, coarse, fine, step):
    """Build the RTL inside the bench's preset wrapper, for d_cosim."""
    wrapper = check_wrapper()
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


def read_loop(path, period, vdd, cycles):
    """The closed loop's waveforms, checked to run to the planned end with no unknown logic level."""
    names = [f"v(tap{k})" for k in range(5)] + ["v(clk_logic)", "v(late)", "v(lock)"]
    names += [f"v({name})" for name in CODE_NAMES + LAST_CELL_CODE]
    time, waves = measure.unique_rows(*load_wrdata(path, names))
    measure.check_end(time, loop_stop(period, cycles))
    settle = SETTLE_PERIODS * period
    for name in ["v(lock)"] + [f"v({name})" for name in CODE_NAMES]:
        unknown = measure.unknown_levels(time, waves[name], vdd, settle)
        if unknown:
            raise BenchError(f"{name} is unknown (x or z) from {unknown[0] * 1e9:.3f} ns")
    return time, waves


def closed_loop(corner, period, coarse, preset, step, cycles, state, log):
    """The transistor loop from the preset for the given logic cycles: its codes, decisions and line."""
    folder = corner["dir"]
    vdd = corner["vdd"]
    vvp = compile_logic(folder, coarse, preset, step)
    deck = folder / "loop.sp"
    stop = loop_stop(period, cycles)
    deck.write_text(loop_deck(corner, period, vvp, cycles, state))
    progress(f"closed loop: {cycles} logic cycles, {stop * 1e9:.2f} ns in one ngspice run, which logs nothing "
             f"until it ends")
    text, cpu = ngspice(deck, folder / "loop.log", stop=stop)
    if "ic on non-existent node" in text.lower():
        raise BenchError("closed loop: an initial condition names a node that does not exist; see loop.log")
    points = run_usage(text, "closed loop", log)
    time, waves = read_loop(folder / "loop.txt", period, vdd, cycles)

    # Check that the preset has passed the whole line when the logic's clock is gated on
    settle = SETTLE_PERIODS * period
    measure.line_holds(time, [waves[f"v({net})"] for net in LAST_CELL_CODE], settle, coarse, preset, vdd)

    # Follow the codes, the detector and the line cycle by cycle
    edges, coarse_codes, fine_codes = measure.trajectory(time, waves, period, vdd, settle + GATE_OPEN, stop)
    if edges.size < cycles:
        raise BenchError(f"the closed loop holds {edges.size} whole logic cycles, not the {cycles} planned")
    edges, coarse_codes, fine_codes = edges[:cycles], coarse_codes[:cycles], fine_codes[:cycles]
    decisions = measure.cycle_decisions(time, waves["v(late)"], waves["v(clk_logic)"], edges, vdd)
    _, rises, lengths = measure.line_lengths(time, waves, period, vdd, settle)
    times, errors = measure.line_errors(time, waves["v(tap0)"], waves["v(tap4)"], period, vdd, settle)
    starts, ends = measure.cycle_windows(edges, period)
    log.append("transistors, closed loop from the preset:")
    log.append("cycle  time_ns  coarse  fine  late  error_ps  line_periods")
    for index, edge in enumerate(edges):
        span = (times >= starts[index]) & (times < ends[index])
        reach = (rises >= starts[index]) & (rises < ends[index])
        mean = f"{np.mean(errors[span]) * 1e12:+9.3f}" if span.any() else "        -"
        length = f"{np.mean(lengths[reach]) / period:12.4f}" if reach.any() else "           -"
        log.append(f"{index:5d} {edge * 1e9:8.3f} {coarse_codes[index]:7d} {fine_codes[index]:5d} "
                   f"{decisions[index]:5d} {mean} {length}")
    log.append(f"closed loop: {cpu:.0f} CPU s, {stop * 1e9:.2f} ns in {points} time points, "
               f"mean step {stop / points * 1e12:.2f} ps")
    progress(log[-1])
    return {"edges": edges, "coarse": coarse_codes, "fine": fine_codes, "decisions": decisions,
            "errors": measure.code_errors(times, errors, edges, fine_codes, period),
            "periods": {code: value / period
                        for code, value in measure.code_errors(rises, lengths, edges, fine_codes, period).items()},
            "cpu": cpu}


def own_cpu():
    """CPU seconds of this process and its finished children."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def model_rows(rows):
    """A model run's cycles as log lines."""
    lines = ["cycle  time_ns  coarse  fine  late  lock  error_ps"]
    for row in rows:
        lines.append(f"{row['cycle']:5d} {row['time_ns']:8.2f} {row['coarse']:7d} {row['fine']:5d} "
                     f"{row['late']:5d} {row['lock']:5d} {row['error_ps']:+9.3f}")
    return lines


def model_from_preset(path, period, coarse, preset, step, folder):
    """The RTL in its preset wrapper closed through the edge model on the tables at path, and its CPU seconds."""

    # Put the root ahead of benches/, since the simulator's Python inherits the path
    while str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    from model.run import from_preset
    check_wrapper()
    before = own_cpu()
    try:
        result = from_preset(path, 1 / period, coarse, preset, step, SETTLING_CYCLES, folder, seed=SEED)
    except RuntimeError as error:
        raise BenchError(f"model run in {folder}: {error}") from None
    return result["cycles"], own_cpu() - before


def settling_run(corner, period, found, preset, step, log):
    """The RTL from the preset against a behavioural line fitted to the probe, in the edge model."""
    folder = corner["dir"]
    slew = tables.slew_offset(found["detector"]["slew_ps_per_ps"], *found["slews"])
    generator = (f"benches/loop.py, bench loop, corner {corner['name']}, {1e-9 / period:g} GHz: a linear line "
                 f"fitted to the coarse probe (schematic)")
    info = {"generator": generator, "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
            "fclk_hz": 1 / period}
    table = tables.linear(info, period, found["zero"], found["unit"], found["lsb"], found["coarse"],
                          found["detector"], slew, found["select"])
    path = folder / "settling_tables.json"
    tables.write(path, table)

    rows, cpu = model_from_preset(path, period, found["coarse"], preset, step, folder / "settling")
    log.append("settling run (edge model, behavioural line, RTL in Icarus under cocotb):")
    log += model_rows(rows)
    return rows, cpu


def model_tables(corner, period, found, log):
    """The model's delay tables at the corner and 2.5 GHz, at the probe's coarse code, with the bench's
    own detector sweep, for the comparison, and their CPU seconds."""
    folder = corner["dir"] / "model"
    folder.mkdir(exist_ok=True)
    generator = (f"benches/loop.py, bench loop, corner {corner['name']}, {1e-9 / period:g} GHz, schematic, "
                 f"measured at coarse {found['coarse']} only")
    coarse, zero, unit, lsb = found["coarse"], found["zero"], found["unit"], found["lsb"]

    def line(fine):
        return tables.linear_delay(period, zero, unit, lsb, coarse, fine)

    table, cpu = tables.make_held(corner, period, folder, generator, log, coarse, unit, line, found["select"],
                                  found["detector"])
    return folder / "tables.json", table, cpu


def comparison(corner, period, coarse, preset, step, run, upper, static, lsb, path, table, log):
    """The model from the same preset on the measured tables against the transistors' closed loop.

    Returns the trajectory and settled figures in % of the transistors' phase step, the preset's
    distance below their first late code times the probe's line LSB.
    """
    phase_step = (upper - preset) * lsb * 1e12
    crossing = tables.crossing(table, coarse, period * 1e12)
    log.append(f"phase step: fine {preset} to the transistors' first late code {upper}, {phase_step:.2f} ps; "
               f"tabled crossing at fine {crossing:.2f}")
    rows, cpu_model = model_from_preset(path, period, coarse, preset, step, corner["dir"] / "model" / "run")
    log.append("model from the preset on the measured tables:")
    log += model_rows(rows)
    left = [row for row in rows if row["coarse"] != coarse]
    if left:
        raise BenchError(f"the model left coarse {coarse}, the one code its tables measure, at cycle "
                         f"{left[0]['cycle']}")
    trajectory, worst = trajectory_error({"coarse": run["coarse"], "fine": run["fine"]}, rows, step, lsb * 1e12,
                                         phase_step)
    log.append(f"trajectory: largest line-code difference {worst['difference']:.0f} LSB at cycle {worst['cycle']} "
               f"over the {len(run['fine'])} transistor cycles, {trajectory:.1f} % of the phase step")
    held, first, reason = measure.judge_lock([row["coarse"] for row in rows], [row["fine"] for row in rows],
                                             late=[row["late"] for row in rows])
    if not held:
        log.append(f"the model on the measured tables does not settle: {reason}")
        return trajectory, None, cpu_model
    settled = settled_error(static * 1e12, rows, first, len(rows), phase_step)
    log.append(f"settled: transistors {static * 1e12:+.3f} ps, model {settled['model_ps']:+.3f} ps over its last "
               f"{len(rows) - first} cycles ({reason}), {settled['pct']:.1f} % of the phase step")
    return trajectory, settled["pct"], cpu_model


def main():
    corner = environment()
    folder = corner["dir"]
    fclk = corner["fclk"] or 2.5e9
    period = 1.0 / fclk
    log = [f"Loop at {corner['name']}, {fclk / 1e9:g} GHz, {SOURCE_VPP * 1e3:.0f} mVpp: a settling run of the RTL "
           f"against a behavioural line, then the transistor loop closed from the same preset (schematic)"]

    # Estimate the lock and the coarse step from the receiver and two cells at three codes
    found = coarse_estimate(corner, period, log, settle_receiver=True)
    first_late = measure.first_late_code(found["guess"])
    preset = measure.preset_fine(first_late, PRESET_DISTANCE)
    step = int(round(found["step"]))
    log.append(f"preset: coarse {found['coarse']}, fine {preset} ({PRESET_DISTANCE} LSB below the first late "
               f"code {first_late}), STEP {step}, tracking with calibration done, 4 LSB gear")
    progress(log[-1])

    # Settle the loop in the model on a behavioural line
    rows, cpu_model = settling_run(corner, period, found, preset, step, log)
    coarse_codes = [row["coarse"] for row in rows]
    fine_codes = [row["fine"] for row in rows]
    settled, first, reason = measure.judge_lock(coarse_codes, fine_codes, late=[row["late"] for row in rows])
    flag = rows[-1]["lock"]
    log.append(f"settling run: {reason}; lock flag {flag} at cycle {rows[-1]['cycle']}")
    progress(log[-1])
    cpu = found["cpu"]
    locked, static, figures = False, None, (None, None)
    if settled:
        codes = measure.dither_codes(fine_codes, first)
        arrived = measure.arrival(fine_codes, codes)
        cycles = min(arrived + CLOSED_MARGIN, CLOSED_MOST)
        log.append(f"settling run: dither at fine {', '.join(map(str, codes))}, first at one of them in the 1 LSB "
                   f"gear at cycle {arrived}; the transistor loop runs {cycles} logic cycles")
        progress(log[-1])

        # Close the loop on transistors from the preset while the model's tables are measured
        loop_log, table_log = [], []
        with ThreadPoolExecutor(max_workers=2) as pool:
            loop_job = pool.submit(closed_loop, corner, period, found["coarse"], preset, step, cycles,
                                   found["state"], loop_log)
            table_job = pool.submit(model_tables, corner, period, found, table_log)
            run = loop_job.result()
            try:
                path, table, cpu_tables = table_job.result()
                table_error = None
            except (BenchError, ValueError) as error:
                path = table = None
                table_error = error
        log += loop_log
        cpu += run["cpu"]

        # Judge the transistors where their detector turns
        found_pair, t_lower, t_upper, why = measure.judge_bracket(run["coarse"], run["fine"], run["decisions"])
        log.append(f"transistors: {why}")
        if found_pair:
            lengths = {code: run["periods"][code] for code in (t_lower, t_upper)}
            short = [code for code, value in lengths.items() if round(value) != 1]
            if short:
                found_pair = False
                log.append(f"transistors: the line is {lengths[short[0]]:.3f} periods long at fine {short[0]}")
        locked = bool(flag) and found_pair
        if locked:
            # Weight the two codes by the settling run
            static, share, weighted = measure.static_error(fine_codes, first, t_lower, t_upper, run["errors"])
            how = ("as the settling run's judged cycles hold them" if weighted
                   else "equally, since the settling run's judged cycles do not hold both")
            log.append(f"static phase error {static * 1e12:+.3f} ps: the closed loop's line errors at fine {t_lower} "
                       f"({run['errors'][t_lower] * 1e12:+.3f} ps) and {t_upper} ({run['errors'][t_upper] * 1e12:+.3f} ps), "
                       f"weighted {1 - share:.3f} and {share:.3f} {how}")

            # The model on measured tables from the same preset. A failure leaves the agreement
            # rows without a figure, and so failed, but keeps the lock figures.
            log += table_log
            if table_error is not None:
                log.append(f"model tables failed, so no agreement figure is printed: {table_error}")
            else:
                try:
                    trajectory, pct, cpu_compare = comparison(corner, period, found["coarse"], preset, step, run,
                                                              t_upper, static, found["lsb"], path, table, log)
                    figures = (trajectory, pct)
                    cpu_model += cpu_compare
                    log.append(f"CPU: model tables {cpu_tables:.0f} s (ngspice, beside the closed loop)")
                except (BenchError, ValueError) as error:
                    log.append(f"model comparison failed, so no agreement figure is printed: {error}")
    log.append(f"locked {int(locked)}")
    log.append(f"CPU: ngspice {cpu:.0f} s (probe {found['cpu']:.0f} s) without the model tables, model runs "
               f"{cpu_model:.0f} s")
    (folder / "loop_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-4:]:
        progress(line)

    print(f"locked = {int(locked)}", flush=True)
    if not locked:
        return
    print(f"static_phase_error_ps = {static * 1e12:.4f}", flush=True)
    if figures[0] is not None:
        print(f"trajectory_error_pct = {figures[0]:.3f}")
    if figures[1] is not None:
        print(f"settled_phase_error_pct = {figures[1]:.3f}")


if __name__ == "__main__":
    run_bench(main, "loop")
