# One calibrated step misplaced carries at other boundaries

A power-of-two coarse line does not have one step. The step from coarse c to c + 1 depends on the trailing ones of c, which name the segments that switch, so a line with a segment residue has five step classes (class 4 is the 15-to-16 boundary alone). The first logic carried by the one step that calibration had measured at its own boundary.

In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line with a fine LSB of 0.93 ps on the line and a residue of 0.15 ps a cell), ramps of the whole line by 20 % at 2.0 GHz landed carries up to 3.45 ps off with lock asserted. The worst cases were the first carries after calibration into a class other than the calibrated one: tt 7 to 6 (-3.45 ps, calibrated at 7 to 8), ss 3 to 2 (-3.20 ps) and ff 13 to 12 (-3.08 ps). Up to one LSB of each error comes from the dither code that the carry starts from and up to one more from the calibration's rounding. At the long end of a 20 % ramp that leaves less than one LSB for the spread between classes.

The logic now keeps a 7-bit step for each class. Calibration writes its step to all five and marks its own class measured. After every drift carry taken from a settled dither, the logic compares the mean fine code of the last window before the carry with the first settled window after it, and stores the result (12 to 80 LSB) as that class's step. A carry across a measured class keeps lock and the 1 LSB gear. A carry across a class not yet measured drops lock without setting loss of lock, restarts tracking in the 4 LSB gear and is then learned, so lock is qualified afresh about 40 logic cycles later.

The same bench now gives, for each line and ramp order:

| Line | Steps (LSB) | Worst error with lock high | First crossings |
|---|---|---|---|
| ff | 17.6 to 20.1 | 2.33 ps | 3 in each ramp |
| tt | 31.1 to 33.6 | 2.00 ps | 2 in each ramp |
| ss | 42.6 to 45.1 | 2.07 ps | 2 in each ramp |
| wide | 19 to 45 | 2.42 ps | 2 in each ramp |

The wide line's first crossings landed up to 20 ps off, with lock low, and its repeated crossings stayed within 2.42 ps. Expect lock to drop once for each class that drift crosses for the first time after a search. A preset from the loop bench's wrapper marks every class measured.

Each class now keeps one step for carries up and one for carries down, because the fine stage's LSB changes over its range and the two directions of one boundary differ by 1 to 3.5 LSB (`doc/notes/logic-carry-fine-range.md`).
