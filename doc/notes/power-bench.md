# Power bench

The power bench (`benches/power.py`) measures the supply power of the receiver, line, detectors, divider and spine at the lock code, each block on a supply of its own. Its circuit is that of the lanes bench without mismatch: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core, the spine and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end, the lane flops on a further supply that is not counted. signoff runs it at tt, 2.5 GHz.

| Figure | Meaning |
|---|---|
| power_mw | Sum of the five blocks' mean supply power over 8 whole periods |
| power_receiver_mw, power_line_mw, power_detectors_mw, power_divider_mw, power_spine_mw | Each block's share |

## How a run works

The run starts from the lanes bench's initial conditions (receiver at its own bias, divider count 1111, retime flops at code zero) with the supplies already up. The coarse code and a first fine code come from the lanes bench's coarse probe, and the run chooses the fine code nearest the lock point at a pause after the first cycle, as the jitter bench does. The fourth-period load takes that code into the line. Each supply's current is averaged by `meas avg` from 8 to 16 periods, one whole cycle of the divider. The bench fails unless every cell holds the lock code at every quarter period of that window and the load strobe rises exactly once in it, which shows that the divider is back on its own cycle. It uses trap with a largest step of 2 ps.

The earlier version ramped the supplies from zero and settled for 20 periods before the same 8-period average, and found the lock code from the loop bench's two-cell probes. Starting from the initial conditions leaves 8 periods of settling, so the run is 16 periods instead of 28.

## Results

`signoff sim signoff/outquad.toml power --corner tt --at fclk=2.5e9`, schematic. Two runs, one before and one after the cross-check of the chosen code was added, gave the same figures.

| Block | Power (mW) |
|---|---|
| Receiver | 0.0548 |
| Line | 0.3677 |
| Detectors | 0.0089 |
| Divider | 0.0062 |
| Spine | 0.8270 |
| Total | 1.2647 |

The lock code was coarse 3, fine 70, and the load strobe rose at 8.24 periods. The earlier version gave 1.26 mW. The later run took 568 CPU s (the earlier 545 s): 3 s for the receiver bias, 146 s for the coarse probe and 419 s for the power run (3,409 time points), on a machine shared with other simulations. The earlier version took 1,655 CPU s.
