# Lanes bench

The lanes bench (`benches/lanes.py`) measures the adjacent phase spacing and the duty cycle at all 16 lane ends under threshold mismatch. Its circuit is the top level without the logic: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core (line, detector ring, divider and dummy tap loads), the spine, and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. It was about 2,550 transistors with the first unit, and the two-stage unit adds 248 (two devices in each of the 124 units). signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz (`SIGNOFF_FCLK`), and it prints two figures.

| Figure | Meaning |
|---|---|
| spacing_error_ps | Adjacent rising-edge spacing less a quarter period, the one of largest magnitude over 4 lanes, 4 spacings and 8 seeds, sign kept |
| duty_pct | High time over the period, the lane end and seed farthest from 50 % |

The log (`lanes_log.txt` in the run folder) lists every lane end of every seed at its lock point, the 270-to-0 spacing apart from the other three, the rise and fall slews (20 to 80 %) of taps 0 to 4 and the tap 0 less tap 4 slew difference, each seed's read-back offsets, detector turn and lock point, the tap-0 period of every measured cycle, the duty split, and the CPU time of the side runs and of the lanes transients.

## How a run works

Every transient starts from initial conditions (`uic`) with the supplies already up. A first attempt to start from the full operating point was still in source stepping after 10 CPU minutes, because the receiver sits at its trip point and the dynamic retime flops, detector latches and divider have no unique operating point. The bench sets three groups of nodes at time zero:

| Nodes | Value |
|---|---|
| The pad and every receiver net (`xcore.xrx.in`, `amp`, `drv`, the fine stage's nets and the rest) | The receiver's own state under the clock, with the run's own offsets, from a side run of the receiver alone (`receiverN.sp`) |
| Divider count (`o0` to `o3`) and the load strobe's flops (`lb`, `le`) and gate (`ld`, `led`, `nb`) | 1, 1, 1, 1, then 1, 1, then 0, 0, 1 (the strobe low) |
| Retime flops of all four cells (`q`, `dm`, `qb`, `a`) | Code zero |

The receiver inverts, so the pad falls at the start of each period and tap 0 rises about 28 ps later (tt, 2.5 GHz).

The count 1111 lies off the divider's cycle. On its way back the load strobe rises in the second and the fourth reference periods and stays high for a period and a half each time, and it does not rise again before the run ends. Cell 1's code inputs hold the first code until three periods and the second code after that. They switch on the source's edge at three periods, with its edge time, between the two strobes: the first strobe falls at 2.85 periods at ss 2.5 GHz, where it ends latest, and the second rises at 3.19 periods at ff 2.0 GHz, where it comes earliest (seed 1 of the runs in The code switch below). Cell 1 takes the first code at the falling edge of tap 1 in the second period and the second code at the same edge in the fourth, and cells 2 to 4 follow at their own falling edges, a quarter period apart. Every code change therefore falls in a quiet window, by the line's own retiming. The bench reads the strobe from the waveform at eight moments and fails the run unless it is high at 1.6, 2.4, 3.6 and 4.4 periods and low at 0.75, 3.05, 5.1 and 5.5 periods. It also saves the 48 flop outputs and fails the run unless every cell holds the expected code while the measured cycle's rising and falling edges enter it.

The cycle from the tap-0 rise near two periods runs wholly at the first code, and the cycle from the rise near four periods wholly at the second. The run stops at 6.0 periods, 0.3 periods after the last fall of tap 4 in the second cycle. It stopped at 5.7 periods until the clean-clone run of 459f1f3, where at ss 2.5 GHz that fall reached its 80 % point at 2.2794 ns (5.698 periods) and its 20 % point lay past the run's end, so the bench stopped on a missing edge. It uses trap with a largest step of 2 ps and the KLU solver. On one deck of 3.7 periods without mismatch (tt, 2.5 GHz, schematic) KLU took 57 CPU s and the sparse solver 78, and their line errors and spacings agreed within 1 fs.

Every ngspice run of the bench, side runs included, is judged on its log, and its last time point must reach the planned stop. The bench fails when a measured cycle of tap 0 (from its rise to the next) departs from the source period by more than 0.05 ps, because such a cycle is not the steady state. The log gives both measured cycles' tap-0 periods of every run, the probes and the first bracket of a seed run again included, and each seed's margin to that check, 0.05 ps less the largest error of any of its cycles. The margins and the least of them also go to the bench's command log, so that CI's logs record them at every corner and frequency.

### Order of the runs

| Step | Runs | Side by side |
|---|---|---|
| 1 | The receiver alone without mismatch (`receiver0`), then one step of every seed's lanes deck, which prints the offsets of the real detector (`xcore.xpd0`) and of the receiver (`xcore.xrx`), 100 devices (`readbackN`) | the eight read-backs |
| 2 | The probes without mismatch (`probe_coarse`, `probe_fine`), beside the detector sweep without mismatch (`detector_first`, `detector_fine`) and then each seed's receiver run and detector sweep | the probes with the side runs, and the 16 seed side runs |
| 3 | The run without mismatch and the eight seeds at the two bracketing codes | all nine |
| 4 | A seed whose codes miss its lock point, again around it (`seedN_again`) | all such seeds |

A seed's offsets are drawn in parse order, so a side deck cannot draw them itself. Each side deck runs without mismatch and sets the read-back value on each device with `alter @n.NAME[delvtrand]=VALUE` before its run. The seed's lanes deck prints the same 100 offsets after its run, and the bench fails if they differ from the read-back ones, if they are all zero, or if every lane end of the seed reads as without mismatch.

### Receiver side run

The receiver runs alone under the clock (the same source through 50 ohm) from its self-bias without a clock (`bias.sp`) for 12 ns, six times the coupling capacitor's time constant with the feedback resistor, and a whole number of periods, so its last point falls at the phase of the lanes deck's time zero. Tap 0 carries the cell bench's tap loads (a spine root with its branch, a divider pin and a local buffer), a cell input, and the ref and clk pins of two detectors whose other pins are held low. The state at the last point becomes the lanes deck's initial condition, and the last whole cycle of tap 0 must match the source period within 0.01 ps.

Under the clock the receiver's input settles about 25 mV below its self-bias without a clock (0.322 against 0.348 V at tt, 2.5 GHz, no mismatch), so the earlier start from the bias without a clock began 25 mV off the steady state, and tap 0's period was still 0.52 ps short in the first measured cycle.

## Lock point

The loop settles where its own detector turns, and that point is placed from the tap waveforms, without the logic.

1. Without mismatch, one run at coarse 0 and then coarse 4 (fine 64) gives the line's coarse step, and the coarse code is the one nearest to a line of one period.
2. Without mismatch, one run at that coarse code and fine 40, then fine 88, gives the fine slope and the fine lock point by interpolation.
3. The detector sweep of the model bench, without mismatch, gives the detector's turn (referred to equal pin slews) and its slew sensitivity.
4. Each seed's detector is swept alone with its read-back offsets and its real tap loads, at 29 skews from 2.8 ps below the turn without mismatch to 2.8 ps above it in 0.2 ps steps, after three warm-up cycles. The bench fails if that detector does not turn inside the sweep or reads early above its turn. The turn is referred to equal pin slews by the slew sensitivity.
5. A run's lock point is the line error (tap 4 less tap 0 less one period) where its detector turns, less the slew sensitivity times the run's tap 4 less tap 0 rise slew. The run without mismatch takes the detector's turn without mismatch.
6. Every run takes the fine codes 4 below the floor and 4 above the ceiling of the lock point without mismatch (9 or 10 codes apart). When the line error less the lock point has the same sign at both codes, the bench places the lock by the run's own two codes, logs it and runs the seed again at 4 codes below the floor and 4 above the ceiling of that point. Every spacing, duty and slew is interpolated linearly in the line error to the lock point.

At ss 2.0 GHz seed 1's lock lay at fine 75.1 against 69.94 without mismatch, outside the first bracket (fine 65 and 74, line errors -10.80 and -1.21 ps), in the clean-clone run of a4bb8f1. Its second bracket (fine 71 and 80) held it.

Four codes each side cover a line offset of about 3.4 ps at tt, 2.5 GHz, nearly three times the budgeted line sigma of 1.2 ps. The run without mismatch is logged as seed 0 and is not counted in the figures.

## Duty split

For each seed the bench takes the lane end farthest from 50 % and splits its error into a systematic part, the same lane end's error without mismatch, and a random part, the rest. It logs both for every seed and for the worst lane end, and the largest random part of any lane end and seed. The random part of the worst lane end has a budget of 1.5 % (3 sigma over about 40 stages). When it is exceeded, a sensitivity run that sets one block's offsets at a time shows which stages carry it.

## Mismatch draw

Every device takes `delvtrand={offset(FINS, NM)}` from `spice/mismatch.sp`. The offsets are zero until the deck runs `alterparam mismatch=1` and `reset`, and then follow the deck's `.option seed`. A short check deck of two instances of a one-fin, 20 nm NMOS subcircuit, with signoff's tt header, gave these draws (read with `@n.x1.nn1[delvtrand]`, schematic):

| Deck | First instance | Second instance |
|---|---|---|
| signoff's header (seed 1) | -30.35 mV | +24.08 mV |
| the same, run again | -30.35 mV | +24.08 mV |
| `.option seed=7` placed after signoff's header | -30.35 mV | +24.08 mV |
| `setseed 7` or `set rndseed=7` before `reset` | -30.35 mV | +24.08 mV |
| signoff's header without its seed line, then `.option seed=7` | -24.81 mV | -25.13 mV |

Two instances of one subcircuit draw different offsets, and a rerun repeats them. A seed line after the header does not take effect: ngspice warns "Multiple 'option seed=val|random' found" and keeps the first, and `reset` applies that first seed again, which also undoes `setseed`. The bench therefore includes a copy of signoff's header with its seed line dropped (`header_unseeded.spice`) and places `.option seed=N` after it, for seeds 1 to 8. It fails if the header has no seed line to drop. The sigma is the architecture's (27 mV for a one-fin, 20 nm device). The lane flops are the kit's cells and carry no offset.

## Results

The figures below are from `signoff sim signoff/outquad.toml lanes --corner tt --at fclk=2.5e9 --out build/lanes_tt25` (schematic). Earlier figures, from the start at the bias without a clock and the lock at zero line error, are superseded.

| Corner | fclk | spacing_error_ps | 270 to 0, worst and mean | Others, worst and mean | duty_pct | CPU |
|---|---|---|---|---|---|---|
| tt | 2.5 GHz | -1.93 | -1.41, -0.24 ps | -1.93, +0.07 ps | 48.63 | 1,405 s |

The CPU splits into 329 s of side runs (the detector sweep without mismatch 88 s, eight seed sweeps 14 to 20 s each, nine receiver runs 11 to 13 s each, eight read-backs 1 s each) and 1,077 s of lanes transients (two probes 93 s each, nine runs at the bracketing codes).

Without mismatch the lock lies at coarse 3, fine 70.01, where the line error is -0.13 ps (the detector's turn, -0.07 ps, less 0.38 ps/ps times the tap 4 less tap 0 rise slew of +0.16 ps). There the 270-to-0 spacing is -0.13 ps, the others -0.30 to +0.21 ps, and the duty 49.21 to 50.42 %. Tap 0 and tap 4 rise in 7.57 and 7.73 ps and fall in 5.86 and 6.00 ps.

| Seed | Detector turn (ps) | Offset from no mismatch (ps) | Tap 4 less tap 0 rise slew (ps) | Lock, line error (ps) | Lock, fine code | Tap 0 period less the source's, both cycles (fs) |
|---|---|---|---|---|---|---|
| none | -0.069 | | +0.16 | -0.130 | 70.01 | -16.0, -13.1 |
| 1 | +0.421 | +0.490 | +0.01 | +0.416 | 74.65 | -24.4, -23.9 |
| 2 | -0.542 | -0.473 | -0.32 | -0.421 | 66.94 | -26.6, -7.9 |
| 3 | -0.161 | -0.093 | +0.36 | -0.298 | 68.83 | -30.9, -9.3 |
| 4 | +0.419 | +0.488 | +0.31 | +0.301 | 71.83 | -17.1, -10.8 |
| 5 | +0.015 | +0.084 | +0.18 | -0.055 | 69.03 | -23.8, -11.3 |
| 6 | +0.786 | +0.855 | +0.18 | +0.716 | 71.41 | -14.9, -2.4 |
| 7 | -0.152 | -0.083 | -0.07 | -0.127 | 72.40 | -23.3, -24.4 |
| 8 | +0.216 | +0.285 | +0.02 | +0.209 | 71.96 | -42.3, -17.0 |

The seeds' detector offsets have an rms of 0.44 ps. Every seed locked inside the first bracket (fine 66 and 75). The tap-0 period stays 2 to 42 fs short in the measured cycles against 520 and 220 fs with the earlier start, and the receiver runs alone ended within 0.1 fs of the source period. The residue is not an interpolation error (on the runs without mismatch and of seeds 2 and 8, a cubic fit through four points of each edge moved the periods by 6 fs at most), so the lanes deck itself has not fully settled from its start. That leaves 8 fs of margin to the limit at this corner.

| Seed | Worst lane end | Duty error (%) | Systematic (%) | Random (%) |
|---|---|---|---|---|
| 1 | l2_90 | -0.40 | -0.02 | -0.38 |
| 2 | l0_270 | -1.37 | -0.80 | -0.57 |
| 3 | l0_270 | -1.36 | -0.80 | -0.57 |
| 4 | l2_0 | +0.52 | +0.42 | +0.10 |
| 5 | l3_180 | -0.96 | -0.39 | -0.57 |
| 6 | l0_180 | -0.52 | -0.39 | -0.13 |
| 7 | l0_180 | -0.90 | -0.39 | -0.51 |
| 8 | l2_90 | +1.09 | -0.02 | +1.11 |

The worst lane end (l0_270, seed 2) carries a random part of -0.57 %, and the largest random part of any lane end and seed is +1.20 %, both inside the budget of 1.5 %, so no sensitivity run was made at tt. Without mismatch the duty falls along the line from 50.42 % at phase 0 to 49.21 % at phase 270.

Lanes 0 and 1 read alike to the femtosecond, and so do lanes 2 and 3, because each pair shares its last repeater and differs only in its resistor and capacitor legs, which carry no mismatch.

## Runs on the two-stage unit

After the cells took the two-stage unit and the 12/9-fin tap driver, the bench was run at ss, 2.0 GHz and at ff, 2.5 GHz (`signoff sim signoff/outquad.toml lanes --corner ss --at fclk=2.0e9 --out build/lanes_ss20`, and the same at ff and 2.5 GHz, schematic, at commit 6856e6d). The clean-clone run of `.ci/run` gives every corner and frequency (README, Results).

| Corner | fclk | spacing_error_ps | 270 to 0, worst and mean | Others, worst and mean | duty_pct | Tap 0 period less the source's | CPU |
|---|---|---|---|---|---|---|---|
| ss | 2.0 GHz | +3.26 | +3.26, +0.28 ps | -1.83, -0.10 ps | 51.54 | -22.9 to +4.2 fs | 2,368 s |
| ff | 2.5 GHz | +1.71 | +1.71, +0.27 ps | -1.15, -0.10 ps | 50.85 | -23.9 to -0.7 fs | 2,054 s |

Each seed's detector turn, less the turn without mismatch, and its lock point:

| Seed | ss 2.0 GHz offset | ss lock, line error | ff 2.5 GHz offset | ff lock, line error |
|---|---|---|---|---|
| none | | -0.105 ps | | -0.036 ps |
| 1 | +0.082 ps | -0.074 ps | +0.023 ps | +0.009 ps |
| 2 | +0.259 ps | +0.188 ps | +0.004 ps | -0.047 ps |
| 3 | -0.128 ps | -0.229 ps | -0.178 ps | -0.200 ps |
| 4 | -1.112 ps | -1.304 ps | -0.581 ps | -0.687 ps |
| 5 | +0.262 ps | +0.112 ps | +0.214 ps | +0.164 ps |
| 6 | +1.249 ps | +1.072 ps | +0.605 ps | +0.552 ps |
| 7 | -2.297 ps | -2.311 ps | -1.192 ps | -1.119 ps |
| 8 | -0.491 ps | -0.617 ps | -0.173 ps | -0.159 ps |

The detector's offsets are about twice as wide at ss as at ff (rms 1.03 against 0.53 ps over the eight seeds), and the 270-to-0 spacing takes most of a seed's lock offset, so seed 7 at ss sets the worst spacing, +3.26 ps against the 4 ps limit. Its first bracket (fine 71 and 80) missed its lock at fine 69.70, and its second (fine 65 and 74) held it. A seed whose detector turned 3 ps off would leave under 0.5 ps of margin there, so the detector's matching is the first place to look for spacing margin at ss.

The duty moved above 50 % at both corners: without mismatch the lane ends read 50.74 to 50.98 % at ss and 50.45 to 50.69 % at ff, since the cells' falling edges are now the slower ones there (Rise and fall of the delay cell). The worst lane end at ss, l2_270 of seed 8 at 51.54 %, splits into +0.98 % systematic and +0.56 % random, and at ff l0_0 of seed 2 at 50.85 % into +0.69 % and +0.17 %. The largest random part of any lane end is -0.90 % at ss and -0.81 % at ff, inside the 1.5 % budget, so no sensitivity run was made.

The bench's CPU grew from 1,405 s at tt with the first unit to 2,054 and 2,368 s here: the side runs take 399 and 468 s, and each lanes transient about 150 s against about 100 s. Part of that is the unit, which now has eight devices against six (an A/B run of one table deck with each unit, side by side, took 94 against 71 CPU s for the same 2,142 time points).

## Tap-0 period margins

Each seed's margin to the tap-0 period check, 0.05 ps less the largest period error of its measured cycles (schematic). The tt figures are from `signoff sim signoff/outquad.toml lanes --corner tt --at fclk=2.5e9` on the tree w-lanes at commit dfb0452, which logs them. The ss figures are from the same command at ss on f4ec7d3, read from its saved waveforms, with both brackets of seed 7.

| Seed | tt, 2.5 GHz | ss, 2.5 GHz |
|---|---|---|
| none | 32.0 fs | 33.4 fs |
| 1 | 30.3 fs | 27.5 fs |
| 2 | 29.1 fs | 25.5 fs |
| 3 | 25.8 fs | 25.6 fs |
| 4 | 30.5 fs | 32.9 fs |
| 5 | 31.7 fs | 31.7 fs |
| 6 | 33.0 fs | 34.8 fs |
| 7 | 30.9 fs | 28.9 fs |
| 8 | 33.6 fs | 35.8 fs |

The first measured cycle sets every margin, at 14 to 25 fs short of the source period, while the second reads within 7 fs. The tt run gave the same spacing_error_ps and duty_pct as the clean-clone run of 51e0b6a (+2.19 ps, 51.23 %) and the same tap-0 periods (-24.2 to +3.1 fs). In the clean-clone run of f890efe (schematic) the least margin of each corner and frequency was 25.8 fs (tt 2.5 GHz, seed 3), 28.0 fs (tt 2.0 GHz, seed 3), 25.5 fs (ss 2.5 GHz, seed 2), 27.1 fs (ss 2.0 GHz, seed 7), 26.1 fs (ff 2.5 GHz, seed 2) and 29.4 fs (ff 2.0 GHz, seed 6), with every tap-0 period within -24.5 to +7.9 fs of the source's; the spacing and duty figures were those of the run of 51e0b6a to the digit.

### The code switch

The code pins must not change while the strobe is high: a flop's `dm` then sits at the weak level that the enable devices pass once the strobe falls, and the flop takes the bits that rise alone. The clean-clone run of b98397b, which switched them at 2.5 periods while the first strobe of a period and a half was still high, stopped at ss 2.5 GHz on seed 7's run again around its lock, where cell 4 held fine 127, a mix of the two codes.

The switch must not add breakpoints of its own either. At a 2 ps largest step every step is the largest step and a breakpoint restarts them, and in the runs below that moved tap 0's measured period by tens of fs against the check's 50 fs. A switch at 3.05 periods, between the strobes, failed that check in the clean-clone run of 35c29fa at tt 2.5 GHz (-0.078 ps), tt and ff 2.0 GHz (+0.062 and +0.070 ps) and ss 2.0 GHz (-0.144 ps), in the lanes and the jitter benches alike; its breakpoints lay 8 ps before tap 0's rise at tt 2.5 GHz.

A count of 1110 at time zero, whose strobes rise in the first and the fourth periods, was also run with the switch at 2.5 periods, on the tree of b98397b with only the count and the strobe's sample moments changed (`signoff sim signoff/outquad.toml lanes --corner ss`, schematic). It failed the check in the first measured cycle at ss, -0.053 ps at 2.5 GHz and -0.057 ps at 2.0 GHz, and moving the switch to 2.0, 2.25 or 2.5 periods, on the source's edge or off it, or removing it, left seed 3's cycle at -50.2 to -53.0 fs (ss 2.5 GHz, decks run by hand). Runs of 24 periods of that deck with no switch show why: tap 0's period steps once, by 40 to 50 fs, in the second cycle after the last cell takes the first code, when tap 4 first arrives at tap 0 (which fits the detector's sense amplifier kicking back onto tap 0 at its edge; no run separated that), and then settles by about 30 % a period, to within 0.2 fs of the source period from the 17th cycle on. With the count 1111 the step falls in the cycle between the two measured cycles (-46.3 fs there at seed 3, ss 2.5 GHz), and with 1110 in the first measured cycle.

The bench therefore keeps the count 1111 and switches at three periods on the source's own edge, which adds no breakpoint. Every deck of the probe and the eight seeds at all six corners and frequencies, run by hand on the decks of the bench with only the count and the switch changed, kept both measured cycles within -37.7 fs (seed 7, ss 2.0 GHz) and the second within -14.8 fs; the cycle between them read up to -45.8 fs. In the clean-clone run of 8840f9e, which switches there, the bench's least margin to the check was 27.7 fs at tt 2.5 GHz, 26.9 fs at tt 2.0 GHz, 14.3 fs at ss 2.5 GHz, 12.3 fs at ss 2.0 GHz (seed 7 at each), 25.4 fs at ff 2.5 GHz (seed 2) and 33.5 fs at ff 2.0 GHz (no mismatch), and the jitter bench's 27.5 fs (ff 2.5 GHz, its window from the ripple's trough). Margins of 12 to 14 fs at ss leave little room: a change to the line, the detector or the divider can move these cycles by that much, and the check then stops the bench.

## Solver tolerances

The lanes decks keep ngspice's default `abstol` and `vntol`. With `abstol=1e-10 vntol=1e-5` on every whole-core deck (the read-backs, probes and lanes transients), the bench was run at ss, 2.5 GHz side by side with the tree at f4ec7d3 (`signoff sim signoff/outquad.toml lanes --corner ss --at fclk=2.5e9`, schematic, the looser run started four minutes after the other). Every edge had to stay within 0.001 ps for the change to be taken. The worst spacing moved by 0.4 fs, but the worst duty by 11 fs of high time and single edges by up to 21 fs:

| Figure | Default tolerances | abstol=1e-10 vntol=1e-5 |
|---|---|---|
| spacing_error_ps | +2.1779 | +2.1783 |
| duty_pct | 51.8633 | 51.8605 (0.011 ps of high time) |
| Largest difference of any edge of any net, probes and lanes transients | | 20.6 fs |
| Largest difference of a tap-0 period | | 5.1 fs (seed 7, second cycle, -6.7 against -1.6 fs) |
| Lock points | | within 0.001 ps of line error, 0.01 fine codes |
| CPU, side runs and lanes transients | 389 s, 1,407 s | 373 s, 1,347 s |

The deck without mismatch was then run four times side by side, as it was and with each change alone:

| Options | Edges against the bench's own run | Newton iterations | CPU |
|---|---|---|---|
| default | identical | 4,999 | 122.4 s |
| abstol=1e-10 | within 3.3 fs | 4,998 | 117.2 s |
| vntol=1e-5 | within 14.4 fs | 4,892 | 113.7 s |
| both | within 16.6 fs | 4,887 | 116.5 s |

Every run took the same 1,291 time points, since the largest step sets every step here. The tolerances save about 2 % of the iterations, which the machine's own spread of 10 to 25 % hides, and they move edges by up to 21 fs, so they are not used. The jitter bench's note gives the same result on its deck.

## Failures met while building the bench

The first version held both codes in the retime flops by initial conditions on their `q`, `dm`, `qb` and `a` nodes and loaded only the second code by the strobe. A run at tt, 2.5 GHz without mismatch, with the flops' outputs saved, showed that the flops lost bits at start-up: cell 1 read fine 4 instead of 60, and cells 2 to 4 read 52, 48 and 56. The other nodes of the flops and of the line start from zero, the local clocks settle with an edge, and the load strobe starts high for a few picoseconds. The first code therefore now reaches the line by the load strobe as well.

The second version left the flops to start from zero volts on every node. Seed 2 at tt, 2.5 GHz then failed with line errors of +18.3 and +3.8 ps at fine 45 and 54 (the line shorter at the longer code). Its flops had come up at coarse 27, 27 and 25 in cells 2 to 4, so those cells were longer than half a period and took the first code late, and cell 4 still held coarse 25 when the first measured edge passed it. The flops now start at code zero by initial conditions on `q`, `dm`, `qb` and `a`. Seed 2 then read -5.29 and +3.78 ps, and the code check described above guards against a repeat. The figures of both earlier versions were discarded.

## Limits of the bench

The receiver's side run loads tap 0 with stand-ins (two detectors whose other pin is held low, and the cell bench's spine root and branch, divider pin, local buffer and cell input) and not with the deck's own cell 1, detectors, divider and spine. A side run with those real loads was costed at ss, 2.5 GHz, as a deck of its own outside the bench: the receiver with cell 1 and its retime flops at a held code, the real detector (its clk pin on tap 0, which tap 4 matches at lock) and the next one, whose clk pin is tap 0, the divider, the dummy local buffer, and the spine with the four phase-0 lane flops, 959 transistors against the stand-in run's 153. Run beside the stand-in run from the same bias, it took 137.5 CPU s against 12.9 s for the same 6,373 time points. The bench makes nine such runs at every corner and frequency, so the real loads would add about 1,120 CPU s to a bench of about 1,800 s (62 %, against at most 5 % that such a change may cost), and the bench keeps the stand-ins.

The real loads also leave the receiver where the stand-ins do. The two runs ended with the receiver's input 0.1 uV apart and tap 0's last cycle within 0.2 fs of the source period, tap 0 rising 0.30 ps later under the real loads. The residue in the measured cycles therefore comes from the lanes deck's own start, in which every node outside the receiver starts from zero or from the code's initial conditions. It decays by about 0.7 a cycle, as the jitter bench's log of every tap-0 cycle shows on the same circuit (Jitter bench, How a run works), so the first measured cycle carries most of it.

Each seed's detector turn is resolved to the sweep's 0.2 ps step, so its lock point is known to about 0.1 ps of line error, of which three quarters lands on the 270-to-0 spacing.

Each code is measured on one cycle, so the figures carry no cycle-to-cycle averaging. Spacing and duty are read at vdd/2, spacing on rising edges, and the duty is the high time over the nominal period.

## At a converged step, ss 2.5 GHz

The bench was run once outside CI with its largest step at 0.5 ps instead of 2 ps, every other line the same (`MAX_STEP` edited in a copy of the tree at 1f5027d, `signoff sim signoff/outquad.toml lanes --corner ss --at fclk=2.5e9`, schematic, netlists without junction areas), against the same corner in the clean-clone run of 4c51a3b at 2 ps (`doc/notes/time-step-error.md` gives the step's error on the cell's absolute delays):

| Figure | 2 ps | 0.5 ps | Move |
|---|---|---|---|
| Lock without mismatch, fine code (coarse 0) | 70.19 | 72.71 | +2.52 codes, the line shorter at the finer step |
| Worst spacing error, 270 to 0 (seed 7) | +2.178 ps | +2.247 ps | +0.069 ps |
| Worst of the other spacings | +1.734 ps | +1.727 ps | -0.007 ps |
| Worst duty (l2_270, seed 8) | 51.863 % | 51.796 % | -0.067 points |
| Its systematic and random parts | +1.295, +0.569 % | +1.228, +0.568 % | -0.067, -0.001 points |
| Largest random duty part of any lane end | -1.461 % | -1.470 % | -0.009 points |
| Tap-0 period check, least margin | 25.5 fs | 25.3 fs | |
| CPU of the bench | 1,611 s | 4,541 s | 2.8 times |

Seed 7 ran again around its lock at both steps. Spacing and duty, each a difference of two edges of one run, move by under 0.07 ps and 0.07 points at the finer step, while the lock code moves by 2.5 fine codes: the 2 ps step lengthens every cell about alike, and the loop's own detector takes that up.

## Fewer runs

The bench now makes no lanes transient without mismatch of its own and starts each seed's receiver from the settled receiver. Centring each seed's two codes on its own detector's lock was run too and is not taken, because it moved the worst spacing by more than the figure resolves (Codes centred on each seed's detector, below). The printed figures still come from seeds 1 to 8 alone, each placed where its own detector turns.

| Step | Runs | Side by side |
|---|---|---|
| 1 | `receiver0` from the bias without a clock (12 ns), then the eight read-backs | the eight read-backs |
| 2 | The probes without mismatch (`probe_coarse`, then `probe_fine`, read in full), beside the detector sweep without mismatch and then each seed's receiver run (from the state of `receiver0`, 8 ns) and detector sweep | the probes with the side runs, and the 16 seed side runs |
| 3 | The eight seeds, each at the two codes 4 below the floor and 4 above the ceiling of the fine probe's lock without mismatch | all eight |
| 4 | A seed whose codes still miss its lock point, again around it (`seedN_again`) | all such seeds |

### Figures without mismatch from the fine probe

The fine probe runs at the lock's coarse code and fine 40 and 88, and it is now read with its lane ends and slews. Its figures are placed at the lock of the detector without mismatch, by the same placement as a seed's, and they give the log's spacing and duty without mismatch, the systematic part of each seed's duty split, and the reference of the check that fails a seed whose every lane end reads as without mismatch. The log lists that placement as the line without mismatch at fine 40 and 88, and its tap-0 periods as the fine probe's. The run without mismatch at the bracketing codes reached no printed figure, so it is no longer made.

The probe's codes are 48 fine codes apart against 9, so its figures are interpolated over a longer span. In the pair run at ss 2.0 GHz below, both were read from the base tree's own waveforms: at every lane end the probe's spacing lay within 47 fs of the bracketing run's and its duty within 0.015 %. Each seed's systematic part moved by at most 0.015 % and the largest random part of any lane end by 0.001 %. A seed's own figures move by up to 109 fs and 0.090 % between two brackets that both hold its lock (below), so the split needs no transient of its own.

### Receiver from the settled state

Each seed's receiver starts from every node of `receiver0`'s last point (the pad and every receiver net), with its own offsets set, and runs `RECEIVER_SEED_SETTLE` = 8 ns, four times the coupling capacitor's time constant with the feedback resistor, instead of 12 ns from the bias without a clock. Only the seed's offsets are left to settle. `receiver0` itself, which the jitter bench also runs, is unchanged. The receiver's own check stays (its last whole cycle within 0.01 ps of the source), and the log gives each seed's input drift and how far its input moved from the state without mismatch.

A trial outside the bench, at ss 2.0 GHz on the tree at b815578, ran each seed's receiver deck for 12 ns from the settled state and compared it with the same seed's run from the bias. The seeds' inputs settle 1.0 to 9.6 mV from the state without mismatch. At 8 ns every seed's input lay within 13 uV of the 12 ns run's last point and tap 0's cycle within 2.0 fs of the source; at 6 ns seed 1's input was still 93 uV off and its last cycle 9.6 fs short, too near the 10 fs check. At 12 ns both starts ended within 11 uV on every node.

### Codes centred on each seed's detector

This step was built and run in both pair runs below, and then taken out again. Each seed's lock was predicted before its transient from the fine probe. The target line error is the seed's detector turn less the slew sensitivity times the probe's tap 4 less tap 0 rise slew at that point, and the fine code is where the probe's line reaches that error. The seed ran at 4 codes below the floor and 4 above the ceiling of that code (`centred_codes` at b815578). The prediction takes up the detector's offset but not the line's own mismatch, which still moves the lock by a few codes. The bench as taken runs every seed at the codes around the lock without mismatch, as before, and a seed whose two codes miss its lock runs again around the point that its codes give. The log names the seeds run again.

### Pair run at ss 2.0 GHz

`signoff sim signoff/outquad.toml lanes --corner ss --at fclk=2.0e9`, started together on the shared slot pool from the tree at af802d8 and from this change at b815578 (schematic).

| Figure | af802d8 | b815578 | Move |
|---|---|---|---|
| spacing_error_ps | +3.2641 | +3.2140 | -0.050 ps |
| duty_pct | 51.5415 (l2_270, seed 8) | 51.5421 (l3_270, seed 8) | +0.0006 points |
| Without mismatch, lock (line error, fine code) | -0.105 ps, 75.11 | -0.171 ps, 74.90 | |
| Without mismatch, 270 to 0 and others, worst | +0.047, -0.123 ps | +0.041, -0.076 ps | |
| Without mismatch, duty, worst lane end | 50.980 % | 50.979 % | |
| Worst lane end's split, systematic and random | +0.980, +0.562 % | +0.979, +0.563 % | |
| Largest random part of any lane end | -0.901 % | -0.896 % | |
| Tap-0 period check, least margin | 27.1 fs (seed 7) | 28.1 fs (seed 7) | |
| Seeds run again | 7 | none | |
| CPU, side runs and lanes transients | 340 s, 1,338 s | 316 s, 1,133 s | -230 s |

| Seed | Codes | Lock, fine code | Worst spacing (ps) | Worst duty (%) | Largest move of any lane end, spacing and duty | Tap-0 margin (fs) |
|---|---|---|---|---|---|---|
| 1 | 71, 80 and 70, 79 | 73.34 and 73.00 | -1.477 and -1.484 | 50.784 and 50.785 | 47 fs, 0.020 % | 32.3 and 31.9 |
| 2 | 71, 80 both | 73.70 both | +1.672 both | 50.932 both | 1 fs, 0.001 % | 30.0 and 30.1 |
| 3 | 71, 80 and 70, 79 | 76.04 and 75.26 | -1.831 and -1.801 | 50.480 and 50.498 | 40 fs, 0.021 % | 28.3 and 28.4 |
| 4 | 71, 80 and 69, 78 | 71.56 and 71.59 | -1.353 and +1.407 | 50.646 and 50.651 | 109 fs, 0.090 % | 31.8 and 32.1 |
| 5 | 71, 80 both | 73.69 both | -1.081 and -1.082 | 51.380 both | 1 fs, 0.000 % | 29.1 and 29.0 |
| 6 | 71, 80 and 72, 81 | 73.91 and 74.25 | -1.135 and -1.103 | 50.817 and 50.826 | 83 fs, 0.026 % | 33.4 and 33.0 |
| 7 | 71, 80 then 65, 74, and 68, 77 | 69.70 and 69.57 | +3.264 and +3.214 | 50.886 and 50.865 | 64 fs, 0.021 % | 27.1 and 28.1 |
| 8 | 71, 80 and 70, 79 | 74.71 and 74.09 | -1.086 and -1.122 | 51.541 and 51.542 | 42 fs, 0.010 % | 35.0 and 35.0 |

Seeds 2 and 5 kept their codes, and their lane ends moved by 1 fs and 0.001 % at most, so the receiver's shorter start from the settled state moves nothing that the bench reads. Every other move comes from the codes that a seed interpolates between. Seed 7's lock was predicted at fine 72.60 and lay at 69.57, 3 codes lower, because its line is about 3 ps longer than the line without mismatch at the same code. Seeds 1 to 8 locked 3.0 codes below to 0.5 codes above their predicted points.

The figures carry the resolution of a one-cycle reading at a 2 ps largest step. Seed 7's lane l0_270 was read at six codes in the two trees (fine 65, 68, 71, 74, 77 and 80). Against line error its spacing scatters by 33 fs rms about a straight line and 10 fs about a cubic, and its duty by 0.022 to 0.026 %. The cubic puts the lock's spacing at +3.231 ps, between the figures of the two trees. In the base tree's own run, seed 7's first codes (71 and 80, extrapolated to its lock) and its second (65 and 74) gave worst spacings of +3.237 and +3.264 ps, 0.028 ps apart, with lane ends up to 41 fs and 0.045 % apart. The spacing figure therefore resolves about 0.05 ps, and the duty figure about 0.02 to 0.09 points at a single lane end. The moves of spacing_error_ps (-0.050 ps) and duty_pct (+0.0006 points) lie within that.

The CPU fell by 230 s (14 %): the run without mismatch (111 s) and seed 7's second run (116 s) were not made, and the eight seed receivers took 54 s against 80 s (the CPU log gives whole seconds). The eight seed transients took 910 s against 886 s, which is the machine's own spread.

### Pair run at ff 2.5 GHz

The same command at ff and `--at fclk=2.5e9`, both trees started together (schematic). The base tree's runs took the slots first, so the two started eight minutes apart and ended six minutes apart.

| Figure | af802d8 | b815578 | Move |
|---|---|---|---|
| spacing_error_ps | +1.7089 (seed 7) | +1.7237 (seed 7) | +0.015 ps |
| duty_pct | 50.8516 (l0_0, seed 2) | 50.8516 (l0_0, seed 2) | 0 |
| Without mismatch, lock (line error, fine code) | -0.036 ps, 57.66 | -0.061 ps, 58.22 | |
| Without mismatch, 270 to 0 and others, worst | -0.077, -0.167 ps | -0.028, -0.125 ps | |
| Without mismatch, duty, worst lane end | 50.686 % | 50.659 % | |
| Worst lane end's split, systematic and random | +0.686, +0.166 % | +0.659, +0.192 % | |
| Largest random part of any lane end | -0.809 % | -0.867 % | |
| Tap-0 period check, least margin | 26.1 fs (seed 2) | 26.1 fs (seed 2) | |
| Seeds run again | none | none | |
| CPU, side runs and lanes transients | 289 s, 1,148 s | 260 s, 1,053 s | -124 s |

Six seeds kept their codes (fine 54 and 63) and read the same to the last digit logged, tap-0 periods within 0.2 fs. Seeds 4 and 7 moved to fine 53 and 62. Their locks moved by 0.10 and 0.07 codes, their worst spacings from -1.150 to -1.139 ps and from +1.709 to +1.724 ps, and their lane ends by up to 46 fs and 0.034 %.

The figures without mismatch moved by up to 51 fs of spacing and 0.058 % of duty at a lane end, and the largest random part with them. At the four codes read without mismatch (fine 40, 54, 63 and 88) the duty of one lane end scatters by 0.03 to 0.07 % from code to code (l0_90 reads 50.615, 50.549, 50.620 and 50.587 %), while its spacing follows the line error smoothly. The two references are therefore equally good readings of a duty that one cycle resolves to a few hundredths of a point, and the split keeps the fine probe's.

### Centring not taken

In the base tree's own run at ss 2.0 GHz, seed 7's two brackets gave worst spacings 0.028 ps apart, and centring moved spacing_error_ps by 0.050 ps there. The figure of the run before is the figure of record, and a move larger than the spread that the bench itself shows between two brackets is more than its resolution, so the centring is not taken. The cost of keeping the nominal codes is the seeds that run again: seed 7 at ss 2.0 GHz in the pair run above (116 s) and at ss 2.5 GHz in the clean-clone run of 4c51a3b.

### The bench as taken

The bench with the fine probe's figures without mismatch and the seed receivers from the settled state, every seed at the nominal codes (f9b338a), was run alone at ss 2.0 GHz (`signoff sim signoff/outquad.toml lanes --corner ss --at fclk=2.0e9`, schematic) after the pair runs:

| Figure | af802d8 (pair run above) | f9b338a |
|---|---|---|
| spacing_error_ps | +3.2641 | +3.2641 |
| duty_pct | 51.5415 (l2_270, seed 8) | 51.5416 (l3_270, seed 8) |
| Worst lane end's split, systematic and random | +0.980, +0.562 % | +0.979, +0.563 % |
| Largest random part of any lane end | -0.901 % | -0.900 % |
| Tap-0 period check, least margin | 27.1 fs (seed 7) | 27.1 fs (seed 7) |
| Seeds run again | 7 | 7 |
| CPU, side runs and lanes transients | 340 s, 1,338 s | 309 s, 1,214 s |

The printed spacing is the same to the last digit, and the duty moved by 0.0001 points, from the seed receivers' settled start, whose lanes read the same to 1 fs and 0.001 % in the pair run. The lanes l2_270 and l3_270 of seed 8 are the same phase of two lanes and differ by 0.001 %. The two runs were not made at the same time, so their CPU is compared through the pair run at ss 2.0 GHz: the run without mismatch took 111 s there and the seed receivers 54 s against 80 s.

### Saving in CI

The lanes bench runs at three corners and two frequencies. Each run saves its transient without mismatch (106 and 111 s in the pair runs) and about 25 s of seed receivers, about 130 CPU s, or about 780 CPU s, 13 CPU minutes, over the six runs. A seed that misses the nominal codes still runs again, as before.
