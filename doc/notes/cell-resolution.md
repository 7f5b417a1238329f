# Cell bench resolving deck

The resolving deck is a chain of two delay cells at a 0.5 ps largest step. It was run by the cell bench beside the two parts of its range sweep, and is now the resolving bench (A bench of its own, below). It measures the figures whose targets are smaller than the range sweep's own scatter: the cell's rise minus fall (0.3 ps a cell at every code), the rise minus fall of the fine increments, and the segment residue o (under 0.15 ps). Its figures are those of cell 2, which is driven by a fine stage and tap driver as every cell of the line is. The range, step and fine rows stay with the range sweep at its 2 ps step.

## Circuit

A pulse source with 20 ps edges drives tap 0 through 1 kohm and a tapdrv, cell 1 drives tap 1 and cell 2 drives tap 2, which carries a cellin in place of the next cell. Each tap has a spine root with its branch into the far-end root, a divider ckbuf, one detector ref pin and one detector clk pin (three pd instances in a ring), and tap 0 also has the local ckbuf. Cell 1 takes its code from ideal sources through its retime flops and cell 2 from cell 1's flops, as in the line, so a code changes in each cell only at the falling edge of its own output. The solver options are those of the range sweep (trap, `abstol=1e-10 vntol=1e-5`, `uic` with a 40 ps supply ramp).

The deck first held cell 1 alone. Its input edge came from the tap driver fed by the source through 1 kohm, an edge that no cell of the line sees, while the first gate after the tap carries the largest rise-minus-fall term of the cell (0.82 to 1.16 ps with a 9/9 tap driver, Rise and fall of the delay cell). The figures of record, and the 12/9 tap driver chosen on them, were therefore set against the bench's own edge. Cell 2's input is cell 1's fine stage and tap driver. Cell 1 is still logged beside it, and the log lists both cells' rise minus fall at every measured code with their difference.

## Codes

| Order | Codes | Periods each at 2.0 GHz |
|---|---|---|
| 1 | (0,0), (0,16), (0,64), (0,112) | 1 |
| 2 | (1,0), (2,0), (4,0), (8,0) | 1 |
| 3 | (15,0), (16,0), (30,0), (31,0) | 2 |
| 4 | (31,16), (31,64), (31,112) | 2, and (31,112) two more |
| 5 | (0,0) again | 2 |

Three warm-up periods come first, and the deck holds 29 periods in all. A code is held two periods when it or the code before it is long, since the new code loads at the falling output edge of the old one, and only the second period is measured. A long code followed by a short one is held one more period after its measured one. Without it, the bench failed at ff at (31,112) (`signoff sim signoff/outquad.toml cell --corner ff` at commit b6e34d0, schematic): the first low pulse of (0,0) on tap 1 was 93 ps wide, under the 0.2 periods below which a pulse is dropped before the edges are paired, so the measured fall of (31,112) was dropped with it. Cell 2 takes the short code a period after cell 1, so in the chain the long code is held two periods more (the `settle` count of `schedule`), and the first (0,0) is measured a period later than in the one-cell deck.

The other 23 coarse codes are given by segment terms, d(c) = d0 plus the delay of each selected segment, fitted to the nine measured codes for each edge by least squares. Nine codes fix the six terms with three to spare, and the log gives the fitted less the measured delay at every measured code. The residue fit d(c) = d0 + u c + o s(c) is made on the nine measured codes, where s(c) is the number of selected segments (the same as the range sweep's sum of 1 - t(k)).

All 32 coarse codes would hold 68 periods, about 2.3 times the deck's 29, which at the tt run's 1,077 CPU s (below) would be about 2,500 CPU s.

## Resolution

The log gives the resolution beside each figure, as the largest step and the difference between the two measurements of (0,0), at the deck's start and end. The worst miss of the segment terms at the measured codes shows the scatter from code to code. Note that the repeated code shows how far the time-step grid moves one code's delay inside the run, not the bias of the 0.5 ps step against a finer one, which was not run.

## Figures

All figures are from the schematic, each from the resolving deck of `signoff sim signoff/outquad.toml cell --corner CORNER` at 2.0 GHz, tree w-cell at commit 82022b1 (tt, ss) and ea0920e (ff), whose resolving decks are the same. Cell 2 is the figure of record and cell 1 of the same chain is given beside it.

| Figure | tt | ss | ff |
|---|---|---|---|
| (0,0) last less first, cell 2, worse edge | 0.008 ps | 0.003 ps | 0.002 ps |
| Segment terms against the measured codes, cell 2, worst | 0.010 ps | 0.019 ps | 0.009 ps |
| Rise minus fall at fine 0, every coarse code, cell 2 | -0.086 to +0.073 ps | -0.684 to -0.418 ps | +0.278 to +0.453 ps |
| Rise minus fall at fine 0, every coarse code, cell 1 | -0.068 to +0.113 ps | -0.612 to -0.338 ps | +0.295 to +0.459 ps |
| Cell 2 less cell 1 at the measured coarse codes | -0.067 to -0.004 ps | -0.091 to -0.045 ps | -0.023 to -0.004 ps |
| Rise minus fall of the fine increments, cell 2 | -0.038 to +0.097 ps | -0.085 to +0.104 ps | -0.035 to +0.104 ps |
| u, rise and fall, cell 2 | 5.959, 5.967 ps | 7.765, 7.778 ps | 4.964, 4.972 ps |
| o, rise and fall, cell 2 | -0.002, -0.025 ps | +0.001, -0.029 ps | -0.010, -0.025 ps |
| CPU s and time points | 1,077, 31,902 | 941, 31,890 | 1,120, 31,893 |

Cell 2's rise minus fall is lower than cell 1's at every measured coarse code and corner, by up to 0.09 ps at ss. It meets the 0.3 ps target at tt and misses it at ss and ff, as cell 1 did. The one-cell deck of the tree before, run beside the ss run above (`signoff sim signoff/outquad.toml cell --corner ss` at f4ec7d3), gave -0.599 to -0.357 ps for cell 1 alone in 397 CPU s, so cell 1 of the chain reads within 0.021 ps of it, and the second cell costs about 544 CPU s at ss.

## Two runs

As one run the deck was the longest run of the cell bench, 920 to 1,120 CPU s against 350 to 440 s for each part of the range sweep, and signoff's faults check waits for it at each corner that it reruns. The deck now runs as two runs side by side: the codes below coarse 16, (0,0), (0,16), (0,64), (0,112), (1,0), (2,0), (4,0), (8,0) and (15,0), then (0,0) again; and the rest, (16,0), (30,0), (31,0), (31,16), (31,64) and (31,112), then (16,0) again. Each holds 17 periods with its three warm-up periods (19 for the second since the fix below), against 29 for one run. Each run's first code measured again at its end gives its resolution, and the log gives both; the figures take the larger. The segment terms are fitted to codes from both runs.

The two runs, as first built with 17 periods each, were run at ss in the same session as the one-run deck of the tree before (`signoff sim signoff/outquad.toml cell --corner ss`, the two runs of 1ebbf42 against the one-run deck of 38001f6, recorded in 3cb2446, schematic, 2.0 GHz; the split run started 3 minutes after the other and ran with two to three other cell benches on the shared slot pool).

| Figure, cell 2 | One run | Two runs |
|---|---|---|
| Rise minus fall at fine 0, every coarse code | -0.684 to -0.418 ps | -0.684 to -0.418 ps |
| Rise minus fall of the fine increments | -0.085 to +0.104 ps | -0.085 to +0.104 ps |
| u, rise and fall | 7.765, 7.778 ps | 7.765, 7.778 ps |
| o, rise and fall | +0.001, -0.029 ps | +0.002, -0.029 ps |
| Segment terms against the measured codes, worst | 0.019 ps | 0.020 ps |
| Resolution (first code again last, worse edge) | 0.003 ps | 0.001 ps ((0,0)) and 0.002 ps ((16,0)) |
| CPU s | 920.2 | 1,095.5 (529.9 + 565.6) |
| Time points | 31,890 | 39,403 (19,707 + 19,696) |
| Wall time of the longest run | 920 s | 566 s |

Every rise minus fall at a measured code agrees within 0.003 ps for both cells, except the fine increment at (31,112) of cell 2, +0.083 ps. In one run (31,112) was followed by code zero, and a long code before a short one is held two periods more, so no code input moved while its measured edges were in flight; in the second run it is followed by (16,0), another long code, and the next code's inputs change while its fall is in flight, as for every other code of the deck but the last before a hold. The range of the fine increments' rise minus fall is the same. Cell 1's resolution at (16,0) reads 0.019 ps.

The split costs 175 CPU s at ss (19 %) for 354 s less wall time in the bench's longest run.

In the first clean-clone run of `.ci/run` with the split (commit 3cb2446, stopped once it had failed), the cell bench failed at tt and ff with "code (31, 112): cell 2 delays 2.743e-10 s and 5.446e-10 s out of range" (2.348e-10 and 5.318e-10 s at ff). In the second run (31,112) stepped straight down to (16,0), both long codes, so no settle periods followed its measured period. Cell 1 took the shorter code at tap 1's falling edge while the next rising edge was inside it and let that edge out about 115 ps early, and at tt tap 2 went low at 7,897 ps and high again at 7,991 ps, a 94 ps low pulse, under the 0.2 periods below which a pulse is dropped before the edges are paired. The measured fall of (31,112) went with it, and the next fall, a period later, was paired instead. At ss the shorter step left a wider pulse, which is why the ss run above passed, with the +0.083 ps at (31,112). The step into each run's repeated code is now held the settle periods whatever the codes' lengths (`schedule`, `repeat`), as the one-run deck held the step from (31,112) to (0,0), which puts the second run at 19 periods.

With the fix, `signoff sim signoff/outquad.toml cell` ran at tt, ss and ff side by side (commit 34d9012, schematic, the three benches sharing the eight slots). At ss every rise minus fall of both cells at a measured code is within 0.003 ps of the one-run deck's, (31,112) included, and at every corner the figures of cell 2 are those of the one-run deck of tree w-cell (Figures, above) within 0.003 ps:

| Figure, cell 2 | tt | ss | ff |
|---|---|---|---|
| Rise minus fall at fine 0, every coarse code | -0.088 to +0.073 ps | -0.684 to -0.418 ps | +0.281 to +0.453 ps |
| Rise minus fall of the fine increments | -0.037 to +0.097 ps | -0.085 to +0.104 ps | -0.035 to +0.102 ps |
| u, rise and fall | 5.958, 5.967 ps | 7.765, 7.778 ps | 4.964, 4.972 ps |
| o, rise and fall | -0.001, -0.025 ps | +0.002, -0.029 ps | -0.010, -0.025 ps |
| Resolution, worse edge of either run | 0.001 ps | 0.002 ps | 0.006 ps |
| CPU s of the two runs, time points | 1,431 (649 + 782), 41,438 | 1,431 (667 + 764), 41,430 | 1,430 (647 + 783), 41,414 |

With all eight cores busy with cell decks, these runs took about 25 % more CPU a time point than the first split's runs. By time points the second run's two extra periods add 10 %, so the two runs hold 41,430 points against 31,890 for one run at ss, 30 % more, for a longest run of 21,723 points against 31,890.

## A bench of its own

No row of the cell bench reads the resolving deck: spare_low_steps, spare_high_steps and fine_cover_steps come from the range sweep, and the override case from the range sweep's safe codes. Yet signoff's faults check reruns the whole cell bench at every corner to see the planted segment fault caught by fine_cover, so it ran the resolving deck three more times, about 1,320 CPU s a corner, for nothing it judged. The deck is now the resolving bench (`benches/resolving.py`, `signoff sim signoff/outquad.toml resolving`), which prints cell 2's figures under three rows of its own in `signoff/outquad.toml`, taken from the architecture's delay cell: `cell_rise_fall` (rise minus fall at fine 0 over every coarse code, within 0.3 ps), `fine_increment_rise_fall` (the fine increments' rise minus fall, within 0.3 ps) and `segment_residue` (o, rise and fall, within 0.15 ps). Each prints both of its extremes, and signoff judges each value. The cell bench keeps the range sweep and the override case. A planted fault reruns only the bench of the row it names, so the faults check now runs the range sweep and the override case alone.

The decks are the same. Both benches were run at ss beside the cell bench of the tree before, in the same session on the shared slot pool (`signoff sim signoff/outquad.toml cell --corner ss` on de3cc9a, and `signoff sim signoff/outquad.toml cell resolving --corner ss -j 2` on the new tree of a58b10a, schematic, 2.0 GHz). The four deck files of the range sweep and the resolving deck are the same text but for their paths, and every figure is the same to the last digit logged:

| Figure | Cell bench of de3cc9a | Cell and resolving benches |
|---|---|---|
| spare_low, spare_high, fine_cover (steps) | 1.9705, 28.3947, 3.6957 | 1.9705, 28.3947, 3.6957 |
| Override case, tap 0 low | 186.29 to 186.36 ps | 186.29 to 186.36 ps |
| Cell 2 rise minus fall at fine 0, every coarse code | -0.684 to -0.418 ps | -0.684 to -0.418 ps (printed -0.6841 and -0.4183) |
| Cell 2 fine increments' rise minus fall | -0.085 to +0.104 ps | -0.085 to +0.104 ps (printed -0.0849 and 0.1042) |
| Cell 2 o, rise and fall | +0.002, -0.029 ps | +0.002, -0.029 ps (printed 0.0018 and -0.0290) |
| Resolution, worse edge | 0.002 ps | 0.002 ps |
| CPU s: range sweep, resolving deck, override case | 761.9, 1,318.9, 347.5 | 727.5, 1,315.9, 332.4 |

`cell_rise_fall` misses at ss, as the cell's rise minus fall did before, and stands in `signoff/pending` with the reason that `fine_rise_fall` gave (`doc/notes/cell-rise-fall.md`). The crossing runs (`make crossings`) run the resolving bench beside the cell bench at every crossing corner, with the same three rows in `signoff/crossings/crossings.toml`.

## Figures of cell 1 alone

These are from the deck as it was, one cell driven as cell 1 of the range sweep. The deck's circuit, sequence and step are the same in every run below; the range sweep beside it changed between them (Cell bench at ff with the two-stage unit).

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

## One run again

The resolving deck runs as one run again, 16 codes in 29 periods at 2.0 GHz: (0,0), the fine codes 16, 64 and 112 at coarse 0, the coarse codes 1, 2, 4, 8, 15, 16, 30 and 31 at fine 0, the same fine codes at coarse 31, then (0,0) again. The two runs were made so that the faults check, which then reran the whole cell bench at each corner, would not wait for one long deck. No planted fault reruns the resolving bench now (A bench of its own), so the split only added a second warm-up and the settle periods before a second repeated code, and a second resolution. The codes and their order are those of the one-run deck before the split. The step from (31,112) down to the repeated (0,0) is held the two settle periods, as it was then.

Both sides were started together on the shared slot pool, each with `signoff sim signoff/outquad.toml resolving --corner ss` at ss, 2.0 GHz (schematic): the two runs at af802d8 and the one run at b61ef54. Neither side waited for a slot.

| Figure, cell 2 | Two runs (af802d8) | One run (b61ef54) |
|---|---|---|
| rise_fall_ps, printed | -0.6841, -0.4183 | -0.6840, -0.4183 |
| fine_rise_fall_ps, printed | -0.0849, 0.1042 | -0.0849, 0.1041 |
| residue_ps (o, rise and fall), printed | 0.0018, -0.0290 | 0.0014, -0.0291 |
| u, rise and fall | 7.765, 7.778 ps | 7.765, 7.778 ps |
| Segment terms against the measured codes, worst | 0.020 ps | 0.019 ps |
| Resolution, worse edge | 0.002 ps ((16,0) of the second run) | 0.003 ps ((0,0)) |
| CPU s | 953.9 (443.5 + 510.4) | 713.2 |
| Time points | 41,430 (19,707 + 21,723) | 31,890 |
| Wall time of the deck | 531 s (the longer run) | 733 s |

Every logged figure of cell 2 is within 0.002 ps of the two runs: the rise, the fall and the rise minus fall at each of the 32 coarse codes at fine 0 (measured and fitted), each fine increment and its rise minus fall, and u and o of each edge. The largest move is at (15,0), whose rise minus fall reads -0.429 ps against -0.427. Cell 1's figures are within 0.003 ps, the largest again at (15,0) (-0.338 against -0.341 ps). The printed figures move by at most 0.0004 ps (o of the rise), under the resolution of either side, so the one run is adopted. The one run holds the 31,890 time points that the one-run deck held at ss before the split (Two runs). The pulses dropped before pairing near its end (tap 1 at 13,833.5 ps and tap 2 at 14,163.4 ps) lie in the settle periods after (31,112), outside every measured window.

One run saves 241 CPU s at ss, 25 % of the two runs. The spec check runs the bench at tt, ss and ff, where the two runs took about the same CPU at each corner (Two runs), so it saves about 720 CPU s, 12 CPU minutes, a CI run. Note that the bench now takes about 200 s more wall time, because its one run is longer than either of the two. The bench starts late in the spec check (50.9 to 54.4 minutes in the clean-clone run of 4c51a3b, CI time), and it ended there 7.1 to 10.6 minutes before the model bench ended the spec check. On a machine as loaded, the resolving bench would end about 3.4 minutes later, still before the model bench, but this has not been through a clean-clone run of `.ci/run`. Only ss was run with one run on this tree.
