# Retime clock to select

With rvt devices in the retime flop and the local clock buffer, a coarse select settled 68 ps after the falling edge of tap 1 at ss (cell bench deck with six codes, schematic), over the 60 ps target.

The local buffer drives the clock pins of twelve flops, so its edge was slow, and the flop's three clocked stages were minimum rvt devices. The fix moves the local clock buffer and the flop's clocked stages and output inverter to lvt, with the output inverter at two pmos and three nmos fins. The same flop, clocked through the buffer with a select, a unit enable and the next cell's flop as its load, then gives 45.1 ps (q rising) and 47.6 ps (q falling) at ss (flop check deck, schematic). In the same check with d toggling against it, the load enable holds q at every corner.
