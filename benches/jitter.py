#!/usr/bin/env python3
"""Supply-ripple jitter bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, environment, progress, run_bench  # noqa: E402
from lanes import (CODE_NETS, LANES, PAUSE_PERIODS, TAPS, check_choice, check_held, coarse_point, header_without_seed,  # noqa: E402
                   lanes_deck, receiver_bias, run_deck)

from model import lanes, measure  # noqa: E402

RIPPLE_VPP = 10e-3
RIPPLE_HZ = 50e6
START_PERIODS = 5
POINTS_A_PERIOD = 200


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

    # Find the coarse code and a first fine code
    coarse, fine, lsb, cpu = coarse_point(corner, header, bias, period, log)

    # Choose the lock code in the run, then hold it through one whole ripple period
    # The ripple starts at the pause, so the code is chosen on a quiet supply.
    start = START_PERIODS * period
    window = 1.0 / RIPPLE_HZ
    stop = start + window + period
    deck = lanes_deck(corner, header, bias, period, (coarse, fine), None, 0, "jitter.txt", stop=stop,
                      step=period / POINTS_A_PERIOD, ripple=(RIPPLE_VPP / 2, RIPPLE_HZ, PAUSE_PERIODS * period),
                      nets=["src", *TAPS, *LANES, *CODE_NETS], rule="nearest", slope=lsb)
    _, seconds, (chosen, excess) = run_deck(corner, "jitter", deck, stop=stop)
    cpu += seconds
    check_choice("jitter", (coarse, fine), chosen, excess, lsb, "nearest")
    code = (coarse, chosen)

    # Read the waveforms
    time, waves = measure.load_wrdata(folder / "jitter.txt", [f"v({net})" for net in ["src", *TAPS, *LANES, *CODE_NETS]])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    waves = {net[2:-1]: wave[keep] for net, wave in waves.items()}

    # Check that every cell holds the code through the window
    check_held(time, waves, np.arange(start, start + window, period / 4), code, corner["vdd"])

    # Log the line error at the held code
    rises = [measure.crossings(time, waves[tap], corner["vdd"] / 2, "rise") for tap in TAPS]
    anchors = rises[0][(rises[0] >= start) & (rises[0] < start + window)]
    errors = np.array([lanes.line_error(rises, anchor, period) for anchor in anchors])
    log.append(f"codes held at coarse {code[0]} fine {code[1]} (chosen in the run from {excess * 1e12:+.2f} ps at fine {fine}); line error over "
               f"the window {np.mean(errors) * 1e12:+.2f} ps mean, {np.min(errors) * 1e12:+.2f} to "
               f"{np.max(errors) * 1e12:+.2f} ps")
    progress(log[-1])

    # Measure each lane end against the source edge that starts its period
    inputs = measure.crossings(time, waves["src"], 0.0, "fall")
    inputs = inputs[(inputs >= start - period) & (inputs < start + window)]
    worst, worst_net = -1.0, None
    log.append("lane end  edges  mean lag (ps)  peak-to-peak (ps)")
    for net in LANES:
        edges = measure.crossings(time, waves[net], corner["vdd"] / 2, "rise")
        edges = edges[(edges >= start) & (edges < start + window)]
        spread, lags = lanes.jitter_pp(inputs, edges, period)
        log.append(f"{net:8s} {edges.size:6d} {np.mean(lags) * 1e12:14.2f} {spread * 1e12:18.3f}")
        if spread > worst:
            worst, worst_net = spread, net
    log.append(f"worst {worst_net}: {worst * 1e12:.3f} ps peak to peak over {window * 1e9:g} ns")
    log.append(f"CPU {cpu:.0f} s")
    (folder / "jitter_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-2:]:
        progress(line)
    print(f"jitter_pp_ps = {worst * 1e12:.4f}")


if __name__ == "__main__":
    run_bench(main, "jitter")
