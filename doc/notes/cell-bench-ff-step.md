# Cell bench at ff with the two-stage unit

## Failure

With the two-stage unit and the 12/9-fin tap driver merged, `signoff sim signoff/outquad.toml cell --corner tt,ss,ff -j 3 --out build/cell` (schematic, at commit 6856e6d) passed at tt and ss, and at ff all four runs of the range sweep stopped on a time step too small: part 1 at 1.27 ns, part 2 at 2.96 ns and part 4 at 0.41 ns, each naming `drv` (the input of the bench's first tap driver), and part 3 at 6.14 ns, naming `vddc`. The resolving deck, at a 0.5 ps largest step, ran to its end.

## Cause

As in Cell bench stop at ff and Cell bench time step at ff, the node named is not the cause, and the stop moves with every change to the line. The range sweep integrated with trap at a 2.5 ps largest step, the only deck of the project still above 2 ps. The tap driver's pmos went from 9 to 12 fins in the same merge, which sharpens every rising tap edge at ff.

## Fix

The four range sweep decks of that ff run were run again by hand, each with its largest step set to 2 ps and nothing else changed (ngspice, the bench's own decks, schematic). All four ran to their planned stops, in 742 to 898 CPU s on a machine loaded with twelve runs. The range sweep now takes a 2 ps largest step (`MAX_STEP` in `benches/cell.py`), the same as the tables, lanes and loop decks. `signoff sim signoff/outquad.toml cell --corner ff --out build/cell_ff3` (schematic, at commit b39690b) then ran to its end and met its three rows (7.86 steps below 100 ps, 21.8 above 125 ps, a fine range of 5.35 steps). Its range sweep runs took 6,221 time points against 5,041 at 2.5 ps in the tt run, 23 % more, and 448 to 505 CPU s each (Cell bench, CPU).

## A narrowed pulse at ff_lowv_hot

The crossing runs of the same tree, still at the 2.5 ps step (`signoff sim signoff/crossings/crossings.toml cell --corner ss_cold,ff_lowv_hot,ss_passive_low,ff_passive_high -j 4 --out build/crossings_cell`, schematic, at commit 6856e6d), ran to their ends at every crossing, and met every row at three of them. At ff_lowv_hot the bench failed on a pulse of 196.8 ps on tap 2, under 0.4 periods (200 ps at 2.0 GHz), at the change from (0,127) to (1,0), whose two codes both lie inside the quiet window.

That change shortens each cell by the fine span less a coarse step at once, 32.7 less 6.6 ps there, and tap 2 lies two cells down, so its pulse narrows by about twice that, 52 ps, from 250 ps. Nothing split: the pulse is the one a jump of that size must give. But the sweep's own rule is that consecutive codes stay close, and this was the one change that broke it. The fine codes at coarse 0 now run downwards, from 127 to 0, so the sweep reaches coarse 1 from fine 0, and no change moves more than 48 fine codes or one coarse code (tests/test_cell_split.py). The largest change left, 48 fine codes, narrows tap 2's pulse by about 25 ps at ff_lowv_hot (48 of the 127 codes of a 32.7 ps span, twice). The split-pulse rule itself is unchanged.
