# Power bench: its transient ran twice

The power bench took 27 CPU minutes in the clean-clone run of bc6cbc3, against 13 in the architecture's budget, and it starts late in the spec check, so its single run set the end of that check.

## Cause

The power deck measures each supply's mean current with `.meas` lines and runs its transient from a `.control` block. In batch mode ngspice runs the control block's `run` and then, because the deck holds `.meas` lines, runs the transient once more after the block ends. The log of a run at tt, 2.5 GHz (`signoff sim signoff/outquad.toml power --corner tt`, schematic) shows two "Doing analysis" lines and every measure printed twice: 579 s of transient analysis in a total of 1,228 s. The two copies agreed to every printed digit, so the figure was right and the CPU doubled. No other deck of the project holds `.meas` lines, and every other log of the same day's runs shows one analysis.

A three-line deck confirmed it: the receiver's bias run gave one analysis, the same with a `.meas` line two, and with `quit` at the end of its control block one again.

## Fix

- The power deck ends its control block with `quit`.
- The runner (`benches/common.py`, `check_log`) now fails any log with more than one analysis, so a deck that runs twice stops its bench instead of costing twice (`tests/test_runner.py`).
- The deck keeps only the five supply currents that it measures (`.save`).

## Settling length

The same deck with eight-period means from 4, 8, 12, 16 and 20 periods (a copy of the tt 2.5 GHz power deck of that run, run outside the bench, schematic) gave a total current of 1,806.5 uA from both 12 and 20 periods (they differ by 0.004 %), and 1,780.6 uA (1.4 % low) from 8, where the line's retime flops are still settling. The bench now settles for 12 periods before its eight measured ones, 20 periods in all against 28.

## Solver

The deck holds the whole core, the spine and the lane flops, for which the KLU solver is the faster: the same deck with `.options klu` took 495 s of transient analysis against 579 s with ngspice's default SPARSE solver. The lanes and jitter decks, which hold the same blocks, already use KLU. The two-cell table decks do not: one with KLU took 323 s against 223 s.

## Tolerances

The power deck runs at the cell bench's `abstol=1e-10 vntol=1e-5`. Beside the deck at ngspice's defaults, both started at once (`signoff sim signoff/outquad.toml power --corner tt`, 2.5 GHz, schematic, tree w-loop at commit 1dcca6c against f4ec7d3):

| Figure | Default tolerances | abstol 1e-10, vntol 1e-5 |
|---|---|---|
| power_mw | 1.2672 | 1.2672 |
| Receiver, line, detectors, divider, spine | 0.0551, 0.3753, 0.0088, 0.0060, 0.8219 mW | the same |
| Largest change of a supply's mean current | | 8.6e-6 of itself (divider) |
| Power run CPU | 359 s | 352 s |
| Time points, Newton iterations | 4,249, 17,296 | 4,249, 16,752 |
| Whole bench's ngspice CPU (probe, detector sweep, power run) | 586 s | 585 s |

The total moved by 1.2e-7 mW. The deck is held to the 2 ps largest step (the same 4,249 points), so the looser tolerances save only Newton iterations, 3.1 % of them, about 2 % of the power run's CPU. That is under the spread that machine load gives one bench, and the whole bench's two totals came out equal.

## Start from the receiver's settled state

The power deck was tried with the lanes bench's start (Lanes bench, How a run works): the supplies up at time zero, the clock at the pad's mean level, the receiver's nodes at its settled state from a side run of the receiver alone, the divider's count at 1111 and every retime flop at code zero. The strobes of the divider's way back to its cycle load the code in the second and fourth periods. A trial deck of that start at tt, 2.5 GHz (coarse 3, fine 73, schematic, run outside the bench) gave these eight-period means:

| Means from | Total | Line | Divider | Spine |
|---|---|---|---|---|
| 2 periods | 1.26722 mW | 0.37440 mW | 0.00660 mW | 0.82221 mW |
| 3 periods | 1.26691 mW | 0.37434 mW | 0.00643 mW | 0.82220 mW |
| 4 periods | 1.26658 mW | 0.37437 mW | 0.00609 mW | 0.82220 mW |
| 5 periods | 1.26646 mW | 0.37432 mW | 0.00602 mW | 0.82220 mW |
| 6 to 9 periods | 1.26645 mW | 0.37432 mW | 0.00601 mW | 0.82220 mW |

The divider settles last, by 5 periods, so the bench was given 6 settling periods and its 8 measured ones, 14 periods against 20. It was then run beside the bench as it is, both started at once (`signoff sim signoff/outquad.toml power --corner tt`, 2.5 GHz, schematic, commit ef0a791 against af802d8). Both held coarse 3, fine 74:

| Figure | af802d8, supply ramp, 12 periods | ef0a791, settled start, 6 periods |
|---|---|---|
| power_mw | 1.2672 | 1.2677 |
| Receiver | 0.0551 mW | 0.0551 mW |
| Line | 0.3753 mW | 0.3755 mW |
| Detectors | 0.0088 mW | 0.0088 mW |
| Divider | 0.0060 mW | 0.0060 mW |
| Spine | 0.8219 mW | 0.8223 mW |
| Total, unrounded | 1.267158 mW | 1.267721 mW |
| Power run, CPU and time points | 302 s, 4,249 | 220 s, 2,982 |
| Receiver side run and bias | | 12 s |
| Whole bench | 497 s | 413 s |

The printed total moved by 0.0005 mW, the line by 0.0002 mW and the spine by 0.0004 mW, beyond the last printed digit, so the settled start is not taken and the deck keeps its supply ramp and 12 settling periods. It would have saved about 70 CPU s (82 s in the power run, less 12 s of side runs). The trial's own means agree within 0.00001 mW from 5 periods on, and the bench's 12-period and 20-period means agreed within 0.004 % (Settling length above), so each start settles to its own level, 0.04 % apart. Which one is nearer the true steady state was not run down.
