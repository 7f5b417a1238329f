# Model trajectory against the transistor loop

The row `model_trajectory` compares the code trajectory of the edge model with that of the closed transistor loop after the same phase step, in % of the step (README, "Model against transistors"). Until this note the loop bench had no transistor trajectory: it held the transistor loop at the two dither codes and left the row without a figure.

## The closed loop returns

The loop bench now closes the transistor loop from the preset (the RTL in Icarus through d_cosim, as before) for only as many logic cycles as the settling run needs to reach its dither in the 1 LSB gear, plus three, which covers a transistor threshold one code from the settling run's. Those cycles hold the whole trajectory of the phase step, and the detector's decision on every code it visits. The two held runs are gone: the static phase error is taken from the closed loop's line errors at the two codes where its detector turns from early to late. With a 6 LSB preset the closed loop ran 9 to 11 logic cycles (40.0 to 46.4 ns) in 1,279 (ss) to 1,652 (tt) CPU s, beside the model's table runs.

Two things had to be mended on the way. The logic's clock is gated on when the receiver has settled, and when clk_logic is already high then, the gate's opening is the logic's first edge: the first run counted from the next clk_logic rise and so lost cycle 0. And the run's length now allows for clk_logic first rising up to 8 periods after the gate opens.

## Attempts

| Attempt | Change | trajectory_error_pct tt, ss, ff | settled_phase_error_pct tt, ss, ff |
|---|---|---|---|
| 1 | Tables at the loop's 2 ps step, cell 1 tabled, preset 6 LSB below the first late code | 0.0, 0.0, 28.6 % | 7.9, 10.6, 8.9 % |
| 2 | Cell 2 tabled, preset 10 LSB below the first late code | 22.2, 0.0, 18.2 % | 9.2, 0.4, 4.6 % |
| 3 | Cells with the two-stage unit and the 12/9 tap driver, tables at the 2 ps step, preset 10 LSB below the first late code | 0.0, 0.0, 0.0 % | 6.6, 3.7, 7.9 % |

Attempt 1 is `signoff sim signoff/outquad.toml loop --corner tt`, `ss` and `ff` (2.5 GHz, schematic transistors, edge model on schematic tables). At tt and ss the model followed the transistors code for code over all 11 and 9 cycles. At ff the model turned two codes lower: its tabled crossing lay at fine 56.97 against about 58.3 on transistors (where the closed loop's line errors at 58 and 59, -0.35 and +0.83 ps, cross the detector's threshold), so it came down to 57 at cycle 8 while the transistors turned back up at 58.

The same runs' table waveforms, read again with cell 2 tabled instead of cell 1 (the deck's cell driven by a cell, as three of the loop's four cells are), put the crossing at 70.21, 64.84 and 57.85 against 69.78, 64.32 and 56.97 for cell 1 and about 69.9, 64.75 and 58.3 on transistors, and cell 2's fine steps stayed within 0.56 to 1.27 of each table's mean LSB. At the 2 ps step the scatter that made cell 2 unusable at 2.5 ps is gone (`doc/notes/tables-time-step.md`).

A bang-bang trajectory turns on whole codes, so a crossing half a code off can move the model's dither by one code, which is 17 to 20 % of a 5 or 6 LSB step. The preset now sits 10 LSB below the estimated first late code (the other distance that the loop bench's run sizing allows, 4m + 2), so one code is about a tenth of the step.

Attempt 2 is the same command at each corner with both changes. The transistors turned at the same codes as before (69/70, 64/65 and 58/59). At ss the model followed them code for code again and settled within 0.04 ps of them. At tt and ff it turned one code away from them: its tabled crossing lay at 70.21 and 57.85, against about 69.9 and 58.3 on transistors, on the other side of a whole code both times. Once the two loops read one code differently, one steps up and the other down, so the trajectories part by two codes: at tt the model went back up to 71 at cycle 11 while the transistors came down to 69, 2 LSB or 22.2 % of the transistors' 9 LSB (8.43 ps) step, and at ff 2 LSB of an 11 LSB step, 18.2 %.

So the row is met at ss and ff and missed at tt by 2.2 % of the step. The model's line at tt lies 0.3 LSB (0.3 ps over the whole 400 ps line, under 0.1 %) from the transistors', which is within the solver's own step error (`doc/notes/tables-time-step.md`), and a bang-bang trajectory can part by two codes whenever the two crossings straddle a code, however close they are. The row stayed in `signoff/pending` with these figures. Attempt 3 is the loop bench on the cells with the two-stage unit (below).

## CPU time of the closed loop

| Corner | Logic cycles | Run | Closed loop | Model tables beside it | Bench in all |
|---|---|---|---|---|---|
| tt | 12 | 49.6 ns | 1,750 s | 997 s | 2,878 s |
| ss | 10 | 43.2 ns | 1,519 s | 1,053 s | 2,683 s |
| ff | 10 | 43.2 ns | 1,987 s | 1,189 s | 3,302 s |

These are attempt 2's runs, made side by side with two model span runs on the 8-core machine, so about nine ngspice jobs shared it. The wall time was 30 to 42 minutes a corner, so the bench's time-out in `signoff/outquad.toml` is 60 minutes. In the clean-clone run of `.ci/run` on 82b5b4c the same benches gave the same figures with less CPU:

| Corner | Closed loop | Model tables beside it | Bench in all |
|---|---|---|---|
| tt | 1,594 s | 897 s | 2,587 s |
| ss | 1,249 s | 851 s | 2,192 s |
| ff | 1,579 s | 952 s | 2,631 s |

The closed loop meets its 30 CPU minutes at every corner there, and the bench misses its 40 at tt and ff (`bench_cpu` in `signoff/pending`).

## Failures on the way

- The first closed-loop runs stopped one logic cycle short (`the closed loop holds 9 whole logic cycles, not the 10 planned`). Cause: the gate on clk_logic opens at the end of the settling, and when clk_logic is already high then, the gate's opening is the logic's first edge, which the trajectory did not count, and clk_logic may first rise up to 8 periods later. Fix: `model.loop.trajectory` counts the gate's opening as an edge when clk_logic is high, and `loop_stop` allows the 8 periods.
- The closed loop's CPU read 2,512 to 3,006 s at first. Cause: `benches/common.ngspice` took the CPU from RUSAGE_CHILDREN, which also counted the table runs that finished in the other thread. Fix: every job is reaped with wait4 and reports its own CPU.
- With the 10 LSB preset the tt settling run failed its lock judgement twice (`fine spans 69 to 71`). Cause: the behavioural line puts code 70 at +0.002 ps, inside the detector's 0.1 ps metastable window, so the settled loop visits three codes, and the judgement also took the cycle before the judged window into its span. Fix: the span is taken over the judged cycles alone, and three codes hold lock when the middle one was called both ways, the lower only early and the upper only late. The judgement still rests on the calls the run happened to draw: a 14 LSB preset run by hand at tt failed it again, with code 70 called late at every judged visit. Judging the middle code by its line error against the window is still to do.

## The detector swept in the loop bench's own run

The loop bench now places its preset and sets its model by a detector sweep made in its own run (`doc/notes/detector-sweep.md`), where it took the block check's constants before, and the model's error window runs from 5.5 to 13.5 periods (`doc/notes/model-window-edge.md`). This is not one of the row's attempts: it changes how the detector's figures reach the model, not the tables' agreement with the transistors. In the clean-clone run of `.ci/run` on bc6cbc3 (schematic):

| Corner | Preset | Transistors' dither | Tabled crossing | trajectory_error_pct | settled_phase_error_pct |
|---|---|---|---|---|---|
| tt | coarse 3, fine 60 | 69, 70 | fine 70.05 | 20.0 | 8.1 |
| ss | coarse 0, fine 55 | 64, 65 | fine 64.79 | 0.0 | 0.1 |
| ff | coarse 6, fine 48 | 58, 59 | fine 57.77 | 18.2 | 4.9 |

At tt the tabled crossing moved from 70.21 to 70.05, still above the transistors' turn under code 70, so the model dithers at 70 and 71 and the transistors at 69 and 70, and the trajectories part by 2 LSB of the 10 LSB step, which is 20.0 % exactly. That meets the row with no margin, so its pending row is gone. The settling run dithered at 69 and 70 on two codes, with code 70 no longer inside the narrower 0.02 ps window.

## Tables at the probe's coarse code

To cut the loop bench's CPU, its model tables now measure the probe's coarse code alone (`doc/notes/loop-cpu.md`). That also moved tap 4's slew, and with it the slew offset, to the coarse code where the loop locks: at tt the slew offset went from -0.078 to -0.059 ps and the tabled crossing from fine 70.05 to 69.76, now on the same side of code 70 as the transistors' turn. The tt loop bench of that tree (`signoff sim signoff/outquad.toml loop --corner tt`, schematic) gave trajectory_error_pct 0.0 and settled_phase_error_pct 3.6, against 20.0 and 8.1. This is not one of the row's attempts either, since it was made for the CPU time and changes no cell; ss and ff come from the next clean-clone run.
The clean-clone runs of 8198a65 and 1797a2d gave, at tt, ss and ff, trajectory_error_pct 0.0, 0.0 and 18.2 and settled_phase_error_pct 3.6, 0.4 and 4.9 (ss tabled crossing fine 64.83, ff 57.79), with the transistors' figures unchanged.

## Attempt 3: the two-stage unit

After the unit became two identical nand2 stages and the tap driver 12/9 fins, the loop bench ran at the three corners in the clean-clone run of `.ci/run` on 51e0b6a (2.5 GHz, schematic transistors, edge model on schematic tables measured in the same run, phase step 10 LSB as the architecture sets it). The loop bench itself was not changed for it. The model followed the transistors code for code at every corner:

| Corner | Preset | Transistors' first late code | Phase step | Tabled crossing | Dither, transistors and model | trajectory_error_pct | Static phase error, transistors | Model's settled line error | settled_phase_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | coarse 3, fine 64 | 74 | 9.37 ps | fine 73.11 | 73, 74 | 0.0 % | -0.236 ps | +0.382 ps | 6.6 % |
| ss | coarse 0, fine 61 | 71 | 10.26 ps | fine 70.37 | 70, 71 | 0.0 % | +0.520 ps | +0.143 ps | 3.7 % |
| ff | coarse 6, fine 49 | 59 | 10.02 ps | fine 58.02 | 58, 59 | 0.0 % | -0.338 ps | +0.449 ps | 7.9 % |

Every tabled crossing lies between the transistors' last early and first late codes, so both loops turned at the same codes, and the row is met at every corner on this run. The margin is in the crossing, not in the figure: at ff the tabled crossing lies 0.02 of a code above the transistors' last early code, so a table that moved it down by that much would part the trajectories by two codes again, 20 % of this 10 LSB step, as in attempts 1 and 2 (the tap 0 slew moved by 0.07 ps between runs of the stopped deck at 1.9 and 1.5 ps, which is worth about 0.04 LSB of crossing). The settled phase differs by 3.7 to 7.9 % of the step (0.38 to 0.79 ps), which is the model's dither against the transistors' at the same two codes, and meets its 20 %.

The ff tables in this run took tap 0's slew from a rerun at 1.5 ps: the slew deck stopped on a time step too small at 2 ps (`doc/notes/time-step-stops.md`). In the clean-clone run of 459f1f3 that deck stopped and the ff row had no figure; tt and ss gave the figures above there too.

The closed loop took 1,209 to 1,594 CPU s and the bench 1,686 to 2,121 CPU s a corner, tables included (`doc/notes/ci-time.md`).

