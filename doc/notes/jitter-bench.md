# Jitter bench

The jitter bench (`benches/jitter.py`) measures how far a 10 mVpp, 50 MHz ripple on vddc, the supply of the line and the spine, moves the lane-end phases. Its circuit is that of the lanes bench: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core, the spine and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. The receiver, detectors and divider stay on vdda and the lane flops on a supply of their own, all without ripple. There is no mismatch. signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | Peak-to-peak lag of a lane end's rising edges behind the pad's edges over one whole ripple period, the worst of the 16 lane ends |

The lag of each lane end is taken against the falling crossing of the source voltage through zero, which the receiver turns into the rising edge of tap 0. These crossings are exactly one period apart. The log (`jitter_log.txt`) lists every lane end's edge count, mean lag and peak-to-peak lag, and the CPU time.

## How a run works

The lock point is found as in the lanes bench, from two runs without mismatch (coarse 0 and 4 at fine 64, then fine 40 and 88 at the chosen coarse code), and the codes are held at the nearest fine code. The transient starts from the same initial conditions as the lanes bench. The ripple is `sin(vdd 5m 50MHz)` from time zero. The lags are measured from the second reference period over exactly 20 ns, one whole ripple period, and the run ends one period after that. The bench uses trap with a largest time step of a two-hundredth of the period (2.0 ps at 2.5 GHz, 2.5 ps at 2.0 GHz).

The transistors are noiseless in an ngspice transient, so this figure is the deterministic jitter from the ripple alone. It is no estimate of random jitter.

## Results

| Corner | fclk | jitter_pp_ps | Worst lane end | CPU |
|---|---|---|---|---|
