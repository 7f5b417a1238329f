# Preset direction sets how soon the dither starts

From the loop wrapper's preset, the loop steps 4 LSB a decision until the first reversal and then moves 1 LSB for every two like decisions. In the behavioural loop bench (tb/run_behav_loop.sh, RTL with a behavioural line), a preset 8 LSB below the first late code (fine 9 at coarse 4, 2.5 GHz) reached the two-code dither at cycle 2. A preset 8 LSB above the first late code (fine 58 at coarse 7, 2.0 GHz) overshot by 3 LSB at the first reversal and reached the dither only at cycle 9. A run of 12 logic cycles that judges lock on the last two dither periods (8 cycles) passes with the first preset and fails with the second.

To avoid the overshoot, the preset is placed below the first late code. The distance D is 4m + 2 LSB (the bench uses 6), because from D LSB below the dither starts after ceil(D/4) + 2 + 2(4 ceil(D/4) - D) cycles. Counting two dither periods (8 cycles) on top, a preset at D = 6 needs at most 18 cycles when the estimate is up to 2 LSB off either way (D = 5 is the worst), while the earlier preset at 8 LSB needs 19 after an error of a single LSB (D = 9).
