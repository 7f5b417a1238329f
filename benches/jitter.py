#!/usr/bin/env python3
"""Supply-ripple jitter bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, environment, ngspice, progress, run_bench  # noqa: E402
from lanes import CODE_NETS, LANES, coarse_point, header_without_seed, lanes_deck, receiver_bias  # noqa: E402
from loop import bits  # noqa: E402

from model import lanes, measure  # noqa: E402

RIPPLE_VPP = 10e-3
RIPPLE_HZ = 50e6
# The lags settle from the initial conditions with a time constant of about 1 ns (phase 0 lags
# 1.0 ps long at 1.6 ns and 0.02 ps at 4.6 ns, tt 2.0 GHz), so the window starts after 5 ns
SETTLE = 5e-9
POINTS_A_PERIOD = 200

# The window runs from a trough of the ripple to the next crest and on past it by the line's
# response time, so the supply passes every level it takes once, in order.
RESPONSE = 1e-9

# Fine codes to a coarse code, only to place the held fine code near the lock from the coarse
# probe (26.2 at tt, 32.8 at ss and 20.1 at ff, 2.5 GHz, in the loop bench's probes)
FINE_PER_COARSE = 26


def main():
    corner = environment()
    if not corner["fclk"]:
        raise BenchError("SIGNOFF_FCLK is not set; the row names its frequencies")
    period = 1.0 / corner["fclk"]
    folder = corner["dir"]
    header = header_without_seed(corner)
    bias = receiver_bias(corner)
    log = [f"Jitter at {corner['name']}, {corner['fclk'] / 1e9:g} GHz, {RIPPLE_VPP * 1e3:g} mVpp "
           f"{RIPPLE_HZ / 1e6:g} MHz on vddc (schematic, receiver, line, spine and lane flops)"]

    # Place the code near the lock from the coarse probe
    coarse, residue, step, cpu = coarse_point(corner, header, bias, period, log)
    code = (coarse, int(np.clip(round(64 - residue / (step / FINE_PER_COARSE)), 0, 127)))
    log.append(f"codes held at coarse {code[0]} fine {code[1]}, placed from a line error of "
               f"{residue * 1e12:+.2f} ps at fine 64 with {FINE_PER_COARSE} fine codes a coarse code")
    progress(log[-1])

    # Run from a trough of the ripple to past the next crest
    start = np.ceil(SETTLE / period - 1e-9) * period
    window = 0.5 / RIPPLE_HZ + RESPONSE
    stop = start + window + period
    phase = -90.0 - 360.0 * RIPPLE_HZ * start
    deck = folder / "jitter.sp"
    deck.write_text(lanes_deck(corner, header, bias, period, code, code, 0, "jitter.txt", stop=stop,
                               step=period / POINTS_A_PERIOD, ripple=(RIPPLE_VPP / 2, RIPPLE_HZ, phase),
                               nets=["src", *LANES, *CODE_NETS]))
    text, seconds = ngspice(deck, folder / "jitter.log", stop=stop)
    cpu += seconds
    if "ic on non-existent node" in text.lower():
        raise BenchError("jitter: an initial condition names a node that does not exist; see jitter.log")

    # Measure each lane end against the source edge that starts its period
    time, waves = measure.load_wrdata(folder / "jitter.txt", ["v(src)", *(f"v({net})" for net in LANES + CODE_NETS)])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]

    # Check that every cell holds the code through the window
    moments = np.arange(start, start + window, period / 4)
    wanted = sum(bit << index for index, bit in enumerate(bits(*code)))
    for cell in range(4):
        held = measure.sample_bus(time, [waves[f"v({CODE_NETS[12 * cell + index]})"][keep] for index in range(12)],
                                  moments, corner["vdd"] / 2)
        if np.any(held != wanted):
            raise BenchError(f"cell {cell + 1} leaves code word {wanted} at {moments[np.argmax(held != wanted)] * 1e9:.3f} ns")
    inputs = measure.crossings(time, waves["v(src)"][keep], 0.0, "fall")
    inputs = inputs[(inputs >= start - period) & (inputs < start + window)]
    worst, worst_net = -1.0, None
    log.append("lane end  edges  mean lag (ps)  peak-to-peak (ps)")
    for net in LANES:
        rises = measure.crossings(time, waves[f"v({net})"][keep], corner["vdd"] / 2, "rise")
        rises = rises[(rises >= start) & (rises < start + window)]
        spread, lags = lanes.jitter_pp(inputs, rises, period)
        log.append(f"{net:8s} {rises.size:6d} {np.mean(lags) * 1e12:14.2f} {spread * 1e12:18.3f}")
        if spread > worst:
            worst, worst_net = spread, net
    log.append(f"worst {worst_net}: {worst * 1e12:.3f} ps peak to peak over {window * 1e9:g} ns, "
               f"from a ripple trough to {RESPONSE * 1e9:g} ns past its crest")
    log.append(f"CPU {cpu:.0f} s")
    (folder / "jitter_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-2:]:
        progress(line)
    print(f"jitter_pp_ps = {worst * 1e12:.4f}")


if __name__ == "__main__":
    run_bench(main, "jitter")
