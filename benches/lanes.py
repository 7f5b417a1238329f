#!/usr/bin/env python3
"""Lane-end spacing and duty bench under mismatch"""

import sys
from concurrent.futures import ThreadPoolExecutor
from math import ceil
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import (ROOT, ACCOUNTING, BenchError, environment, includes, ngspice, ngspice_together,  # noqa: E402
                    progress, run_bench)
from loop import CODE_NAMES, LEVELS, SOURCE_EDGE, bits  # noqa: E402

from model import detector, lanes, measure  # noqa: E402

SEEDS = range(1, 9)
SOURCE_VPP = 0.2
BRACKET_LSB = 4
COARSE_PROBE = [(0, 64), (4, 64)]
FINE_PROBE = (40, 88)
# The second measured cycle's tap 4 falls 1.5 periods after its tap 0 rise, at 5.68 periods at
# ss 2.5 GHz, where a stop at 5.7 periods cut its 20 % crossing off; the run now ends 0.3 periods later
STOP_PERIODS = 6.0
MAX_STEP = 2e-12
LANES = [f"l{lane}_{phase}" for lane in range(4) for phase in lanes.PHASES]
TAPS = [f"tap{k}" for k in range(5)]
CODE_NETS = [f"xcore.xline.q{cell}{index}" for cell in "abcd" for index in range(12)]

# Divider count at time zero. This count is off the divider's cycle, and on its way back the
# load strobe rises in the second and the fourth reference periods and stays high for a period and
# a half each time. Cell 1 takes the first code at the falling edge of tap 1 in the second period
# and the second code in the fourth, and cells 2 to 4 follow a quarter period apart each time. The
# code pins switch at three periods, between the two strobes, on the source's own edge: code pins
# that change while the strobe is high leave a flop's dm at the weak level that the enable devices
# pass once the strobe falls, and a flop then takes the bits that rise alone, and a switch with
# breakpoints of its own moves the run's time steps and the measured cycles' tap-0 periods with
# them (doc/notes/lanes-bench.md, The code switch). The strobe's flops and gate start with the
# strobe low, because the extension flop's clock still settles at time zero. The retime flops' own
# start-up state is never used, because their clocks still settle at time zero. They start at code
# zero instead, which keeps every cell short enough to pass the first code on in time.
DIVIDER_START = {"o0": 1, "o1": 1, "o2": 1, "o3": 1, "lb": 1, "le": 1, "ld": 0, "led": 0, "nb": 1}
STROBE_CHECK = [(0.75, 0), (1.6, 1), (2.4, 1), (3.05, 0), (3.6, 1), (4.4, 1), (5.1, 0), (5.5, 0)]
CODE_SWITCH_PERIODS = 3.0
CYCLE_STARTS = (1.75, 3.75)

# Side runs: the offset read-back stops after one step, and the receiver runs about six of its
# bias loop's time constants (about 2 ns) under the clock before its state is taken. A seed's
# receiver starts from the settled state without mismatch, so its offsets alone are left to settle
# and four time constants do.
READBACK_STOP = 2e-12
RECEIVER_SETTLE = 12e-9
RECEIVER_SEED_SETTLE = 8e-9
RECEIVER_PERIOD_LIMIT = 0.01e-12


def source(period):
    """Clock at the pad's mean level at time zero, so the receiver's bias starts where it settles.

    The receiver inverts, so the pad falls at the start of each period and tap 0 rises.
    """
    half, edge = -SOURCE_VPP / 2, SOURCE_EDGE / 2
    points = [(0, 0), (edge, half), (period / 2 - edge, half), (period / 2 + edge, -half),
              (period - edge, -half), (period + edge, half)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return f"Vsrc src 0 pwl({text} r={edge:.6e})"


def zero_code(vdd):
    """Initial conditions that start every retime flop of the line at zero."""
    lines = []
    for cell, outputs in zip(range(1, 5), "abcd"):
        for index in range(12):
            flop = f"xcore.xline.x{cell}.xr{index}"
            lines.append(f".ic v(xcore.xline.q{outputs}{index})=0 v({flop}.dm)=0 "
                         f"v({flop}.qb)={vdd:.4g} v({flop}.a)={vdd:.4g}")
    return "\n".join(lines)


def divider_start(vdd):
    """Initial condition of the divider's count."""
    return ".ic " + " ".join(f"v(xcore.xdiv.{node})={level * vdd:.2f}" for node, level in DIVIDER_START.items())


def code_sources(vdd, period, first, second):
    """Cell 1's code inputs, from the first code to the second between the two load strobes.

    The switch takes the source's edge time and is centred on the source's edge, so that it adds no
    breakpoint of its own.
    """
    switch = CODE_SWITCH_PERIODS * period
    start, end = switch - SOURCE_EDGE / 2, switch + SOURCE_EDGE / 2
    lines = []
    for name, before, after in zip(CODE_NAMES, bits(*first), bits(*second)):
        lines.append(f"V{name} {name} 0 pwl(0 {before * vdd:.4g} {start:.6e} {before * vdd:.4g} "
                     f"{end:.6e} {after * vdd:.4g})")
    return "\n".join(lines)


def receiver_bias(corner):
    """The receiver's self-bias without mismatch, where a quiet transient from power-up settles.

    A transient replaces the operating point, which fails to converge at ff now that the receiver
    carries a copy of the cell's output path. Twelve nanoseconds are six times the Cc Rf constant.
    """
    deck = corner["dir"] / "bias.sp"
    stop = 12e-9
    deck.write_text(f"""* Outquad receiver bias, corner {corner['name']}
{includes(corner, ["rx"])}
Vvdda vdda 0 pwl(0 0 40p {{vdd}})
Rsrc pad 0 50
Xrx pad tap0 vdda 0 rx
.options method=trap
.tran 1p {stop:.4e} 0 5p uic
.control
run
{ACCOUNTING}
let in_end = v(xrx.in)[length(time)-1]
let amp_end = v(xrx.amp)[length(time)-1]
print in_end amp_end
.endc
.end
""")
    text, _ = ngspice(deck, corner["dir"] / "bias.log", stop=stop)
    levels = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip().lower() in ("in_end", "amp_end"):
            levels[name.strip().lower()[:-4]] = float(value)
    if set(levels) != {"in", "amp"} or not 0.1 * corner["vdd"] < levels["in"] < 0.9 * corner["vdd"]:
        raise BenchError(f"receiver bias not found or off the rails: {levels}")
    return levels


def header_without_seed(corner):
    """signoff's header less its seed line, since ngspice keeps the first seed that it reads."""
    text = Path(corner["header"]).read_text()
    kept = [line for line in text.splitlines() if not line.strip().lower().startswith(".option seed")]
    if len(kept) == len(text.splitlines()):
        raise BenchError(f"{corner['header']} holds no seed line; the mismatch draw would be unknown")
    if not any("mismatch.sp" in line for line in kept):
        raise BenchError(f"{corner['header']} does not include spice/mismatch.sp")
    path = corner["dir"] / "header_unseeded.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def receiver_start(bias, instance="xcore.xrx"):
    """Initial conditions of the receiver: its input and amplifier, or every node of a settled state.

    A settled state (from receiver_settled) holds the pad and every receiver net at the phase of
    time zero, so the coupling capacitor and the fine stage start where the clock keeps them.
    """
    if "nodes" not in bias:
        return f".ic v({instance}.in)={bias['in']:.4f} v({instance}.amp)={bias['amp']:.4f}"
    nodes = [f"v({'pad' if net == 'pad' else instance + '.' + net})={value:.6f}" for net, value in bias["nodes"].items()]
    return "\n".join(".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8))


def lanes_deck(corner, header, bias, period, first, second, seed, data_file,
               stop=None, step=None, ripple=None, nets=None, readback=None):
    """Receiver, line, detectors, divider, spine and lane flops, first code held, second loaded once.

    readback names devices whose delvtrand the log prints after the run.
    """
    stop = stop or STOP_PERIODS * period
    step = step or min(MAX_STEP, period / 200)
    line_supply = f"sin({{vdd}} {ripple[0]:.4g} {ripple[1]:.6g} 0 0 {ripple[2]:.4f})" if ripple else "{vdd}"
    codes = code_sources(corner["vdd"], period, first, second)
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    levels = includes(corner, LEVELS + ["spine"]).splitlines()
    body = "\n".join(line for line in levels if corner["header"] not in line)
    mismatch = "alterparam mismatch=1\nreset\n" if seed else ""
    nets = nets or ["src", *TAPS, *LANES, "xcore.load", *CODE_NETS]
    printed = "".join(f"print @n.{name}[delvtrand]\n" for name in readback or [])
    return f"""* Outquad lanes, corner {corner['name']}, seed {seed or 'none'}
.include {header}
.option seed={seed or 1}
{body}

* supplies
Vvdda vdda 0 {{vdd}}
Vvddc vddc 0 {line_supply}
Vlanes vlanes 0 {{vdd}}

* forwarded clock through a 50 ohm source
{source(period)}
Rsrc src pad 50

* codes at cell 1's inputs
{codes}

* receiver, line, detectors and divider, as in the top level
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} vdda vddc vdda vdda 0 core
Xspine tap0 tap1 tap2 tap3 {' '.join(LANES)} vddc 0 spine

* lane sampling flops
{flops}

* divider count and retime flops
{divider_start(corner["vdd"])}
{zero_code(corner["vdd"])}

* receiver at its own bias, so the coupling capacitor starts charged
{receiver_start(bias)}

* keep only the written nets, which saves CPU and changes no value
.save {' '.join(f'v({net})' for net in nets)}
.options method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
{mismatch}run
{ACCOUNTING}
{printed}wrdata {data_file} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""


def write_codes(corner, header, bias, period, first, second, seed, name, readback=None):
    """One transient's deck; returns its path, its log's path and its stop time."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    stop = STOP_PERIODS * period
    deck.write_text(lanes_deck(corner, header, bias, period, first, second, seed, f"{name}.txt", stop=stop,
                               readback=readback))
    return deck, folder / f"{name}.log", stop


def read_codes(corner, period, first, second, name, text, settled, full=True):
    """Figures of both codes from one finished transient."""
    if "ic on non-existent node" in text.lower():
        raise BenchError(f"{name}: an initial condition names a node that does not exist; see {name}.log")
    folder = corner["dir"]
    names = ["v(src)", *(f"v({net})" for net in TAPS + LANES), "v(xcore.load)", *(f"v({net})" for net in CODE_NETS)]
    time, waves = measure.load_wrdata(folder / f"{name}.txt", names)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {net[2:-1]: wave[keep] for net, wave in waves.items()}
    check_strobe(time, waves["xcore.load"], period, corner["vdd"], name)
    return tuple(cycle_figures(time, waves, period, corner["vdd"], start * period, code, full, settled)
                 for start, code in zip(CYCLE_STARTS, (first, second)))


def check_strobe(time, load, period, vdd, name):
    """The load strobe must be high from the second and the fourth periods for a period and a half alone."""
    samples = np.array([moment for moment, _ in STROBE_CHECK]) * period
    expected = np.array([level for _, level in STROBE_CHECK], dtype=bool)
    seen = np.interp(samples, time, load) > vdd / 2
    if np.any(seen != expected):
        raise BenchError(f"{name}: load strobe reads {seen.astype(int).tolist()} at "
                         f"{(samples / period).tolist()} periods, expected {expected.astype(int).tolist()}")


def check_codes(time, waves, rises, falls, start, code, period, vdd):
    """Every cell must hold code while the cycle's rising and falling edges enter it."""
    expected = bits(*code)
    for cell, outputs in zip(range(4), "abcd"):
        rise = lanes.first_after(rises[TAPS[cell]], start + cell * period / 8, f"tap {cell} rises")
        fall = lanes.first_after(falls[TAPS[cell]], rise, f"tap {cell} falls")
        moments = np.array([rise, fall])
        held = measure.sample_bus(time, [waves[f"xcore.xline.q{outputs}{index}"] for index in range(12)],
                                  moments, vdd / 2)
        wanted = sum(bit << index for index, bit in enumerate(expected))
        if np.any(held != wanted):
            raise BenchError(f"cell {cell + 1} holds code word {held.tolist()} while the cycle from "
                             f"{start * 1e12:.0f} ps enters it, expected {wanted} (coarse {code[0]}, fine {code[1]})")


def cycle_figures(time, waves, period, vdd, anchor, code, full=True, settled=False):
    """Line error, 16 spacing errors, 16 duties, the tap slews and tap 0's period error of the cycle from anchor.

    settled says the receiver started from its state under the clock, so tap 0's period is checked.
    """
    rises = {net: measure.crossings(time, waves[net], vdd / 2, "rise") for net in TAPS + LANES}
    start = lanes.first_after(rises["tap0"], anchor, "tap 0 rises", anchor + period / 2)
    tap_falls = {net: measure.crossings(time, waves[net], vdd / 2, "fall") for net in TAPS}
    check_codes(time, waves, rises, tap_falls, start, code, period, vdd)
    error = lanes.line_error([rises[tap] for tap in TAPS], start, period)
    cycle = lanes.cycle_period(rises["tap0"], start, period) if settled else None
    if not full:
        return error, None, None, None, cycle
    lane_rises, duty = [], []
    for lane in range(4):
        nets = [f"l{lane}_{phase}" for phase in lanes.PHASES]
        edges = lanes.cycle_rises([rises[net] for net in nets], start, period)
        lane_rises.append(edges)
        for net, rise in zip(nets, edges):
            duty.append(lanes.cycle_duty(rise, measure.crossings(time, waves[net], vdd / 2, "fall"), period))
    spacing = lanes.lane_spacings(lane_rises, period)
    slews = []
    for index, tap in enumerate(TAPS):
        begin = start + index * period / 4 - period / 8
        slews.append(lanes.slew(time, waves[tap], vdd, "rise", begin, begin + period / 2))
        slews.append(lanes.slew(time, waves[tap], vdd, "fall", begin + period / 2, begin + period))
    return error, spacing, np.array(duty), np.array(slews), cycle


def two_codes(corner, header, bias, period, first, second, seed, name, full=True):
    """Figures of both codes from one transient."""
    deck, log, stop = write_codes(corner, header, bias, period, first, second, seed, name)
    text, cpu = ngspice(deck, log, stop=stop)
    return read_codes(corner, period, first, second, name, text, "nodes" in bias, full) + (cpu,)


def period_line(name, errors):
    """One log line of a run's tap-0 periods, each less the source's, and the check's margin."""
    return (f"{name}: tap 0 period less the source's " + ", ".join(f"{error * 1e15:+.1f}" for error in errors)
            + f" fs, margin {lanes.period_margin(errors) * 1e15:.1f} fs")


def coarse_point(corner, header, bias, period, log):
    """Coarse code nearest the lock without mismatch, the line error left there and the coarse step."""
    (zero, *_, zero_cycle), (four, *_, four_cycle), cpu = two_codes(corner, header, bias, period, *COARSE_PROBE, 0,
                                                                    "probe_coarse", full=False)
    step = (four - zero) / (COARSE_PROBE[1][0] - COARSE_PROBE[0][0])
    log.append(f"no mismatch, coarse 0 fine 64: line error {zero * 1e12:+.2f} ps; coarse 4 fine 64: "
               f"{four * 1e12:+.2f} ps, so {step * 1e12:.2f} ps a coarse code on the whole line")
    if zero_cycle is not None:
        log.append(period_line("probe_coarse", [zero_cycle, four_cycle]))
    if step <= 0:
        raise BenchError(f"the line does not lengthen with the coarse code ({step * 1e12:.3f} ps a code)")
    coarse = int(np.clip(round(-zero / step), 0, 31))
    return coarse, zero + coarse * step, step, cpu


def lock_point(corner, header, bias, period, log):
    """Coarse code, fine code of zero line error, and the fine probe's figures at both codes, without mismatch.

    The fine probe is read in full, since the figures without mismatch come from it.
    """
    coarse, _, _, cpu_coarse = coarse_point(corner, header, bias, period, log)

    first, second, cpu_fine = two_codes(corner, header, bias, period, (coarse, FINE_PROBE[0]),
                                        (coarse, FINE_PROBE[1]), 0, "probe_fine")
    fine, slope = lanes.lock_fine(FINE_PROBE[0], first[0], FINE_PROBE[1], second[0])
    log.append(f"no mismatch, coarse {coarse} fine {FINE_PROBE[0]}: {first[0] * 1e12:+.2f} ps; fine {FINE_PROBE[1]}: "
               f"{second[0] * 1e12:+.2f} ps, so {slope * 1e12:.3f} ps a fine code and zero line error at fine {fine:.2f}")
    progress(log[-1])
    return coarse, fine, first, second, cpu_coarse + cpu_fine


# side runs

def readback_devices(corner):
    """Full names of the real detector's and the receiver's transistors, and the receiver's own nets."""
    text = Path(corner["netlist"]).read_text(errors="replace")
    text += "\n".join((ROOT / "spice" / f"{level}.sp").read_text() for level in LEVELS + ["spine"])
    blocks = lanes.subcircuits(text)
    found = {}
    for block, instance in (("pd", "xcore.xpd0"), ("rx", "xcore.xrx")):
        flat, _ = lanes.flatten(blocks, block)
        if not flat["devices"]:
            raise BenchError(f"subcircuit {block} holds no transistor")
        found[block] = {"instance": instance, "devices": flat["devices"], "nets": flat["nets"]}
    return found


def read_back(corner, header, bias, period, devices, log):
    """Each seed's offsets of the real detector and the receiver, read from a one-step run of its deck."""
    names = [f"{block['instance']}.{device}" for block in devices.values() for device in block["devices"]]
    jobs = []
    for seed in SEEDS:
        deck = corner["dir"] / f"readback{seed}.sp"
        deck.write_text(lanes_deck(corner, header, bias, period, COARSE_PROBE[0], COARSE_PROBE[0], seed,
                                   f"readback{seed}.txt", stop=READBACK_STOP, step=READBACK_STOP / 2,
                                   readback=names))
        jobs.append((deck, corner["dir"] / f"readback{seed}.log", READBACK_STOP))
    offsets, cpu = {}, 0.0
    for seed, (text, seconds) in zip(SEEDS, ngspice_together(jobs)):
        offsets[seed] = lanes.read_offsets(text, names)
        cpu += seconds
        values = np.array(list(offsets[seed].values())) * 1e3
        log.append(f"seed {seed}: {values.size} offsets read back, rms {np.sqrt(np.mean(values ** 2)):.2f} mV, "
                   f"largest {values[np.argmax(np.abs(values))]:+.2f} mV")
    return names, offsets, cpu


def of_block(offsets, block):
    """A seed's offsets of one block, by device name inside it."""
    prefix = block["instance"] + "."
    return {name[len(prefix):]: value for name, value in offsets.items() if name.startswith(prefix)}


def receiver_deck(corner, bias, period, name, offsets, nets, settle=RECEIVER_SETTLE):
    """The receiver alone under the clock, its output loaded as tap 0 is, for settle seconds.

    It starts from the bias without a clock, or from every node of a settled state when bias holds
    one (receiver_settled). The detector pins on tap 0 are stood in for by two detectors with their
    other pin held low.
    """
    import cell as cell_bench

    cycles = ceil(settle / period)
    stop = cycles * period
    step = min(MAX_STEP, period / 200)
    loads = cell_bench.tap_loads(0) + ["Xin0 tap0 vddc vss cellin",
                                       "Xpd_ref tap0 vss vdda late_ref vdda vss pd",
                                       "Xpd_clk vss tap0 vdda late_clk vdda vss pd"]
    alters = "".join(f"alter @n.xrx.{device}[delvtrand]={value:.10e}\n" for device, value in offsets.items())
    saved = " ".join(f"v({net})" for net in ["pad", "tap0", *(f"xrx.{net}" for net in nets)])
    (corner["dir"] / f"{name}.sp").write_text(f"""* Outquad receiver under the clock, corner {corner['name']}
{includes(corner, ["rx"])}
Vvdda vdda 0 {{vdd}}
Vvddc vddc 0 {{vdd}}
Vss vss 0 0

* forwarded clock through a 50 ohm source
{source(period)}
Rsrc src pad 50
Xrx pad tap0 vdda vss rx

* the loads of tap 0
{chr(10).join(loads)}

* start from the bias or a settled state
{receiver_start(bias, "xrx")}
.save {saved}
.options method=trap
.tran {step:.4e} {stop:.6e} {stop - 2.5 * period:.6e} {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
{alters}run
{ACCOUNTING}
wrdata {name}.txt {saved}
.endc
.end
""")
    return corner["dir"] / f"{name}.sp", corner["dir"] / f"{name}.log", stop


def receiver_settled(corner, period, name, nets):
    """The receiver's state at the run's end, which is the phase of the lanes deck's time zero.

    The last whole cycle of tap 0 must match the source period within RECEIVER_PERIOD_LIMIT.
    """
    vectors = ["pad", "tap0", *(f"xrx.{net}" for net in nets)]
    time, waves = measure.load_wrdata(corner["dir"] / f"{name}.txt", [f"v({net})" for net in vectors])
    rises = measure.crossings(time, waves["v(tap0)"], corner["vdd"] / 2, "rise")
    if rises.size < 2:
        raise BenchError(f"{name}: {rises.size} tap 0 rises in the saved window, expected 2")
    cycle = lanes.cycle_period(rises, rises[0], period, RECEIVER_PERIOD_LIMIT)
    state = {net: float(waves[f"v({vector})"][-1]) for net, vector in zip(["pad", *nets], vectors[:1] + vectors[2:])}
    drift = waves["v(xrx.in)"][-1] - np.interp(time[-1] - 2 * period, time, waves["v(xrx.in)"])
    return {"nodes": state, "in": state["in"], "amp": state["amp"], "cycle": cycle, "drift": float(drift)}


def receiver_alone(corner, bias, period, nets):
    """The receiver's settled state under the clock without mismatch, and the run's CPU."""
    (_, cpu), = ngspice_together([receiver_deck(corner, bias, period, "receiver0", {}, nets)])
    return receiver_settled(corner, period, "receiver0", nets), cpu


def settled_receiver(corner, period, log):
    """The receiver's settled state under the clock without mismatch, from its bias, and the CPU seconds."""
    bias = receiver_bias(corner)
    state, cpu = receiver_alone(corner, bias, period, readback_devices(corner)["rx"]["nets"])
    log.append(f"receiver0: {cpu:.0f} CPU s, last cycle {state['cycle'] * 1e15:+.1f} fs off the source, "
               f"input drift {state['drift'] * 1e6:+.1f} uV over two periods")
    return state, cpu


def side_runs(corner, settled, period, devices, offsets, log):
    """The nominal detector sweep, then each seed's receiver run and detector sweep side by side.

    Each seed's receiver starts from the settled state without mismatch.
    """
    cpu = 0.0
    table, seconds = detector.run(corner, period, corner["dir"], log)
    cpu += seconds
    if table["offset_ps"] is None or table["polarity"] != 1:
        raise BenchError("the detector without mismatch has no sound turn near zero skew")
    centre, gain = table["offset_ps"] * 1e-12, table["slew_ps_per_ps"]

    jobs, plans = [], {}
    for seed in SEEDS:
        jobs.append(receiver_deck(corner, settled, period, f"receiver{seed}", of_block(offsets[seed], devices["rx"]),
                                  devices["rx"]["nets"], RECEIVER_SEED_SETTLE))
        text, plans[seed] = detector.seed_deck(corner, period, f"detector_seed{seed}.txt", centre,
                                               of_block(offsets[seed], devices["pd"]))
        (corner["dir"] / f"detector_seed{seed}.sp").write_text(text)
        jobs.append((corner["dir"] / f"detector_seed{seed}.sp", corner["dir"] / f"detector_seed{seed}.log",
                     plans[seed]["stop"]))
    results = ngspice_together(jobs)
    cpu += sum(seconds for _, seconds in results)

    states, turns = {}, {}
    for seed in SEEDS:
        states[seed] = receiver_settled(corner, period, f"receiver{seed}", devices["rx"]["nets"])
        turns[seed], swept, rises = detector.seed_turn(corner["dir"] / f"detector_seed{seed}.txt", plans[seed],
                                                       period, corner["vdd"], gain)
        log.append(f"seed {seed}: detector turns at {turns[seed] * 1e12:+.3f} ps ({swept * 1e12:+.3f} ps as swept, "
                   f"pin slews {rises[0] * 1e12:.2f}/{rises[1] * 1e12:.2f} ps), "
                   f"offset {(turns[seed] - centre) * 1e12:+.3f} ps; receiver's last cycle "
                   f"{states[seed]['cycle'] * 1e15:+.1f} fs off the source, input drift {states[seed]['drift'] * 1e6:+.1f} uV "
                   f"over two periods, input {(states[seed]['in'] - settled['in']) * 1e3:+.2f} mV from its start")
    return {"turn": centre, "gain": gain}, states, turns, cpu


# lock placement

def detector_target(turn, gain, slews):
    """Line error where a detector turning at turn (seconds) turns with these tap slews."""
    return detector.threshold({"offset_ps": turn * 1e12, "slew_ps_per_ps": gain}, slews[0], slews[8])


def placement(first, second, turn, gain):
    """The line error where the seed's detector turns, and the second code's weight there (None outside)."""
    target = detector_target(turn, gain, lanes.interpolate(first[3], second[3], 0.5))
    for _ in range(2):
        try:
            weight = lanes.bracket_weight(first[0], second[0], target)
        except measure.MeasureError:
            return target, None
        target = detector_target(turn, gain, lanes.interpolate(first[3], second[3], weight))
    try:
        return target, lanes.bracket_weight(first[0], second[0], target)
    except measure.MeasureError:
        return target, None


def seed_name(seed):
    return (f"seed{seed}", f"seed {seed}") if seed else ("nominal", "no mismatch")


def lanes_runs(corner, header, states, period, codes, names, offsets, suffix=""):
    """The lanes transients of the given seeds side by side; their figures, CPU and tap 0 period errors."""
    jobs = {}
    for seed, (low, high) in codes.items():
        name = seed_name(seed)[0] + suffix
        jobs[seed] = write_codes(corner, header, states[seed], period, low, high, seed, name,
                                 readback=names if seed else None)
    results = ngspice_together(list(jobs.values()))
    figures = {}
    for (seed, (low, high)), (text, cpu) in zip(codes.items(), results):
        name = seed_name(seed)[0] + suffix
        if seed and lanes.read_offsets(text, names) != offsets[seed]:
            raise BenchError(f"{name}: the offsets in its log differ from the ones read back before the side runs")
        first, second = read_codes(corner, period, low, high, name, text, True)
        figures[seed] = (first, second, cpu)
    return figures


def at_lock(seed, low, high, first, second, turn, gain, log, rows):
    """Spacing errors, duties and tap slews of one seed at its own detector's turn."""
    label = seed_name(seed)[1]
    target, weight = placement(first, second, turn, gain)
    if weight is None:
        raise BenchError(f"{label}: line errors {first[0] * 1e12:+.2f} and {second[0] * 1e12:+.2f} ps at fine "
                         f"{low[1]} and {high[1]} do not bracket its lock at {target * 1e12:+.3f} ps")
    spacing, duty, slews = (lanes.interpolate(first[index], second[index], weight) for index in (1, 2, 3))
    log.append(f"{label}: line error {first[0] * 1e12:+.2f} ps at fine {low[1]}, {second[0] * 1e12:+.2f} ps "
               f"at fine {high[1]}; detector turns at {turn * 1e12:+.3f} ps, lock at line error "
               f"{target * 1e12:+.3f} ps, fine {low[1] + weight * (high[1] - low[1]):.2f}")
    log.append("  tap slews 20-80 % (rise/fall, ps): " + "  ".join(
        f"tap{tap} {slews[2 * tap] * 1e12:.2f}/{slews[2 * tap + 1] * 1e12:.2f}" for tap in range(5)))
    log.append(f"  tap 0 less tap 4 slew: rise {(slews[0] - slews[8]) * 1e12:+.2f} ps, "
               f"fall {(slews[1] - slews[9]) * 1e12:+.2f} ps")
    for index, net in enumerate(LANES):
        rows.append(f"{seed:4d}  {net:7s} {spacing[index] * 1e12:+8.3f} {duty[index]:8.3f}")
    progress(f"{label}: lock at {target * 1e12:+.3f} ps, worst spacing {lanes.worst_signed(spacing) * 1e12:+.3f} ps, "
             f"worst duty {lanes.worst_signed(duty, 50.0):.3f} %")
    return spacing, duty, target


def spacing_summary(spacings):
    """Worst 270-to-0 and other spacing errors, and their means, as one log line."""
    grid = np.asarray(spacings).reshape(-1, 4, 4)
    wrap, inner = grid[:, :, 3], grid[:, :, :3]
    return (f"270 to 0 worst {lanes.worst_signed(wrap) * 1e12:+.3f} ps (mean {np.mean(wrap) * 1e12:+.3f}), "
            f"others worst {lanes.worst_signed(inner) * 1e12:+.3f} ps (mean {np.mean(inner) * 1e12:+.3f})")


def main():
    corner = environment()
    if not corner["fclk"]:
        raise BenchError("SIGNOFF_FCLK is not set; the row names its frequencies")
    period = 1.0 / corner["fclk"]
    header = header_without_seed(corner)
    bias = receiver_bias(corner)
    log = [f"Lanes at {corner['name']}, {corner['fclk'] / 1e9:g} GHz (schematic, receiver, line, spine and lane flops)"]
    side_cpu = 0.0

    # Read back every seed's offsets, beside the receiver's settled state without mismatch
    devices = readback_devices(corner)
    states = {}
    states[0], cpu = receiver_alone(corner, bias, period, devices["rx"]["nets"])
    side_cpu += cpu
    names, offsets, cpu = read_back(corner, header, bias, period, devices, log)
    side_cpu += cpu

    # Find the lock point without mismatch while the side runs go
    probe_log, side_log = [], []
    with ThreadPoolExecutor(max_workers=2) as pool:
        probes = pool.submit(lock_point, corner, header, states[0], period, probe_log)
        sides = pool.submit(side_runs, corner, states[0], period, devices, offsets, side_log)
        coarse, fine, probe_low, probe_high, transient_cpu = probes.result()
        nominal, seed_states, turns, cpu = sides.result()
    side_cpu += cpu
    states.update(seed_states)
    turns[0] = nominal["turn"]
    log += side_log + probe_log
    log.append(f"no mismatch: receiver's last cycle {states[0]['cycle'] * 1e15:+.1f} fs off the source; detector "
               f"turns at {nominal['turn'] * 1e12:+.3f} ps, slew sensitivity {nominal['gain']:+.3f} ps/ps")

    # Place the line without mismatch at its lock on the fine probe
    rows, spacings, duties = [], {}, {}
    probe_codes = ((coarse, FINE_PROBE[0]), (coarse, FINE_PROBE[1]))
    spacings[0], duties[0], _ = at_lock(0, *probe_codes, probe_low, probe_high, turns[0], nominal["gain"], log, rows)
    log.append(f"no mismatch: {spacing_summary(spacings[0])}; duty {lanes.worst_signed(duties[0], 50.0):.3f} %")
    periods = {0: [probe_low[4], probe_high[4]]}

    # Take every seed at the codes around the lock without mismatch
    try:
        low, high = ((coarse, code) for code in lanes.bracket_codes(fine, BRACKET_LSB))
    except measure.MeasureError as error:
        raise BenchError(f"no mismatch at coarse {coarse}: {error}") from None
    codes = {seed: (low, high) for seed in SEEDS}
    log.append(f"every seed takes coarse {coarse} at fine {low[1]}, then fine {high[1]}")

    # Run every seed at its two codes
    runs = lanes_runs(corner, header, states, period, codes, names, offsets)

    # Run again around the lock point of a seed whose codes miss it
    again = {}
    for seed, (first, second, _) in runs.items():
        target, weight = placement(first, second, turns[seed], nominal["gain"])
        if weight is not None:
            continue
        point, _ = lanes.lock_fine(low[1], first[0] - target, high[1], second[0] - target)
        log.append(f"seed {seed}: line error {first[0] * 1e12:+.2f} ps at fine {low[1]}, "
                   f"{second[0] * 1e12:+.2f} ps at fine {high[1]}, both off its lock at {target * 1e12:+.3f} ps; "
                   f"run again around fine {point:.2f}")
        progress(log[-1])
        try:
            again[seed] = tuple((coarse, code) for code in lanes.bracket_codes(point, BRACKET_LSB))
        except measure.MeasureError as error:
            raise BenchError(f"seed {seed}: {error}") from None
    log.append(f"seeds run again: {', '.join(str(seed) for seed in again) or 'none'}")
    spent = {seed: cpu for seed, (_, _, cpu) in runs.items()}
    periods.update({seed: [first[4], second[4]] for seed, (first, second, _) in runs.items()})
    if again:
        for seed, figures in lanes_runs(corner, header, states, period, again, names, offsets, "_again").items():
            runs[seed] = figures
            spent[seed] += figures[2]
            periods[seed] += [figures[0][4], figures[1][4]]
    transient_cpu += sum(spent.values())

    # Place every seed at its own detector's turn
    for seed in SEEDS:
        first, second, _ = runs[seed]
        spacings[seed], duties[seed], _ = at_lock(seed, *again.get(seed, codes[seed]), first, second, turns[seed],
                                                  nominal["gain"], log, rows)
        if (np.max(np.abs(spacings[seed] - spacings[0])) < 1e-15
                and np.max(np.abs(duties[seed] - duties[0])) < 1e-6):
            raise BenchError(f"seed {seed}: every lane end reads as without mismatch")

    # Split each seed's worst duty into its systematic and random parts
    log.append("seed  worst lane end  duty error (%)  systematic  random")
    splits = {}
    for seed in SEEDS:
        index, total, systematic, random = lanes.duty_split(duties[seed], duties[0])
        splits[seed] = (index, total, systematic, random)
        log.append(f"{seed:4d}  {LANES[index]:14s}  {total:+14.3f}  {systematic:+10.3f}  {random:+6.3f}")
    worst_seed = max(SEEDS, key=lambda seed: abs(splits[seed][1]))
    index, total, systematic, random = splits[worst_seed]
    largest = max((duties[seed] - duties[0] for seed in SEEDS), key=lambda values: np.max(np.abs(values)))
    log.append(f"worst lane end {LANES[index]} of seed {worst_seed}: duty {50 + total:.3f} %, systematic "
               f"{systematic:+.3f} %, random {random:+.3f} % against the random budget of "
               f"{lanes.DUTY_RANDOM_BUDGET:g} %; largest random part of any lane end "
               f"{lanes.worst_signed(largest):+.3f} %")
    if abs(random) > lanes.DUTY_RANDOM_BUDGET:
        log.append("the worst lane end's random duty part exceeds its budget")

    # Pick the worst of every lane and seed
    spacing_all = [spacings[seed] for seed in SEEDS]
    duty_all = [duties[seed] for seed in SEEDS]
    worst = lanes.worst_signed(spacing_all)
    log.append("seed  lane    spacing to the next phase (ps)  duty (%)   (seed 0 has no mismatch)")
    log.extend(rows)

    # Give the tap-0 period check's margin for every seed, both brackets of a seed run again included
    margins = {}
    for seed in [0, *SEEDS]:
        margins[seed] = lanes.period_margin(periods[seed])
        log.append(period_line(seed_name(seed)[1] + (" (fine probe)" if seed == 0 else ""), periods[seed]))
        progress(log[-1])
    cycles = np.concatenate([periods[seed] for seed in [0, *SEEDS]])
    tightest = min(margins, key=margins.get)
    log.append(f"tap 0 period less the source's over every measured cycle: {np.min(cycles) * 1e15:+.1f} to "
               f"{np.max(cycles) * 1e15:+.1f} fs (limit {lanes.PERIOD_LIMIT * 1e15:.0f} fs), least margin "
               f"{margins[tightest] * 1e15:.1f} fs ({seed_name(tightest)[1]})")
    log.append(f"seeds {SEEDS[0]} to {SEEDS[-1]}: worst spacing error {worst * 1e12:+.3f} ps; {spacing_summary(spacing_all)}")
    log.append(f"seeds {SEEDS[0]} to {SEEDS[-1]}: worst duty {lanes.worst_signed(duty_all, 50.0):.3f} %")
    log.append(f"CPU {side_cpu + transient_cpu:.0f} s: side runs {side_cpu:.0f} s, lanes transients {transient_cpu:.0f} s")
    (corner["dir"] / "lanes_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-4:]:
        progress(line)

    print(f"spacing_error_ps = {worst * 1e12:.4f}")
    print(f"duty_pct = {lanes.worst_signed(duty_all, 50.0):.4f}")


if __name__ == "__main__":
    run_bench(main, "lanes")
