# Loop time step

The loop's transients use trap with a 2 ps step, and the closed loop at tt averages 1.88 ps a time point, so most of the run is held at the maximum step. To cut the closed loop's CPU time, the probe run of the receiver and two cells (`probe_fine.sp` from the tt loop bench, schematic) was rerun by hand with a 4 ps step. ngspice stopped at 0.36 ns with "Timestep too small" on the pad node, after singular-matrix warnings at a fine-stage capacitor node of cell 2, and wrote 124 time points.

The 2 ps step stays. Note that ngspice can end an aborted run with exit code 0, so the bench also checks that the waveforms reach the planned end.
