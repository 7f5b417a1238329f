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
