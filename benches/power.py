#!/usr/bin/env python3
"""Power bench at the lock code"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ACCOUNTING, BenchError, environment, includes, ngspice, progress, run_bench  # noqa: E402
from loop import CODE_NAMES, LEVELS, SOURCE_EDGE, SOURCE_VPP, SUPPLY_RAMP, bits, near_lock  # noqa: E402

from model.loop import measures, ngspice_usage  # noqa: E402


# Eight-period means of the total supply current from 12 and from 20 periods differed by 0.004 %
# at tt 2.5 GHz, and the one from 8 periods read 1.4 % low (doc/notes/power-bench-time.md)
SETTLE_PERIODS = 12
MEASURE_PERIODS = 8
LANES = [f"l{lane}_{phase}" for lane in range(4) for phase in (0, 90, 180, 270)]
SUPPLIES = {"receiver": "vrx", "line": "vline", "detectors": "vpd", "divider": "vdiv", "spine": "vspine"}


def power_deck(corner, period, coarse, fine):
    half = SOURCE_VPP / 2
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    codes = "\n".join(f"V{name} {name} 0 {bit * corner['vdd']:.4g}" for name, bit in zip(CODE_NAMES, bits(coarse, fine)))
    supplies = "\n".join(f"V{node} {node} 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})" for node in [*SUPPLIES.values(), "vlanes"])
    flops = "\n".join(f"Xflop_{lane} 0 vlanes {lane} 0 qn_{lane} DFFHQNx1_ASAP7_75t_R" for lane in LANES)
    measures = "\n".join(
        f".meas tran i_{block} avg i(V{node}) from={SETTLE_PERIODS * period:.6e} to={stop:.6e}"
        for block, node in SUPPLIES.items())
    return f"""* Outquad power at the lock code, corner {corner['name']}
{includes(corner, LEVELS + ['spine'])}

* one supply a block, so each share is measured apart, ramped from zero
{supplies}

* forwarded clock through a 50 ohm source
Vsrc src 0 pulse({-half} {half} 0 {SOURCE_EDGE} {SOURCE_EDGE} {period / 2 - SOURCE_EDGE} {period})
Rsrc src pad 50

* lock code
{codes}

* receiver, line, detectors, divider and spine, as in the top level
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late {' '.join(CODE_NAMES)} vrx vline vpd vdiv 0 core
Xspine tap0 tap1 tap2 tap3 {' '.join(LANES)} vspine 0 spine

* lane sampling flops, on a supply of their own
{flops}

{measures}
.save {' '.join(f'i(V{node})' for node in SUPPLIES.values())}
* KLU: 495 s of transient analysis against SPARSE's 579 s at tt 2.5 GHz. abstol and vntol as the cell bench's:
* 3 % fewer iterations, every supply's mean current the same within 1e-5 of itself (doc/notes/power-bench-time.md)
.options method=trap klu abstol=1e-10 vntol=1e-5
.tran 2p {stop:.6e} uic
.control
run
{ACCOUNTING}
* in batch mode a deck with .meas lines runs its transient again after the control block
quit
.endc
.end
"""


def main():
    corner = environment()
    fclk = corner["fclk"] or 2.5e9
    period = 1.0 / fclk
    estimate = []
    coarse, fine, estimate_cpu = near_lock(corner, period, estimate)
    fine = int(np.clip(round(fine), 0, 127))
    deck = corner["dir"] / "power.sp"
    deck.write_text(power_deck(corner, period, coarse, fine))
    text, cpu = ngspice(deck, corner["dir"] / "power.log", stop=(SETTLE_PERIODS + MEASURE_PERIODS) * period)

    # Read each supply's mean current
    _, points = ngspice_usage(text)
    currents = measures(text, [f"i_{block}" for block in SUPPLIES])
    shares = {block: -currents[f"i_{block}"] * corner["vdd"] * 1e3 for block in SUPPLIES}
    total = sum(shares.values())
    lines = [f"Power at {corner['name']}, {fclk / 1e9:g} GHz, coarse {coarse} fine {fine} (schematic)", *estimate]
    lines += [f"{block:10s} {value:7.4f} mW" for block, value in shares.items()]
    lines += [f"{'total':10s} {total:7.4f} mW",
              f"CPU: open loop {estimate_cpu:.0f} s, power run {cpu:.0f} s ({points} time points)"]
    (corner["dir"] / "power_log.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        progress(line)
    if min(shares.values()) <= 0:
        raise BenchError("a block drew no current; the run is not trustworthy")
    print(f"power_mw = {total:.4f}")
    for block, value in shares.items():
        print(f"power_{block}_mw = {value:.4f}")


if __name__ == "__main__":
    run_bench(main, "power")
