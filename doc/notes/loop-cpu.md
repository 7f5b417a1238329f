# Closed loop over its CPU share

The closed loop at tt took 2,532 CPU s in the clean-clone run, against 30 minutes. Cuts of the tt loop deck, run by hand with the preset of that run (coarse 5, fine 42, STEP 34), showed where the time goes:

| Cut | Stop | CPU s | Time points | Newton iterations |
|---|---|---|---|---|
| As the bench runs it (trap, 2 ps step) | 3 ns | 115 | 1,655 | 5,887 |
| Codes from sources, no Icarus co-simulation | 3 ns | 111 | 1,599 | 5,679 |
| 2.5 ps step with the cell bench's abstol and vntol | 3 ns | 104 | 1,454 | 5,266 |
| KLU in place of Sparse 1.3 | 3 ns | over 196, stopped | | |
| As the bench runs it | 8 ns | 407 | 4,475 | 17,662 |
| 2.5 ps step with the cell bench's abstol and vntol | 8 ns | 372 | 3,988 | 16,117 |
| 3 ps step with the cell bench's abstol and vntol | 8 ns | 368 | 3,744 | 15,826 |

The co-simulation costs about 4 %. The step is mostly held by the truncation error rather than by the maximum step, so a larger maximum step saves under 10 %, and each point then needs more iterations. The first 8 ns (supply ramp and the receiver's settling) cost about 50 CPU s a ns, against about 37 over the whole run.

A whole tt loop bench with the 2.5 ps step and the cell bench's tolerances in the closed loop was then run (`signoff sim signoff/outquad.toml loop --corner tt`, schematic). Its closed loop had used 3,346 CPU s without finishing when it was stopped, more than the whole 2 ps run, so it gave no figure. In the same change the receiver's slew run at ff stopped on a time step too small at the pad with those settings, so the closed loop is back at the 2 ps step and the default tolerances that ran at every corner.

The closed loop stayed over its share, at 62 to 79 CPU minutes a corner on a slower machine later. The bench now uses the architecture's fallback: a settling run of the RTL against a behavioural line fitted to the corner's probe, and the whole loop on transistors held at the two dither codes for ten reference periods after the receiver's settling, both codes side by side. From `signoff sim signoff/outquad.toml loop` at tt, ss and ff (schematic, 2.5 GHz) the bench took 640, 627 and 702 CPU s and 6.0 to 6.7 minutes wall a corner (`doc/notes/loop-bench.md`).
