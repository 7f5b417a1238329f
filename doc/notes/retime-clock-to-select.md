# Retime clock to select

With rvt devices in the retime flop and the local clock buffer, a coarse select settled 68 ps after the falling edge of tap 1 at ss (cell bench deck with six codes, schematic), over the 60 ps target. The local buffer drives the clock pins of twelve flops, so its edge was slow, and the flop's three clocked stages were minimum rvt devices. Moving the local clock buffer and the flop's clocked stages and output inverter to lvt, with the output inverter at two pmos and three nmos fins, gave 45.1 ps (q rising) and 47.6 ps (q falling) at ss, timed to half the rail with a select, a unit enable and the next cell's flop as the load (flop check deck, schematic).

The flop check (`benches/blocks/rflop.py`, schematic) later loaded the fine bits with the fine stage itself and timed q until it stays within 10 % of its rail. The same lvt flop then took 76.6 ps at ss, on the weight-64 bit, whose driver presents 32 fins, and 63.7 ps on a coarse select. The fix moves the third stage, the discharge path of the second stage and the output inverter to slvt, widens the output inverter to eight pmos and five nmos fins and the third stage's pmos and data nmos to two fins, and keeps the clocked devices at their old widths. With the hold keepers in place the check gives 56.9 ps at ss and 44.3 ps at tt (worst of both edges and all twelve loads), and the clock pin load is 0.236 fF at tt against 0.234 fF before. Those runs loaded the tap with stand-ins for the spine root and the detector pins. With the real tap loads the check gives 42.5, 54.3 and 41.4 ps at tt, ss and ff, on the netlists as they stand now (Retime flop hold through a clock stop, section Results).
