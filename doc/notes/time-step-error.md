# The time step's error on the cell's absolute delays

ngspice controls its step by the truncation error of each node's charge, but only above a charge floor, `chgtol`, of 1e-14 C by default. A node here holds about 1e-16 C (0.15 fF of wire at 0.7 V), so the control never acts and every step is the largest step the deck allows. An absolute delay then depends on that step. A comparison whose two sides run at one step (the loop bench against its own model tables, a spacing between two lanes of one run) carries much of the error on both sides; an absolute delay (the zero-code delay, the longest code, the quiet window) does not.

## One deck at four settings

The cell bench's converged deck at ss, 2.0 GHz (`cell_converged.sp` of `signoff sim signoff/outquad.toml cell --corner ss`, recorded in 05c46ae, schematic, every device with junction areas, `doc/notes/junction-areas.md`): a chain of two delay cells with the range sweep's tap loads, through ten codes in 9.26 ns. The same deck was run again with its largest step set to 2 ps, and with `.options chgtol=1e-20` at 2 ps and at 0.5 ps, all four side by side (edited copies of that deck, recorded in 05c46ae). Delays are cell 2's, tap 1 to tap 2.

| Setting | Time points | CPU s | (0,0) rise, fall | Step (7,0) to (8,0), rise | (31,127) rise, fall |
|---|---|---|---|---|---|
| 2 ps, chgtol 1e-14 (the range sweep's setting) | 4,630 | 155 | 88.856, 89.463 ps | 9.048 ps | 396.347, 397.235 ps |
| 2 ps, chgtol 1e-20 | 17,902 | 522 | 88.193, 88.682 ps | 8.875 ps | 391.568, 392.389 ps |
| 0.5 ps, chgtol 1e-14 (the converged deck's setting) | 17,686 | 538 | 88.088, 88.558 ps | 8.903 ps | 391.492, 392.271 ps |
| 0.5 ps, chgtol 1e-20 | 20,350 | 596 | 88.083, 88.556 ps | 8.899 ps | 391.443, 392.225 ps |

- At 2 ps with the default floor the deck takes exactly one point every 2 ps (4,630 points over 9.26 ns): the control never acts.
- With the floor at 1e-20 the same 2 ps deck takes 3.9 times the points, as many as a 0.5 ps step, and comes within 0.15 ps of the 0.5 ps run at every code.
- 0.5 ps with the default floor agrees with 0.5 ps and the low floor within 0.05 ps at every code of the ten, so the 0.5 ps step is converged to about 0.05 ps on this deck, and costs the same as the low floor at 2 ps.
- At ss the 2 ps step makes the zero code 0.77 ps (rise) and 0.90 ps (fall) slower, the step 1.6 % larger and the longest code 4.9 ps slower. The kit's own note gives 1.4 ps and 6.6 % at ff for one cell.
- The 2 ps run of this deck repeats the range sweep's figures at the same codes within 0.01 ps ((0,0) fall 89.463 ps against 89.459 ps in the sweep), though the codes come in another order, so the shift that the cell bench logs is the step's alone.

## What the benches do with it

Commit 05c46ae made the cell bench run the codes that decide its absolute verdicts (the zero code, the longest code, the fine spans at coarse 0 and 31, the two codes of the largest step, and the last code inside the quiet window at fine 0 and at any fine code, at 2.5 and 2.0 GHz) again at 0.5 ps in the same two-cell chain, logs each figure at both steps and its shift, and fails when a shift turns a verdict: a range row across its limit, or a last code inside the quiet window out of it (`benches/cell.py`, `cell_converged`, and `model/cell.py`, `converged_check`, in that commit). It did not judge a code outside the window that the shift would bring in, which would only make the safe codes conservative. In the clean-clone run of 05c46ae (with junction areas) the converged deck took 704, 518 and 683 CPU s at tt, ss and ff, beside 735, 705 and 780 s of range sweep, and turned no verdict. It was reverted with the junction areas in fa35487: the faults check reruns the cell bench at every corner, so the deck adds about 64 CPU minutes to a run of `.ci/run` that already misses its 80 minutes (`bench_cpu` in `signoff/pending`), and it comes back when that time is found. The loop bench and its model tables stay on one 2 ps step, since its figures compare the two.
