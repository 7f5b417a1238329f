# Table cell and the solver's time step

The table deck drives cell 1 from the tap driver and cell 2 from cell 1, and holds each code for one reference period. The span run at ff (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner ff -j 1`, recorded in 3ccf4d9, schematic) gave the same table as the committed one, with rise increments over 8 fine codes from 0.27 to 2.83 ps. The low increments came in alternate windows at coarse 7, 10, 11 and 12.

## Cause

The scatter is a time-step artefact of cell 2, not a fault of the code windows. The waveforms of that run show the following:

| Check | Result at ff |
|---|---|
| Cell 2's retimed bits before its measured input edge | settled at least 51 ps before it in every window, and within 65 mV of a rail from that edge to the cell's falling output |
| Cell 2's next code after its measured output edge | not before 27 ps after its falling output, as the retime flops intend |
| A code held over three periods (the warm-up at coarse 7, fine 0) | 94.70, 94.74 and 94.74 ps |
| Edge pick | every measured edge is the first input edge of its window's code |
| Cell 1 at the same codes, same circuit and loads | rise residual from a cubic fit 0.10 ps rms at every coarse code, against 0.19 to 0.51 ps for cell 2 |
| Cell 2 minus cell 1, every code | -1.07 to +1.04 ps (rise), -0.43 to +1.00 ps (fall) |

Every cell edge in the deck runs at the 2.5 ps maximum step. Cell 1 starts its edges from the source's breakpoint at the same moment of every period, so its step error changes only slowly with the code and drops out of the increments. Cell 2 starts wherever cell 1 ends, which moves by about 2 ps (most of a step) from one window to the next, so its error changes from code to code. The ff edges are the fastest of the three corners, and their error is the largest.

The first 17 windows of the ff fine deck (coarse 7, 10.6 ns) were run again by hand to confirm it:

| Run of the first 17 windows | Cell 2 minus cell 1 | Cell 2 rise increments, 8 codes | Cell 1 rise increments, 8 codes |
|---|---|---|---|
| 2.5 ps maximum step (the span run above) | -1.07 to +0.94 ps | 0.35 to 2.50 ps | 1.32 to 2.13 ps |
| 2.5 ps maximum step, trtol=1 (155 CPU s) | -0.60 to +1.11 ps | -0.03 to 3.16 ps | 1.29 to 2.52 ps |
| 0.5 ps maximum step (458 CPU s) | -0.21 to -0.09 ps | 1.58 to 2.01 ps | 1.57 to 2.01 ps |

At a 0.5 ps step both cells are smooth and agree. A tighter truncation tolerance alone moves the scatter about without removing it.

Note that the 0.5 ps step also gives a faster cell. At ff the 2.5 ps step makes both cells 4.0 to 5.9 ps slower than the 0.5 ps run in these 17 windows. The tables and every bench that runs at the 2.5 ps step share this offset, so it is left open here. A 0.5 ps step over the whole table run would take about 3.5 times its CPU time, well past the model bench's 40-minute limit.

## Fix

`model/tables.py` now tables cell 1 (`TABLED_CELL`). Cell 2 stays in the deck as cell 1's real load and for the clock to select and tap 2's slew. The change keeps every earlier check and adds two:

- `tabled_delays` fails a code where either cell's delay is missing or cell 2 differs from cell 1 by more than 3 ps, which catches a wrong edge pick.
- `fine_steps` fails a fine table whose step over 8 codes leaves 0.4 to 1.6 of that table's mean LSB. It takes 8 codes, not the 4 of the search and preset tables, because the fine stage's bit weights make the fall step from fine 12 to 16 short. In the 2.5 GHz tables of the loop bench's runs at tt and ss (`signoff sim signoff/outquad.toml loop`, recorded in fb2a0ed, schematic, cell 2, fine codes in steps of 4) it is 0.35 and 0.22 of the mean LSB. The scattered ff table, whose steps run from 0.14 to 1.52, fails it. Cell 1's tables from the same waveforms lie between 0.51 and 1.24 at the three corners.

## Figures before and after

The span runs at 2.0 GHz made the tables (schematic), and the lock times come from the edge model with those tables. Increments are one cell's change over 8 fine codes, 0 to 120, at every tabled coarse code.

| Figure | tt | ss | ff |
|---|---|---|---|
| Rise increments, cell 2 (committed tables) | 1.17 to 2.25 ps | 1.41 to 2.27 ps | 0.27 to 2.83 ps |
| Fall increments, cell 2 (committed tables) | 1.27 to 2.45 ps | 1.09 to 2.39 ps | 0.37 to 2.62 ps |
| Rise increments, cell 1 (new tables) | 1.37 to 1.99 ps | 1.47 to 2.17 ps | 1.29 to 2.17 ps |
| Fall increments, cell 1 (new tables) | 1.15 to 2.21 ps | 1.28 to 2.28 ps | 0.97 to 2.37 ps |
| Steps against the mean LSB, cell 2 (committed tables) | 0.64 to 1.35 | 0.56 to 1.25 | 0.14 to 1.52 |
| Steps against the mean LSB, cell 1 (new tables) | 0.63 to 1.21 | 0.65 to 1.19 | 0.51 to 1.24 |
| lock_time_ns before and after (model) | 346, 362 | 298, 310 | 418, 394 |

The runs after the fix are the span runs of 92a4ea8 at tt, ss and ff (`doc/notes/model-bench.md`). Cell 2 stayed within 1.05 ps (tt), 0.65 ps (ss) and 1.91 ps (ff) of cell 1 at every code of their coarse and fine runs. The fall increments that remain low (0.97 ps at ff, fine 8 to 16) come back at every coarse code and in the 0.5 ps run, so they belong to the fine stage's bit weights.

The ff supply sensitivity fell from 0.475 to 0.174 %/% with the change of cell. A 2 % drop moves an ff cell by under 1 ps, the size of the scatter that cell 2 showed, so the earlier ff figure was not reliable either.

With the new tables the logic bench (`signoff sim signoff/outquad.toml logic`, recorded in 3ccf4d9, edge model with schematic tables) passes both ff drift cases, with worst line errors of 1.92 and 1.89 ps while lock is high, against 3.89 and 4.02 ps before.

## Tables at the loop's time step

The model's tables put the lock 3 to 8 fine codes below the transistor loop's at the same coarse code (`doc/notes/loop-bench.md`). The table runs used the cell bench's 2.5 ps largest step, the loop's runs 2 ps (ngspice's default, the `.tran` step), so the coarse run of the clean-clone CI loop bench at tt and ff (2.5 GHz, schematic) was run again by hand from its own deck with only the largest step or the tolerances changed:

| Run of the coarse deck | tt CPU | Cell 1 rise at coarse 4, fine 64, tt | ff CPU | Cell 1 rise at coarse 4, fine 64, ff |
|---|---|---|---|---|
| 2.5 ps step, abstol 1e-10, vntol 1e-5 (the table runs until now) | 362 s | 105.966 ps | 372 s | 93.120 ps |
| 2 ps step, abstol 1e-10, vntol 1e-5 | 454 s | 104.788 ps | 468 s | 91.610 ps |
| 2 ps step, default abstol and vntol (the loop's) | 625 s | 104.788 ps | 646 s | 91.610 ps |
| The loop bench's probe (2 ps, default tolerances), a quarter of the line at coarse 4 | | 104.62 ps | | 91.38 ps |

At coarse 0 to 9 the 2 ps step makes each cell 0.5 to 2.0 ps faster than the 2.5 ps step, more at the longer codes, and the tolerances change the delays by under 0.1 ps. At 2 ps the tabled cell lies within 0.17 ps (tt) and 0.23 ps (ff) of the probe's mean cell, against 1.3 and 1.7 ps at 2.5 ps. The table runs (`model.tables.table_deck`) now take the loop's 2 ps step with the cell bench's tolerances (`TABLE_MAX_STEP`), which costs about a quarter more CPU. The cell, lanes and jitter benches keep their steps, and the row `time_step` in `signoff/pending` still holds, since 2 ps is not converged either.

At the 2 ps step cell 2 is smooth again: in the 2.5 GHz tables of the loop bench runs of `doc/notes/model-trajectory.md` its fine steps over 8 codes lie within 0.63 to 1.26 (tt), 0.74 to 1.15 (ss) and 0.56 to 1.27 (ff) of each table's mean LSB, against 0.14 to 1.52 at ff with the 2.5 ps step, and it agrees with the transistor loop's lock better than cell 1 does. The tables therefore take cell 2 again (`TABLED_CELL`), which is driven by a cell as three of the loop's four cells are.
