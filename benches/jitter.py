#!/usr/bin/env python3
"""Supply-ripple jitter bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, environment, ngspice_together, progress, run_bench  # noqa: E402
from lanes import CODE_NETS, LANES, coarse_point, header_without_seed, lanes_deck, settled_receiver  # noqa: E402
from loop import bits  # noqa: E402

from model import lanes, measure  # noqa: E402

RIPPLE_VPP = 10e-3
RIPPLE_HZ = 50e6
# The receiver starts from its settled state under the clock, so the window starts once cell 4
# holds the code loaded in the second period; tap 0's period is checked over the whole window
SETTLE_PERIODS = 3
CREST_SETTLE_PERIODS = 6
POINTS_A_PERIOD = 200

# The lags follow the supply within the line's response time and keep no memory beyond it, so
# two short windows give the peak to peak of the whole period. One starts at a trough after the
# 3 settling periods, as the whole period's run did. The other ends the line's response time past
# a crest and starts after 6 periods, because tap 0's lag still falls by 26 fs from the third
# period to the sixth as the receiver settles (tt, 2.5 GHz), which would raise the crest's lags.
RESPONSE = 1e-9
WINDOW = 1.5e-9
WINDOWS = (("jitter_trough", "trough", SETTLE_PERIODS, 0.0),
           ("jitter_crest", "crest", CREST_SETTLE_PERIODS, WINDOW - RESPONSE))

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
    log = [f"Jitter at {corner['name']}, {corner['fclk'] / 1e9:g} GHz, {RIPPLE_VPP * 1e3:g} mVpp "
           f"{RIPPLE_HZ / 1e6:g} MHz on vddc (schematic, receiver, line, spine and lane flops)"]

    # Settle the receiver alone under the clock
    state, cpu = settled_receiver(corner, period, log)

    # Place the code near the lock from the coarse probe
    coarse, residue, step, seconds = coarse_point(corner, header, state, period, log)
    cpu += seconds
    code = (coarse, int(np.clip(round(64 - residue / (step / FINE_PER_COARSE)), 0, 127)))
    log.append(f"codes held at coarse {code[0]} fine {code[1]}, placed from a line error of "
               f"{residue * 1e12:+.2f} ps at fine 64 with {FINE_PER_COARSE} fine codes a coarse code")
    progress(log[-1])

    # Run both windows side by side, each with the ripple's extreme placed in it
    spans, jobs = [], []
    for name, extreme, periods, offset in WINDOWS:
        start = periods * period
        stop = start + WINDOW + period
        phase = lanes.ripple_phase(RIPPLE_HZ, start + offset, extreme)
        troughs, crests = lanes.ripple_extremes(RIPPLE_HZ, phase, start, start + WINDOW)
        placed = troughs if extreme == "trough" else crests
        if placed.size != 1 or abs(placed[0] - start - offset) > 1e-12:
            raise BenchError(f"{name}: the ripple's {extreme} is not at {(start + offset) * 1e9:.3f} ns")
        log.append(f"{name}: window {start * 1e9:.3f} to {(start + WINDOW) * 1e9:.3f} ns, ripple phase {phase:.2f} deg, "
                   f"{extreme} at {placed[0] * 1e9:.3f} ns")
        deck = folder / f"{name}.sp"
        deck.write_text(lanes_deck(corner, header, state, period, code, code, 0, f"{name}.txt", stop=stop,
                                   step=period / POINTS_A_PERIOD, ripple=(RIPPLE_VPP / 2, RIPPLE_HZ, phase),
                                   nets=["src", "tap0", *LANES, *CODE_NETS]))
        spans.append((start, stop))
        jobs.append((deck, folder / f"{name}.log", stop))
    outcomes = ngspice_together(jobs)
    cpu += sum(seconds for _, seconds in outcomes)

    # Measure each run, then each lane end over both windows
    runs = [window_lags(corner, folder, name, text, start, stop, period, code, log)
            for (name, *_), (start, stop), (text, _) in zip(WINDOWS, spans, outcomes)]
    worst, worst_net = -1.0, None
    log.append("lane end  edges  mean lag (ps)  peak-to-peak (ps): " + ", ".join(name for name, *_ in WINDOWS)
               + ", both")
    for net in LANES:
        sets = [run[net] for run in runs]
        spread = lanes.union_pp(sets, period)
        log.append(f"{net:8s} " + " ".join(f"{lags.size:3d}" for lags in sets) + "   "
                   + " ".join(f"{np.mean(lags) * 1e12:8.2f}" for lags in sets) + "   "
                   + " ".join(f"{np.ptp(lags) * 1e12:7.3f}" for lags in sets) + f" {spread * 1e12:7.3f}")
        if spread > worst:
            worst, worst_net = spread, net
    log.append(f"worst {worst_net}: {worst * 1e12:.3f} ps peak to peak over two {WINDOW * 1e9:g} ns windows, "
               f"from a ripple trough and to {RESPONSE * 1e9:g} ns past a crest")
    log.append(f"CPU {cpu:.0f} s")
    (folder / "jitter_log.txt").write_text("\n".join(log) + "\n")
    for line in log[-2:]:
        progress(line)
    print(f"jitter_pp_ps = {worst * 1e12:.4f}")


def window_lags(corner, folder, name, text, start, stop, period, code, log):
    """Every lane end's lags over one run's window, after its tap-0 period and code checks."""
    if "ic on non-existent node" in text.lower():
        raise BenchError(f"{name}: an initial condition names a node that does not exist; see {name}.log")

    # Measure each lane end against the source edge that starts its period
    time, waves = measure.load_wrdata(folder / f"{name}.txt",
                                      ["v(src)", "v(tap0)", *(f"v({net})" for net in LANES + CODE_NETS)])
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    inputs = measure.crossings(time, waves["v(src)"][keep], 0.0, "fall")

    # Log tap 0's period of every cycle, then fail on any cycle of the window beyond the limit
    tap0 = measure.crossings(time, waves["v(tap0)"][keep], corner["vdd"] / 2, "rise")
    cycles = lanes.cycle_periods(tap0, 0.0, stop - 1.5 * period, period)
    log.append(f"{name}: tap 0 period less the source's, cycle by cycle from the start (fs): "
               + " ".join(f"{error * 1e15:+.1f}" for error in cycles))
    inside = lanes.cycle_periods(tap0, start, start + WINDOW, period)
    margin = lanes.period_margin(inside)
    tap0_spread, _ = lanes.jitter_pp(inputs[(inputs >= start - period) & (inputs < start + WINDOW)],
                                     tap0[(tap0 >= start) & (tap0 < start + WINDOW)], period)
    log.append(f"{name}: tap 0 over the window: {inside.size} cycles, {np.min(inside) * 1e15:+.1f} to "
               f"{np.max(inside) * 1e15:+.1f} fs off the source period, margin {margin * 1e15:.1f} fs to the "
               f"{lanes.PERIOD_LIMIT * 1e15:.0f} fs limit; lag {tap0_spread * 1e12:.3f} ps peak to peak")
    progress(log[-1])
    if margin < 0:
        (folder / "jitter_log.txt").write_text("\n".join(log) + "\n")
        raise BenchError(f"{name}: tap 0's period leaves the source's by more than {lanes.PERIOD_LIMIT * 1e15:.0f} fs "
                         f"inside the window, so the receiver has not settled (see jitter_log.txt)")

    # Check that every cell holds the code through the window
    moments = np.arange(start, start + WINDOW, period / 4)
    wanted = sum(bit << index for index, bit in enumerate(bits(*code)))
    for cell in range(4):
        held = measure.sample_bus(time, [waves[f"v({CODE_NETS[12 * cell + index]})"][keep] for index in range(12)],
                                  moments, corner["vdd"] / 2)
        if np.any(held != wanted):
            raise BenchError(f"{name}: cell {cell + 1} leaves code word {wanted} at "
                             f"{moments[np.argmax(held != wanted)] * 1e9:.3f} ns")

    inputs = inputs[(inputs >= start - period) & (inputs < start + WINDOW)]
    lags = {}
    for net in LANES:
        rises = measure.crossings(time, waves[f"v({net})"][keep], corner["vdd"] / 2, "rise")
        rises = rises[(rises >= start) & (rises < start + WINDOW)]
        lags[net] = lanes.jitter_pp(inputs, rises, period)[1]
    return lags


if __name__ == "__main__":
    run_bench(main, "jitter")
