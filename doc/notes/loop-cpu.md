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

## Closed loop from the receiver's settled state

The closed loop's deck now starts as the lanes bench's decks do (Lanes bench, How a run works), through the lanes bench's own functions. The supplies are up at time zero, the forwarded clock starts at the pad's mean level and falls, and three groups of nodes are set at time zero:

| Nodes | Value |
|---|---|
| The pad and every receiver net | The receiver's state under the clock, from a side run of the receiver alone (`receiver0`, 10 to 11 CPU s after the bias run `bias`, 1 to 2 s), which runs beside the probe |
| Divider count (`o0` to `o3`) | 1, 1, 1, 1 |
| Retime flops of all four cells (`q`, `dm`, `qb`, `a`) | Code zero |

A trial deck at tt, 2.5 GHz (the loop deck cut to 16 periods, its flops' outputs saved, schematic) showed the start. The load strobe is high for the first 0.2 periods, from 1.23 to 2.22 and from 3.23 to 4.22 periods, and then for one period in eight from 8.24. Cell 4 held the preset (coarse 3, fine 64) from 0.75 periods on. clk_logic is high from 4.22 to 8.25 periods and then rises every 8 periods from 12.22. The logic's clock is now gated on at 6 periods instead of 14, inside that high phase, so the gate's opening is the logic's first edge and the first new code leaves the logic at 12.26 periods, after the last strobe of the divider's way back to its cycle. Since the divider's phase is set, each later edge follows within 8 periods of the one before, and the run ends at (6 + 8(N - 1) + 14) periods for N logic cycles against (14 + 8N + 14), 16 periods shorter. The bench fails if cell 4's flops do not hold the preset when the gate opens (`model.loop.line_holds`), and a clk_logic that is low at the gate would leave the run a cycle short, which fails the bench too.

The probe was first started the same way, holding its first code for 6 periods, but that moved a printed figure (below), so the probe keeps its supply ramp and 14 settling periods.

### Runs side by side

The six benches were started together: `signoff sim signoff/outquad.toml loop --corner tt`, `--corner ss` and `--corner ff` (2.5 GHz, schematic) from commit 379b8c6, where the probe also started from the settled state, and from af802d8. The preset, the closed loop's codes and the detector's decisions came out the same on both sides at every corner:

| Corner | Preset | Closed loop: codes, 10 logic cycles | Early and late codes |
|---|---|---|---|
| tt | coarse 3, fine 64, STEP 26 | 64, 68, 72, 76, 76, 75, 75, 74, 74, 73 | 73 early, 74 late |
| ss | coarse 0, fine 61, STEP 31 | 61, 65, 69, 73, 73, 72, 72, 71, 71, 70 | 70 early, 71 late |
| ff | coarse 6, fine 49, STEP 21 | 49, 53, 57, 61, 61, 60, 60, 59, 59, 58 | 58 early, 59 late |

The closed loop's line errors, read again from both sides' waveforms at six decimals:

| Corner | Dither codes' line errors, af802d8 | 379b8c6 | Static phase error, af802d8 | 379b8c6 | Other codes, largest move |
|---|---|---|---|---|---|
| tt | -0.901283, +0.429807 ps | -0.901302, +0.429810 ps | -0.235738 ps | -0.235746 ps | 0.00005 ps |
| ss | -0.056628, +1.096871 ps | -0.056587, +1.096870 ps | +0.520122 ps | +0.520142 ps | 0.0015 ps |
| ff | -1.130522, +0.454466 ps | -1.130543, +0.454466 ps | -0.338028 ps | -0.338039 ps | 0.0036 ps |

The preset code itself (cycle 0) is left out of the last column. Its window, 5 to 13 periods after the gate opens, covers another part of the start on each side, and its mean line error moved by 0.008 ps at tt, 0.37 ps at ss and 0.012 ps at ff.

| Figure | tt, af802d8 | tt, 379b8c6 | ss, af802d8 | ss, 379b8c6 | ff, af802d8 | ff, 379b8c6 |
|---|---|---|---|---|---|---|
| Probe: coarse step, fine LSB on the whole line | 24.475, 0.9368 ps | 24.472, 0.9342 ps | 31.765, 1.0262 ps | 31.886, 1.0141 ps | 20.991, 1.0021 ps | 20.978, 1.0018 ps |
| Probe: first guess of the lock | fine 73.6 | fine 73.5 | fine 70.8 | fine 71.0 | fine 58.1 | fine 58.1 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| static_phase_error_ps | -0.2357 | -0.2357 | 0.5201 | 0.5201 | -0.338 | -0.338 |
| trajectory_error_pct | 0 | 0 | 0 | 0 | 0 | 0 |
| settled_phase_error_pct | 6.599 | 6.617 | 3.674 | 3.718 | 7.859 | 7.861 |
| Tabled crossing | fine 73.11 | fine 73.11 | fine 70.37 | fine 70.37 | fine 58.02 | fine 58.02 |

The closed loop kept every printed figure. The probe did not: from the settled start its fine LSB came out 0.3 % smaller at tt and 1.2 % smaller at ss, and settled_phase_error_pct, which divides by the phase step of ten such LSBs, moved by +0.018, +0.044 and +0.002 points. The probe's settled start is therefore not taken. Its own figures had settled by then: the same probe from the settled start at tt, holding its first code for 4, 6 and 10 periods, gave line errors within 0.011 ps of each other at every code and a fine LSB of 0.9340, 0.9342 and 0.9343 ps. The difference therefore comes from the ramped start, which was not run down further. Note also that the guess at tt falls at 73.5, so the power bench, which rounds it, would hold fine 73 where it holds 74 now.

CPU of the runs side by side (ngspice CPU s of each run as the bench logs it):

| Run | tt, af802d8 | tt, 379b8c6 | ss, af802d8 | ss, 379b8c6 | ff, af802d8 | ff, 379b8c6 |
|---|---|---|---|---|---|---|
| Closed loop | 1,303 | 1,128 | 1,190 | 1,021 | 1,568 | 1,301 |
| Closed loop's time points | 24,305 | 20,741 | 22,956 | 19,567 | 26,256 | 22,442 |
| Probe | 102 | 67 | 104 | 70 | 114 | 77 |
| Receiver side run and bias | | 12 | | 11 | | 12 |
| Detector sweep | 74 | 76 | 87 | 86 | 75 | 78 |
| Model tables | 284 | 281 | 261 | 267 | 317 | 299 |
| Whole bench | 1,763 | 1,564 | 1,642 | 1,455 | 2,074 | 1,767 |

The closed loop takes 175, 169 and 267 CPU s less (13 to 17 %), with 14.5 to 14.8 % fewer time points, and the side run costs 11 to 12 s back.

### The bench as it stands

The bench now starts the closed loop from the settled state and keeps the probe of af802d8. It was run at ss and ff from commit ef0a791, which writes the same decks as the present tree, about 40 minutes after the runs above, and at tt from a copy of 379b8c6 with the probe deck of af802d8, which writes the same decks as ef0a791 (`signoff sim signoff/outquad.toml loop --corner tt`, `ss` and `ff`, 2.5 GHz, schematic). The probe, preset, tables and closed loop gave the same figures as af802d8 at every corner, and the closed loop's waveforms were those of 379b8c6 to the last of the six decimals above:

| Corner | static_phase_error_ps | trajectory_error_pct | settled_phase_error_pct | locked | Closed loop CPU, time points | Whole bench CPU |
|---|---|---|---|---|---|---|
| tt | -0.2357 | 0 | 6.599 | 1 | 1,126 s, 20,741 | 1,609 s |
| ss | 0.5201 | 0 | 3.674 | 1 | 1,019 s, 19,567 | 1,476 s |
| ff | -0.338 | 0 | 7.859 | 1 | 1,289 s, 22,442 | 1,780 s |

`make lock` at commit f33a3ac, which writes the same decks, gave the tt figures above again, its closed loop in 1,106 CPU s and the whole bench in 1,562 s of ngspice CPU, about 21 minutes in all.

The change is taken for the closed loop. From the runs that started together, it saves 175, 169 and 267 CPU s of closed loop at tt, ss and ff and costs 11 to 12 s of side runs, about 576 CPU s over the three corners that the spec check runs. The probe's settled start would have saved another 106 s over the three, and is left out because of settled_phase_error_pct.
