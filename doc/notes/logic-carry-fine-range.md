# Drift carries landed off where the fine stage bows

A drift carry moves coarse by one and fine by the step that the logic keeps for the boundary's class. The step in fine codes is a delay divided by the fine LSB, and the fine LSB is not the same over the fine range. Every fine table of the span runs bows by about 3 to 4 LSB below the straight line from code 0 to 127, and the bow is steepest below code 40 (about 0.1 LSB a code at tt). A carry up starts at fine 112 and lands near 85, while a carry down starts at 15 and lands near 45, so the same boundary has two steps. In the committed tt table the step down is larger by 1.2 to 3.5 LSB, and at ss by 2.1 to 3.2 LSB.

The logic kept one step a class, written by whichever carry crossed the class last, so the first carry down after a run of carries up used the step up. The logic bench showed it in its drift cases (`signoff sim signoff/outquad.toml logic`, recorded in 1b76f9b, RTL against the edge model with the committed tables, before any change). At tt a carry from 11 to 10 (class 0, lock high) left fine 15 at -0.68 ps and landed at fine 40 at -3.49 ps, with a class step of 25 LSB against 29.1 LSB in the table, and the carry 10 to 9 landed at -3.70 ps. At ss every failing carry was a carry down with a step learned on the way up (30 LSB against 34.4). Two smaller causes added to it. A carry starts from the dither code on its own side (about +0.8 ps at fine 112 and -0.7 ps at fine 15), which is half a dither off the middle. The rounding of a learned step adds up to 0.5 LSB.

## Attempts

Each attempt was run through the bench's corner cases at the three corners (`tb/run_logic.py`, edge model with the committed tables), and through the behavioural loop bench (`tb/run_behav_loop.sh`). The figure is the worst line error with lock high in the two drift cases of each corner.

| Attempt | Change | tt | ss | ff | Behavioural bench |
|---|---|---|---|---|---|
| none | one step a class, carries at fine 112 and 15 | 3.70, 3.73 ps | 4.69, 4.70 ps | 3.96, 5.56 ps | 266 of 266 |
| 1 | a step a class for each direction, the other direction seeded from the first measurement and the mean difference of the two; near thresholds 8 codes outside the two lock codes of calibration, at least 16 codes apart; carries from the middle of a settled dither | 1.88, 2.69 ps | 1.64, 1.64 ps | 3.89, 4.02 ps | 265 of 266 (ping-pong on the wide line) |
| 2 | as 1, with the outer carry held back across a class still being learned and the near landing kept inside the fine range | 1.88, 2.69 ps | 1.64, 1.64 ps | 3.89, 4.02 ps | 266 of 266 |
| 3 | as 2, with the near thresholds 4 codes outside the lock codes and 8 apart, and calibration counted as a measured carry down | 1.71, 1.97 ps | 1.79, 1.64 ps | 2.48, 2.51 ps | 265 of 266 (ping-pong on the wide line) |

Attempt 3 with 6 codes and 12 apart gave 2.92 and 2.91 ps at ff and the same ping-pong. The ping-pong is described in `doc/notes/logic-near-carry-ping-pong.md`. Attempt 3 was taken back, since the behavioural bench must pass, and the RTL stands at attempt 2. Its bench run (`signoff sim signoff/outquad.toml logic`, recorded in 1b76f9b) gave 3 failed checks of 238: the two ff drift cases above and the calibration case with 10 LSB steps, where calibration read 12 LSB and accepted it.

## What is left

At tt and ss the drift cases now pass. The two ff misses are a carry from 11 to 12, the calibrated boundary crossed upward for the first time (class step 25 LSB from calibration against 21.5 LSB in the table, -3.89 ps), and a carry from 12 to 13 with the class step of 19 LSB learned at 10 to 11, against 22.9 LSB in the table (+4.02 ps). The ff table's steps up spread from 18.3 to 24.2 LSB inside class 0 alone, because its fine tables scatter from code to code (`doc/notes/model-bench.md`). A step a class cannot follow that spread on a boundary crossed for the first time, and a step a boundary would not help either, since both misses are first crossings of their boundary. The row stays listed in `signoff/pending`.

The figures of the rows above are from the edge model with schematic tables.

The ff scatter was later traced to the table deck's time step on cell 2, and the tables now take cell 1 (`doc/notes/tables-time-step.md`). With the new tables of the three corners the RTL at attempt 2 passes both ff drift cases, with worst line errors of 1.92 and 1.89 ps while lock is high (`signoff sim signoff/outquad.toml logic`, recorded in 3ccf4d9, edge model with schematic tables). The calibration case with 10 LSB steps still fails.
