# Detector offset against a fixed reference level

The first detector compared `ref` with a reference level near vdda/2, set by a self-biased pair of long-channel devices, in a sense amplifier with equal input devices. In the detector block check (`benches/blocks/pd.py`, tt, schematic) the decision never flipped across the coarse sweep of plus and minus 8 ps, and `ref` still won with its edge 20 ps after `clk`. With slvt input devices and an 8-fin tail the flip moved to between +4.1 and +8 ps, still far outside the 0.6 ps limit.

The reference side conducts weakly at a gate voltage of vdda/2, so the amplifier integrates for tens of picoseconds before it regenerates. The `ref` edge keeps rising during that window and overtakes the fixed level, which makes the effective sampling instant late and dependent on the corner.

The fix drives the reference input with `clk` itself. Both input devices then see the same kind of edge, and with equal slews the amplifier is balanced exactly at zero skew. The offset fell to -0.020 ps at tt, -0.021 ps at ss and -0.024 ps at ff in the same check (with the output inverters described in the note on the latch).
