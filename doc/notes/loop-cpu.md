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

## Model tables at the probe's coarse code, and KLU for the closed loop

In the clean-clone run of bc6cbc3 the loop bench took 44 to 52 CPU minutes a corner, of which its model tables (the whole coarse table in two runs, the slew run, and fine tables every 4 codes at two coarse codes) took about 16. The comparison runs the model from the preset with calibration done, at the probe's coarse code, and never moves the coarse code, so only that code's fine table reaches a figure. The tables now measure that code alone: its fine deck every 4 codes with the supply step after it, beside the slew run, and every other coarse code one probe coarse step a code from it. The comparison fails when the model leaves the measured code.

A tt loop bench from the same tree (`signoff sim signoff/outquad.toml loop --corner tt`, schematic, 2.5 GHz) gave:

| Tables | Table runs (CPU s) | Tabled crossing | Slew offset | trajectory_error_pct | settled_phase_error_pct |
|---|---|---|---|---|---|
| Whole coarse table, fine tables at coarse 3 and 4 | 958 | fine 70.05 | -0.078 ps, tap 2's slew at coarse 4 fine 44 | 20.0 | 8.1 |
| Coarse 3 alone | 274 | fine 69.76 | -0.059 ps, tap 2's slew at coarse 3 fine 68 | 0.0 | 3.6 |

The transistor loop's figures did not change (static phase error -0.495 ps). The table's own fine table at coarse 3 is the same deck as before; the crossing moved because tap 4's slew is now taken at the coarse code where the loop locks, where before the fine code nearest the turn over both tables lay at coarse 4. The clock to select is the longer of the probe's (34.09 ps) and the fine deck's (35.54 ps), against 35.97 ps over the coarse runs.

The closed loop's deck (the whole core, the spine roots and the co-simulated logic) ran faster on the KLU solver than on ngspice's default SPARSE solver. The tt closed loop of that run, run again outside the bench with `.options klu`, took 1,403 CPU s of transient analysis against 1,568 s, and its logic read the same code and decision at every one of its 13 logic cycles. The closed loop now runs on KLU. The probe (receiver and two cells) and the two-cell table decks stay on SPARSE: a two-cell coarse deck took 323 s with KLU against 223 s.
