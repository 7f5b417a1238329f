# Jitter bench

The jitter bench (`benches/jitter.py`) measures how far a 10 mVpp, 50 MHz ripple on vddc, the supply of the line and the spine, moves the lane-end phases. Its circuit is that of the lanes bench: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core, the spine and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. The receiver, detectors and divider stay on vdda and the lane flops on a supply of their own, all without ripple. There is no mismatch. signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | Peak-to-peak lag of a lane end's rising edges behind the pad's edges over two 1.5 ns windows, one from a ripple trough and one ending 1 ns past a crest, the worst of the 16 lane ends |

The lag of each lane end is taken against the falling crossing of the source voltage through zero, which the receiver turns into the rising edge of tap 0. These crossings are exactly one period apart. The log (`jitter_log.txt`) lists every lane end's edge count, mean lag and peak-to-peak lag, and the CPU time.

## How a run works

This section describes the single 11 ns window that the bench ran until the two short windows took its place (Two short windows, below). The receiver's start, the code placement and the checks are the same in both.

The bench first runs the receiver alone under the clock, as the lanes bench does (`receiver0`, 12 ns from its bias without a clock, tap 0 loaded with the lanes bench's stand-ins), and takes its state at the last point as the initial condition of every receiver net. The codes are then placed from one run without mismatch from that state (coarse 0 and 4 at fine 64): the coarse code nearest the lock, and the fine code that would cancel the line error left at fine 64 if a coarse code were 26 fine codes (the loop bench's probes measured 26.2 at tt, 32.8 at ss and 20.1 at ff, 2.5 GHz, so the held code lies a few fine codes from the lock at most). The transient starts from the same initial conditions as the lanes bench, and the divider's load strobe loads the code into the line in the second period. The ripple is `sin(vdd 5m 50MHz 0 0 phase)`, with the phase set so that the supply is at its trough at the window's start, three periods in, when cell 4 has held the code for about half a period. The lags are measured from there over 11 ns, half a ripple period to the next crest and 1 ns more for the line and spine to follow it, and the run ends one period after that. The ripple is 50 MHz and the longest phase path answers in under 1 ns, so the delay follows the supply without memory, and the window passes every supply level of the period once, in order; the peak to peak is that of the whole period. The bench uses trap with a largest time step of a two-hundredth of the period (2.0 ps at 2.5 GHz, 2.5 ps at 2.0 GHz).

The bench fails when the run stops short of its planned end, when a cell leaves the code at any quarter period of the window, and when any cycle of tap 0 that starts in the window departs from the source period by more than 0.05 ps, the lanes bench's limit. The receiver runs on vdda, which carries no ripple. The log (`jitter_log.txt`) gives tap 0's period of every cycle from the start, the check's margin (0.05 ps less the largest error in the window) and tap 0's own lag, peak to peak over the window, which is the start's residue in every lane end's lag.

From the settled state, tap 0's period came within 0.05 ps of the source's from its first whole cycle in both runs at tt, and its error decays by about 0.7 a cycle (2.5 GHz: -25.6, -18.3, -12.1, -8.5 and -5.6 fs in cycles 1 to 5, under 1 fs from cycle 10; 2.0 GHz: -39.5 fs in cycle 1 and -13.2 fs in cycle 3, where the window starts). The window's start is therefore set by the code load, not by the receiver. Tap 0's lag moves by 0.037 ps (2.5 GHz) and 0.032 ps (2.0 GHz) over the window, nearly all of it in the first five cycles.

Until this version the transient started from the receiver's bias without a clock, 25 mV off its state under the clock, and the window started after 5 ns, when the lags had settled from it with a time constant of about 1 ns (phase 0 lagged 1.0 ps long at 1.6 ns, 0.3 ps at 2.6 ns and 0.02 ps at 4.6 ns at tt, 2.0 GHz). Before that, the bench ran one whole ripple period (20 ns) from three periods after the start, which gave 1.82/2.88 ps (tt), 2.96/3.84 ps (ss) and 1.79/2.39 ps (ff) at 2.5/2.0 GHz in the clean-clone run of a4bb8f1 with that settling in them. A first half-period version that still started three periods in put the settling at the ripple's trough, where it adds to the ripple's own delay, and gave 2.84/4.00 (tt), 5.11/5.28 (ss) and 2.64/2.69 ps (ff), which is how the settling was found.

The transistors are noiseless in an ngspice transient, so this figure is the deterministic jitter from the ripple alone. It is no estimate of random jitter.

## Results

The settled start (tree w-lanes at commit dfb0452) was run side by side with the bench before it (f4ec7d3) at tt and both frequencies, the four runs started together on a machine shared with other runs (`signoff sim signoff/outquad.toml jitter --corner tt --at fclk=2.5e9`, and the same at 2.0e9, schematic):

| fclk | Start | Held code | jitter_pp_ps | Time points | CPU, bench (jitter deck) |
|---|---|---|---|---|---|
| 2.5 GHz | bias without a clock, window from 5.2 ns | coarse 3, fine 73 | 2.3765 | 8,818 | 1,000 s (872 s) |
| 2.5 GHz | settled receiver, window from 1.2 ns | coarse 3, fine 74 | 2.4537 | 6,698 | 790 s (649 s) |
| 2.0 GHz | bias without a clock, window from 5.0 ns | coarse 7, fine 74 | 2.9016 | 7,016 | 881 s (726 s) |
| 2.0 GHz | settled receiver, window from 1.5 ns | coarse 7, fine 75 | 2.8431 | 5,532 | 748 s (581 s) |

The bench takes 21 % less CPU at 2.5 GHz and 15 % less at 2.0 GHz, of which the receiver's own run costs 15 to 18 s. The probe from the settled state reads the line 0.17 ps (2.5 GHz) and 0.91 ps (2.0 GHz) shorter than from the bias without a clock, which puts the held code one fine code higher. The figure changes with the held code: the settled start's jitter deck with cell 1's code set to the earlier code (fine 73 at 2.5 GHz, run as a deck beside the others) gave 2.3870 ps, 0.011 ps from the earlier start, and its lags of phase 270, each less the window's first, followed the earlier start's within 13 fs at every edge. At 2.0 GHz and fine 74 it gave 2.9982 ps, because one edge of phase 270 lay 0.10 ps off the course of its neighbours; without that edge it reads 2.893 ps, 0.009 ps from the earlier start.

That edge shows the figure's resolution. ngspice shortens a step at a breakpoint (about 550 steps of the 5,500 at 2.0 GHz are under the largest step), so the grid's phase against an edge moves from cycle to cycle, and so does the error of the crossing interpolated between two points. About a smooth fit of the lags (a degree-8 polynomial over the window), each lane end's lags scatter by 2 to 23 fs peak to peak in these runs, and by 91 fs in the one above, so jitter_pp_ps is resolved to about 0.1 ps at the bench's step. Both changes of the figure, +0.077 and -0.059 ps, lie within that, and so do the code's own moves.

The worst lane ends are phase 270 at every run, since each cell adds to the spine's own spread. The four lanes of each phase read alike, because the run has no mismatch and the spine is balanced. The README gives the figures of every corner from the clean-clone run of 51e0b6a, with the earlier start.

## Solver tolerances

`abstol=1e-10 vntol=1e-5` were tried on the jitter deck at tt, 2.5 GHz: the deck of the earlier bench's run at f4ec7d3, run again as it was and with them, side by side (schematic). The rerun repeated every edge exactly. With the tolerances the time points stayed at 8,818, the Newton iterations fell from 37,140 to 36,375 (2.1 %), the CPU read 864 against 843 s, edges moved by up to 16.3 fs and jitter_pp_ps read 2.3749 against 2.3765 ps. The tolerances are not used, because edges move by more than 0.001 ps and the saving is under the machine's own spread (Lanes bench, Solver tolerances, gives the same result on its decks).

## CPU time

The window is fixed by half a ripple period plus the line's response and the largest step by 200 points a period, so the jitter deck costs about 100 ms a time point at tt, and the start now adds only three periods to the window. The earlier bench took 11 to 16 CPU minutes a corner and frequency in the clean-clone run of 51e0b6a against a share of 10, and `bench_cpu` in `signoff/pending` carries that. The settled start has been run at tt only.

## Two short windows

The bench now runs two short transients side by side in place of the 11 ns window, because the lag of every lane end follows vddc within the line's own transit and keeps no memory longer than that. Both runs start from the receiver's settled state with the same held code and the same ripple, shifted in phase. Each window is 1.5 ns long and ends one period before its run stops.

| Run | Window starts after | Ripple extreme |
|---|---|---|
| `jitter_trough` | 3 periods | trough at the window's start, as in the whole-period run |
| `jitter_crest` | 6 periods | crest 0.5 ns into the window, so the window ends 1 ns past it |

The trough run is the whole-period run stopped early, and in the pair runs below it repeated every edge of that run's first 1.5 ns exactly at every corner and frequency. The crest run starts its window 3 periods later because tap 0's lag still falls after the third period as the receiver settles (by 26 fs from the third period to the sixth at tt, 2.5 GHz), and the whole-period run had shed that residue long before its crest. Every run keeps the tap-0 period check and the code-held check over its own window, and the log gives both runs' tap-0 periods, lags and spreads. jitter_pp_ps is the largest spread of a lane end over the lags of both windows taken together. A lag near a whole period (phase 270 at ss, 2.5 GHz lags 412 ps at a 400 ps period) can be paired with source edges a period apart in the two runs, so the crest run's lags are moved by whole periods to the trough run's before they are joined.

### Check on the whole window

The bench of af802d8 was run at tt, 2.5 GHz (`signoff sim signoff/outquad.toml jitter --corner tt --at fclk=2.5e9`, schematic, jitter_pp_ps 2.4537), and its saved edges were read again. The edges inside a window from the trough to 1.5 ns past it and a window from 0.5 ns before the crest to 1 ns past it give every lane end's peak-to-peak of the 11 ns window exactly (0.0000 ps). Windows of 2.0 ns do the same, and 1.0 ns windows read up to 3 fs low. The lag's extremes are flat, since the lag of phase 270 moves only 10 fs within 0.4 ns of either extreme. The edge grid scatters each lag by a similar amount, so the extreme edges of phase 270 fell 0.39 ns past the trough and 0.01 ns before the crest.

To judge the memory, each lane end's lags were fitted as a straight line in the supply at a delay, over delays from 0 to 1.2 ns (lane 0, where every lane reads alike):

| Phase | Peak to peak (ps) | Best delay (ps) | Slope (ps/mV) | Residue, rms / peak to peak (fs) |
|---|---|---|---|---|
| 0 | 0.2865 | 0 | -0.0265 | 7.2 / 34.8 |
| 90 | 1.0878 | 0 | -0.1076 | 4.8 / 25.5 |
| 180 | 1.8418 | 90 | -0.1870 | 16.0 / 51.5 |
| 270 | 2.4537 | 170 | -0.2499 | 31.6 / 109.4 |

The best delay grows with the phase's path through the line and stays under 0.2 ns, and a delay of 1 ns would leave 116 fs rms at phase 270. A linear memory of any length would show as a longer delay at 50 MHz, so the line keeps no memory beyond its transit. The fit leaves up to 109 fs peak to peak at phase 270, of which a quadratic in the supply removes only 17 fs. That residue was not traced further, and the pair runs below show what the short runs make of it.

### Pair runs

Every bench was started together with the bench of af802d8 at the same corner and frequency, twelve benches at once, on the machine shared with other runs (`signoff sim signoff/outquad.toml jitter --corner CORNER --at fclk=F`, schematic). The first set, at commit 7eb8cf3, started the crest window after 3 periods like the trough window. The second set, at commit b3fd854, starts it after 6 periods, as the bench now does. Every held code was the same on both sides.

| Corner | fclk | af802d8 | 7eb8cf3 (crest after 3 periods) | b3fd854 (crest after 6 periods) |
|---|---|---|---|---|
| tt | 2.0 GHz | 2.8431 | 2.8222 (-0.0209) | 2.8370 (-0.0061) |
| tt | 2.5 GHz | 2.4537 | 2.4338 (-0.0199) | 2.4477 (-0.0060) |
| ss | 2.0 GHz | 3.7138 | 3.6980 (-0.0158) | 3.7079 (-0.0059) |
| ss | 2.5 GHz | 3.0995 | 3.0633 (-0.0362) | 3.0852 (-0.0143) |
| ff | 2.0 GHz | 2.1268 | 2.1148 (-0.0120) | 2.1244 (-0.0024) |
| ff | 2.5 GHz | 1.8115 | 1.7930 (-0.0185) | 1.8073 (-0.0042) |

The figures are jitter_pp_ps in ps. At every corner the trough run's largest lag equals the whole-period run's, and the whole change comes from the crest's smallest lag. In the first set, tap 0 in the crest run still lagged up to 44 fs longer than at the whole-period run's crest, which raised every lane end's smallest lag, so every figure came out 12 to 36 fs low. Starting the crest window 3 periods later leaves the figures 2 to 14 fs low, within the scatter of the edge grid. Both sets stay well within the figure's resolution of about 0.1 ps at every corner and frequency, so no corner keeps the whole window.

| Corner | fclk | CPU, af802d8 (jitter deck) | CPU, b3fd854 (trough, crest) | Time points, af802d8 / b3fd854 | CPU, 7eb8cf3 against its own pair |
|---|---|---|---|---|---|
| tt | 2.0 GHz | 608 s (476 s) | 442 s (126 s, 186 s) | 5,532 / 3,644 | 401 s against 597 s |
| tt | 2.5 GHz | 646 s (534 s) | 428 s (138 s, 178 s) | 6,698 / 3,962 | 370 s against 641 s |
| ss | 2.0 GHz | 572 s (446 s) | 421 s (118 s, 172 s) | 5,531 / 3,642 | 356 s against 556 s |
| ss | 2.5 GHz | 585 s (481 s) | 398 s (121 s, 169 s) | 6,697 / 3,960 | 342 s against 595 s |
| ff | 2.0 GHz | 784 s (642 s) | 577 s (195 s, 242 s) | 7,300 / 4,803 | 503 s against 782 s |
| ff | 2.5 GHz | 701 s (579 s) | 454 s (147 s, 192 s) | 6,701 / 3,965 | 405 s against 716 s |

CPU is the sum of the bench's ngspice runs. At ff, 2.0 GHz both sides' jitter decks stopped on a time step too small at 6.4 ps and ran again at 0.75 times the step, so their CPU counts both attempts and their figures come from the same step. The six benches took 2,720 CPU s against 3,896 s, 30 % less, a saving of about 1,180 CPU s in each spec check. The crest window after 3 periods would save about 1,510 s (39 %) but reads every figure 12 to 36 fs low, so it is not used.
