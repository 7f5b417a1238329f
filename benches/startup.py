#!/usr/bin/env python3
"""Start-up load bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402
from lanes import LANES, TAPS, header_without_seed, receiver_start, settled_receiver, source  # noqa: E402
from loop import CODE_NAMES, LEVELS, SOURCE_VPP, bits  # noqa: E402

from model import measure, startup  # noqa: E402

TOP = "xtop.xcore"
# Every retime flop of the line starts at a long code, as a power-up can leave it. Each code gives
# cell 1 a delay that puts a falling edge of tap 1 within 15 ps of the load strobe's rise at 2.5 GHz,
# so the capture there is marginal and the next falling edge must take the code.
START_CODES = {"tt": (28, 23), "ss": (23, 23)}
# Codes near the lock at 2.5 GHz, held at the code pins
DRIVEN_CODES = {"tt": (5, 19), "ss": (2, 3)}
# The divider's count one period before the legal cycle's load strobe, with both strobe flops high
# and the gate holding the strobe low, so that no strobe starts at time zero
DIVIDER_START = {"o0": 1, "o1": 0, "o2": 1, "o3": 1, "lb": 1, "le": 1, "hb": 1, "ld": 0, "led": 0, "nb": 1}
STROBES = 2
STOP_PERIODS = 12
# The waves are read from a tenth of a period on: the nodes set at time zero move at the first step,
# and with every flop at coarse 31 fine 127 the strobe net rose from 0 to 0.40 V and fell below half
# the supply within 1 ps (ss, 2.0 GHz)
SETTLE_PERIODS = 0.1
MAX_STEP = 2e-12
# Power-up runs, outside CI: supplies ramped from zero with no initial condition, each device's
# threshold offset drawn from the seed, for this long
POWER_UP_RAMP = 0.5e-9
POWER_UP_STOP = 10e-9
TAP_NETS = [f"xtop.{tap}" for tap in TAPS]
CELL1 = [f"{TOP}.xline.qa{index}" for index in range(12)]
CELL4 = [f"{TOP}.xline.qd{index}" for index in range(12)]


def chosen_code(variable, table, corner):
    """The code that the environment names as coarse,fine, or the corner's entry of table."""
    text = os.environ.get(variable, "").strip()
    if not text:
        if corner not in table:
            raise BenchError(f"no code for corner {corner}; set {variable} to coarse,fine")
        return table[corner]
    try:
        coarse, fine = (int(part) for part in text.split(","))
    except ValueError:
        raise BenchError(f"{variable}={text!r} is not coarse,fine") from None
    if not (0 <= coarse <= 31 and 0 <= fine <= 127):
        raise BenchError(f"{variable}={text!r} is outside coarse 0 to 31, fine 0 to 127")
    return coarse, fine


def code_start(vdd, code):
    """Initial conditions that start every retime flop of the line holding code."""
    lines = []
    for cell, outputs in zip(range(1, 5), "abcd"):
        for index, bit in enumerate(bits(*code)):
            flop = f"{TOP}.xline.x{cell}.xr{index}"
            high, low = bit * vdd, (1 - bit) * vdd
            lines.append(f".ic v({TOP}.xline.q{outputs}{index})={high:.4g} v({flop}.dm)={high:.4g} "
                         f"v({flop}.a)={low:.4g} v({flop}.b)={high:.4g} v({flop}.qb)={low:.4g}")
    return "\n".join(lines)


def clock_source(period, sine):
    """The forwarded clock at the pad's mean level at time zero, with 20 ps edges or as a sine."""
    if sine:
        return f"Vsrc src 0 sin(0 {SOURCE_VPP / 2:.4g} {1 / period:.6g} 0 0 180)"
    return source(period)


def start_lines(vdd, state, start, driven):
    """Initial conditions of a run from a start code, or nothing for a power-up from zero."""
    if state is None:
        return "* power-up from zero: no initial condition"
    divider = " ".join(f"v({TOP}.xdiv.{node})={level * vdd:.4g}" for node, level in DIVIDER_START.items())
    pins = " ".join(f"v({name})={bit * vdd:.4g}" for name, bit in zip(CODE_NAMES, bits(*driven)))
    return f"""* receiver settled, divider one period before its load strobe, code pins at their levels, every
* retime flop at the start code
* The strobe net is set low too, since the nodes that start high would otherwise lift it through
* the enable devices at time zero.
{receiver_start(state, f'{TOP}.xrx')}
.ic {divider} v({TOP}.load)=0
.ic {pins}
{code_start(vdd, start)}"""


def startup_deck(corner, header, period, state, start, driven, data_file, seed=0, sine=False):
    """The top level with the logic's pin loads and the code pins at driven.

    With state, the receiver starts settled and the line's flops at start. Without it, the
    supplies ramp from zero and seed draws the threshold offsets.
    """
    vdd = corner["vdd"]
    stop = STOP_PERIODS * period if state is not None else POWER_UP_STOP
    ramp = f"pwl(0 0 {POWER_UP_RAMP:.4g} {{vdd}})" if state is None else "{vdd}"
    mismatch = "alterparam mismatch=1\nreset\n" if seed else ""
    ties = "\n".join(f"Xpin_{name} 0 vddd {'vddd' if bit else '0'} {name} BUFx2_ASAP7_75t_R"
                     for name, bit in zip(CODE_NAMES, bits(*driven)))
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    nets = [*TAP_NETS, f"{TOP}.load", *CELL1, *CELL4]
    saved = " ".join(f"v({net})" for net in nets)
    levels = includes(corner, LEVELS + ['spine', 'top']).splitlines()
    body = "\n".join(line for line in levels if corner["header"] not in line)
    return f"""* Outquad start-up load, corner {corner['name']}
.include {header}
.option seed={seed or 1}
{body}

* supplies
Vvddc vddc 0 {ramp}
Vvdda vdda 0 {ramp}
Vvddd vddd 0 {ramp}
Vlanes vlanes 0 {ramp}

* forwarded clock through a 50 ohm source
{clock_source(period, sine)}
Rsrc src pad 50

* code pins held by the logic's output buffers
{ties}

* whole circuit as the top level builds it
Xtop pad {' '.join(LANES)} clk_logic late {' '.join(CODE_NAMES)} vddc vdda 0 outquad

* logic clock and decision pins, and the lane sampling flops
Xclk 0 vddd clk_logic clk_buffered BUFx4_ASAP7_75t_R
Xlate 0 vddd clk_buffered late late_qn DFFHQNx1_ASAP7_75t_R
{flops}

{start_lines(vdd, state, start, driven)}

.save {saved}
* abstol and vntol as the power deck's: at tt 11,120 iterations against 23,605, the same strobes and
* codes, and tap 1's falls within 0.12 ps (doc/notes/startup-load.md)
.options method=trap klu abstol=1e-10 vntol=1e-5
.tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e} uic
.control
set wr_singlescale
set wr_vecnames
{mismatch}run
{ACCOUNTING}
wrdata {data_file} {saved}
.endc
.end
"""


def power_up_mode():
    """The seed and source of a power-up run that the environment asks for, or None."""
    text = os.environ.get("OUTQUAD_STARTUP_POWERUP", "").strip()
    if not text:
        return None
    seed, _, kind = text.partition(",")
    if not seed.isdigit() or kind not in ("edges", "sine"):
        raise BenchError(f"OUTQUAD_STARTUP_POWERUP={text!r} is not SEED,edges or SEED,sine")
    return int(seed), kind == "sine"


def read_run(folder, period, vdd, driven, power_up, log):
    """Cell 1's misses and the line at the end from a finished run's waves, with a log line a strobe."""
    # Read the strobes, cell 1's code after each and the tap 1 falls around each
    names = [f"v({net})" for net in TAP_NETS + [f"{TOP}.load"]] + [f"v({net})" for net in CELL1 + CELL4]
    time, waves = measure.load_wrdata(folder / "startup.txt", names)
    keep = np.concatenate(([True], np.diff(time) > 0)) & (time >= SETTLE_PERIODS * period)
    time = time[keep]
    waves = {name: wave[keep] for name, wave in waves.items()}
    pairs = startup.strobes(time, waves[f"v({TOP}.load)"], vdd, open_end=power_up)
    if power_up:
        pairs = [(rise, fall) for rise, fall in pairs if fall + period / 2 < time[-1]]
    if len(pairs) < STROBES or (len(pairs) != STROBES and not power_up):
        raise BenchError(f"{len(pairs)} whole load strobes in the run, expected {STROBES}"
                         + (" or more" if power_up else ""))
    wanted = startup.code_word(bits(*driven))
    first = startup.codes_after(time, [waves[f"v({net})"] for net in CELL1], vdd, pairs, period / 2)
    last = startup.codes_after(time, [waves[f"v({net})"] for net in CELL4], vdd, pairs, period / 2)
    tap1_falls = measure.crossings(time, waves["v(xtop.tap1)"], vdd / 2, "fall")
    rises = [measure.crossings(time, waves[f"v({net})"], vdd / 2, "rise") for net in TAP_NETS]
    for index, ((rise, fall), code, code4) in enumerate(zip(pairs, first, last)):
        offsets = startup.falls_under(tap1_falls, rise, fall, period)
        before = rises[0][rises[0] < rise]
        lag = f"rising {(rise - before[-1]) * 1e12:.1f} ps after tap 0" if before.size else "before any tap 0 rise"
        log.append(f"strobe {index + 1}: {rise * 1e12:.1f} to {fall * 1e12:.1f} ps, {lag}; tap 1 falls at "
                   + ", ".join(f"{offset * 1e12:+.1f}" for offset in offsets)
                   + f" ps from its rise; then cell 1 holds coarse {code & 31} fine {code >> 5}, "
                   f"cell 4 coarse {code4 & 31} fine {code4 >> 5}")
    missed = startup.misses(first, wanted)

    # Read the line at the run's end, from a tap 0 rise to the tap 4 rise that it becomes
    anchor = rises[0][rises[0] < time[-1] - 4 * period][-1]
    error = startup.line_length(rises, anchor, period)
    log.append(f"line at the end: {error * 1e12:+.1f} ps against one period, from the tap 0 rise at "
               f"{anchor * 1e9:.3f} ns to the tap 4 rise that it becomes")
    log.append(f"cell 1 misses the driven code after {missed} of the strobes from the second on")
    return missed, error


def main():
    corner = environment()
    if not corner["fclk"]:
        raise BenchError("SIGNOFF_FCLK is not set; the row names its frequency")
    period = 1.0 / corner["fclk"]
    vdd = corner["vdd"]
    power_up = power_up_mode()
    start = None if power_up else chosen_code("OUTQUAD_STARTUP_CODE", START_CODES, corner["name"])
    driven = chosen_code("OUTQUAD_STARTUP_DRIVEN", DRIVEN_CODES, corner["name"])
    folder = corner["dir"]
    header = header_without_seed(corner)
    if power_up:
        seed, sine = power_up
        log = [f"Power-up at {corner['name']}, {corner['fclk'] / 1e9:g} GHz (schematic, whole circuit, "
               f"{'no mismatch' if seed == 0 else f'mismatch seed {seed}'}, "
               f"{'a sine' if sine else '20 ps edges'} at the pad): supplies from zero, "
               f"code pins at coarse {driven[0]} fine {driven[1]}"]
    else:
        seed, sine = 0, False
        log = [f"Start-up load at {corner['name']}, {corner['fclk'] / 1e9:g} GHz (schematic, whole circuit, "
               f"no mismatch): every retime flop starts at coarse {start[0]} fine {start[1]}, "
               f"code pins at coarse {driven[0]} fine {driven[1]}"]
    progress(log[0])

    # Settle the receiver alone under the clock, unless the run powers up from zero
    state, cpu = (None, 0.0) if power_up else settled_receiver(corner, period, log)

    # Run the whole circuit through its load strobes
    stop = POWER_UP_STOP if power_up else STOP_PERIODS * period
    deck = folder / "startup.sp"
    deck.write_text(startup_deck(corner, header, period, state, start, driven, "startup.txt", seed, sine))
    text, seconds = ngspice(deck, folder / "startup.log", stop=stop)
    cpu += seconds
    if "ic on non-existent node" in text.lower():
        raise BenchError("an initial condition names a node that does not exist; see startup.log")

    # Read cell 1's codes and the line
    missed, error = read_run(folder, period, vdd, driven, bool(power_up), log)
    log.append(f"CPU {cpu:.0f} s")
    (folder / "startup_log.txt").write_text("\n".join(log) + "\n")
    for line in log[1:]:
        progress(line)
    print(f"load_misses = {missed}")
    print(f"line_error_ps = {error * 1e12:.3f}")


if __name__ == "__main__":
    run_bench(main, "startup")
