# Model and loop benches, first runs

The first runs of the table decks, from `signoff sim signoff/outquad.toml loop --corner tt` and `--corner ss` at 2.5 GHz (schematic), gave these tables. Cell delays are one cell's, the mean of rise and fall.

| Item | tt | ss |
|---|---|---|
| Cell at coarse 0, fine 64 | 80.2 ps | 99.4 ps |
| Fine span below and above fine 64 (span run) | 13.76, 14.94 ps at coarse 4 | 14.97, 16.21 ps at coarse 0 |
| Fine tables at coarse | 3, 4 | 0, 1 |
| Fine 64 in the coarse run and in the fine run | 98.888 and 98.899 ps (coarse 3) | 99.409 and 99.402 ps (coarse 0) |
| Tap 0 slew (receiver) and tap 4 slew (tap 2 of the deck) | 8.20, 7.77 ps | 10.62, 10.38 ps |
| Slew offset | -0.172 ps | -0.116 ps |
| Supply sensitivity, 2 % drop on vddc | 0.423 %/% | 0.655 %/% |
| Clock to select | 36.60 ps | 46.63 ps |
| Preset from the tables | coarse 3, fine 61, first late 67, STEP 27 | coarse 0, fine 57, first late 63, STEP 32 |
| Phase step | 5.14 ps | 5.83 ps |
| Table CPU (coarse, fine, slew) | 599, 709, 10 s | 524, 716, 19 s |

The fine 64 delays of the two runs agree within 0.03 ps, so the code windows do not disturb each other. The tabled tap 4 is faster than tap 0 at both corners, while the clean-clone loop run saw tap 4 about 2 ps slower at tt. The deck's tap 2 carries a spine root with its branch where the loop's tap 4 has only a dummy root, so the slew offset of the tables and the loop's own slews can differ. The supply sensitivities are a third to a half of the 1.3 %/% that the budget assumed for the longest phase path. Both points are unexplained so far.

At ss the tables put the lock at coarse 0, so the loop is preset there. The ss closed loop with this preset was still running when these notes were written. The tt closed loop of the first run used a 2.5 ps step and was stopped unfinished (see the note on the closed loop's CPU time), so it gave no figure, and the ff run was stopped after a failed slew run to free its slot.

The model bench's first tt run (2.0 GHz) took fine tables at every code from 1 to 9 for the committed tables and passed the bench's 40-minute limit in its fine run, so it gave no lock time. The committed tables now take the cold start's codes only (about 6 at tt), and that mode has not been run yet. A run of the edge model from the tt 2.5 GHz tables by hand (`model.run.cold_start`, not a bench) locked at 2.0 GHz in 338 ns with STEP 31, and at 2.5 GHz in 238 ns with STEP 30.
