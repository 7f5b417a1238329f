# Rise and fall of the unit delay

The unit is two identical nand2 stages in series. The first takes the segment's enable and the second has its enable tied to `vddc`, and each stage drives one input gate of the same size (four-fin pmos and a four-fin nmos over an eight-fin enabled foot) and one wire load. A rising edge then passes the first stage's pull-down and the second stage's pull-up, and a falling edge the first stage's pull-up and the second stage's pull-down. Both edges pass the same two transistor paths into the same loads, so the rise equals the fall at every corner without any fin ratio to tune. An idle segment is still held low, because its first unit's enable is the segment's bit, and a unit's output loads like a multiplexer input, so a segment adds exactly its units.

## Earlier units

The first slvt unit (nand with one-fin pmos and a two-fin stack, inverter with two-fin pmos and one-fin nmos) delayed a rising edge by 10.4 ps and a falling edge by 17.1 ps at ss (a chain of eight units inside a selected 16-unit segment, one-cell check deck, schematic), because the nand pull-up and the inverter pull-down were both weak.

The second unit balanced each gate by its own fin ratio: the nand as now, then an inverter with a four-fin pmos at 24 nm and a three-fin nmos. A fin ratio holds at one corner only. Per unit the same check gave -0.07 ps at tt, +0.07 ps at ss and -0.13 ps at ff, and over 31 units the cell bench's rise minus fall moved from -3.9 ps at ff to +3.9 ps at ss at coarse 31, which cost the lanes about 0.45 % of duty a cell at ss.

## Results

The figures below come from the rise and fall check deck of the delay cell (one cell at static codes behind a tap driver fed from a 1 kohm source, all six tap loads on its input and output taps, no mismatch, 0.5 ps largest step, schematic). The unit delay is the mean over eight units in the middle of the selected 16-unit segment at coarse 31.

| Figure | tt | ss | ff |
|---|---|---|---|
| Unit delay, two-stage unit (ps) | 5.97 | 7.78 | 4.98 |
| Rise minus fall a unit, two-stage unit (ps) | 0.0001 | 0.0004 | -0.0002 |
| Step from coarse 0 to 1, rise and fall (ps) | 5.96, 5.93 | 7.77, 7.73 | 4.95, 4.94 |
| Step from coarse 15 to 16, rise and fall (ps) | 5.81, 6.02 | 7.57, 7.85 | 4.86, 5.01 |

The two-stage unit is also about 4 % faster than the second unit at tt (6.24 ps in the same deck at a 2.5 ps step), since it drops the 24 nm pmos. It has eight transistors against six, so a cell has 62 more.
