#!/usr/bin/env python3
"""Start-up load bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402
from lanes import LANES, TAPS, receiver_start, settled_receiver, source  # noqa: E402
from loop import CODE_NAMES, LEVELS, bits  # noqa: E402

from model import measure, startup  # noqa: E402

TOP = "xtop.xcore"
# Every retime flop of the line starts at a long code, as a power-up can leave it. Each code gives
# cell 1 a delay that puts a falling edge of tap 1 within 15 ps of the load strobe's rise at 2.5 GHz
# in the circuit with the strobe of one period, where cell 1 then kept it.
START_CODES = {"tt": (28, 23), "ss": (19, 23)}
# Lock codes at 2.5 GHz, as the search and acquisition reach them, held at the code pins
DRIVEN_CODES = {"tt": (5, 19), "ss": (2, 3)}
# The divider's count one period before the legal cycle's load strobe, with the strobe low
DIVIDER_START = {"o0": 1, "o1": 0, "o2": 1, "o3": 1, "lb": 1, "hb": 1}
STROBES = 2
STOP_PERIODS = 12
MAX_STEP = 2e-12
TAP_NETS = [f"xtop.{tap}" for tap in TAPS]
CELL1 = [f"{TOP}.xline.qa{index}" for index in range(12)]
CELL4 = [f"{TOP}.xline.qd{index}" for index in range(12)]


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


def startup_deck(corner, period, state, start, driven, data_file):
    """The top level with the logic's pin loads, the line's flops at start and the code pins at driven."""
    vdd = corner["vdd"]
    stop = STOP_PERIODS * period
    ties = "\n".join(f"Xpin_{name} 0 vddd {'vddd' if bit else '0'} {name} BUFx2_ASAP7_75t_R"
                     for name, bit in zip(CODE_NAMES, bits(*driven)))
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    divider = " ".join(f"v({TOP}.xdiv.{node})={level * vdd:.4g}" for node, level in DIVIDER_START.items())
    nets = [*TAP_NETS, f"{TOP}.load", *CELL1, *CELL4]
    saved = " ".join(f"v({net})" for net in nets)
    return f"""* Outquad start-up load, corner {corner['name']}
{includes(corner, LEVELS + ['spine', 'top'])}

* supplies
Vvddc vddc 0 {{vdd}}
Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vdd}}
Vlanes vlanes 0 {{vdd}}

* forwarded clock through a 50 ohm source
{source(period)}
Rsrc src pad 50

* code pins held by the logic's output buffers
{ties}

* whole circuit as the top level builds it
Xtop pad {' '.join(LANES)} clk_logic late {' '.join(CODE_NAMES)} vddc vdda 0 outquad

* logic clock and decision pins, and the lane sampling flops
Xclk 0 vddd clk_logic clk_buffered BUFx4_ASAP7_75t_R
Xlate 0 vddd clk_buffered late late_qn DFFHQNx1_ASAP7_75t_R
{flops}

* receiver settled, divider one period before its load strobe, every retime flop at the start code
{receiver_start(state, f'{TOP}.xrx')}
.ic {divider}
{code_start(vdd, start)}

.save {saved}
.options method=trap klu
.tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e} uic
.control
set wr_singlescale
set wr_vecnames
run
{ACCOUNTING}
wrdata {data_file} {saved}
.endc
.end
"""


def main():
    corner = environment()
    if not corner["fclk"]:
        raise BenchError("SIGNOFF_FCLK is not set; the row names its frequency")
    if corner["name"] not in START_CODES:
        raise BenchError(f"no start code for corner {corner['name']}")
    period = 1.0 / corner["fclk"]
    vdd = corner["vdd"]
    start, driven = START_CODES[corner["name"]], DRIVEN_CODES[corner["name"]]
    folder = corner["dir"]
    log = [f"Start-up load at {corner['name']}, {corner['fclk'] / 1e9:g} GHz (schematic, whole circuit, "
           f"no mismatch): every retime flop starts at coarse {start[0]} fine {start[1]}, "
           f"code pins at coarse {driven[0]} fine {driven[1]}"]
    progress(log[0])

    # Settle the receiver alone under the clock
    state, cpu = settled_receiver(corner, period, log)

    # Run the whole circuit through two load strobes
    deck = folder / "startup.sp"
    deck.write_text(startup_deck(corner, period, state, start, driven, "startup.txt"))
    text, seconds = ngspice(deck, folder / "startup.log", stop=STOP_PERIODS * period)
    cpu += seconds
    if "ic on non-existent node" in text.lower():
        raise BenchError("an initial condition names a node that does not exist; see startup.log")

    # Read the strobes, cell 1's code after each and the tap 1 falls around each
    names = [f"v({net})" for net in TAP_NETS + [f"{TOP}.load"]] + [f"v({net})" for net in CELL1 + CELL4]
    time, waves = measure.load_wrdata(folder / "startup.txt", names)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {name: wave[keep] for name, wave in waves.items()}
    pairs = startup.strobes(time, waves[f"v({TOP}.load)"], vdd)
    if len(pairs) != STROBES:
        raise BenchError(f"{len(pairs)} whole load strobes in the run, expected {STROBES}")
    wanted = startup.code_word(bits(*driven))
    first = startup.codes_after(time, [waves[f"v({net})"] for net in CELL1], vdd, pairs, period / 2)
    last = startup.codes_after(time, [waves[f"v({net})"] for net in CELL4], vdd, pairs, period / 2)
    tap1_falls = measure.crossings(time, waves["v(xtop.tap1)"], vdd / 2, "fall")
    for index, ((rise, fall), code, code4) in enumerate(zip(pairs, first, last)):
        offsets = startup.falls_under(tap1_falls, rise, fall, period)
        log.append(f"strobe {index + 1}: {rise * 1e12:.1f} to {fall * 1e12:.1f} ps, tap 1 falls at "
                   + ", ".join(f"{offset * 1e12:+.1f}" for offset in offsets)
                   + f" ps from its rise; then cell 1 holds coarse {code & 31} fine {code >> 5}, "
                   f"cell 4 coarse {code4 & 31} fine {code4 >> 5}")
    missed = startup.misses(first, wanted)

    # Read the line at the run's end, from a tap 0 rise to the tap 4 rise that it becomes
    rises = [measure.crossings(time, waves[f"v({net})"], vdd / 2, "rise") for net in TAP_NETS]
    anchor = rises[0][rises[0] < time[-1] - 4 * period][-1]
    error = startup.line_length(rises, anchor, period)
    log.append(f"line at the end: {error * 1e12:+.1f} ps against one period, from the tap 0 rise at "
               f"{anchor * 1e9:.3f} ns to the tap 4 rise that it becomes")
    log.append(f"cell 1 misses the driven code after {missed} of the strobes from the second on")
    log.append(f"CPU {cpu:.0f} s")
    (folder / "startup_log.txt").write_text("\n".join(log) + "\n")
    for line in log[1:]:
        progress(line)
    print(f"load_misses = {missed}")
    print(f"line_error_ps = {error * 1e12:.3f}")


if __name__ == "__main__":
    run_bench(main, "startup")
