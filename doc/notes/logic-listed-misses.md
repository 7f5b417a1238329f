# A listed miss switched off a whole case

The logic bench listed its failing case "calibration with 10 LSB steps, 2.0 GHz" by case name, so every check of that case would have printed MISS on failing, the lock check included, and a real failure there could not have failed the bench. The reason given in `signoff/pending` was wrong too. The case scales the tt tables' coarse steps to 10 LSB at fine 64, but calibration measures at the low fine codes, where the scaled steps are about 12 LSB, and the logic reads 13 LSB there (STATUS 129, STEP 13), which the accepted range of 12 to 80 LSB allows. The row said it read 12.

Listed misses are now keyed by check: the check's name without the figures in parentheses at its end. Only "calibration failed in STATUS, default step kept" of that case is listed, and its lock check passes or fails as any other. A listed check that passes, one whose row is gone from `signoff/pending` and one that no longer runs each count as a failure. The case stays as it was built, and a second case, "calibration with 10 LSB steps at the fine codes it measures", scales the steps so that none exceeds 10 LSB at fine 0 to 20 on the boundaries up to two below the code nearest a quarter period (7.3 LSB at fine 64). Calibration refuses it (STATUS 137, STEP 33) in `signoff sim signoff/outquad.toml logic`, edge model with schematic tables.

## The 10 LSB case passes on the regenerated tables

On the span tables regenerated on the cells with the two-stage unit, the logic bench (`signoff sim signoff/outquad.toml logic`, edge model with schematic tables) printed the listed check as a failure, since it passed: calibration failed in STATUS and STEP stayed 33 (STATUS 137). The bench asked for the check and its row to be removed, and both were. The case stays in the bench as it was. The only listed miss is now the tt drift check of A drift carry that landed 2.2 ps short at tt (`logic_drift_tt_landing`).

## A listed miss is bounded by its figure

A listed check printed MISS whatever its figure, so the tt drift check "line within 3 ps whenever lock is high" would have stayed a MISS with the line 12.5 ps off as it did at 3.14 ps, and a worse landing could not have failed the bench. Each listed check now carries the bound of the figure it failed with, and the check records that figure beside its verdict (the worst line error with lock high, at the 0.01 ps it prints, for the drift check). It is a MISS only while the figure is within the bound. Past the bound it prints as FAIL, naming the figure and the bound, and so does a listed check whose figure is missing or unreadable. The drift check gives no figure when lock never rose, so that case fails too rather than passing as a MISS at 0 ps. The drift check's bound is 3.14 ps, its figure on the committed tables.

The unit tests of the judgement take the drift check at 12.5 and 3.15 ps (failures), at 3.14 and 3.05 ps (misses), passing at 2.9 ps (a failure), and with a missing, non-numeric, infinite or NaN figure (failures). In `signoff sim signoff/outquad.toml logic` (tree w-logic at commit 16ef48b, edge model with schematic tables) the drift check printed MISS at 3.14 ps within its bound, and with the bound lowered to 3.10 ps in a copy of the bench it printed FAIL with the bench's `failures = 1`.
