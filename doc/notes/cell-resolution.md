# Cell bench resolving deck

The resolving deck is one delay cell at a 0.5 ps largest step, run by the cell bench beside the four parts of its range sweep. It measures the figures whose targets are smaller than the range sweep's own scatter: the cell's rise minus fall (0.3 ps a cell at every code), the rise minus fall of the fine increments, and the segment residue o (under 0.15 ps). The printed rows stay with the range sweep at its 2.5 ps step.

## Circuit

The cell is driven and loaded as cell 1 of the range sweep. A pulse source with 20 ps edges drives tap 0 through 1 kohm and a tapdrv, and tap 1 carries a cellin in place of the next cell. Each tap has a spine root with its branch into the far-end root, a divider ckbuf, one detector ref pin and one detector clk pin (two pd instances, ref on tap 1 against clk on tap 0 and the reverse), and tap 0 also has the local ckbuf. The cell keeps its retime flops, and its code comes from ideal sources through them, so a code changes only at the falling edge of tap 1, while the cell is low. The solver options are those of the range sweep (trap, `abstol=1e-10 vntol=1e-5`, `uic` with a 40 ps supply ramp).

Cell 1 is measured, not a cell driven by a cell. Its edges start from the source's breakpoints at the same moment of every period, so the time-step error of one code differs little from the next (see Table cell and the solver's time step, Cause).

## Codes

| Order | Codes | Periods each at 2.0 GHz |
|---|---|---|
| 1 | (0,0), (0,16), (0,64), (0,112) | 1 |
| 2 | (1,0), (2,0), (4,0), (8,0) | 1 |
| 3 | (15,0), (16,0), (30,0), (31,0) | 2 |
| 4 | (31,16), (31,64), (31,112) | 2, and (31,112) one more |
| 5 | (0,0) again | 2 |

Three warm-up periods come first, and the deck holds 28 periods in all. A code is held two periods when it or the code before it is long, since the new code loads at the falling output edge of the old one, and only the second period is measured. A long code followed by a short one is held one more period after its measured one. Without it, the bench failed at ff at (31,112) (`signoff sim signoff/outquad.toml cell --corner ff` at commit b6e34d0, schematic): the first low pulse of (0,0) on tap 1 was 93 ps wide, under the 0.2 periods below which a pulse is dropped before the edges are paired, so the measured fall of (31,112) was dropped with it.

The other 23 coarse codes are given by segment terms, d(c) = d0 plus the delay of each selected segment, fitted to the nine measured codes for each edge by least squares. Nine codes fix the six terms with three to spare, and the log gives the fitted less the measured delay at every measured code. The residue fit d(c) = d0 + u c + o s(c) is made on the nine measured codes, where s(c) is the number of selected segments (the same as the range sweep's sum of 1 - t(k)).

All 32 coarse codes would hold 68 periods, about 2.4 times the deck's 28, which at the tt run's 434 CPU s (two-stage unit, below) would be about 1,050 CPU s against a budget of about 300 CPU s a corner.

## Resolution

The log gives the resolution beside each figure, as the largest step and the difference between the two measurements of (0,0), at the deck's start and end. The worst miss of the segment terms at the measured codes shows the scatter from code to code. Note that the repeated code shows how far the time-step grid moves one code's delay inside the run, not the bias of the 0.5 ps step against a finer one, which was not run.

## Figures

All figures are from the schematic, each from the resolving deck of a `signoff sim` run of the cell bench at 2.0 GHz. The deck's circuit, sequence and step are the same in every run below; the range sweep beside it changed between them (Cell bench at ff with the two-stage unit).

On the two-stage unit and the 12/9-fin tap driver, `signoff sim signoff/outquad.toml cell --corner tt,ss,ff -j 3 --out build/cell` at commit 6856e6d for tt and ss, and `signoff sim signoff/outquad.toml cell --corner ff --out build/cell_ff3` at commit b39690b for ff:

| Figure | tt | ss | ff |
|---|---|---|---|
| (0,0) last less first, rise and fall | 0.000, 0.004 ps | 0.001, 0.003 ps | 0.000, 0.001 ps |
| Segment terms against the measured codes, worst | 0.012 ps | 0.023 ps | 0.008 ps |
| Rise minus fall at fine 0, coarse 0 and 31 | +0.103, -0.035 ps | -0.362, -0.578 ps | +0.465, +0.291 ps |
| Rise minus fall at fine 0, every coarse code | -0.050 to +0.110 ps | -0.599 to -0.357 ps | +0.291 to +0.465 ps |
| Rise minus fall of the fine increments at coarse 0 and 31 | -0.038 to +0.107 ps | -0.133 to +0.102 ps | -0.051 to +0.109 ps |
| u, rise and fall | 5.958, 5.966 ps | 7.766, 7.778 ps | 4.963, 4.971 ps |
| o, rise and fall | +0.003, -0.022 ps | +0.004, -0.029 ps | -0.006, -0.019 ps |
| CPU s and time points | 434, 30,869 | 432, 30,869 | 372, 30,869 |

The cell's rise minus fall meets its 0.3 ps target at tt at every code and misses it at ss and ff, where the tap driver's fin ratio, which offsets the multiplexers' term, moves with the corner (Rise and fall of the delay cell). The fine increments and o meet their targets at all three corners.

## First figures, on the first-loop unit

These are from the deck's first runs, on the first-loop unit (a nand2 and an inverter) and the 9/9-fin tap driver, with `signoff sim signoff/outquad.toml cell --corner ff` on the branch where the deck was built, before it was merged with the two-stage unit (schematic). The tt run of that branch was stopped before it ended, and gave no figures.

| Figure | ff |
|---|---|
| (0,0) last less first, rise and fall | 0.000, 0.005 ps |
| Segment terms against the measured codes, worst | 0.007 ps |
| Rise minus fall at fine 0, coarse 0 and 31 | 1.794, -1.228 ps |
| Rise minus fall at fine 0, every coarse code | -1.228 to 1.794 ps |
| Rise minus fall of the fine increments at coarse 0 and 31 | -0.052 to 0.089 ps |
| u, rise and fall | 4.818, 4.923 ps |
| o, rise and fall | 0.015, -0.037 ps |
| CPU s and time points | 301.1, 30,869 |

The same run's range sweep at the 2.5 ps step gave o of 0.121 and -0.123 ps (rise and fall), and the rise minus fall of cell 2 over the coarse codes at fine 0 scattered from -3.12 to +2.04 ps and that of cell 1 from -1.19 to +2.48 ps. The deck's figures fall smoothly with the code instead. At ff the rise minus fall missed its target by about +1.8 ps at coarse 0, the multiplexers' term, and -1.2 ps at coarse 31, where the first-loop unit's term took the other sign.
