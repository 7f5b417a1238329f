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

## Looser tolerances in the closed loop

The cell bench runs at `abstol=1e-10 vntol=1e-5`, which cut a whole-core lanes deck by 4 % with every edge within 0.001 ps. The closed loop was run with them beside the same bench at ngspice's defaults, both started at once on the same machine (`signoff sim signoff/outquad.toml loop --corner tt`, 2.5 GHz, schematic, tree w-loop at commit 1dcca6c against f4ec7d3):

| Figure | Default tolerances | abstol 1e-10, vntol 1e-5 |
|---|---|---|
| Closed loop: codes and detector decisions, 10 logic cycles | 64, 68, 72, 76, 76, 75, 75, 74, 74, 73 | the same |
| Line error at fine 73 and 74 (dither codes) | -0.901, +0.430 ps | -0.901, +0.430 ps |
| static_phase_error_ps | -0.2357 | -0.2354 |
| trajectory_error_pct | 0.000 | 0.000 |
| settled_phase_error_pct | 6.599 | 6.595 |
| Tabled crossing (tables at the default tolerances on both sides) | fine 73.11 | fine 73.11 |
| Line error at each tap-4 rise, largest move away from a code change | | 0.0030 ps (at fine 76) |
| Line error at each tap-4 rise, largest move | | 0.030 ps (16.67 ns, code 72 to 76) |
| Tap edges, largest move | | 0.35 ps (tap 2 fall at 16.67 ns, code 72 to 76) |
| Closed loop CPU | 1,640 s | 1,588 s |
| Time points, Newton iterations | 24,305, 99,618 | 24,306, 97,359 |
| Bench's ngspice CPU without the model tables | 1,872 s | 1,813 s |

At the dither codes every tap-4 rise moved by at most 0.0004 ps, so the static phase error held to 0.0003 ps. The earlier codes moved by up to 0.003 ps, and the edges while a code change passed through the cells by up to 0.35 ps. Those are the edges near which each cell's retime flops switch a segment or a fine bit, just after the falling edge that clocks them. The closed loop saved 3.2 % of its CPU (2.3 % of its iterations) for that, so it stays at ngspice's default tolerances.
