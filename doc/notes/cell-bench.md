# Cell bench

The cell bench measures the delay cell on transistors. Two dcells are placed in series and driven from a pulse source with 20 ps edges through 1 kohm and a tapdrv, so the first cell sees a tap edge. The second cell's output (tap 2) carries the cell input replica that ends the line at tap 4 and the same other loads as the other taps. Cell 1 takes its code from ideal sources through its own retime flops, with `load` tied high, and the other cells take the q outputs of the cell before them, as in the line. The per-cell delay is that of the second cell (tap 1 to tap 2), and cell 1 is logged beside it. Run it one corner at a time:

    signoff sim signoff/outquad.toml cell --corner ss

The bench prints `spare_low_steps`, `spare_high_steps` and `fine_cover_steps` and writes `cell_log.txt` to its run folder. The log holds every coarse delay and step, the rise and fall increment of every fine code, the rise minus fall of every code, the quiet window, the safe override codes, every short pulse and missing edge, the override case, the resolving deck's figures, and the CPU time, time points and largest step of each ngspice run. The range sweep runs as two transients side by side, sharing one code (see Cell bench as two runs side by side), and the resolving deck runs as a third beside them. The override case runs after them, because it takes its codes from the range sweep. Each edge is judged on its own: the zero-code delay is the slower edge, the largest coarse step is the largest over both edges, and the fine span is the smaller one. A negative coarse step is reported on stderr and in the log.

## Tap loads

Every tap carries the six loads that the line gives it, and every load is the real block except the divider pin and tap 0's local buffer. The range sweep and the resolving deck are chains of two cells, and tap 2 ends in the cell input replica (cellin) that ends the line at tap 4, so cell 2 is loaded as the line's cell 4 is. The detector pins form a ring of three pd instances (pd's ref on tap k and clk on tap k-1, and tap 0's ref against tap 2), so taps 0 to 2 each drive one ref pin and one clk pin, as in the core. Each pd has `hold` tied high.

| Load | Tap 0 | Tap 1 | Tap 2 |
|---|---|---|---|
| Cell input | cell 1 | cell 2 | cellin |
| Local clock buffer | ckbuf | ckbuf inside cell 1 | ckbuf inside cell 2 |
| Divider clock pin | ckbuf | ckbuf | ckbuf |
| Spine root | root, with a bar branch of 10 fF, 100 ohm and 10 fF into the far-end root | as tap 0 | as tap 0 |
| Detector ref pin | pd (ref tap 0, clk tap 2) | pd (ref tap 1, clk tap 0) | pd (ref tap 2, clk tap 1) |
| Detector clk pin | pd (ref tap 1, clk tap 0) | pd (ref tap 2, clk tap 1) | pd (ref tap 0, clk tap 2) |

The branch capacitors scale with `cscale` and `wload` and the resistor with `rscale`, as in the spine. The bench adds wire loads only to the nets it drives itself (the source node into the tap driver and the code inputs). The far capacitor of each branch is that net's wire, so the far end carries no second wire load. Every other net takes its wire load from the block that drives it.

The range sweep held a third cell as tap 2's load until it was cut to two cells (Cell bench as two runs side by side, Two cells in the range sweep); its tap 3 then carried a spine root with its branch, a divider pin and a cellin, without which the ff run had stopped on a time step too small (doc/notes/cell-bench-ff-tap3.md). Tap 2 of the two-cell chain carries all six loads, and the ff run of the two-cell sweep ran to its end.

Against the earlier stand-ins (a ckbuf behind 20 ohm and 1 fF for the root, a ckbuf for each detector pin), the real loads make each cell faster, not slower. Two short runs of the bench's deck at each corner, with coarse 0, 8, 16 and 31 at fine 0 and the stand-in run without detector pins on tap 3 (schematic), give these changes in cell 2's delay.

| Corner | Rising edge (ps) | Falling edge (ps) | CPU, real loads against stand-ins (s) |
|---|---|---|---|
| tt | -1.5 to -1.8 | -1.4 to -1.5 | 133, 108 |
| ss | -2.5 to -2.8 | -2.2 to -2.5 | 108, 87 |

## Run structure

The range sweep runs at 2.0 GHz (or `$SIGNOFF_FCLK`) and steps through 40 codes: fine 127, 112, 64, 16 and 0 at coarse 0, coarse 1 to 31 at fine 0, then fine 16, 64, 112 and 127 at coarse 31. Three warm-up periods come first. A code is set up just after the falling edge of the input, so cell 1 loads it at the falling edge of tap 1 and both cells hold it for the next rising edge. A long code can still hold an edge when the next code loads, so a code is held two periods when it or the code before it is long (from coarse 11 up at 2.0 GHz), and only the second period is measured. At every measured edge the bench reads the retimed code of both cells back from their q outputs, and a wrong code stops it.

The dcell has no unique operating point, so the run starts with `uic` and a 40 ps supply ramp. It uses trap integration with a 2 ps maximum step and `abstol=1e-10 vntol=1e-5`, which halves the Newton iterations a step against the defaults with a change in delay of 0.03 ps in a one-cell check. With a 3 ps maximum step the ff run aborted at 1.2 ns with a time step too small, and with the two-stage unit every range sweep run at ff stopped the same way at 2.5 ps (Cell bench at ff with the two-stage unit).

Every ngspice run of the benches and block checks goes through one runner in `benches/common.py`: `ngspice` for one run and `ngspice_together` for the cell bench's four side by side, with the same checks. It fails the run on a non-zero exit, on any error, failure, abort or singular-matrix line other than the kit's known model warnings and failed gmin steps, and on a log without exactly one transient time-point count. Given the planned stop time, it also fails a run whose last time point (`tran_end`, printed by the control lines in `ACCOUNTING`) falls short of it. The block checks add these lines after their own `run` line and take the stop from their `.tran` line.

## Pulses and the quiet window

Pulses shorter than 0.2 periods are dropped before the edges are paired, and each one is logged. Every pulse under 0.4 periods on taps 0 to 2 is listed in the log with its tap, start, width, level, the code change it follows and whether it was dropped.

A code change is clean only while the cell delay is under the low time of the cell's input less the clock-to-select time. The bench measures the clock-to-select time at every code change, from the falling edge of a cell's output to the last retimed bit that the change moves, and takes the worst over both cells. A code is inside the window when its worst delay over both edges and both cells is under that limit. The range sweep's source has a 50 % duty, so its changes are judged against half a period less the clock to select, and the bench fails on any pulse under 0.4 periods at a change whose two codes are both inside that window. The log gives that limit and the longest coarse code inside it at the run's frequency and, from the same delays, at the other end of the band.

The safe override codes take the worst tap low time instead, and stop one coarse code below the last code inside the window, and an override case of the whole line checks them at 2.5 GHz (Quiet window from the worst tap low time).

Pulses before half a period ahead of the first measured window are listed as warm-up and not judged, because cell 2 holds an arbitrary code until its first falling output edge.

## Missing edges

A swallowed pulse leaves no short pulse behind, so the pulse check cannot see it. The bench therefore counts the rising edges of taps 0 to 2 in every reference period of each range sweep run, from the end of warm-up to the run's stop. Pulses under 0.2 periods are dropped first, so a runt left in place of an edge counts as missing. A gap of n periods between two edges misses n - 1 edges, and a gap of more than 1.5 periods at either end of the run misses one. Each missing edge is logged with its run, tap, the moment it was due, its reference period (counted from the first input edge) and the code change in force. The bench fails on a missing edge at a change whose two codes are both inside the quiet window, and logs the others without failing.

## Segment residue

The range sweep's 32 coarse delays at fine 0 are fitted by least squares, each edge apart, to d(c) = d0 + u c + o s(c), where s(c) sums 1 - t(k) over the codes k below c and t(k) is the number of trailing ones of k. The step from c to c + 1 is then u + o (1 - t(c)), so the step from 15 to 16 is u - 3o. The log gives d0, u, o and the rms residue for each edge.

At the range sweep's 2.5 ps largest step the cell delays scattered by about 1 ps from code to code at ff (the first-loop unit; the sweep now takes 2 ps), which is more than the 0.15 ps target on o, so this fit is logged only as a cross-check. The figures to read are the resolving deck's.

## Resolving deck

The resolving deck measures the figures whose targets sit under the range sweep's scatter: the cell's rise minus fall at every coarse code at fine 0 (0.3 ps a cell), the rise minus fall of the fine increments (fine 16, 64 and 112 against fine 0) at coarse 0 and 31, and the segment residue u and o. It is a chain of two cells at a 0.5 ps largest step, and its figures are cell 2's, whose input edge comes from a fine stage and tap driver as in the line. Cell 1 is logged beside it. Coarse 0, 1, 2, 4, 8, 15, 16, 30 and 31 are measured, and the other coarse codes are given by segment terms fitted to them. The deck runs as two runs side by side, the codes below coarse 16 and the rest, and each run measures its first code again at its end. The log gives every figure with the resolution beside it, and says which codes were measured and which fitted. These figures are design targets and are not judged, but the bench fails when one of them is missing or cannot be measured. The deck's design and first figures are in Cell bench resolving deck.

## Results

The bench's printed rows at tt, ss and ff, from the clean-clone run of `.ci/run`, are in the README (Results), and the resolving deck's figures in Cell bench resolving deck.

## CPU

The range sweep's two parts and the resolving deck's two runs go side by side, one ngspice slot each, and the override case runs after them at ss. The figures below are from before the sweep was cut to two cells and the resolving deck split in two; Cell bench as two runs side by side (Two cells in the range sweep) and Cell bench resolving deck (Two runs) give the runs after each. The runs below are `signoff sim signoff/outquad.toml cell --corner CORNER`, tree w-cell at commit 82022b1 (tt, ss) and ea0920e (ff), schematic, on a machine whose eight slots were shared with other benches. The ss run of the tree before, at f4ec7d3, ran beside the ss run with the same command.

| Run | tt CPU s | tt time points | ss CPU s | ss time points | ff CPU s | ff time points | ss before, CPU s | ss before, time points |
|---|---|---|---|---|---|---|---|---|
| Range sweep | 1,637 (784 + 853) | 20,747 | 1,325 (612 + 713) | 20,723 | 1,660 (781 + 879) | 20,727 | 1,659 (four runs) | 24,671 |
| Resolving deck | 1,077 | 31,902 | 941 | 31,890 | 1,120 | 31,893 | 397 (one cell) | 30,869 |
| Override case | 379 | 3,752 | 312 | 3,567 | 421 | 3,749 | | |
| Bench | 3,093 | | 2,577 | | 3,201 | | 2,055 | |

At ss the two-run sweep saves 334 CPU s, the resolving deck's second cell and its extra period add 544 CPU s, and the override case adds 312 CPU s. In CI the case runs at ss only, so at tt and ff the bench is the sweep and the resolving deck (about 2,710 and 2,780 CPU s in these runs). A second ss run of the final bench (`signoff sim signoff/outquad.toml cell --corner ss` at commit 1e8145b) took 1,579, 1,143 and 383 CPU s for the three, 3,106 in all, with the same figures: the CPU of one deck moves by 10 to 25 % with the machine's load.

## Open points

The resolving deck puts cell 2's rise minus fall at fine 0 over its 0.3 ps target at ss and ff, where the tap driver's fin ratio that offsets the multiplexers' term moves with the corner (Rise and fall of the delay cell). The fine increments and the segment residue o meet their targets. A large step down of the code shortens pulses at the later taps, and at tt and ff a step from the last code inside the window to code zero lost an edge at tap 4 (Quiet window from the worst tap low time). The range sweep's own rise minus fall and residue fit scatter by a few tenths of a picosecond at its step and are not the figures to read.

## Earlier results

These figures are from an earlier state of the circuits and of the bench, with one transient a corner, each from `signoff sim signoff/outquad.toml cell` at the corner named, at 2.0 GHz (schematic). The ff corner was not run with those tap loads.

| Figure | tt | ss |
|---|---|---|
| Zero-code delay (ps) | 56.8 | 72.8 |
| Mean coarse step, (d(31,0) - d(0,0)) / 31, rise (ps) | 6.79 | 8.94 |
| Smallest and largest coarse step (ps) | 4.94, 7.52 | 6.13, 9.77 |
| Segment residue fit, u and o, rise (ps) | 6.68, 0.61 | 8.81, 0.86 |
| Segment residue fit, u and o, fall (ps) | 6.79, 0.56 | 8.76, 0.77 |
| Fine span at coarse 0, rise and fall (ps) | 26.1, 27.4 | 27.2, 30.8 |
| Fine LSB, largest span / 127 (ps) | 0.22 | 0.24 |
| Longest code d(31,127) (ps) | 293.2 | 376.8 |
| Rise minus fall over all codes (ps) | -3.85 to 0.60 | -3.94 to 1.86 |
| Clock to select, worst (ps) | 38.4 | 50.9 |
| Quiet window limit at 2.0 GHz (ps) and longest coarse code inside | 211.6, 22 | 199.1, 14 |
| Quiet window limit at 2.5 GHz (ps) and longest coarse code inside | 161.6, 15 | 149.1, 8 |
| Pulses under 0.4 periods after warm-up | none | three on each of taps 1 and 2 at coarse 15 to 16, outside the window, with runts of 37.8 and 31.4 ps |
| spare_low_steps | 5.75 | 2.78 |
| spare_high_steps | 22.4 | 25.8 |
| fine_cover_steps | 3.44 | 2.76 |
| CPU (s) and time points | 788, 15,189 | 692, 15,187 |
