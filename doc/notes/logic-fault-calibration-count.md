# Logic fault: calibration closed one sample early

The planted fault `tests/faults/calibration_short_count.patch` ends the step calibration's measurement at the seventh sample (`measured_cycles == 6`), so the logic sums seven fine codes at each end and still divides the difference by eight. STEP then reads about 7/8 of the real step, and every carry made with it lands several LSB off.

The patch was applied with `patch -p1` to an exported copy of the tree, and the logic bench was run there and in the clean worktree (`python3 tb/run_logic.py --tables DIR`, with provisional tables of the three corners made from the behavioural loop bench's lines, not committed).

| Copy | failures | Checks | CPU |
|---|---|---|---|
| Clean | 0 | 238 | 99.8 s |
| Patched | 58 | 238 | 94.7 s |

In the patched copy every cold start at tt and ss and 14 of the 20 at ff failed their STEP check (for example STEP 27 against a 31.7 LSB step at tt, 2.0 GHz), and four drift cases saw the line more than 3 ps off with lock high.

With the model bench's tt table (written from the loop bench's tt run, schematic) the tt corner cases alone gave 2 failed checks in the clean worktree (the two drift cases, see `doc/notes/logic-learning-drift-rate.md`) and 22 in the patched copy, where every cold start failed its STEP check (STEP 27 against a 30.6 LSB step at 2.0 GHz).

With the model bench's span tables of the three corners and the carry steps kept for each direction, the patch still applies (`patch -p1` to an exported copy, one hunk 47 lines further down) and the logic bench (`python3 tb/run_logic.py` in that copy, edge model with schematic tables) gave 62 failed checks of 238, against 3 in the clean tree. Every cold start at tt and ss and 18 of the 20 at ff failed its STEP check (for example STEP 26 against a 30.3 LSB step at tt), and four drift cases saw the line more than 3 ps off with lock high. The fault stays out of the configuration while the clean bench still fails.

With the span tables that take cell 1 of the table deck (`doc/notes/tables-time-step.md`), the patched copy (`python3 tb/run_logic.py --folder DIR`, recorded in ad363d0, edge model with schematic tables) gave 62 failed checks of 238, against 1 in the clean tree (`signoff sim signoff/outquad.toml logic`, recorded in 3ccf4d9). Every cold start at tt and ss and 19 of the 20 at ff failed its STEP check (for example STEP 27 against a 30.5 LSB step at tt, 2.0 GHz), and three drift cases saw the line 3.47 to 3.58 ps off with lock high. The clean bench still fails its calibration case with 10 LSB steps, so the fault stays out of the configuration.

The logic bench now lists its failing case with 10 LSB steps as a miss with its row in `signoff/pending` (`logic_calibration_10_lsb`) and adds a case with 8 LSB steps, which calibration can't accept. The clean tree passes (`signoff sim signoff/outquad.toml logic`, failures = 0 of 240 checks, one listed miss), so the fault stands in the configuration with `fails = "spec:logic_bench"`. In a copy with the patch applied (`python3 tb/run_logic.py` there, the same committed tables) the bench gave failures = 63: the 62 failed checks above, and the listed case, which passes under the fault (calibration reads under 12 LSB and refuses) and so counts as a failure of the list.

With listed misses keyed by check, the second refusal case and the cases with rst_n held low, the patch still applies to a copy of the tree (`patch -p1`, one hunk 47 lines further down) and the bench there (`python3 tb/run_logic.py`, edge model with schematic tables) gave failures = 63 of 261 checks, against 0 in the clean tree. Every cold start at ss and ff and 19 of the 20 at tt failed their STEP check, and four drift cases saw the line 3.12 to 4.00 ps off with lock high. The listed check with 10 LSB steps reads 12 LSB in the patched copy, which is still accepted, so it stays a miss and none of the 63 comes from the list.
