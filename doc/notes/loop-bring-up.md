# Loop bring-up

The loop was first closed on a behavioural line in Icarus (`tb/behav_loop.sv`, run by `tests/test_logic.py`), with the RTL and a line delay of d0 + coarse x step + fine x LSB a cell and one logic cycle of decision latency. It locks at one period from reset at 2.0 and 2.5 GHz and settles into a two-code dither from the bench's preset.

The transistor loop was then closed with every block on transistors at once, not block by block, because the whole-loop run costs about 20 CPU minutes at tt and the blocks had been checked on their own benches. A run on a snapshot of the first-cut line (coarse 5, preset fine 65, 13 logic cycles, tt, schematic, outside signoff) locked in the dither 57, 57, 58, 58 with line errors of -2.21 ps and -1.15 ps, and showed what the swap from the behavioural line changed.

| Item | Behavioural line | Transistors |
|---|---|---|
| Fine LSB on the whole line | 0.48 ps (0.12 ps a cell) | 0.5 to 1.1 ps, varying with the code |
| Detector threshold | at zero error | between -2.2 and -1.2 ps of line error in that run |
| Start | from reset | after the receiver's bias has settled, 14 reference periods from a supply ramp |

The varying fine LSB comes from the binary-weighted bits, whose steps are not equal in the first cut, and it sets the width of the dither. The cause of the detector threshold below zero has not been found yet. Tap 0 and tap 4 reach the detector from different drivers (the receiver and cell 4), and the detector moves by 0.35 to 0.5 ps for each picosecond of slew difference, so the lanes bench, which checks the tap slews against the 1 ps rule, is where it will be traced. The line was later resized (fine LSB about 0.23 ps a cell), and the loop bench's own log gives the figures of the current circuits.
