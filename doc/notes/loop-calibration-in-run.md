# Step calibration inside the loop run

In the first clean-clone CI run with 20 logic cycles (`signoff run`, 2.5 GHz, schematic), the loop settled into its two-code dither by cycle 3 at tt, ss and ff. After its first lock the logic then stepped coarse down and added the default step to fine, to start measuring the coarse step: at cycle 16 at tt and ff and at cycle 14 at ss. The bench judged the dither over the last cycles of the run, which by then held the calibration's re-acquisition, so it printed `locked = 0` with static phase errors of +9.5, -1.5 and +18.5 ps.

Cutting the judgement at the first coarse move left up to a quarter of the run unjudged. The bench now presets the logic with its step calibration done, with STEP set to the coarse step that its own probe measures on the same transistors, so the logic has no reason to move coarse. Lock is judged on the last two dither periods of the whole run, and any coarse move fails it.
