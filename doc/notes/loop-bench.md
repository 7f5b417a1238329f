# Loop bench

The loop bench shows the whole loop reaching and holding lock at each corner in two runs: a settling run of the RTL against a behavioural line fitted to the corner's transistors, and the whole loop closed on transistors from the same preset until it reaches its dither. The transistor circuit is the receiver, four delay cells, the five-detector ring, the divider, the dummy tap loads and four spine roots with their first branch as tap loads, about 2,300 transistors. The forwarded clock is a 200 mVpp square wave with 20 ps edges through 50 ohm, the specification's minimum swing. In the probe the supplies ramp up from zero in 200 ps, because the cells and the detector latches have no unique operating point, and the receiver's bias settles for 14 reference periods before anything is measured. The closed loop starts with its supplies up, from the receiver's settled state under the clock and with the divider and retime flops set, as the lanes bench's decks do (`doc/notes/loop-cpu.md`, Closed loop from the receiver's settled state).

## Preset

You get the preset from one short open-loop run of the receiver and the first two cells, with every tap loaded as in the loop (the next cell input, a spine root with its branch, a detector clock pin and data pin, a divider clock pin and a local clock buffer). Cell 1 is driven by the receiver and cell 2 by cell 1, so the line is estimated as cell 1 plus three times cell 2. Each cell's delay is read from its own input to its own output, so no reading wraps at half a period.

| Run | Codes | What it gives |
|---|---|---|
| probe_coarse | coarse 0 and 4 at fine 64, fine 96 at coarse 4 | the coarse step and the fine LSB on the whole line, the coarse code that puts the lock nearest fine 64, the fine code where the line reaches the detector's threshold, the coarse step in fine LSB, and the clock to select of the two cells |

Each code is held for 3 reference periods, and its delays are read on the tap-0 rise that follows the retiming of both cells. The first code is held through the 14 periods of the receiver's settling.

A second run (`probe_fine`, every 4 fine codes over 24 codes at that coarse code and over 16 at the neighbour) refined the crossing and the step until the clean-clone run of a4bb8f1. In that run the coarse probe's guess of the crossing was 70.0, 64.8 and 57.7 against 69.56, 64.41 and 57.55 from the fine run at tt, ss and ff, so both give the same first late code and the same preset fine code, and its step 25.7, 31.3 and 20.5 LSB against 26.16, 32.79 and 20.06. The preset needs the crossing within 1.5 LSB, and STEP counts only at a carry, which fails the run anyway, so the fine run (400 to 440 CPU s a corner) was dropped.

The detector turns late at a line error equal to minus its offset, less its slew sensitivity times the amount by which tap 4 is slower than tap 0. The offset and sensitivity of each corner come from the detector block check (`benches/blocks/pd.py`, schematic).

| Corner | Detector offset | Slew sensitivity |
|---|---|---|
| tt | -0.020 ps | 0.40 ps/ps |
| ss | -0.021 ps | 0.48 ps/ps |
| ff | -0.024 ps | 0.37 ps/ps |

Tap 4's slew is taken as tap 2's in the probe, and the threshold is computed from the slews at coarse 4, fine 64. The preset is 10 LSB below the first late code (6 until the runs of `doc/notes/model-trajectory.md`), at the coarse code of the probe, with STEP set to the measured coarse step rounded to a whole LSB. The wrapper starts the logic in tracking with calibration done, carries enabled, the 4 LSB gear and lock low. The bench fails if the wrapper has no PRESET_STEP parameter, so that the step can never be left at its default unnoticed.

## Settling run and closed loop

A closed loop on transistors from the preset to two settled dither periods took 2,200 to 4,700 CPU s a corner (19 logic cycles, 68.8 ns, LTE-bound at a mean step near 1.7 ps), against 30 minutes. The bench therefore closes the transistor loop only for as long as it takes to reach its dither, and leaves the two dither periods and the lock flag to the settling run:

| Run | Contents | What it gives |
|---|---|---|
| Settling run | The RTL in Icarus under cocotb, in the preset wrapper, against the edge model with a behavioural line (`model.tables.linear`): every cell a quarter of a line that grows linearly with the coarse step and fine LSB of the probe, the probe's clock to select, the detector's offset and slew offset as above. 64 logic cycles from the preset. | the codes cycle by cycle, the judgement of lock on the last two dither periods, the lock flag, the dither codes, and the cycle at which the loop first reaches one of them in the 1 LSB gear |
| Closed loop | The whole loop circuit (receiver, line, detector ring, divider, dummy loads and spine roots) with the RTL in its preset wrapper in Icarus through d_cosim, from the same preset, from the receiver's settled state with the logic's clock gated off for 6 reference periods while the preset loads, then the settling run's arrival cycle plus three logic cycles, at most 14 | the codes cycle by cycle, the detector's decision on every code (its output at the next rising edge of clk_logic), the mean line error and line length at each code over the tap-4 rises that its cycles reach |

Three more logic cycles cover a transistor threshold one code from the settling run's: the loop reaches that code two cycles later and the logic reads its decision at the third. The logic's clock is gated on at 6 periods, while clk_logic is high (4.2 to 8.25 periods from the divider's set count), so the gate's opening is the logic's first edge, and every later edge follows 8 periods apart. The model's tables for the comparison run beside the closed loop, in a second ngspice job, and every job's CPU time is its own (reaped with wait4).

`locked` is 1 when the settling run holds its dither with no coarse move over its last two dither periods and its lock flag is high at its end, and when on transistors the closed loop has no coarse move and visits two adjacent codes, the lower called early and the upper called late at every visit, with the line one period long at both, so the loop corrects towards them from either side. The settling run's dither is two adjacent codes, or three when the detector called the middle one both ways (a line error inside its metastable window), the lower one only early and the upper one only late. The static phase error is the mean of the closed loop's line errors at the two codes, weighted by the share of the settling run's judged cycles at each, or equally when those cycles do not hold both, and it is printed only when `locked` is 1. The log lists the settling run and the closed loop cycle by cycle, and the CPU time of every run.

Until the runs of `doc/notes/model-trajectory.md` the bench held the transistor loop at the two dither codes for 10 reference periods each instead of closing it, which gave no trajectory. Those runs' figures follow.

## Results

From `signoff sim signoff/outquad.toml loop --corner tt`, `--corner ss` and `--corner ff`, 2.5 GHz, 200 mVpp, schematic, with the closed loop and a 10 LSB preset. The settling run is the edge model with a behavioural line and the RTL. The line errors and the static phase error are from the closed transistor loop.

| Item | tt | ss | ff |
|---|---|---|---|
| Preset | coarse 3, fine 61, STEP 26 | coarse 0, fine 55, STEP 31 | coarse 6, fine 48, STEP 20 |
| Settling run: dither codes, lock flag at cycle 63 | 69 and 70, high | 64 and 65, high | 57 and 58, high |
| Closed loop: logic cycles, codes | 12: 61, 65, 69, 73, 73, 72, 72, 71, 71, 70, 70, 69 | 10: 55, 59, 63, 67, 67, 66, 66, 65, 65, 64 | 10: 48, 52, 56, 60, 60, 59, 59, 58, 58, 59 |
| Closed loop: early and late codes | 69 early, 70 late | 64 early, 65 late | 58 early, 59 late |
| Closed loop: line errors at those codes | -1.166, +0.167 ps | -0.838, +0.280 ps | -0.350, +0.830 ps |
| Line length at both codes | 0.997, 1.000 periods | 0.998, 1.001 periods | 0.999, 1.002 periods |
| locked | 1 | 1 | 1 |
| Static phase error | -0.500 ps | -0.279 ps | +0.240 ps |

At tt the settling run's judged cycles hold 69 and 70 after a three-code stretch, since its behavioural line puts code 70 inside the detector's metastable window (line error +0.002 ps). At ff the transistors turn one code above the settling run (58/59 against 57/58), inside the three cycles the closed loop runs past the settling run's arrival.

## Results with the held runs

From `signoff sim signoff/outquad.toml loop --corner tt`, `--corner ss` and `--corner ff`, 2.5 GHz, 200 mVpp, schematic, with the held runs and a 6 LSB preset. The settling run is the edge model with a behavioural line and the RTL. The line errors and the static phase error are from the transistor runs.

| Item | tt | ss | ff |
|---|---|---|---|
| Probe: coarse step and fine LSB on the whole line | 24.10 ps, 0.937 ps | 31.53 ps, 1.008 ps | 20.41 ps, 0.998 ps |
| Preset | coarse 3, fine 65, STEP 26 | coarse 0, fine 59, STEP 31 | coarse 6, fine 52, STEP 20 |
| Settling run: dither codes, lock flag at cycle 63 | 69 and 70, high | 64 and 65, high | 57 and 58, high |
| Transistors: line error at the lower and upper code | -0.362, +0.486 ps | -0.862, +0.256 ps | -0.793, +0.393 ps |
| Transistors: detector at the lower and upper code | early, late | early, late | early, late |
| Line length at both codes | 0.999, 1.001 periods | 0.998, 1.001 periods | 0.998, 1.001 periods |
| locked | 1 | 1 | 1 |
| Static phase error | +0.062 ps | -0.303 ps | -0.200 ps |

At every corner the transistor detector flipped between the two codes where the settling run dithered, so no further code was run. Both dither codes' line errors straddle zero at every corner, which the tap path copy was meant to give.

## Model comparison

When the loop has locked, the bench takes the model's delay tables at the corner and 2.5 GHz (`model.tables.make`, preset mode: the coarse table, fine tables every 4 codes at the two coarse codes around the tabled lock, and the receiver's slew run, beside the closed loop), runs the RTL from the same preset through the edge model on those tables for 64 logic cycles, and prints `trajectory_error_pct`, the largest difference of the code over the closed loop's cycles, and `settled_phase_error_pct`: the difference between the model's mean line error over its last two dither periods and the transistors' static phase error, in % of the phase step. The phase step is the one the transistors see, the preset's distance below their first late code (the upper dither code) times the probe's line LSB. A failure of this part is logged and leaves the row without a figure, and so failed, while the lock figures above it stand.

The step was first taken from the tables, as the preset's distance below the tabled crossing. With the tables from cell 2 that gave 7.3, 4.8 and 11.8 % at tt, ss and ff. Once the tables took cell 1 (`doc/notes/tables-time-step.md`), the tabled crossing moved to 0.25 LSB above the probe's preset at tt and 2.2 LSB below it at ff, so the tabled step was 0.23 ps at tt (113 % for settled errors 0.26 ps apart) and negative at ff, where the bench stopped the comparison. The preset comes from the transistors' probe, not from the tables, so the step is now the transistors' own.

The closed loop's runs above gave trajectory_error_pct 22.2, 0.0 and 18.2 % and settled_phase_error_pct 9.2, 0.4 and 4.6 % at tt, ss and ff, with the tables at the loop's 2 ps step and cell 2 tabled (`doc/notes/model-trajectory.md`). Before, with the held runs and the tables at 2.5 ps from cell 1 (`signoff sim signoff/outquad.toml loop --corner tt`, `ss` and `ff`, 2.5 GHz, schematic tables and transistors, edge model), the settled comparison alone gave:

| Item | tt | ss | ff |
|---|---|---|---|
| Transistors' phase step, preset to first late code | 65 to 70, 4.69 ps | 59 to 65, 6.05 ps | 52 to 58, 5.99 ps |
| Tabled crossing at the preset coarse code | fine 65.25 | fine 61.82 | fine 49.77 |
| Model's dither codes | 65 and 66 | 61 and 62 | 49 and 50 |
| Transistors' dither codes | 69 and 70 | 64 and 65 | 57 and 58 |
| Settled line error, model and transistors | +0.319, +0.062 ps | +0.101, -0.303 ps | -0.215, -0.200 ps |
| settled_phase_error_pct | 5.5 % | 6.7 % | 0.3 % |

Both loops settle at the detector's threshold, so their settled errors agree within 0.41 ps. The tables put that threshold 3 to 8 fine codes below the transistors' at the same coarse code, which means the tabled line is 3 to 8 ps longer than the loop's at the lock. That offset came from the tables' 2.5 ps time step (`doc/notes/tables-time-step.md`).

## CPU time

The closed loop's CPU times are in `doc/notes/model-trajectory.md`. With the held runs the bench took:

| Corner | Probe | Transistor runs, lower and upper code | Tables (coarse, fine, slew) | Model runs | Total | Wall |
|---|---|---|---|---|---|---|
| tt | 102 s | 302, 303 s | 362, 397, 12 s | 1 s each | 1,478 s | 23.4 min |
| ss | 95 s | 286, 287 s | 326, 367, 10 s | 1 s each | 1,371 s | 22.0 min |
| ff | 101 s | 321, 321 s | 372, 410, 10 s | 1 s each | 1,535 s | 24.1 min |

Each transistor run covers 25 reference periods (10 ns at 2.5 GHz) in one ngspice thread, and the two of a corner run side by side. The three corners ran at the same time on a machine loaded with about ten ngspice jobs, which stretched the transistor runs' wall time to about 510 s. The first runs of the bench without the model comparison took 640, 627 and 702 CPU s.

## Power bench

The power bench takes its lock code from the same probe run and holds it with sources (coarse 3, fine 70 at tt, the first late code). From `signoff sim signoff/outquad.toml power --corner tt`, 2.5 GHz, 200 mVpp, schematic:

| Block | Power |
|---|---|
| Receiver | 0.0548 mW |
| Line | 0.3677 mW |
| Detectors | 0.0089 mW |
| Divider | 0.0062 mW |
| Spine, lane flops' clock pins included | 0.8270 mW |
| Total | 1.2646 mW |

The probe took 92 CPU s and the power run 1,097 CPU s (5,970 time points).

## Running it with make lock

`signoff sim` prints a bench's figures when the bench ends, and the bench's progress lines go to `command.log` in its run folder. The loop bench's closed loop is one ngspice run that writes nothing until it ends, so `make lock` showed nothing at all for over half an hour, which looks like a hung run.

The target now gives signoff `--out build/lock` and runs `benches/follow_logs.py` beside it. The follower prints every new line of each `command.log` under that folder, with the bench and corner in front, and a line of its own after 5 minutes without one. The bench logs the closed loop's length as it starts it. When signoff ends, the target sends the follower SIGTERM, the follower reads the logs once more and stops, and the target prints signoff's output (kept in `build/lock.log`) and exits with signoff's status. The follower also stops when the shell that started it is gone, so an interrupted target leaves no follower behind. `tests/test_follow_logs.py` runs the target with a stand-in for signoff that ends with a pass and with a failure.

From a fresh clone of 8b17736 with an empty HOME (`make lock`, schematic), on a machine shared with other runs at a load of 5 to 8 on 8 cores, the target took 2,295 CPU s (38.2 minutes) and 36.2 minutes in all:

| Part | CPU |
|---|---|
| Detector sweep and probe (side by side) | 51 + 39 + 130 s |
| Closed loop | 1,687 s |
| Model tables, beside the closed loop | 377 s |
| Model runs, package install and signoff | about 10 s |

It printed the detector sweep, the probe, the preset, the settling run and the closed loop's start within 2.3 minutes, then the tables at 9 minutes and one line every 5 minutes until the closed loop ended at 36 minutes, and gave locked 1, a static phase error of -0.2357 ps, trajectory_error_pct 0.000 and settled_phase_error_pct 6.599, which round to the figures of the clean-clone run of 51e0b6a (-0.24 ps, 0.0 % and 6.6 %). The target was changed after that run only to print signoff's lines after the bench's last ones.
