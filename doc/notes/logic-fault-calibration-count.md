# Logic fault: calibration closed one sample early

The planted fault `tests/faults/calibration_short_count.patch` ends the step calibration's measurement at the seventh sample (`measured_cycles == 6`), so the logic sums seven fine codes at each end and still divides the difference by eight. STEP then reads about 7/8 of the real step, and every carry made with it lands several LSB off.

The patch was applied by hand to a copy of the worktree and the logic bench was run there (`python3 tb/run_logic.py --tables DIR`, with the provisional tables of the three corners made from the behavioural loop bench's figures, not committed). The clean copy gave `failures = 0` over 238 checks in 47 CPU s. The patched copy gave `failures = 59` in 55 CPU s, with every cold start at every corner failing its STEP check (for example STEP 27 against a 31.7 LSB step at tt, 2.0 GHz).
