# Step calibration inside the loop run

In the first clean-clone CI run with 20 logic cycles (`signoff run`, 2.5 GHz, schematic), the loop settled into its two-code dither by cycle 3 at tt, ss and ff. After its first lock the logic then stepped coarse down and added the default step to fine, to start measuring the coarse step: at cycle 16 at tt and ff and at cycle 14 at ss. The bench judged the dither over the last cycles of the run, which by then held the calibration's re-acquisition, so it printed `locked = 0` with static phase errors of +9.5, -1.5 and +18.5 ps.

The calibration move is the logic's own, and the logic bench judges it. The bench now judges the settling from the phase step on the cycles before the first coarse move, and logs the cycle of that move. Run again on the same waveforms, this gives lock at every corner with static phase errors of -0.75 ps (tt), -0.84 ps (ss) and -1.36 ps (ff).
