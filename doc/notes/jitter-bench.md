# Jitter bench

The jitter bench (`benches/jitter.py`) measures how far a 10 mVpp, 50 MHz ripple on vddc, the supply of the line and the spine, moves the lane-end phases. Its circuit is that of the lanes bench: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core, the spine and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. The receiver, detectors and divider stay on vdda and the lane flops on a supply of their own, all without ripple. There is no mismatch. signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | Peak-to-peak lag of a lane end's rising edges behind the pad's edges from a ripple trough to 1 ns past the next crest, the worst of the 16 lane ends |

The lag of each lane end is taken against the falling crossing of the source voltage through zero, which the receiver turns into the rising edge of tap 0. These crossings are exactly one period apart. The log (`jitter_log.txt`) lists every lane end's edge count, mean lag and peak-to-peak lag, and the CPU time.

## How a run works

The codes are placed from one run without mismatch (coarse 0 and 4 at fine 64): the coarse code nearest the lock, and the fine code that would cancel the line error left at fine 64 if a coarse code were 26 fine codes (the loop bench's probes measured 26.2 at tt, 32.8 at ss and 20.1 at ff, 2.5 GHz, so the held code lies a few fine codes from the lock at most, which moves the lags by a few ps and their spread by far less). The transient starts from the same initial conditions as the lanes bench, and the divider's two load strobes load the code into the line. The ripple is `sin(vdd 5m 50MHz 0 0 phase)`, with the phase set so that the supply is at its trough at the first whole period after 5 ns. The lags settle from the initial conditions with a time constant of about 1 ns: at tt, 2.0 GHz, phase 0 (which passes only the spine) lagged 1.0 ps long at 1.6 ns, 0.3 ps at 2.6 ns and 0.02 ps at 4.6 ns, and phase 270 settled alike under the ripple. The lags are measured from there over 11 ns, half a ripple period to the next crest and 1 ns more for the line and spine to follow it, and the run ends one period after that. The ripple is 50 MHz and the longest phase path answers in under 1 ns, so the delay follows the supply without memory, and the window passes every supply level of the period once, in order; the peak to peak is that of the whole period. The bench saves the 48 retime flop outputs and fails unless every cell holds the code at every quarter period of that window, and it fails when the run stops short of its planned end. The bench uses trap with a largest time step of a two-hundredth of the period (2.0 ps at 2.5 GHz, 2.5 ps at 2.0 GHz).

Until this version, the bench ran one whole ripple period (20 ns) from three periods after the start, at the interpolated lock code from a second probe run (fine 40 and 88). That version gave 1.82/2.88 ps (tt), 2.96/3.84 ps (ss) and 1.79/2.39 ps (ff) at 2.5/2.0 GHz in the clean-clone run of a4bb8f1, and those figures hold the settling from the initial conditions: in its tt 2.0 GHz run phase 0 had 1.06 ps peak to peak, of which about 1.0 ps is the settling seen in its first 2 ns. A first half-period version that still started three periods in (`signoff sim signoff/outquad.toml jitter --corner tt,ss,ff`, schematic) put the settling at the ripple's trough, where it adds to the ripple's own delay, and gave 2.84/4.00 (tt), 5.11/5.28 (ss) and 2.64/2.69 ps (ff) at 2.5/2.0 GHz, which is how the settling was found. The window now starts after it.

The transistors are noiseless in an ngspice transient, so this figure is the deterministic jitter from the ripple alone. It is no estimate of random jitter.

## Results

From `signoff sim signoff/outquad.toml jitter --corner tt,ss,ff`, both frequencies, schematic, on a machine loaded with other runs. The clean-clone CI run's figures are in the README.

| Corner | 2.5 GHz | 2.0 GHz |
|---|---|---|
| tt | 1.88 ps | 2.98 ps |
| ss | 3.13 ps | 4.00 ps |
| ff | 1.76 ps | 2.58 ps |

The worst lane ends are phase 270 at every run, since each cell adds to the spine's own spread. The four lanes of each phase read alike, because the run has no mismatch and the spine is balanced.

## CPU time

These six runs took 1,214 to 1,528 CPU s each, probe included, against a target of 10 CPU minutes for each corner and frequency, on a machine whose ngspice runs were then about 1.5 times slower than in the runs before and after. The window is fixed by half a ripple period plus the line's response, the settling by the lags' 1 ns time constant, and the largest step by 200 points a period, so the run costs about 85 ms a time point for the 2,550 transistors. The target is not met, and the row `bench_cpu` in `signoff/pending` says so.
