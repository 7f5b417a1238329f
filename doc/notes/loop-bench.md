# Loop bench

The loop bench closes the whole loop on transistors: receiver, four delay cells, the five-detector ring, the divider, the dummy tap loads and four spine roots with their first branch as tap loads, about 2,300 transistors. The RTL runs in Icarus through ngspice's d_cosim, inside the bench's preset wrapper (`tb/loop_wrapper.sv`). The supplies ramp up from zero in 200 ps, because the dcells and the detector latches have no unique operating point, and the logic clock is held off for 14 reference periods while the receiver's bias settles.

The preset comes from two open-loop runs of the same circuit with the codes set by sources: coarse 0 and 4 at fine 64, and fine 96 at coarse 4, give the coarse step and the fine LSB on the whole line; two fine codes 24 apart at the chosen coarse code then bracket the lock point. The loop starts 8 LSB below the first late code, in tracking before calibration, at the 4 LSB gear. It runs 20 logic cycles. `locked` is judged up to the first coarse move, because the logic steps coarse on purpose after its first lock to calibrate the coarse step.

## Results

From the `signoff run` of the clean-clone CI check at 2.5 GHz, schematic. The lock and static phase error below were computed by the bench's current analysis from that run's waveforms (`loop.txt` of each corner). That run itself printed `locked = 0`, because its analysis still judged the dither after calibration had moved coarse.

| Corner | Preset (coarse, fine) | Dither codes | First dither cycle | Coarse move (calibration) | Static phase error |
|---|---|---|---|---|---|
| tt | 5, 41 | 47, 48 | 3 | cycle 16 | -0.75 ps |
| ss | 2, 37 | 44, 45 | 3 | cycle 14 | -0.84 ps |
| ff | 7, 55 | 61, 62 | 3 | cycle 16 | -1.36 ps |

The two dither codes give line errors that are both negative at every corner (-1.27 and -0.26 ps at tt, -1.38 and -0.30 ps at ss, -1.93 and -0.82 ps at ff), so the detector turns from early to late somewhat before the line is one period long. The detector alone is within 0.03 ps of zero in its own check (`benches/blocks/pd.py`), so the offset is expected to come from the different edges of tap 0 and tap 4. It has not been traced yet. The lanes bench checks the tap slews.

## CPU time

At tt the two open-loop runs took 784 CPU s and the closed loop 1,675 CPU s (70.4 ns in 37,394 time points, a mean step of 1.88 ps). At ss the figures were 781 s and 1,554 s, and at ff 869 s and 1,815 s. A whole loop bench takes 41 to 45 CPU minutes a corner, within the 100-minute limit that `signoff/outquad.toml` gives it.
