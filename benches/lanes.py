#!/usr/bin/env python3
"""Lane-end spacing and duty bench under mismatch"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402
from loop import CODE_NAMES, LEVELS, SOURCE_EDGE, bits  # noqa: E402

from model import lanes, measure  # noqa: E402

SEEDS = range(1, 9)
SOURCE_VPP = 0.2
BRACKET_LSB = 4
COARSE_PROBE = [(0, 64), (4, 64)]
FINE_PROBE = (40, 88)
STOP_PERIODS = 5.7
CODE_EDGE = 20e-12
MAX_STEP = 2e-12
LANES = [f"l{lane}_{phase}" for lane in range(4) for phase in lanes.PHASES]
TAPS = [f"tap{k}" for k in range(5)]
CODE_NETS = [f"xcore.xline.q{cell}{index}" for cell in "abcd" for index in range(12)]

# Divider count at time zero. This count is off the divider's cycle, and on its way back the
# load strobe is high through the second and the fourth reference periods. Cell 1 takes the
# first code at the falling edge of tap 1 in the second period and the second code in the
# fourth, and cells 2 to 4 follow a quarter period apart each time. The retime flops' own
# start-up state is never used, because their clocks still settle at time zero. They start at
# code zero instead, which keeps every cell short enough to pass the first code on in time.
DIVIDER_START = {"o0": 1, "o1": 1, "o2": 1, "o3": 1}
STROBE_CHECK = [(0.75, 0), (1.5, 1), (1.9, 1), (2.6, 0), (3.5, 1), (3.9, 1), (4.6, 0), (5.0, 0), (5.5, 0)]
CODE_SWITCH_PERIODS = 2.5
CYCLE_STARTS = (1.75, 3.75)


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


def code_sources(vdd, period, first, second):
    """Cell 1's code inputs, from the first code to the second between the two load strobes."""
    switch = CODE_SWITCH_PERIODS * period
    lines = []
    for name, before, after in zip(CODE_NAMES, bits(*first), bits(*second)):
        lines.append(f"V{name} {name} 0 pwl(0 {before * vdd:.4g} {switch:.6e} {before * vdd:.4g} "
                     f"{switch + CODE_EDGE:.6e} {after * vdd:.4g})")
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


def lanes_deck(corner, header, bias, period, first, second, seed, data_file,
               stop=None, step=None, ripple=None, nets=None):
    """Receiver, line, detectors, divider, spine and lane flops, first code held, second loaded once."""
    stop = stop or STOP_PERIODS * period
    step = step or min(MAX_STEP, period / 200)
    line_supply = f"sin({{vdd}} {ripple[0]:.4g} {ripple[1]:.6g} 0 0 {ripple[2]:.4f})" if ripple else "{vdd}"
    codes = code_sources(corner["vdd"], period, first, second)
    divider = " ".join(f"v(xcore.xdiv.{node})={level * corner['vdd']:.2f}" for node, level in DIVIDER_START.items())
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    levels = includes(corner, LEVELS + ["spine"]).splitlines()
    body = "\n".join(line for line in levels if corner["header"] not in line)
    mismatch = "alterparam mismatch=1\nreset\n" if seed else ""
    nets = nets or ["src", *TAPS, *LANES, "xcore.load", *CODE_NETS]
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
.ic {divider}
{zero_code(corner["vdd"])}

* receiver at its own bias, so the coupling capacitor starts charged
.ic v(xcore.xrx.in)={bias['in']:.4f} v(xcore.xrx.amp)={bias['amp']:.4f}

* keep only the written nets, which saves CPU and changes no value
.save {' '.join(f'v({net})' for net in nets)}
.options method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
{mismatch}run
{ACCOUNTING}
wrdata {data_file} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""


def run_codes(corner, header, bias, period, first, second, seed, name):
    """One transient: its waveforms, CPU time and the two cycles' anchors."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text(lanes_deck(corner, header, bias, period, first, second, seed, f"{name}.txt"))
    text, cpu = ngspice(deck, folder / f"{name}.log")
    if "ic on non-existent node" in text.lower():
        raise BenchError(f"{name}: an initial condition names a node that does not exist; see {name}.log")
    names = ["v(src)", *(f"v({net})" for net in TAPS + LANES), "v(xcore.load)", *(f"v({net})" for net in CODE_NETS)]
    time, waves = measure.load_wrdata(folder / f"{name}.txt", names)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {net[2:-1]: wave[keep] for net, wave in waves.items()}
    check_strobe(time, waves["xcore.load"], period, corner["vdd"], name)
    return time, waves, cpu


def check_strobe(time, load, period, vdd, name):
    """The load strobe must be high through the second and fourth periods alone."""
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


def cycle_figures(time, waves, period, vdd, anchor, code, full=True):
    """Line error, 16 spacing errors, 16 duties and the tap slews of the cycle from anchor."""
    rises = {net: measure.crossings(time, waves[net], vdd / 2, "rise") for net in TAPS + LANES}
    start = lanes.first_after(rises["tap0"], anchor, "tap 0 rises", anchor + period / 2)
    tap_falls = {net: measure.crossings(time, waves[net], vdd / 2, "fall") for net in TAPS}
    check_codes(time, waves, rises, tap_falls, start, code, period, vdd)
    error = lanes.line_error([rises[tap] for tap in TAPS], start, period)
    if not full:
        return error, None, None, None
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
    return error, spacing, np.array(duty), np.array(slews)


def two_codes(corner, header, bias, period, first, second, seed, name, full=True):
    """Figures of both codes from one transient."""
    time, waves, cpu = run_codes(corner, header, bias, period, first, second, seed, name)
    vdd = corner["vdd"]
    return tuple(cycle_figures(time, waves, period, vdd, start * period, code, full)
                 for start, code in zip(CYCLE_STARTS, (first, second))) + (cpu,)


def coarse_point(corner, header, bias, period, log):
    """Coarse code nearest the lock without mismatch, the line error left there and the coarse step."""
    (zero, *_), (four, *_), cpu = two_codes(corner, header, bias, period, *COARSE_PROBE, 0, "probe_coarse",
                                            full=False)
    step = (four - zero) / (COARSE_PROBE[1][0] - COARSE_PROBE[0][0])
    log.append(f"no mismatch, coarse 0 fine 64: line error {zero * 1e12:+.2f} ps; coarse 4 fine 64: "
               f"{four * 1e12:+.2f} ps, so {step * 1e12:.2f} ps a coarse code on the whole line")
    if step <= 0:
        raise BenchError(f"the line does not lengthen with the coarse code ({step * 1e12:.3f} ps a code)")
    coarse = int(np.clip(round(-zero / step), 0, 31))
    return coarse, zero + coarse * step, step, cpu


def lock_point(corner, header, bias, period, log):
    """Coarse code and fine lock point of the line without mismatch."""
    coarse, _, _, cpu_coarse = coarse_point(corner, header, bias, period, log)

    (low, *_), (high, *_), cpu_fine = two_codes(corner, header, bias, period, (coarse, FINE_PROBE[0]),
                                                (coarse, FINE_PROBE[1]), 0, "probe_fine", full=False)
    fine, slope = lanes.lock_fine(FINE_PROBE[0], low, FINE_PROBE[1], high)
    log.append(f"no mismatch, coarse {coarse} fine {FINE_PROBE[0]}: {low * 1e12:+.2f} ps; fine {FINE_PROBE[1]}: "
               f"{high * 1e12:+.2f} ps, so {slope * 1e12:.3f} ps a fine code and lock at fine {fine:.2f}")
    progress(log[-1])
    if not BRACKET_LSB <= fine <= 127 - BRACKET_LSB:
        raise BenchError(f"lock at fine {fine:.1f} leaves no room for the bracket at coarse {coarse}")
    return coarse, fine, cpu_coarse + cpu_fine


def at_lock(corner, header, bias, period, low, high, seed, log, rows):
    """Spacing errors, duties and tap slews of one seed at its own lock point."""
    name = f"seed{seed}" if seed else "nominal"
    label = f"seed {seed}" if seed else "no mismatch"
    first, second, cpu = two_codes(corner, header, bias, period, low, high, seed, name)

    # Bracket a lock point outside the two codes once more, around the point its own two codes give
    if first[0] * second[0] > 0:
        fine, _ = lanes.lock_fine(low[1], first[0], high[1], second[0])
        if not BRACKET_LSB <= fine <= 127 - BRACKET_LSB:
            raise BenchError(f"{label}: lock at fine {fine:.1f} leaves no room for a bracket")
        log.append(f"{label}: line error {first[0] * 1e12:+.2f} ps at fine {low[1]}, {second[0] * 1e12:+.2f} ps "
                   f"at fine {high[1]}, outside the bracket; run again around fine {fine:.2f}")
        progress(log[-1])
        low, high = (low[0], int(np.floor(fine)) - BRACKET_LSB), (high[0], int(np.ceil(fine)) + BRACKET_LSB)
        first, second, again = two_codes(corner, header, bias, period, low, high, seed, f"{name}_again")
        cpu += again
    weight = lanes.bracket_weight(first[0], second[0])
    spacing, duty, slews = (lanes.interpolate(first[index], second[index], weight) for index in (1, 2, 3))
    log.append(f"{label}: line error {first[0] * 1e12:+.2f} ps at fine {low[1]}, {second[0] * 1e12:+.2f} ps "
               f"at fine {high[1]}, lock at fine {low[1] + weight * (high[1] - low[1]):.2f}")
    log.append("  tap slews 20-80 % (rise/fall, ps): " + "  ".join(
        f"tap{tap} {slews[2 * tap] * 1e12:.2f}/{slews[2 * tap + 1] * 1e12:.2f}" for tap in range(5)))
    log.append(f"  tap 0 less tap 4 slew: rise {(slews[0] - slews[8]) * 1e12:+.2f} ps, "
               f"fall {(slews[1] - slews[9]) * 1e12:+.2f} ps")
    for index, net in enumerate(LANES):
        rows.append(f"{seed:4d}  {net:7s} {spacing[index] * 1e12:+8.3f} {duty[index]:8.3f}")
    progress(f"{label}: worst spacing {lanes.worst_signed(spacing) * 1e12:+.3f} ps, "
             f"worst duty {lanes.worst_signed(duty, 50.0):.3f} %, CPU {cpu:.0f} s")
    return spacing, duty, cpu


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

    # Find the lock point without mismatch
    coarse, fine, cpu = lock_point(corner, header, bias, period, log)
    low = (coarse, int(np.floor(fine)) - BRACKET_LSB)
    high = (coarse, int(np.ceil(fine)) + BRACKET_LSB)
    log.append(f"every run takes coarse {coarse} at fine {low[1]}, then fine {high[1]}")
    rows = []

    # Measure the line without mismatch, apart from the seeds
    spacing, duty, seconds = at_lock(corner, header, bias, period, low, high, 0, log, rows)
    cpu += seconds
    log.append(f"no mismatch: {spacing_summary(spacing)}; duty {lanes.worst_signed(duty, 50.0):.3f} %")

    # Run each seed at both codes
    spacings, duties = [], []
    for seed in SEEDS:
        spacing, duty, seconds = at_lock(corner, header, bias, period, low, high, seed, log, rows)
        cpu += seconds
        spacings.append(spacing)
        duties.append(duty)

    # Pick the worst of every lane and seed
    worst = lanes.worst_signed(spacings)
    log.append("seed  lane    spacing to the next phase (ps)  duty (%)   (seed 0 has no mismatch)")
    log.extend(rows)
    log.append(f"seeds {SEEDS[0]} to {SEEDS[-1]}: worst spacing error {worst * 1e12:+.3f} ps; {spacing_summary(spacings)}")
    log.append(f"seeds {SEEDS[0]} to {SEEDS[-1]}: worst duty {lanes.worst_signed(duties, 50.0):.3f} %")
    log.append(f"CPU {cpu:.0f} s")
    (corner["dir"] / "lanes_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-3:]:
        progress(line)

    print(f"spacing_error_ps = {worst * 1e12:.4f}")
    print(f"duty_pct = {lanes.worst_signed(duties, 50.0):.4f}")


if __name__ == "__main__":
    run_bench(main, "lanes")
