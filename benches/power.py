#!/usr/bin/env python3
"""Power bench at the lock code"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, environment, progress, run_bench  # noqa: E402
from lanes import (CODE_NETS, check_choice, check_held, coarse_point, header_without_seed, lanes_deck, receiver_bias,  # noqa: E402
                   run_deck)

from model import measure  # noqa: E402
from model.loop import measures, ngspice_usage  # noqa: E402

# The second load ends before 5 periods. Three more let the divider return to its own cycle.
SETTLE_PERIODS = 8
MEASURE_PERIODS = 8
SUPPLIES = {"receiver": "vrx", "line": "vline", "detectors": "vpd", "divider": "vdiv", "spine": "vspine"}


def main():
    corner = environment()
    fclk = corner["fclk"] or 2.5e9
    period = 1.0 / fclk
    folder = corner["dir"]
    header = header_without_seed(corner)
    bias = receiver_bias(corner)
    lines = [f"Power at {corner['name']}, {fclk / 1e9:g} GHz (schematic, receiver, line, detectors, divider, "
             f"spine and lane flops)"]

    # Find the coarse code and a first fine code
    coarse, fine, lsb, estimate_cpu = coarse_point(corner, header, bias, period, lines)

    # Choose the lock code in the run and average each supply over whole periods after it settles
    begin, stop = SETTLE_PERIODS * period, (SETTLE_PERIODS + MEASURE_PERIODS) * period
    averages = "\n".join(f"meas tran i_{block} avg i(v{node}) from={begin:.6e} to={stop:.6e}"
                         for block, node in SUPPLIES.items())
    deck = lanes_deck(corner, header, bias, period, (coarse, fine), None, 0, "power.txt", stop=stop,
                      nets=["xcore.load", *CODE_NETS], rule="nearest", slope=lsb, rails=SUPPLIES,
                      after=averages + "\n")
    text, cpu, (chosen, excess) = run_deck(corner, "power", deck, stop=stop)
    check_choice("power", (coarse, fine), chosen, excess, lsb, "nearest")
    code = (coarse, chosen)
    _, points = ngspice_usage(text)

    # Check the held code and the divider's one load strobe in the window
    time, waves = measure.load_wrdata(folder / "power.txt", [f"v({net})" for net in ["xcore.load", *CODE_NETS]])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {net[2:-1]: wave[keep] for net, wave in waves.items()}
    check_held(time, waves, np.arange(begin, stop, period / 4), code, corner["vdd"])
    strobes = measure.crossings(time, waves["xcore.load"], corner["vdd"] / 2, "rise")
    strobes = strobes[(strobes >= begin) & (strobes < stop)]
    if strobes.size != 1:
        raise BenchError(f"{strobes.size} load strobes in the {MEASURE_PERIODS}-period window, expected one; "
                         f"the divider is not on its cycle")

    # Read each supply's mean current
    currents = measures(text, [f"i_{block}" for block in SUPPLIES])
    shares = {block: -currents[f"i_{block}"] * corner["vdd"] * 1e3 for block in SUPPLIES}
    total = sum(shares.values())
    lines.append(f"lock code coarse {code[0]} fine {code[1]} (chosen in the run from {excess * 1e12:+.2f} ps at fine {fine}), averaged from "
                 f"{SETTLE_PERIODS} to {SETTLE_PERIODS + MEASURE_PERIODS} periods, load strobe at "
                 f"{strobes[0] / period:.2f} periods")
    lines += [f"{block:10s} {value:7.4f} mW" for block, value in shares.items()]
    lines += [f"{'total':10s} {total:7.4f} mW",
              f"CPU: coarse probe {estimate_cpu:.0f} s, power run {cpu:.0f} s ({points} time points)"]
    (folder / "power_log.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        progress(line)
    if min(shares.values()) <= 0:
        raise BenchError("a block drew no current; the run is not trustworthy")
    print(f"power_mw = {total:.4f}")
    for block, value in shares.items():
        print(f"power_{block}_mw = {value:.4f}")


if __name__ == "__main__":
    run_bench(main, "power")
