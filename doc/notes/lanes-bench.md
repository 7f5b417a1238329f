# Lanes bench

The lanes bench (`benches/lanes.py`) measures the adjacent phase spacing and the duty cycle at all 16 lane ends under threshold mismatch. Its circuit is the top level without the logic: the receiver driven through 50 ohm with 200 mVpp and 20 ps edges, the core (line, detector ring, divider and dummy tap loads), the spine, and one DFFHQNx1_ASAP7_75t_R clock pin on every lane end. It is about 2,550 transistors. signoff runs it at tt, ss and ff, at 2.0 and 2.5 GHz (`SIGNOFF_FCLK`), and it prints two figures.

| Figure | Meaning |
|---|---|
| spacing_error_ps | Adjacent rising-edge spacing less a quarter period, the one of largest magnitude over 4 lanes, 4 spacings and 8 seeds, sign kept |
| duty_pct | High time over the period, the lane end and seed farthest from 50 % |

The log (`lanes_log.txt` in the run folder) lists every lane end of every seed at its lock point, the 270-to-0 spacing apart from the other three, the rise and fall slews (20 to 80 %) of taps 0 to 4 and the tap 0 less tap 4 slew difference, and the CPU time.

## How a run works

Every transient starts from initial conditions (`uic`) with the supplies already up. A first attempt to start from the full operating point was still in source stepping after 10 CPU minutes, because the receiver sits at its trip point and the dynamic retime flops, detector latches and divider have no unique operating point. The bench sets two groups of nodes at time zero:

| Nodes | Value |
|---|---|
| Receiver input and amplifier (`xcore.xrx.in`, `amp`) | The receiver's own self-bias, from an operating point of the receiver alone without mismatch (`bias.sp`) |
| Divider count (`o0` to `o3`) | 1, 1, 1, 1 |
| Retime flops of all four cells (`q`, `dm`, `qb`, `a`) | Code zero |

The pad source starts at its mean level, so the coupling capacitor is already charged to the bias. The receiver inverts, so the pad falls at the start of each period and tap 0 rises about 28 ps later (tt, 2.5 GHz).

The count 1111 lies off the divider's cycle. On its way back the load strobe is high through the second and the fourth reference periods, and not again before the run ends. Cell 1 takes the first code at the falling edge of tap 1 in the second period and the second code at the same edge in the fourth, and cells 2 to 4 follow at their own falling edges, a quarter period apart. Every code change therefore falls in a quiet window, by the line's own retiming. The bench reads the strobe from the waveform and fails the run if it is not high through the second and fourth periods alone. It also saves the 48 flop outputs and fails the run unless every cell holds the expected code while the measured cycle's rising and falling edges enter it.

The cycle from the tap-0 rise near two periods runs wholly at the first code, and the cycle from the rise near four periods wholly at the second. The run stops at 5.9 periods, after the last fall of tap 4 in the second cycle, which the tap slews need. It uses trap with a largest step of 2 ps and the KLU solver. On one deck of 3.7 periods without mismatch (tt, 2.5 GHz, schematic) KLU took 57 CPU s and the sparse solver 78, and their line errors and spacings agreed within 1 fs.

## Second code chosen inside the run

Each run of the nominal line and of every seed picks its own second code. The code inputs of cell 1 are DC sources behind 1 kohm and 10 fF. The run pauses at 3.4 periods (`stop when time`), after the first cycle's tap 4 rise and before cell 1 takes the second code near 3.75 periods. At the pause the control lines measure the first cycle's line error (tap 4 less tap 0 less one period, each tap the first rise after the one before it), compute the second fine code, set the fine inputs to it with `alter`, and `resume`. The first part of the run writes its output to `NAME_pause.txt`, because ngspice reports the pause as an interrupted run. The bench fails unless that file holds the pause and nothing else.

The second code is placed on the far side of the crossing:

second = first + sign x (ceil(|line error| / (0.7 x fine step)) + 1)

The sign is up for a short line and down for a long one. The factor 0.7 makes the code overshoot the crossing when the fine step is overestimated by up to 1/0.7. The bench then checks three things from its own reading of the waveforms: the first cycle's line error agrees with the run's within 0.05 ps, the chosen code follows the rule from the printed line error (`model.lanes.next_fine`), and the two line errors have opposite signs. Every spacing, duty and slew is interpolated linearly in the line error to the point where it is zero.

Before the nominal run, one probe without mismatch at coarse 0 and then coarse 4 (fine 64, codes switched by PWL at 2.5 periods) gives the coarse step, and the coarse code is the one nearest to a line of one period. The nominal run starts at fine 64 plus the residual line error over a guessed fine step of a 26th of the coarse step (24.2 ps against 0.926 ps measured at tt, 2.5 GHz), and its two codes give the fine step measured on the whole line. Each seed then starts at the fine code nearest the nominal lock point and chooses its second code from its own line error and the guessed step. The first runs at tt, 2.5 GHz, ss, 2.0 GHz, tt, 2.0 GHz and ff, 2.5 GHz used the nominal run's measured step instead. That step spans only the nominal run's two codes, and at ss, 2.5 GHz it was so small that seed 1 took fine 92 after a line error of -3.48 ps at fine 64, 28 codes away. The bracket held, but so wide a bracket spoils the interpolation (see the limits below), so the seeds now use the guess, which spans the coarse probe's four coarse codes. A seed whose mismatch moves its line far from the nominal one therefore still gets two codes around its own lock point, which a fixed bracket of 4 codes around the nominal point did not give at ss, 2.0 GHz (seed 1).

A bench run is 11 ngspice runs: the receiver bias, the coarse probe, the nominal line and 8 seeds. The fine probe of the earlier version (fine 40 and 88 at the chosen coarse code) is no longer run.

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

Runs of `signoff sim signoff/outquad.toml lanes --corner CORNER --at fclk=F` with the second code chosen inside each run, schematic. The machine was shared with other simulations during every run (load average about 7 on 8 cores), which costs CPU seconds. The nominal deck at tt, 2.5 GHz took 116 CPU s at a load average of about 4 and 137 to 150 CPU s at about 7, in 1,224 to 1,229 time points each time, so the time points are given as well.

| Corner | fclk | spacing_error_ps | 270 to 0, worst and mean | Others, worst and mean | duty_pct | Time points | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2.5 GHz | -2.15 | -2.15, -0.61 ps | -1.92, +0.06 ps | 47.92 | 14,684 | 1,557 s |
| tt | 2.0 GHz | -2.14 | -2.14, -0.65 ps | +1.86, +0.07 ps | 48.70 | 17,534 | 1,994 s |
| ss | 2.0 GHz | -2.92 | -2.92, -0.70 ps | +2.55, +0.04 ps | 47.69 | 17,521 | 1,863 s |
| ff | 2.5 GHz | -1.55 | -1.55, -0.62 ps | +1.47, +0.08 ps | 48.61 | 14,681 | 1,687 s |
| ss | 2.5 GHz | +2.12 | -2.11, -0.65 ps | +2.12, +0.04 ps | 47.20 | 15,071 | 1,378 s |

The runs other than ss, 2.5 GHz stopped at 5.7 periods and placed the seeds' second codes with the nominal run's measured step. The ss, 2.5 GHz row is from the second run there, which stopped at 5.9 periods and used the guessed step (the first run stopped at seed 1, see the failures below). Its nominal run measured 0.188 ps a fine code between fine 65 and 63, and its seeds locked at fine 61.02 to 67.17. The bench was not run in this version at ff, 2.0 GHz for lack of time. Without mismatch the lock point was coarse 3, fine 70.19 (tt, 2.5 GHz), coarse 3, fine 73.45 (tt, 2.0 GHz), coarse 3, fine 70.21 (ss, 2.0 GHz), coarse 6, fine 57.23 (ff, 2.5 GHz) and coarse 0, fine 63.83 (ss, 2.5 GHz). There the 270-to-0 spacing was -0.41 to -0.59 ps, the other spacings within 0.12 ps and the duty at least 48.5 %.

Every figure meets its row (spacing within 4 ps, duty 47 to 53 %). At ss, 2.0 GHz, where the fixed bracket of the earlier version gave no figure, seed 1 locked at fine 74.90 against 70.21 without mismatch, and its own two codes bracketed it.

At tt, 2.5 GHz the coarse step was 24.19 ps on the whole line and the lock without mismatch was coarse 3, fine 70.19. The seeds locked at fine 66.95 to 74.09, each between two codes 3 to 9 apart. Without mismatch the 270-to-0 spacing was -0.59 ps, the others -0.12 to +0.12 ps and the duty 48.53 to 49.72 %. The tap slews agree within 0.4 ps (tap 0 against tap 4: -0.16 ps on the rise, -0.15 ps on the fall), against 2.07 and 4.08 ps on the first-loop receiver.

The lane-end table below is from the tt, 2.5 GHz run.

| Lane end | Spacing to the next phase, no mismatch (ps) | Worst over seeds 1 to 8 (ps) | Duty, no mismatch (%) | Worst over seeds 1 to 8 (%) |
|---|---|---|---|---|
| l0_0, l1_0 | +0.12 | +1.28 | 49.72 | 49.02 |
| l0_90, l1_90 | -0.12 | -1.92 | 49.37 | 48.72 |
| l0_180, l1_180 | +0.10 | -1.36 | 48.97 | 48.47 |
| l0_270, l1_270 | -0.59 | -2.08 | 48.53 | 47.92 |
| l2_0, l3_0 | +0.12 | +1.66 | 49.72 | 49.16 |
| l2_90, l3_90 | -0.12 | -1.66 | 49.37 | 48.71 |
| l2_180, l3_180 | +0.10 | -0.92 | 48.97 | 48.34 |
| l2_270, l3_270 | -0.59 | -2.15 | 48.53 | 48.05 |

Lanes 0 and 1 read alike to the femtosecond, and so do lanes 2 and 3, because each pair shares its last repeater and differs only in its resistor and capacitor legs, which carry no mismatch.

## CPU time

A bench run is 11 ngspice runs of 5.9 periods at a largest step of 2 ps (5.7 periods in the runs above that name an earlier stop), about 1,230 time points each at 2.5 GHz and 1,430 at 2.0 GHz for 5.7 periods, with 4.2 Newton iterations a time point on about 2,900 transistors. The earlier version took 12 runs. The aim of about 15 CPU minutes a corner and frequency is not met, and on the loaded machine the limit of 25 minutes is missed at tt and ss, 2.0 GHz and at tt and ff, 2.5 GHz (26 to 33 minutes) and met at ss, 2.5 GHz (23 minutes). At the lighter load of the first trial the nominal deck took 116 CPU s, which puts the 11 runs near 21 minutes at 2.5 GHz and 25 minutes at 2.0 GHz. A largest step of 4 ps was tried on the nominal deck at tt, 2.5 GHz and stopped at 76 ps with "timestep too small" at the receiver's amplifier node, so the step stays at 2 ps. The step of 2.5 ps (a two-hundredth of the period) at 2.0 GHz, which would save about a fifth of the time points there, has not been tried.

## Failures met while building the bench

The first version held both codes in the retime flops by initial conditions on their `q`, `dm`, `qb` and `a` nodes and loaded only the second code by the strobe. A run at tt, 2.5 GHz without mismatch, with the flops' outputs saved, showed that the flops lost bits at start-up: cell 1 read fine 4 instead of 60, and cells 2 to 4 read 52, 48 and 56. The other nodes of the flops and of the line start from zero, the local clocks settle with an edge, and the load strobe starts high for a few picoseconds. The first code therefore now reaches the line by the load strobe as well.

The second version left the flops to start from zero volts on every node. Seed 2 at tt, 2.5 GHz then failed with line errors of +18.3 and +3.8 ps at fine 45 and 54 (the line shorter at the longer code). Its flops had come up at coarse 27, 27 and 25 in cells 2 to 4, so those cells were longer than half a period and took the first code late, and cell 4 still held coarse 25 when the first measured edge passed it. The flops now start at code zero by initial conditions on `q`, `dm`, `qb` and `a`. Seed 2 then read -5.29 and +3.78 ps, and the code check described above guards against a repeat. The figures of both earlier versions were discarded.

The first run of the in-run code choice at ss, 2.5 GHz stopped at seed 1 with "fall through 80 %: no edge after 2.226 ns and before 2.426 ns". The runs then stopped at 5.7 periods (2.28 ns). At ss the receiver is slower (the second cycle's tap 0 rose near 4.19 periods), and seed 1's line was long at its second code, so the fall of tap 4 that the slew needs came after the end of the run. The runs now stop at 5.9 periods.

## Limits of the bench

The receiver starts at its self-bias without mismatch. Under mismatch its trip point moves, by about 10 mV for a one-sigma draw on its four-fin input pair (an estimate from the stated sigma, not simulated), and the bias loop (20 kohm and 100 fF, 2 ns) has not followed it by the first measured cycle. At the pad's slope of 10 mV/ps such an offset moves each crossing by about 1 ps, so the duty at phase 0 can read about 0.5 % off for that seed. The receiver's duty share in the budget is 1 %.

Each code is measured on one cycle, so the figures carry no cycle-to-cycle averaging. Spacing and duty are read at vdd/2, spacing on rising edges, and the duty is the high time over the nominal period.

The figures are interpolated linearly in the line error between two codes, and the spacings are not quite linear in it over many codes. Without mismatch at tt, 2.5 GHz the worst spacing read -0.36 ps from fine 64 and 75 (a trial run of the nominal deck) and -0.59 ps from fine 70 and 72 (the bench run). The seeds' brackets are 3 to 9 codes wide, because the second code is placed with a margin on the fine step.
