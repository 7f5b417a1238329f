# Multiplexer delay

With one wire load a net, a multiplexer still took 10.45 ps for a rising and 10.30 ps for a falling edge at ss, against its 9 ps target. The five multiplexers from the cell input to the fine stage took 51.8 ps against the 45 ps allocated to them in the zero-code budget. Both figures are from the coarse-line check deck (schematic), which holds the five segments and multiplexers at static codes 0 and 31 behind a tap driver, followed by the fine stage at code 0 and a tap driver loaded with a cell input replica and five ckbufs. The multiplexer delay is the mean from `y16` to `y1` at code 0, with a 2.5 ps maximum step as in the cell bench.

Every multiplexer output drives two input gates, the next segment's first unit and the next multiplexer's bypass input, so the path has an electrical effort of two on top of two nand gates. The input nand had four fins over an eight-fin static foot, which still slowed the falling edge of `na`, and resizing the output gate alone only moved delay between the two edges (the sum of rise and fall stayed between 20.8 and 21.6 ps for output pmos of 5 to 9 fins and half stacks of 3 to 5 fins). A multiplexer built from two tristate inverters and an output inverter was slower still (10.2 ps or more on the falling edge), because the data path then passes a pmos stack.

A wider coarse line against the fixed wire loads, with the select on wide feet, was tried:

| Device | First loop (kept) | Tried |
|---|---|---|
| Input gate, multiplexer and unit (pmos, nmos) | 4, 4 | 9, 8 |
| Multiplexer foot | 8 | 40 |
| Multiplexer output pmos, half stacks | 7, 4 | 14, 8 |
| Unit foot | 8 | 16 |
| Unit output pmos, nmos | 4 at 24 nm, 3 | 7 at 22 nm, 5 |

Each foot hangs on its own select inverter inside the multiplexer (`selb` for the bypass side, `selt` for the segment side), so the select line still sees about 21 fins (two 2-fin inverters and the first unit's enable) as before. The 22 nm output pmos keeps the unit's rise equal to its fall (6.88 and 6.79 ps at ss, 5.32 and 5.35 ps at tt, 4.48 and 4.56 ps at ff, in the check deck at code 31 with a 0.5 ps step).

With those sizes a multiplexer took 8.82 ps (rise) and 8.83 ps (fall) at ss in the check deck with a 2.5 ps step, and 8.60 and 8.59 ps with a 0.5 ps step. The five multiplexers from the cell input took 44.5 ps (rise) and 44.1 ps (fall) at ss with the 2.5 ps step.

Those sizes also loaded each tap with 34 fins of gate where the cell input has 16.

## Why the first-loop sizes were kept

With the wider line the cell bench aborted at ff on a time step too small (see the note on the cell bench time step at ff), and no change to the integrator or the step cleared it. The idle input node of a multiplexer, held high by its one-fin select pull-up alone, rose 0.155 V above `vddc` there, because the 14-fin output pmos couples every edge of `y` onto it. The coarse line therefore keeps its first-loop sizes with one wire load a net. Its multiplexer stays at about 10.4 ps at ss, over the 9 ps target, and the zero-code delay at ss is met as a whole instead (the note on the zero-code budget gives the allocation, the README's Results the figure). The wider line is the first attempt at the 9 ps target, and a stronger hold of the idle input is the next thing to try.


## Cell input replica

The replica's copy of the bypass input had its select pull-up on (gate at `vss`), while in a cell at code 0 that pull-up is off. The pull-up fought the input's pull-down on every rising edge of tap 4. It was found by reading the netlist, and the fix ties its gate to `vddc`.

## Rise and fall

The multiplexer passes a rising edge through its input gate's nmos stack and its output gate's pmos, and a falling edge through the input gate's pmos and the output gate's half stacks. The two gates differ in size and load, so the rising edge is slower by 0.22 ps at tt, 0.14 ps at ss and 0.29 ps at ff for each multiplexer, and the first multiplexer, fed from the tap's slower rising edge, adds 0.8 to 1.2 ps (rise and fall check deck of the delay cell, 0.5 ps largest step, schematic, described in the note on the delay cell's rise and fall). The multiplexer keeps its first-loop sizes, and the tap driver's 12/9 fins offset most of its term.

Two changes to the multiplexer itself were tried in the same deck. Five-fin half stacks in the output gate raised the term to 1.2 to 1.4 ps a multiplexer. An output gate built like the input gates, each data input on its own pmos and on its own nmos over a foot held by the select, gave 0.31 to 0.45 ps a multiplexer and cost 0.4 to 1 ps of delay at ss, because the idle side's devices still load `y`.

