# Rise and fall of the delay cell

A cell whose rising edge is slower than its falling edge narrows every pulse it passes, and identical cells add this along the line. In the corners as first built the cell's rise minus fall was +1.3 to +1.8 ps at coarse 0 at every corner, and at coarse 31 it moved from -3.9 ps at ff to +3.9 ps at ss, so the duty at ss fell about 0.45 % a cell. The duty budget allows 0.3 ps a cell at every code and corner.

The cell now has units of two identical nand2 stages (see the note on the unit's rise and fall), which remove the corner-dependent term, and a tap driver with three more pmos than nmos fins (12 and 9), which offsets most of the rest. The offset is a fin ratio, so it moves with the corner, and the cell still misses the 0.3 ps target at ss and ff.

## Where the term comes from

The figures come from the rise and fall check deck of the delay cell: one cell per code at static codes, its coarse line, multiplexers, fine stage and tap driver, driven from a pulse source through a 1 kohm resistor and a tap driver, with all six tap loads on its input and output taps (the next cell's input replica, a spine root with its branch and far root, a detector reference pin and clock pin, a divider ckbuf and a local ckbuf), no mismatch, a 0.5 ps largest step, schematic. Delays are taken at half the supply in the second 1 ns period.

With the two-stage unit and the first-loop multiplexer and tap driver, the parts of the cell at coarse 0 split as follows (rise minus fall):

| Part | tt | ss | ff |
|---|---|---|---|
| First multiplexer, fed from the tap (ps) | 0.87 | 1.16 | 0.82 |
| Each of the next four multiplexers (ps) | 0.22 | 0.14 | 0.29 |
| Fine stage and tap driver (ps) | -0.16 | -0.05 | -0.21 |
| Cell (ps) | 1.58 | 1.66 | 1.75 |

The tap's rising edge is slower than its falling edge (the tap driver had equal fins), so the first gate after the tap delays the rising edge most. From coarse 16 up that first gate is the first unit of the 16-unit segment instead of the multiplexer, which takes 0.2 to 0.3 ps off the cell's figure. The four inner multiplexers add a smaller term whose size moves with the corner, smallest at ss.

## Structures tried

Each row is one structure in the check deck above. The rise minus fall is for the cell at fine 0. The unit delay is the mean over eight units inside the selected 16-unit segment at coarse 31, the multiplexer delay the mean of both edges over the four multiplexers from `y16` to `y1` at coarse 0, and the zero-code delay the slower edge at coarse 0 and fine 0. Coarse 15 and 16 were run for the first structure and for the kept one at ss and ff only. Coarse 15 falls within 0.03 ps of coarse 0 and coarse 16 within 0.04 ps of coarse 31, because only the first gate after the tap changes between them.

| Structure | Corner | Coarse 0 | Coarse 15 | Coarse 16 | Coarse 31 | Unit | Multiplexer | Zero-code |
|---|---|---|---|---|---|---|---|---|
| 1. Two-stage unit, first-loop multiplexer, tap driver 9/9 fins | tt | 1.58 | 1.59 | 1.38 | 1.37 | 5.97 | 7.91 | 65.5 |
| | ss | 1.66 | 1.68 | 1.39 | 1.40 | 7.78 | 10.20 | 84.0 |
| | ff | 1.75 | 1.73 | 1.58 | 1.54 | 4.98 | 6.67 | 55.3 |
| 1a. As 1, tap driver 12/9 fins (kept) | tt | 0.02 | | | -0.09 | 5.97 | 7.91 | 64.3 |
| | ss | -0.42 | -0.40 | -0.56 | -0.56 | 7.78 | 10.20 | 82.9 |
| | ff | 0.41 | 0.38 | 0.30 | 0.27 | 4.98 | 6.67 | 54.3 |
| 1b. As 1a, five-fin half stacks in the multiplexer's output gate | tt | 5.37 | | | 5.04 | 5.97 | 8.05 | 67.7 |
| | ss | 6.24 | | | 5.84 | 7.78 | 10.35 | 86.6 |
| | ff | 5.17 | | | 4.82 | 4.98 | 6.81 | 57.4 |
| 2. Select-gated output stacks, five-fin pmos and five over ten fins, tap driver 9/9 | tt | 2.02 | | | 1.68 | 5.97 | 8.64 | 69.4 |
| | ss | 2.92 | | | 2.60 | 7.78 | 11.17 | 89.6 |
| | ff | 1.77 | | | 1.33 | 4.98 | 7.26 | 58.3 |
| 2a. As 2, seven-fin pmos and seven over fourteen fins | tt | 2.56 | | | 1.89 | 5.97 | 8.18 | 67.3 |
| | ss | 3.12 | | | 2.45 | 7.78 | 10.55 | 86.6 |
| | ff | 2.45 | | | 1.69 | 4.98 | 6.89 | 56.7 |
| 3. As 2, tap driver 13/9 fins | tt | 0.13 | | | -0.14 | 5.97 | 8.64 | 68.1 |
| | ss | 0.40 | | | 0.17 | 7.78 | 11.17 | 87.8 |
| | ff | 0.15 | | | -0.25 | 4.98 | 7.26 | 57.1 |

All figures are in ps. The second structure gives the multiplexer's output gate the same form as its input gates: each data input drives its own pmos and its own nmos on top of a foot held by the select (`selb` for the a side, `sel` for the b side), so that from either input the output gate is the input gate scaled up, and a two-fin load trim on `na` and `nb` evens the fanout of the two stages. The idle side's pmos and stack still hang on `y`, so the two stages do not see the same load, and the multiplexer's own term grew to 0.31 to 0.45 ps.

At ss 0 C (the ss header with `.temp 0`, same deck and step) every structure is faster than at 100 C, so 100 C still governs the zero-code delay:

| Structure | Zero-code at ss 0 C (ps) | Rise minus fall at coarse 0 and 31 (ps) |
|---|---|---|
| 1 | 76.1 | 1.47, 1.34 |
| 1a (kept) | 75.1 | -0.30, -0.32 |
| 2 | 80.9 | 2.50, 2.37 |
| 3 | 79.4 | 0.36, 0.31 |

In the kept structure the fine increments' rise minus fall at fine 16 and 112 is -0.14 to 0.10 ps at ss and -0.06 to 0.08 ps at ff, at coarse 0 and 31 alike. The tt run of the fine codes was stopped to free a run for ss 0 C, and the other structures were not run at the fine codes.

The third structure came closest (0.40 ps at ss, coarse 0), but its multiplexers are about 1 ps slower each at ss, and its zero-code delay of 87.8 ps in the check deck is over the ss target (the ss cell bench reads about 1.5 ps more than this deck, 84.4 against 82.9 ps for the kept structure). The first structure with the 12/9 tap driver was kept: it stays inside the zero-code budget and its worst figure is -0.56 ps (ss, coarse 31), against 0.3 ps allowed. The fin ratio of the tap driver moves its offset with the corner, by about 0.7 ps a fin at ss against 0.44 ps at ff, while the inner multiplexers' term is smallest at ss, so no single ratio centres all three corners. Interpolating between the 9/9 and 12/9 runs, the best ratio for this structure would still leave about 0.5 ps at ss and ff.

## Cell bench

`signoff sim signoff/outquad.toml cell --corner ss` (schematic, 2.5 ps largest step) on the kept structure gave the cell's rise minus fall from -1.11 to -0.43 ps over coarse 0 to 31 at fine 0 (-0.67 ps at coarse 0, -0.79 at 15, -0.67 at 16, -0.78 at 31), and the fine increments' rise minus fall from -0.08 to 0.21 ps at fine 16 to 112 at coarse 0 and 31. At that step the bench scatters by a few tenths of a picosecond from code to code, so these figures are coarser than the check deck's. The run met its three rows (1.88 steps below 100 ps, 28.6 above 125 ps, a fine range of 3.73 steps) with a zero-code delay of 84.4 ps.

## Cell 2 of the resolving deck

The resolving deck now measures cell 2 of a two-cell chain, whose input edge comes from cell 1's fine stage and tap driver as in the line, instead of cell 1 driven from a tap driver behind 1 kohm (Cell bench resolving deck). At ss (`signoff sim signoff/outquad.toml cell --corner ss`, tree w-cell at commit 82022b1, schematic, 0.5 ps step) cell 2's rise minus fall at fine 0 is -0.68 to -0.42 ps over the coarse codes, against -0.61 to -0.34 ps for cell 1 of the same chain and -0.60 to -0.36 ps for the one-cell deck of the tree before (f4ec7d3, run beside it). Cell 2 reads 0.05 to 0.09 ps more negative than cell 1 at every measured coarse code, so the edge that the line's own tap driver hands on is a little faster rising than the bench's. The fine increments' rise minus fall is -0.09 to +0.10 ps for cell 2 and -0.14 to +0.10 ps for cell 1. The 12/9 tap driver was chosen on the check deck above, whose input is also a tap driver from 1 kohm, and cell 2's figure moves the ss miss by less than 0.1 ps. At tt (commit 82022b1) and ff (commit ea0920e) cell 2 gives -0.09 to +0.07 ps and +0.28 to +0.45 ps, against -0.07 to +0.11 ps and +0.30 to +0.46 ps for cell 1, so the cell still meets the target at tt and misses it at ss and ff.
