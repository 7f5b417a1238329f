# Detector offset from the set-reset latch

With `clk` as the reference input, the detector block check (`benches/blocks/pd.py`, schematic, skew swept upward in 0.1 ps steps) still gave an offset of +0.386 ps at tt, +0.371 ps at ss and +0.385 ps at ff. The sign did not change with the corner, which pointed at the circuit and not at the devices.

The NAND set-reset latch was hung directly on the amplifier outputs `oa` and `ob`. Its input devices load the two outputs differently depending on the state the latch holds, so the amplifier favoured its previous decision.

The fix places a one-fin inverter on each amplifier output and builds the latch from NOR gates driven by the inverters, so the amplifier sees equal loads in every state. The offset fell to -0.020 ps at tt, -0.021 ps at ss and -0.024 ps at ff, and sweeps up and down agree within 0.0001 ps. The fix adds four transistors (33 in all).
