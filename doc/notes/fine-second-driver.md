# Second driver of the split fine stage

The first split fine stage put the two bank halves on two equal 10-fin inverters in series, the second driven straight from the first bank node. At ss the whole fine code added 33.0 ps to the rising edge and 36.5 ps to the falling edge, so rise minus fall still reached -3.4 ps at fine 127, no better than the single driver (one-cell check deck: a multiplexer driven through a tap driver, the fine stage, the tap driver and six tap loads, fine codes 0 to 127, schematic).

The cancellation needs both drivers to see the same input. The second driver was fed by the slow, code-dependent ramp of the first bank node, so its output followed that ramp and its increments were nearly equal on both edges (20.0 and 20.1 ps at ss), while the first driver's kept their pmos-to-nmos ratio (11.0 and 13.4 ps). Nothing was left to pair with the first half's difference.

The fix places a two-inverter buffer between the bank nodes, so the second driver gets a sharp input and the bank nodes keep opposite polarity. The buffer's first inverter has the gate of the output inverter, so both bank nodes carry the same load. The same deck then gave -0.29 ps at fine 112 at ss, because the first driver's input, the multiplexer's output, is slower than the buffer's and stretches the first half a little. The second driver was brought from 10 to 8 fins, which gave -0.13 ps at ss, 0.00 ps at tt and -0.09 ps at ff at fine 112.
