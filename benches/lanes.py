#!/usr/bin/env python3
"""Lane-end spacing and duty bench under mismatch"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402
from loop import CODE_NAMES, LEVELS, SOURCE_EDGE, bits  # noqa: E402

from model import lanes, measure  # noqa: E402
from model.loop import measures  # noqa: E402

SEEDS = range(1, 9)
SOURCE_VPP = 0.2
COARSE_PROBE = [(0, 64), (4, 64)]
STOP_PERIODS = 5.9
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

# Where the second code is chosen inside the run. The run pauses after the first cycle's tap 4
# rise, measures its line error and sets the second code before the fourth-period load.
PAUSE_PERIODS = 3.4

# Fine codes to a coarse code, used only to place the first fine code and to guess the fine
# step before any fine code has been measured (24.2 ps against 0.926 ps at tt, 2.5 GHz)
FINE_PER_COARSE = 26

# The second code of a bracket is placed as if the fine step were this much smaller than its
# estimate, so that it overshoots the crossing rather than falls short of it
BRACKET_MARGIN = 0.7
CHOICE_AGREEMENT = 0.05e-12
CODE_RC = ("1k", "10f")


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
    """Cell 1's code inputs, from the first code to the second between the two load strobes.

    Without a second code each input is a DC source through an RC, which the run's own control
    lines set to the chosen code at the pause.
    """
    if second is None:
        lines = [f"V{name} {name}_set 0 {bit * vdd:.4g}\nR{name} {name}_set {name} {CODE_RC[0]}\n"
                 f"C{name} {name} 0 {CODE_RC[1]}" for name, bit in zip(CODE_NAMES, bits(*first))]
        start = " ".join(f"v({name})={bit * vdd:.4g}" for name, bit in zip(CODE_NAMES, bits(*first)))
        return "\n".join(lines) + f"\n.ic {start}"
    switch = CODE_SWITCH_PERIODS * period
    lines = []
    for name, before, after in zip(CODE_NAMES, bits(*first), bits(*second)):
        lines.append(f"V{name} {name} 0 pwl(0 {before * vdd:.4g} {switch:.6e} {before * vdd:.4g} "
                     f"{switch + CODE_EDGE:.6e} {after * vdd:.4g})")
    return "\n".join(lines)


def choose_code(vdd, period, first, slope, rule, name):
    """Control lines that run to the pause, measure the first cycle's line error and set the second fine code.

    rule "bracket" places the second code past the crossing, on the other side of the first;
    rule "nearest" places it at the code nearest the crossing.
    """
    half = f"{vdd / 2:.4g}"
    lines = [f"stop when time = {PAUSE_PERIODS * period:.6e}",
             f"run >& {name}_pause.txt",
             f"meas tran adapt_t0 when v(tap0)={half} rise=1 td={CYCLE_STARTS[0] * period:.6e}"]
    for tap in range(1, 5):
        lines += [f"let adapt_after = adapt_t{tap - 1} + 1e-15",
                  f"meas tran adapt_t{tap} when v(tap{tap})={half} rise=1 td=$&adapt_after"]
    lines.append(f"let adapt_excess = adapt_t4 - adapt_t0 - {period:.6e}")
    if rule == "bracket":
        lines.append(f"let adapt_code = {first[1]} + (1 - 2 * (adapt_excess gt 0)) * "
                     f"(ceil(abs(adapt_excess) / {BRACKET_MARGIN * slope:.6e}) + 1)")
    elif rule == "nearest":
        lines.append(f"let adapt_code = floor({first[1]} - adapt_excess / {slope:.6e} + 0.5)")
    else:
        raise BenchError(f"unknown code rule {rule!r}")

    # fine bits of the chosen code
    for index in range(7):
        lines.append(f"let adapt_f{index} = (floor(adapt_code / {2 ** index}) - 2 * floor(adapt_code / "
                     f"{2 ** (index + 1)})) * {vdd:.4g}")
    lines.append("print adapt_excess adapt_code")
    lines += [f"alter vf{index} dc = $&adapt_f{index}" for index in range(7)]
    lines.append("resume")
    return "\n".join(lines)


def chosen_code(text, folder, name):
    """The second fine code that the run chose and the line error it chose it from."""
    pause = folder / f"{name}_pause.txt"
    if not pause.is_file():
        raise BenchError(f"{name}: the run wrote no pause record")
    try:
        lanes.check_pause(pause.read_text(errors="replace"))
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}; see {pause}") from None
    found = measures(text, ["adapt_code", "adapt_excess"])
    code = found["adapt_code"]
    if code != round(code) or not 0 <= code <= 127:
        raise BenchError(f"{name}: the run chose fine code {code:g}, outside the fine range")
    return int(code), found["adapt_excess"]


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


# Supply of each block, as the core's pins and the spine's, with the lane flops apart
RAILS = {"receiver": "vdda", "line": "vddc", "detectors": "vdda", "divider": "vdda", "spine": "vddc"}


def lanes_deck(corner, header, bias, period, first, second, seed, data_file, stop=None, step=None,
               ripple=None, nets=None, rule=None, slope=None, rails=None, after=""):
    """Receiver, line, detectors, divider, spine and lane flops, first code held, second loaded once.

    Without a second code the run chooses it at the pause by rule, from the fine step slope.
    A ripple (amplitude, frequency, delay) is a sine on vddc.
    """
    stop = stop or STOP_PERIODS * period
    step = step or min(MAX_STEP, period / 200)
    rails = rails or RAILS
    name = Path(data_file).stem
    sources = []
    for rail in dict.fromkeys([*rails.values(), "vlanes"]):
        level = f"sin({{vdd}} {ripple[0]:.4g} {ripple[1]:.6g} {ripple[2]:.6e})" if ripple and rail == "vddc" else "{vdd}"
        sources.append(f"V{rail} {rail} 0 {level}")
    codes = code_sources(corner["vdd"], period, first, second)
    divider = " ".join(f"v(xcore.xdiv.{node})={level * corner['vdd']:.2f}" for node, level in DIVIDER_START.items())
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    levels = includes(corner, LEVELS + ["spine"]).splitlines()
    body = "\n".join(line for line in levels if corner["header"] not in line)
    mismatch = "alterparam mismatch=1\nreset\n" if seed else ""
    run = "run" if second else choose_code(corner["vdd"], period, first, slope, rule, name)
    core_rails = " ".join(rails[block] for block in ("receiver", "line", "detectors", "divider"))
    nets = nets or ["src", *TAPS, *LANES, "xcore.load", *CODE_NETS]
    return f"""* Outquad lanes, corner {corner['name']}, seed {seed or 'none'}
.include {header}
.option seed={seed or 1}
{body}

* supplies
{chr(10).join(sources)}

* forwarded clock through a 50 ohm source
{source(period)}
Rsrc src pad 50

* codes at cell 1's inputs
{codes}

* receiver, line, detectors and divider, as in the top level
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} {core_rails} 0 core
Xspine tap0 tap1 tap2 tap3 {' '.join(LANES)} {rails['spine']} 0 spine

* lane sampling flops
{flops}

* divider count and retime flops
.ic {divider}
{zero_code(corner["vdd"])}

* receiver at its own bias, so the coupling capacitor starts charged
.ic v(xcore.xrx.in)={bias['in']:.4f} v(xcore.xrx.amp)={bias['amp']:.4f}

.options method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
set wr_singlescale
set wr_vecnames
{mismatch}{run}
{ACCOUNTING}
{after}wrdata {data_file} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""


def run_deck(corner, name, text, stop=None):
    """Write and run one deck; its log text, CPU seconds and the fine code it chose, if any."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, cpu = ngspice(deck, folder / f"{name}.log", stop=stop)
    if "ic on non-existent node" in log.lower():
        raise BenchError(f"{name}: an initial condition names a node that does not exist; see {name}.log")
    chosen = chosen_code(log, folder, name) if "adapt_code" in text else (None, None)
    return log, cpu, chosen


def run_codes(corner, header, bias, period, first, second, seed, name, rule=None, slope=None):
    """One transient: its waveforms, CPU time and the second code, chosen in the run when none is given."""
    folder = corner["dir"]
    deck = lanes_deck(corner, header, bias, period, first, second, seed, f"{name}.txt", rule=rule, slope=slope)
    _, cpu, (chosen, excess) = run_deck(corner, name, deck, stop=STOP_PERIODS * period)
    if second is None:
        check_choice(name, first, chosen, excess, slope, rule)
        second = (first[0], chosen)
    names = ["v(src)", *(f"v({net})" for net in TAPS + LANES), "v(xcore.load)", *(f"v({net})" for net in CODE_NETS)]
    time, waves = measure.load_wrdata(folder / f"{name}.txt", names)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {net[2:-1]: wave[keep] for net, wave in waves.items()}
    check_strobe(time, waves["xcore.load"], period, corner["vdd"], name)
    return time, waves, cpu, second, excess


def check_choice(name, first, chosen, excess, slope, rule):
    """The code that the run chose must follow the rule from the line error it printed."""
    expected = lanes.next_fine(first[1], excess, slope, rule, BRACKET_MARGIN if rule == "bracket" else 1.0)
    if chosen != expected or (rule == "bracket" and chosen == first[1]):
        raise BenchError(f"{name}: the run chose fine {chosen} from a line error of {excess * 1e12:+.3f} ps at "
                         f"fine {first[1]}, where the {rule} rule gives {expected}")


def check_strobe(time, load, period, vdd, name):
    """The load strobe must be high through the second and fourth periods alone."""
    samples = np.array([moment for moment, _ in STROBE_CHECK]) * period
    expected = np.array([level for _, level in STROBE_CHECK], dtype=bool)
    seen = np.interp(samples, time, load) > vdd / 2
    if np.any(seen != expected):
        raise BenchError(f"{name}: load strobe reads {seen.astype(int).tolist()} at "
                         f"{(samples / period).tolist()} periods, expected {expected.astype(int).tolist()}")


def check_held(time, waves, moments, code, vdd):
    """Every cell must hold code at each of the given moments."""
    wanted = sum(bit << index for index, bit in enumerate(bits(*code)))
    for cell in range(4):
        held = measure.sample_bus(time, [waves[CODE_NETS[12 * cell + index]] for index in range(12)], moments, vdd / 2)
        if np.any(held != wanted):
            raise BenchError(f"cell {cell + 1} leaves code word {wanted} (coarse {code[0]}, fine {code[1]}) at "
                             f"{moments[np.argmax(held != wanted)] * 1e9:.3f} ns")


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
    spacing, duty = [], []
    for lane in range(4):
        nets = [f"l{lane}_{phase}" for phase in lanes.PHASES]
        edges = lanes.cycle_rises([rises[net] for net in nets], start, period)
        spacing.extend(np.diff(edges) - period / 4)
        for net, rise in zip(nets, edges):
            duty.append(lanes.cycle_duty(rise, measure.crossings(time, waves[net], vdd / 2, "fall"), period))
    slews = []
    for index, tap in enumerate(TAPS):
        begin = start + index * period / 4 - period / 8
        slews.append(lanes.slew(time, waves[tap], vdd, "rise", begin, begin + period / 2))
        slews.append(lanes.slew(time, waves[tap], vdd, "fall", begin + period / 2, begin + period))
    return error, np.array(spacing), np.array(duty), np.array(slews)


def two_codes(corner, header, bias, period, first, second, seed, name, full=True, rule=None, slope=None):
    """Figures of both codes from one transient, the CPU time and the second code."""
    time, waves, cpu, chosen, excess = run_codes(corner, header, bias, period, first, second, seed, name, rule, slope)
    vdd = corner["vdd"]
    figures = tuple(cycle_figures(time, waves, period, vdd, start * period, code, full)
                    for start, code in zip(CYCLE_STARTS, (first, chosen)))

    # the run's own reading of the first cycle must agree with this one
    if second is None and abs(figures[0][0] - excess) > CHOICE_AGREEMENT:
        raise BenchError(f"{name}: the run read a first-cycle line error of {excess * 1e12:+.3f} ps, "
                         f"the waveforms {figures[0][0] * 1e12:+.3f} ps")
    return figures + (cpu, chosen)


def coarse_point(corner, header, bias, period, log):
    """Coarse code of the lock without mismatch, a first fine code and a guess of the fine step."""
    (zero, *_), (four, *_), cpu, _ = two_codes(corner, header, bias, period, *COARSE_PROBE, 0, "probe_coarse",
                                               full=False)
    step = (four - zero) / (COARSE_PROBE[1][0] - COARSE_PROBE[0][0])
    log.append(f"no mismatch, coarse 0 fine 64: line error {zero * 1e12:+.2f} ps; coarse 4 fine 64: "
               f"{four * 1e12:+.2f} ps, so {step * 1e12:.2f} ps a coarse code on the whole line")
    progress(log[-1])
    if step <= 0:
        raise BenchError(f"the line does not lengthen with the coarse code ({step * 1e12:.3f} ps a code)")
    coarse = int(np.clip(round(-zero / step), 0, 31))

    # place the first fine code from the residual at fine 64
    lsb = step / FINE_PER_COARSE
    fine = int(np.clip(round(64 - (zero + coarse * step) / lsb), 0, 127))
    log.append(f"coarse {coarse}, first fine code {fine} from a guessed {lsb * 1e12:.3f} ps a fine code")
    return coarse, fine, lsb, cpu


def at_lock(corner, header, bias, period, first, slope, seed, log, rows):
    """Spacing errors, duties and tap slews of one seed at its own lock point, and that point."""
    name = f"seed{seed}" if seed else "nominal"
    before, after, cpu, second = two_codes(corner, header, bias, period, first, None, seed, name,
                                           rule="bracket", slope=slope)
    weight = lanes.bracket_weight(before[0], after[0])
    spacing, duty, slews = (lanes.interpolate(before[index], after[index], weight) for index in (1, 2, 3))
    lock = first[1] + weight * (second[1] - first[1])
    measured = (after[0] - before[0]) / (second[1] - first[1])
    label = f"seed {seed}" if seed else "no mismatch"
    log.append(f"{label}: line error {before[0] * 1e12:+.2f} ps at fine {first[1]}, {after[0] * 1e12:+.2f} ps "
               f"at fine {second[1]} (chosen in the run), lock at fine {lock:.2f}, "
               f"{measured * 1e12:.3f} ps a fine code")
    log.append("  tap slews 20-80 % (rise/fall, ps): " + "  ".join(
        f"tap{tap} {slews[2 * tap] * 1e12:.2f}/{slews[2 * tap + 1] * 1e12:.2f}" for tap in range(5)))
    log.append(f"  tap 0 less tap 4 slew: rise {(slews[0] - slews[8]) * 1e12:+.2f} ps, "
               f"fall {(slews[1] - slews[9]) * 1e12:+.2f} ps")
    for index, net in enumerate(LANES):
        rows.append(f"{seed:4d}  {net:7s} {spacing[index] * 1e12:+8.3f} {duty[index]:8.3f}")
    progress(f"{label}: lock at fine {lock:.2f}, worst spacing {lanes.worst_signed(spacing) * 1e12:+.3f} ps, "
             f"worst duty {lanes.worst_signed(duty, 50.0):.3f} %, CPU {cpu:.0f} s")
    return spacing, duty, cpu, lock, measured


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

    # Find the coarse code without mismatch
    coarse, fine, lsb, cpu = coarse_point(corner, header, bias, period, log)
    rows = []

    # Find the lock point without mismatch and measure the line there
    spacing, duty, seconds, lock, slope = at_lock(corner, header, bias, period, (coarse, fine), lsb, 0, log, rows)
    cpu += seconds
    log.append(f"no mismatch: {spacing_summary(spacing)}; duty {lanes.worst_signed(duty, 50.0):.3f} %")
    if slope <= 0:
        raise BenchError(f"the line does not lengthen with the fine code ({slope * 1e12:.3f} ps a code)")
    first = (coarse, int(round(lock)))
    log.append(f"every seed starts at coarse {coarse} fine {first[1]} and chooses its second fine code "
               f"from its own line error there and the guessed {lsb * 1e12:.3f} ps a fine code")

    # Run each seed at its own two codes
    # The guessed step spans the coarse probe's four codes. The nominal run's own step spans its two
    # codes only, where a small local step can push a seed's second code far past its crossing.
    spacings, duties = [], []
    for seed in SEEDS:
        spacing, duty, seconds, *_ = at_lock(corner, header, bias, period, first, lsb, seed, log, rows)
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
