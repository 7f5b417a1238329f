# Fine stage edges

In the first delay cell the whole fine code added 13.4 ps to the rising edge and 6.7 ps to the falling edge at ss (one-cell check deck, coarse 0, fine 127 against fine 0, schematic), which repeats the fault of a single-polarity capacitor.

The pmos plates of every bit hung directly on the retime flop's output, whose one-fin pull-up could not hold them against the channel charge, and the inverted plates had one-fin drivers for most bits. The fix drives both plates of the three large bits from two inverters inside the fine stage (four, eight and sixteen fins), gives the inverted plate of the four small bits its own one-fin inverter, and gives the stage driver ten fins on each side so that it charges and discharges the bank alike.

In `signoff sim signoff/outquad.toml cell` at coarse 0 (schematic) the whole fine code now adds 26.7 ps to the rising edge and 28.8 ps to the falling edge at tt, 28.0 and 32.6 ps at ss, and 28.8 and 28.9 ps at ff. The difference between edges still exceeds the 0.3 ps a cell in the duty budget at tt and ss (see the cell bench note).
