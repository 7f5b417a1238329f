# Loop run too short for two dither periods

The first transistor loop at tt ran 13 logic cycles after the preset (`signoff sim signoff/outquad.toml loop --corner tt`, schematic, 2.5 GHz). The open-loop probe put the lock at fine 49.1, so the preset was coarse 5, fine 42. The acquisition gear stepped 42, 46, 50, overshot by two codes, and the 1 LSB gear then needed two like decisions for each code on the way back. The loop settled into the dither 47, 47, 48, 48 at cycle 7, but the run ended after two moves in that dither, so `locked` read 0 (static phase error -0.26 ps over the last two cycles, which the bench does not report as settled).

An overshoot of up to three codes after the 4 LSB gear costs up to six cycles, and two dither periods of four cycles need five moves. The run now lasts 19 logic cycles after the receiver has settled, plus the 6 reference periods that carry the last cycle's code through the line for a whole logic cycle. That covers 18 cycles from the preset, the worst case of a preset 6 LSB below the first late code with an estimate up to 2 LSB off, and one more for the first clk_logic edge, which can be the gated start edge and then does not appear in the trajectory.
