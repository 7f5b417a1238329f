# Zero-code delay budget at ss

The shortest code sets the low end of the range. At ss (0.665 V, 100 C) the cell must reach its zero-code delay with at least one coarse step to spare below 100 ps, and calibration needs coarse 1 at 2.5 GHz, so the target is 100 ps less 1.5 of the largest ss coarse step, about 86 ps. The slower of ss 100 C and ss 0 C governs, and the first cell was slower hot (75.7 ps against 69.2 ps).

Three repairs add delay to this path: the split fine stage (a second inverter with its half of the capacitor bank), the larger spine root on every tap, and one wire load per net, which removes load. The 86 ps was divided among the parts of the path before any of them changed:

| Part | First cell at ss | Allocated |
|---|---|---|
| Five multiplexers | 53 ps (10.6 ps each) | 45 ps (9 ps each) |
| Fine stage, both inverters with the off-state bank | about 10 ps (one inverter) | 21 ps |
| Tap driver into its six tap loads, spine root included | about 13 ps | 17 ps |
| Margin | | 3 ps |
| Zero-code delay | 75.7 ps | 86 ps |

The first-cell figures come from `signoff sim signoff/outquad.toml cell --corner ss` and the one-cell check of the delay cell (schematic), with the split between the fine stage and the tap driver estimated from the 22.7 ps that the two took together. The multiplexer share is the one that must shrink, because the fine stage doubles its inverters and the tap driver takes a root whose first stage grows from 8/8 to 20/20 fins.

## Rise and fall repair of the coarse line

In the clean-clone run of 1797a2d (`signoff sim signoff/outquad.toml cell --corner ss`, schematic, 2.5 ps largest step) the zero-code delay at ss was 85.3 ps and the largest ss coarse step 8.19 ps, so the target was 100 - 1.5 x 8.19 = 87.7 ps and 2.4 ps remained. The cell at ss 0 C was faster (2.97 steps below 100 ps against 1.80 at 100 C, crossing run in the note on the crossing runs), so 100 C still governs. The repair of the cell's rise and fall difference was given its share of those 2.4 ps before its design:

| Change | Effect on the zero-code path at ss | Allotted |
|---|---|---|
| Unit of two identical stages | None on the path, whose segments stay idle. The unit delay grows by about 2 %, which moves the largest step to about 8.35 ps and the target down by about 0.25 ps | 0.25 ps |
| Multiplexers' rise and fall term, five multiplexers | Up to 0.3 ps a multiplexer | 1.5 ps |
| Margin | | 0.65 ps |
| Total | | 2.4 ps |

The fine range must still cover at least 2 of the largest coarse steps at ss (3.79 in the same run), which leaves room for the larger step.

With the two-stage unit and the tap driver at 12/9 fins, `signoff sim signoff/outquad.toml cell --corner ss` (schematic, 2.5 ps largest step) gave a zero-code delay of 84.4 ps and a largest step of 8.32 ps, so the target is 87.5 ps and 3.1 ps remain. The stronger tap pull-up gave back more than the larger step took. The same run gave spare_low_steps 1.88, spare_high_steps 28.6 and fine_cover_steps 3.73.

At the range sweep's 2 ps largest step and with the fine codes at coarse 0 run downwards, the cell bench at ss in the clean-clone runs of `.ci/run` on 459f1f3 and 51e0b6a (schematic) gave a zero-code delay of 83.7 ps and a largest step of 8.35 ps, so the target is 87.5 ps and 3.8 ps remain; spare_low_steps 1.95, spare_high_steps 28.1 and fine_cover_steps 3.66. At the 0 C crossing (ss_cold, 2.5 ps step) the zero-code delay was 76.5 ps against 88.5 ps (note on the crossing runs).

## Junction areas

With junction areas and perimeters on every device (`doc/notes/junction-areas.md`; commits 1d8c7b9 and d5e59ff, reverted in fa35487 until the detector's matching, the cause given there), and the cell bench running the codes that decide its absolute verdicts again at a converged 0.5 ps step (`doc/notes/time-step-error.md`; commit 05c46ae, reverted with them), the budget was judged at that step. The target stays 100 ps less 1.5 of the largest ss coarse step, at 100 C and at the 0 C crossing.

With junction areas and the sizes before them, `signoff sim signoff/outquad.toml cell --corner ss` (schematic, recorded in 05c46ae) gave a zero-code delay of 89.46 ps and a largest step of 9.05 ps at the range sweep's 2 ps step, and 88.56 ps and 8.90 ps at 0.5 ps: the budget missed by 3.03 ps at 2 ps and by 1.91 ps converged. The junctions added 5.8 ps to the zero-code path (83.7 ps before them, at 2 ps) and 6.6 % to the step. spare_low_steps read 1.16 (row: at least 1), fine_cover_steps 3.48.

The zero-code path of cell 2 at ss, code (0,0), read stage by stage from one deck at 0.5 ps (the converged deck's chain with the path's nets saved, run by hand, recorded in 4c51a3b, schematic), 50 % crossings, input rising and falling:

| Stage | Rise input | Fall input |
|---|---|---|
| Multiplexer 16, from the tap | 11.87 ps | 11.27 ps |
| Multiplexers 8, 4 and 2 | 11.11, 11.10, 11.10 ps | 10.89, 10.89, 10.89 ps |
| Multiplexer 1, into the fine stage | 11.61 ps | 11.64 ps |
| Fine stage: first driver with its half bank | 6.72 ps | 7.94 ps |
| Fine stage: buffer, two inverters | 7.02 ps | 7.06 ps |
| Fine stage: second driver with its half bank | 8.04 ps | 7.27 ps |
| Fine stage: output inverter | 3.94 ps | 4.42 ps |
| Tap driver into the six tap loads | 5.58 ps | 6.28 ps |
| Cell | 88.09 ps | 88.56 ps |

The multiplexers take 56 ps against the 45 ps they were allotted, and the fine stage and the tap driver 32 ps against 38. The multiplexers' sizes also set the unit's input load and the cell's rise and fall, so the fine stage's drivers and the tap driver were widened instead. Each change was run alone in the same deck at ss (one run each, side by side, recorded in 4c51a3b), cell 2 at (0,0), rise and fall input:

| Change | Cell 2 at (0,0) | Against the deck before |
|---|---|---|
| None | 88.09, 88.56 ps | |
| Tap driver 16/12 fins (12/9) | 87.36, 87.87 ps | -0.73, -0.69 ps |
| Output inverter 13/13 (10/10) | 88.04, 88.37 ps | -0.05, -0.19 ps |
| Both | 87.20, 87.54 ps | -0.89, -1.02 ps |
| Drivers 12/12 and 10/10 (10/10 and 8/8) | 86.81, 87.52 ps | -1.28, -1.04 ps |
| Buffer 12/12 and 7/7 (10/10 and 5/5) | 87.55, 87.84 ps | -0.54, -0.72 ps |
| Tap driver 16/12, drivers and buffer | 85.32, 85.86 ps | -2.77, -2.70 ps |
| The same with the output inverter 13/13 | 85.08, 85.46 ps | -3.01, -3.10 ps |
| Tap driver 20/15, drivers and buffer | 85.08, 85.67 ps | -3.01, -2.89 ps |
| Tap driver 20/15, drivers, buffer and output inverter 13/13 | 84.73, 85.14 ps | -3.36, -3.42 ps |

The last one was taken in d5e59ff, with the buffer's first inverter at 13/13 as the output inverter is, since the two must load both bank nodes alike: first driver 12/12, buffer 13/13 then 7/7, second driver 10/10, two fins under the first as before, output inverter 13/13, tap driver 20/15, a third more fins on its pmos as its 12/9 had. The receiver's output path copies the fine stage and the tap driver and takes the same sizes.

`signoff sim signoff/outquad.toml cell --corner ss` (schematic, recorded in 4c51a3b) then gave:

| Figure | 2 ps step | 0.5 ps step | Shift |
|---|---|---|---|
| Zero-code delay | 86.04 ps | 85.15 ps | -0.89 ps |
| Largest coarse step | 9.11 ps | 8.88 ps | -0.23 ps |
| Budget, 100 ps less 1.5 steps less the zero-code delay | +0.29 ps | +1.53 ps | +1.24 ps |
| spare_low_steps (at least 1) | 1.53 | 1.67 | +0.14 |
| fine_cover_steps (at least 2) | 2.83 | 2.92 | +0.09 |
| Fine span | 25.78 ps | 25.95 ps | +0.17 ps |

The budget holds at ss with 1.53 ps at the converged step. The wider drivers take 5.7 ps off the fine span (31.5 to 25.8 ps at 2 ps), which leaves fine_cover_steps at 2.83, over its 2. At the 0 C crossing, `signoff sim signoff/crossings/crossings.toml cell --corner ss_cold` (recorded in 4c51a3b) gave spare_low_steps 2.52, so the zero-code delay lies 2.52 steps under 100 ps, over the 1.5 of the budget, and fine_cover_steps 2.52 (at least 2). The resolving bench at ss on the same tree (`signoff sim signoff/outquad.toml resolving --corner ss`, recorded in 4c51a3b) gave cell 2's rise minus fall at fine 0 from -0.56 to -0.42 ps (still pending, within 0.3 ps asked), the fine increments' rise minus fall from +0.07 to +0.16 ps and the segment residue -0.046 and -0.027 ps, both met.
