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

The count 1111 lies off the divider's cycle. On its way back the load strobe is high through the second and the fourth reference periods, and not again before the run ends. Cell 1's code inputs hold the first code until 2.5 periods and the second code after that. Cell 1 takes the first code at the falling edge of tap 1 in the second period and the second code at the same edge in the fourth, and cells 2 to 4 follow at their own falling edges, a quarter period apart. Every code change therefore falls in a quiet window, by the line's own retiming. The bench reads the strobe from the waveform and fails the run if it is not high through the second and fourth periods alone. It also saves the 48 flop outputs and fails the run unless every cell holds the expected code while the measured cycle's rising and falling edges enter it.

The cycle from the tap-0 rise near two periods runs wholly at the first code, and the cycle from the rise near four periods wholly at the second. The run stops at 5.7 periods, after the last fall of tap 4 in the second cycle. It uses trap with a largest step of 2 ps and the KLU solver. On one deck of 3.7 periods without mismatch (tt, 2.5 GHz, schematic) KLU took 57 CPU s and the sparse solver 78, and their line errors and spacings agreed within 1 fs.

## Lock point

The lock point is found from the tap waveforms, without the logic.

1. Without mismatch, one run at coarse 0 and then coarse 4 (fine 64) gives the line's coarse step, and the coarse code is the one nearest to a line of one period.
2. Without mismatch, one run at that coarse code and fine 40, then fine 88, gives the fine slope and the fine lock point by interpolation.
3. Every seed runs at the fine codes 4 below the floor and 4 above the ceiling of that lock point (9 or 10 codes apart). When the line error (tap 4 less tap 0 less one period) has the same sign at both codes, the seed's lock point lies outside them: the bench places it by the seed's own two codes, logs it, and runs the seed once more at 4 codes below the floor and 4 above the ceiling of that point (`seedN_again`). The line error must then change sign between the two codes, or the run fails. Every spacing, duty and slew is interpolated linearly in the line error to the point where it is zero.

At ss 2.0 GHz seed 1's lock lies at fine 75.1 against 69.94 without mismatch, outside the first bracket (fine 65 and 74, line errors -10.80 and -1.21 ps), which stopped that corner in the clean-clone run of a4bb8f1. Its second bracket (fine 71 and 80) holds it.

Four codes each side cover a line offset of about 3.4 ps at tt, 2.5 GHz (0.857 ps a fine code on the whole line between fine 40 and 88 at coarse 5), which is nearly three times the budgeted line sigma of 1.2 ps. A run without mismatch at the same two codes is logged as seed 0 and is not counted in the figures.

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

Two runs so far, `signoff sim signoff/outquad.toml lanes --corner tt --at fclk=2.5e9` and the same at `fclk=2.0e9`, schematic. The bench was not run at ss or ff.

| Corner | fclk | spacing_error_ps | 270 to 0, worst and mean | Others, worst and mean | duty_pct | CPU |
|---|---|---|---|---|---|---|
| tt | 2.5 GHz | -3.24 | -3.24, -0.48 ps | +2.75, -0.01 ps | 48.12 | 996 s |
| tt | 2.0 GHz | -3.75 | -3.22, -0.82 ps | -3.75, +0.14 ps | 51.52 | 1,304 s |

At 2.0 GHz the lock point without mismatch was coarse 8, fine 75.0, every seed locked between fine 71 and 80 (at 72.5 to 77.6), and without mismatch the 270-to-0 spacing was -1.17 ps, the others up to +0.57 ps and the duty 49.41 %. Tap 0 was sharper than tap 4 by 3.03 ps on the rise and 5.99 ps on the fall. Each transient took 105 to 130 CPU s.

At 2.5 GHz the lock point without mismatch was coarse 5, fine 48.5 (27.0 ps a coarse code and 0.857 ps a fine code on the whole line). Every seed bracketed its lock point between fine 45 and 54, at fine 46.2 to 50.3. Each transient took 88 to 101 CPU s.

Without mismatch the 270-to-0 spacing is -0.93 ps, the other spacings -0.01 to +0.37 ps, and the duty 49.15 to 49.34 %. Tap 0 is sharper than tap 4 by 2.07 ps on the rise (7.77 against 9.83 ps) and by 4.08 ps on the fall (6.32 against 10.40 ps). The architecture asks for slews within 1 ps and a mean spacing error within 0.5 ps, so both are missed on the schematic at tt. Taps 1 to 4 agree within 0.2 ps.

The lane-end table below is from the 2.5 GHz run.

| Lane end | Spacing to the next phase, no mismatch (ps) | Worst over seeds 1 to 8 (ps) | Duty, no mismatch (%) | Worst over seeds 1 to 8 (%) |
|---|---|---|---|---|
| l0_0, l1_0 | +0.37 | +2.36 | 49.15 | 48.14 |
| l0_90, l1_90 | -0.01 | -2.66 | 49.27 | 48.23 |
| l0_180, l1_180 | +0.10 | +2.75 | 49.32 | 48.83 |
| l0_270, l1_270 | -0.93 | -3.24 | 49.34 | 48.58 |
| l2_0, l3_0 | +0.37 | +1.50 | 49.15 | 48.12 |
| l2_90, l3_90 | -0.01 | -1.19 | 49.27 | 48.70 |
| l2_180, l3_180 | +0.10 | +1.95 | 49.32 | 48.88 |
| l2_270, l3_270 | -0.93 | -2.41 | 49.34 | 48.99 |

Lanes 0 and 1 read alike to the femtosecond, and so do lanes 2 and 3, because each pair shares its last repeater and differs only in its resistor and capacitor legs, which carry no mismatch.

## Failures met while building the bench

The first version held both codes in the retime flops by initial conditions on their `q`, `dm`, `qb` and `a` nodes and loaded only the second code by the strobe. A run at tt, 2.5 GHz without mismatch, with the flops' outputs saved, showed that the flops lost bits at start-up: cell 1 read fine 4 instead of 60, and cells 2 to 4 read 52, 48 and 56. The other nodes of the flops and of the line start from zero, the local clocks settle with an edge, and the load strobe starts high for a few picoseconds. The first code therefore now reaches the line by the load strobe as well.

The second version left the flops to start from zero volts on every node. Seed 2 at tt, 2.5 GHz then failed with line errors of +18.3 and +3.8 ps at fine 45 and 54 (the line shorter at the longer code). Its flops had come up at coarse 27, 27 and 25 in cells 2 to 4, so those cells were longer than half a period and took the first code late, and cell 4 still held coarse 25 when the first measured edge passed it. The flops now start at code zero by initial conditions on `q`, `dm`, `qb` and `a`. Seed 2 then read -5.29 and +3.78 ps, and the code check described above guards against a repeat. The figures of both earlier versions were discarded.

## Limits of the bench

The receiver starts at its self-bias without mismatch. Under mismatch its trip point moves, by about 10 mV for a one-sigma draw on its four-fin input pair (an estimate from the stated sigma, not simulated), and the bias loop (20 kohm and 100 fF, 2 ns) has not followed it by the first measured cycle. At the pad's slope of 10 mV/ps such an offset moves each crossing by about 1 ps, so the duty at phase 0 can read about 0.5 % off for that seed. The receiver's duty share in the budget is 1 %.

Each code is measured on one cycle, so the figures carry no cycle-to-cycle averaging. Spacing and duty are read at vdd/2, spacing on rising edges, and the duty is the high time over the nominal period.
