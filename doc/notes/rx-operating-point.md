# Receiver operating point with detector loads

The self-biased receiver sat at its trip point at DC, so its output, tap 0, rested at 0.348 V (tt). In the receiver block check (`benches/blocks/rx.py`, tt, schematic) the operating point with the tap-0 load failed, because a detector whose `clk` pin sits half-way leaves its sense amplifier half enabled and ngspice does not converge.

The fix gives the restoring inverter a weak extra pmos, so a DC input at the trip point drives tap 0 low. A first version that used three pmos fins against two nmos fins cost 1.3 % of duty (48.64 % at 2.5 GHz, tt). The input inverter was then widened to four fins, which steepens its output edge, and the extra pmos became a single fin of 40 nm length. The duty error fell to 0.30 % at tt (2.5 GHz).

At ff the operating point of the receiver with its detector loads still fails to converge, also with hints on the latch nodes and with other solver options. The check therefore starts from zero with the supply ramping up in 200 ps and the bias settling is part of the measured start-up time. A bench that includes the receiver and detectors should start the same way or give initial conditions.
