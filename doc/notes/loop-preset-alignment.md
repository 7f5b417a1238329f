# Preset direction sets how soon the dither starts

From the loop wrapper's preset, the loop steps 4 LSB a decision until the first reversal and then moves 1 LSB for every two like decisions. In the behavioural loop bench (tb/run_behav_loop.sh, RTL with a behavioural line), a preset 8 LSB below the first late code (fine 9 at coarse 4, 2.5 GHz) reached the two-code dither at cycle 2. A preset 8 LSB above the first late code (fine 58 at coarse 7, 2.0 GHz) overshot by 3 LSB at the first reversal and reached the dither only at cycle 9. A run of 12 logic cycles that judges lock on the last two dither periods (8 cycles) passes with the first preset and fails with the second.

To avoid the overshoot, set PRESET_FINE to the first late code minus 8 from below, or to the last early code plus 8 from above. Then the first reversal falls on the dither codes, and the dither starts within 4 cycles.
