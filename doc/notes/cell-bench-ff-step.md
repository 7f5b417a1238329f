# Cell bench at ff with the two-stage unit

## Failure

With the two-stage unit and the 12/9-fin tap driver merged, `signoff sim signoff/outquad.toml cell --corner tt,ss,ff -j 3 --out build/cell` (schematic, at commit 6856e6d) passed at tt and ss, and at ff all four runs of the range sweep stopped on a time step too small: part 1 at 1.27 ns, part 2 at 2.96 ns and part 4 at 0.41 ns, each naming `drv` (the input of the bench's first tap driver), and part 3 at 6.14 ns, naming `vddc`. The resolving deck, at a 0.5 ps largest step, ran to its end.

## Cause

As in Cell bench stop at ff and Cell bench time step at ff, the node named is not the cause, and the stop moves with every change to the line. The range sweep integrated with trap at a 2.5 ps largest step, the only deck of the project still above 2 ps. The tap driver's pmos went from 9 to 12 fins in the same merge, which sharpens every rising tap edge at ff.

## Fix

The four range sweep decks of that ff run were run again by hand, each with its largest step set to 2 ps and nothing else changed (ngspice, the bench's own decks, schematic). All four ran to their planned stops, in 742 to 898 CPU s on a machine loaded with twelve runs. The range sweep now takes a 2 ps largest step (`MAX_STEP` in `benches/cell.py`), the same as the tables, lanes and loop decks. It costs about a quarter more time points than 2.5 ps. The figures of the cell bench that this note's run gives are in the README (Results).
