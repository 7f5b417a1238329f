# Cell bench as two runs side by side

The faults check reruns the cell bench at tt, ss and ff with the planted segment fault, and it runs after the spec check with few other benches beside it. Its wall time was the wall time of the cell bench's one transient, about 15,200 time points and 1,150 to 1,420 CPU s. The bench now runs its codes as two ngspice transients at once, so that wall time is close to that of the longer half.

## How the codes are split

`split_codes` in `benches/cell.py` cuts `code_sequence()` where the two parts hold nearly equal run time. A code held two periods counts twice. The first part ends with the code that the second part starts with, so every change from one code to the next (coarse 15 to 16 among them) still happens inside one run, and its pulses are still listed and judged. Each part has its own three warm-up periods and its own deck, log and data file (`cell_part1.sp`, `cell_part1.log`, `cell_part1_waves.txt` and the same for part 2) in the bench's run folder, with one ngspice thread each. At 2.0 GHz the first part runs (0,0) to (19,0), 24 codes in 36 input periods, and the second (19,0) to (31,127), 17 codes in 37 periods.

Both decks are started by `ngspice_together` in `benches/common.py`, which judges each log exactly as `ngspice` does (exit code, failure lines, the time-point line and the planned stop) and reads each run's CPU time from its own `wait4`. The bench fails if either run fails, stops short or leaves no data.

Each part is measured with the same functions as before. The delays are then merged, every code once, and the shared code is taken from the second part. There the next code's inputs change while cell 2's measured edges are in flight, as for every other code except the last. At the end of the first part nothing changes, and the tt run gave a cell 2 rise delay at (19,0) 0.40 ps longer than the single run's. The second part gave the single run's value to 0.001 ps. The coarse figures come from the merged delays, the quiet window from the longer clock to select of the two runs, and the pulse list, split pulses and dropped pulses from both runs. The pulse list in `cell_log.txt` has one table for each run, with times from that run's start, and the run table at its end names both runs with their CPU seconds and time points.

## Figures before and after

"Single run" is the spec check of the last clean-clone signoff run, made at an earlier commit of main whose SPICE files, cell bench, runner and measurement code are the same as those this change starts from. "Split" is `signoff sim signoff/outquad.toml cell --corner CORNER` of this change. All figures are schematic, at 2.0 GHz.

| Corner | Figure | Single run | Split |
|---|---|---|---|
| tt | spare_low_steps | 5.0659 | 4.9100 |
| tt | spare_high_steps | 25.1153 | 24.3435 |
| tt | fine_cover_steps | 4.4351 | 4.2986 |
| ss | spare_low_steps | 1.7974 | 1.7974 |
| ss | spare_high_steps | 28.6702 | 28.6702 |
| ss | fine_cover_steps | 3.7937 | 3.7937 |
| ff | spare_low_steps | 6.9069 | 6.9069 |
| ff | spare_high_steps | 20.2390 | 20.2851 |
| ff | fine_cover_steps | 4.8847 | 4.8847 |

The ss and ff runs were simulated with an earlier merge that took the shared code from the first part. Their split figures above come from the final merge, applied to the same runs' data files with no new simulation. With the earlier merge, ss gave 1.7720, 28.2642 and 3.7400, because its largest step then ended at (19,0). The tt figures are the same under both merges, and a second tt run of the final bench gave the same three figures and the same time points (1,873.2 CPU s, 978 s wall).

At ss and ff the split agrees within 0.05 steps. At tt it does not. The largest coarse step is 6.674 ps (fall, coarse 26 to 27) against 6.468 ps in the single run, because the fall delay at coarse 26 came out 0.272 ps shorter. The first part repeats the single run's delays at coarse 0 to 18 exactly, to the 0.001 ps that the log prints, at every corner, since its deck is the same up to the first code it leaves out. The second part starts at another time, so ngspice takes other time steps there. At tt four of its codes moved by 0.1 to 0.27 ps, and at ss one code moved by 0.11 ps. Every code in it is set up and followed by the same code changes as in the single run, so these shifts are numerical error of the time-step grid, not a change in the cell. The largest step is the worst of 62 steps, so such a shift can move the three figures by up to about 3 %. Every figure stays well inside its limit.

## CPU and wall time

The single runs are from the same clean-clone spec check. The split runs shared the 8 cores with other work at a load of 9 to 15, and two of these benches ran at a time, so their CPU share was 70 to 97 %.

| Corner | Single run CPU s | Single run wall s | Single run time points | Split CPU s (part 1 + part 2) | Split wall s | Split time points |
|---|---|---|---|---|---|---|
| tt | 1,350.5 | 1,369 | 15,210 | 1,730.5 (837 + 893) | 921 | 8,314 + 8,488 |
| ss | 1,144.4 | 1,148 | 15,179 | 1,475.2 (713 + 763) | 1,067 | 8,296 + 8,469 |
| ff | 1,413.3 | 1,424 | 15,213 | 1,811.6 (864 + 947) | 1,260 | 8,309 + 8,502 |

The two parts add 10 % time points (a second warm-up, the shared code and a second stop margin) and, on this loaded machine, 28 to 29 % CPU, as each time point cost more CPU than in the clean-clone run. Wall time fell by 33 % at tt and by only 7 and 12 % at ss and ff, where the runs got about 72 % of a core. On idle cores the wall time of each corner should be close to the CPU time of its longer part (763 to 947 s here).

## Planted fault

`tests/faults/segment_and_gate.patch` was applied to a scratch copy of this change and the cell bench run there at tt and ss (schematic).

| Corner | fine_cover_steps, split | Single run | Split CPU s | Split wall s |
|---|---|---|---|---|
| tt | 2.2535 | not run | 1,805.3 | 963 |
| ss | 1.8982 | 1.8976 (fault check of the clean-clone run) | 1,641.7 | 1,150 |

At ss the row is missed, so the fault is still caught. At tt the row is met, with a largest step of 12.73 ps against a smallest fine span of 28.68 ps. The design review gives 1.84 at tt and 1.51 at ss for this fault, from an earlier state of the design, and the clean-clone fault check already gave 1.8976 at ss. The single run with the fault at tt was not run here, and the clean-clone fault check left its tt and ff runs unfinished (their logs stop after the first line). The first part repeats the single run exactly in the clean runs, and every coarse step of the fault run at tt is under 12.75 ps in either part, so the single run would very likely give about 2.25 at tt as well. The fault was not run at ff.

## Four runs

The faults check reruns the cell bench at tt, ss and ff, and in the clean-clone run of 8198a65 it ran two of those corners at a time: the ff runs of the cell and model benches started about 10 minutes after the others, so each bench's wall time counted twice in the check's 1,096 s (`doc/notes/ngspice-slots.md`). The bench then split its codes in four runs (`PARTS`), cut so that the longest holds as few periods as it can, each sharing one code with the next, and merged them with each shared code taken from the later run. At 2.0 GHz the four parts held 16, 9, 9 and 9 codes in 17, 18, 18 and 18 periods.

The ss run of that tree (`signoff sim signoff/outquad.toml cell --corner ss`, schematic) gave 1.7974, 28.6701 and 3.7937 steps, the same as the two-run bench of the clean-clone run, and the same tree with the planted segment fault gave fine_cover 1.9014 steps (caught) and spare_low 0.9069. Its four runs took 1,013 CPU s against 947 for two, on a machine shared with another cell bench and a model bench, and about 350 s of wall time against about 550.

## Two runs again

Every ngspice run of CI now takes one of eight slots from one pool for every tree, so the faults check is bound by CPU and the parts of the range sweep no longer save wall time that counts. Each part adds three periods of warm-up, its shared code and a stop margin: the four parts simulate 46.3 ns at 2.0 GHz against 35.2 ns as one run. `PARTS` is back to two runs, split as in the first section ((0,127) to (19,0) in 36 periods and (19,0) to (31,127) in 37).

Both sides below ran at the same time on the shared slot pool, `signoff sim signoff/outquad.toml cell --corner ss`: the tree before the change at f4ec7d3 and tree w-cell at commit 82022b1, schematic, 2.0 GHz.

| Figure | Four runs (f4ec7d3) | Two runs (82022b1) |
|---|---|---|
| spare_low_steps | 1.9522 | 1.9588 |
| spare_high_steps | 28.1453 | 28.2399 |
| fine_cover_steps | 3.6623 | 3.6746 |
| Zero-code delay | 83.70 ps | 83.70 ps |
| Largest coarse step | 8.349 ps (rise, 30 to 31) | 8.321 ps (fall, 23 to 24) |
| Clock to select | 46.3 ps | 46.3 ps |
| Quiet window of the sweep at 2.0 GHz, last coarse code inside | 203.7 ps, 15 | 203.7 ps, 15 |
| Missing rising edges (inside the window) | 0 (0) | 0 (0) |
| Range sweep CPU s | 1,658.8 (413 + 434 + 407 + 406) | 1,325.0 (612 + 713) |
| Range sweep time points | 24,671 | 20,723 |

The delays of cell 2 agree within 0.002 ps at coarse 0 to 10 and 17 to 26 at fine 0, at every fine code of coarse 0 and at (31,0) and (31,127), since there both benches run the same stretch of the same deck from the same start. They differ where only one of them starts a run: by up to 0.04 ps at coarse 11 to 16, where the four-run bench starts its second part, and by up to 0.33 ps at coarse 27 to 30 and 0.1 ps at fine 16 to 112 of coarse 31, in its fourth part. That is the time-step grid's scatter at the 2 ps step, as in the first section. The four-run bench's largest step (30 to 31) took 0.33 ps of it, so the two-run bench's largest step is the next one, 0.03 ps smaller, and the three figures moved by 0.3 to 0.4 %. Every other figure is the same.

The two runs take 20 % less CPU (334 s at ss) and 16 % fewer time points. The override case and the resolving deck's second cell, added with this change, are counted apart in the bench's log (Quiet window from the worst tap low time, Cell bench resolving deck).

With `tests/faults/segment_and_gate.patch` applied to a copy of commit d40f408, the two-run bench at ss (`signoff sim signoff/outquad.toml cell --corner ss` in that copy, schematic) gave fine_cover 1.9430 steps, so the faults check still catches the fault there, with spare_low 1.0105 and spare_high 17.0476 steps. Its override case ran at that copy's own safe codes, (1,127) and (4,0), and kept every edge, so the bench ended normally and printed its figures.

## Two cells in the range sweep

The range sweep held three cells, the third only as tap 2's load, and that cell with its tap 3 loads was about a third of the deck's devices. The sweep now holds two cells, both measured as before, and tap 2 ends in the cell input replica (cellin) that ends the line at tap 4, with tap 2's other loads as before; the detector ring closes from tap 2 to tap 0. Cell 2 is then loaded as the line's cell 4 is, and as cell 2 of the resolving deck already was. The replica is the input gate of a multiplexer and the first unit of a segment with the segment bypassed, so from coarse 16 up, where the next cell's first unit is enabled, it differs from a whole cell by that one unit's enable.

Both sides below ran at the same time on the shared slot pool, with a third cell bench (the same change at ff) beside them, `signoff sim signoff/outquad.toml cell --corner ss`, recorded in 3cb2446: the tree before the change, main after the merge of the two-run sweep in 53bc00e, and the change of 38001f6, schematic, 2.0 GHz.

| Figure | Three cells | Two cells |
|---|---|---|
| spare_low_steps | 1.9588 | 1.9705 |
| spare_high_steps | 28.2399 | 28.3947 |
| fine_cover_steps | 3.6746 | 3.6957 |
| Zero-code delay | 83.702 ps | 83.693 ps |
| Largest coarse step | 8.321 ps (fall, 23 to 24) | 8.276 ps |
| Longest code (31,127) | 359.975 ps | 359.984 ps |
| Smallest fine span | 30.575 ps | 30.584 ps |
| Range sweep CPU s | 1,309.5 (638.6 + 670.9) | 775.8 (373.9 + 401.9) |
| Range sweep time points | 20,723 | 20,668 |

The sweep takes 41 % less CPU. Cell 2's delays at coarse 0 to 15 moved by at most 0.03 ps, except the falls at coarse 4 and 5 (-0.11 and -0.20 ps); from coarse 16 up they moved by -0.20 to +0.56 ps, most on the fall. Cell 1, whose loads are the same in both decks, moved by -0.31 to +0.33 ps at the same codes, so these are the scatter of the 2 ps time-step grid, which any change to the deck moves (Two runs again, above). The largest step of the three-cell run was the fall from 23 to 24, next to the lowest step of the run (7.33 ps, 22 to 23), and in the two-cell run both steps moved back towards their neighbours: the largest step fell by 0.045 ps and the three rows rose by 0.55 to 0.60 %, within that scatter. The zero-code delay, the longest code and the fine span moved by 0.01 ps.

In the same session the two-cell sweep ran at ff (`signoff sim signoff/outquad.toml cell --corner ff` on the change of 38001f6, schematic) to its end, in 807 CPU s (363.6 + 443.6), with 7.8493, 21.8170 and 5.3501 steps, against 7.86, 21.8 and 5.35 in the README's clean-clone run. The override case is unchanged: it holds the line's four cells.
