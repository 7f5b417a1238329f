# Jitter bench

The jitter bench (`benches/jitter.py`) measures how far a 10 mVpp, 50 MHz ripple on vddc, the supply of the line and the spine, moves the lane-end phases. Its circuit is that of the lanes bench: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core, the spine and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. The receiver, detectors and divider stay on vdda and the lane flops on a supply of their own, all without ripple. There is no mismatch. signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | Peak-to-peak lag of a lane end's rising edges behind the pad's edges over one whole ripple period, the worst of the 16 lane ends |

The lag of each lane end is taken against the falling crossing of the source voltage through zero, which the receiver turns into the rising edge of tap 0. These crossings are exactly one period apart. The log (`jitter_log.txt`) lists every lane end's edge count, mean lag and peak-to-peak lag, and the CPU time.

## How a run works

The coarse code comes from the lanes bench's coarse probe without mismatch (coarse 0 and 4 at fine 64). The jitter run itself then finds the fine code, as the lanes bench's runs choose their second code. It starts from the lanes bench's initial conditions and loads a first fine code, placed from the probe's residual line error and a fine step guessed as a 26th of the coarse step. At 3.4 periods it pauses, measures the first cycle's line error, sets the fine code nearest the crossing with the same guessed step (`model.lanes.next_fine`, rule "nearest"), and resumes. The fourth-period load strobe takes that code into the line, and it is held from then on. The log gives the line error at the held code over the window, so you can see how far from lock the run sits.

The ripple is `sin(vdd 5m 50MHz)` on vddc and starts at the pause, so the code is chosen on a quiet supply. The lags are measured from five periods after the start over exactly 20 ns, one whole ripple period, and the run ends one period after that. The bench saves the 48 retime flop outputs and fails unless every cell holds the held code at every quarter period of that window. It uses trap with a largest time step of a two-hundredth of the period (2.0 ps at 2.5 GHz, 2.5 ps at 2.0 GHz).

The transistors are noiseless in an ngspice transient, so this figure is the deterministic jitter from the ripple alone. It is no estimate of random jitter.

## Results

One run of this version, `signoff sim signoff/outquad.toml jitter --corner tt --at fclk=2.5e9`, schematic. It was not run at 2.0 GHz, nor at ss or ff, for lack of time. The clean-clone run of the earlier version (lock code from two runs without mismatch, codes loaded in the second period) gave 1.82 and 2.88 ps at tt, 2.96 and 3.84 ps at ss and 1.79 and 2.39 ps at ff (2.5 and 2.0 GHz).

| Corner | fclk | Codes | Line error at the held code | jitter_pp_ps | Worst lane ends | CPU |
|---|---|---|---|---|---|---|
| tt | 2.5 GHz | coarse 3, fine 70 | +0.39 ps mean, -0.80 to +1.35 ps | 1.86 | every lane's phase 270 | 1,624 s |

| Phase | Mean lag behind the pad (ps) | Peak to peak (ps) |
|---|---|---|
| 0 | 89.1 | 0.57 |
| 90 | 189.4 | 0.84 |
| 180 | 289.4 | 1.36 |
| 270 | 389.6 | 1.86 |

The four lanes of each phase read alike, because the run has no mismatch and the spine is balanced. Phase 0 passes only the spine on vddc (the receiver is on vdda), and each cell adds 0.3 to 0.5 ps peak to peak.

## CPU time

The bench took 1,624 CPU s (27 minutes) at tt, 2.5 GHz, against a target of 10 CPU minutes for each corner and frequency, on a machine shared with other simulations (load average about 7 on 8 cores). The target is not met. The CPU went to three runs:

| Run | Time points | Newton iterations | CPU |
|---|---|---|---|
| Receiver bias (receiver alone) | - | - | 2 s |
| Coarse probe (5.7 periods) | 1,229 | 5,111 | 161 s |
| Jitter run (5 periods, 20 ns, 1 period) | 11,892 | 49,604 | 1,461 s |

The earlier version spent about 2,460 time points in its two lock-point runs and 11,469 in its transient. This version drops the fine probe, because the jitter run chooses its own fine code, and its transient is 2 periods longer, so it saves about 6 % of the time points. The jitter run alone is at least 10,000 time points, since the 20 ns window is fixed by one ripple period and the largest step by 200 points a period, and each point costs 4.2 Newton iterations on about 2,900 transistors (85 ms a point on a lightly loaded machine, 123 ms on this one). Reaching 10 minutes therefore needs fewer devices or fewer iterations a point, and neither was found. At 2.0 GHz the step is 2.5 ps, so the transient has about a fifth fewer time points.
