# Rise and fall of the unit delay

The first slvt unit (nand with one-fin pmos and a two-fin stack, inverter with two-fin pmos and one-fin nmos) delayed a rising edge by 10.4 ps and a falling edge by 17.1 ps at ss (a chain of eight units inside a selected 16-unit segment, one-cell check deck, schematic). Over 31 units that would put tens of picoseconds of duty error on every tap.

A unit passes each edge through one pull-down and one pull-up, and the first cut had made the nand pull-up and the inverter pull-down both weak. The fix balances each gate on its own, so the rise and fall stay equal when the pmos-to-nmos ratio moves with the corner. The nand has four-fin pmos and a four-fin stack over an eight-fin enable device, and the inverter has four-fin pmos with a 24 nm gate and three-fin nmos. The same check then gave a rise minus fall of -0.07 ps at tt, +0.07 ps at ss and -0.13 ps at ff per unit.
