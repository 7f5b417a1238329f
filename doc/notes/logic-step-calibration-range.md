# Default step and acceptance range

The first logic started from a default step of 48 LSB and accepted a calibrated step from 24 to 80 LSB. The default was nearly twice the fast corner's step, and the floor refused real steps near 22 LSB, so carries then used the default with lock asserted. The design review's finding 13 works this case through at tt, 2.15 GHz.

The default is now 33 LSB, the middle of the corners' steps, and a calibrated step from 12 to 80 LSB is accepted. In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line with a fine LSB of 0.2325 ps a cell), cold starts at 21 frequencies from 2.0 to 2.5 GHz on each line gave:

| Line | Calibrated boundaries | STEP read | Error against the boundary's step | Longest lock |
|---|---|---|---|---|
| ff | 9 to 16 | 17 to 21 LSB | -0.9 to +0.9 LSB | 456 ns |
| tt | 4 to 8 | 31 to 34 LSB | -0.7 to +0.4 LSB | 352 ns |
| ss | 1 to 4 | 43 to 46 LSB | -0.9 to +0.9 LSB | 336 ns |
| wide | 4 to 8 | 25 to 45 LSB | -0.5 to +0.5 LSB | 360 ns |

A 10 LSB line and a 90 LSB line, whose fine code saturates during calibration, keep the default and show calibration failed in STATUS. A line that locks at coarse 0 keeps the default and shows calibration skipped. With no measured step, each carry is learned on its first crossing (see the note on boundary classes).
