#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402

from model import loop as measure  # noqa: E402
from model.measure import load_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the code trajectory and line error of a loop bench run.")
    parser.add_argument("run", type=Path, help="the loop bench's run folder, holding loop.txt")
    parser.add_argument("--fclk", type=float, default=2.5e9)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="Whole loop on transistors, tt, 2.5 GHz (schematic)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "lock_transient_tt.png")
    args = parser.parse_args()
    period = 1 / args.fclk
    settle = loop.SETTLE_PERIODS * period

    # Read the run
    names = ["v(tap0)", "v(tap4)", "v(clk_logic)"] + [f"v({name})" for name in loop.CODE_NAMES]
    time, waves = measure.unique_rows(*load_wrdata(args.run / "loop.txt", names))
    times, errors = measure.line_errors(time, waves["v(tap0)"], waves["v(tap4)"], period, args.vdd, settle)
    edges, coarse, fine = measure.trajectory(time, waves, period, args.vdd, settle, time[-1])
    print(f"plot: {len(edges)} logic cycles, {len(errors)} reference cycles", file=sys.stderr)

    # Draw codes over line error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.step(edges * 1e9, fine, where="post", color="tab:blue")
    top.set_ylabel("fine code")
    for index in [0, *np.nonzero(np.diff(coarse))[0] + 1]:
        top.annotate(f"coarse {coarse[index]}", (edges[index] * 1e9, fine[index]), fontsize=8,
                     xytext=(3, 6), textcoords="offset points")
    top.set_title(args.title, fontsize=9)
    bottom.plot(times * 1e9, errors * 1e12, ".", markersize=2, color="tab:red")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("tap 4 - tap 0 - T (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
