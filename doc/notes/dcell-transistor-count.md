# Delay cell transistor count

The first complete delay cell had 518 transistors, so the line came to 2,080 (counted from the netlists), well above the 350 to 450 a cell that keeps the whole-loop run near 1,650 transistors.

The 31 units (six transistors each) and five multiplexers (16 each) are fixed by the coarse line, so the retime flops and the fine stage were trimmed. Each flop had a transmission-gate enable multiplexer with its own enable inverter (six transistors), and the fine stage drove both plates of all seven bits through two inverters each. The fix gives the flop a single slvt pass device for d and one for the recirculated q (two transistors), and drives the true plate locally only for the three large bits, where the channel charge would move the flop output. The flop then has 13 transistors, the fine stage 36, the cell 462 and the line 1,856.

A further 10 a cell would come from plain nand output gates in the multiplexers, but only at the cost of unequal delay from the a and b inputs.
