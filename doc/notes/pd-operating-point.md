# Detector operating point at ff

In the detector block check (`benches/blocks/pd.py`, ff, schematic) the operating point of the detector with a second detector on the neighbouring taps failed to converge (gmin stepping, source stepping and the transient operating point all failed), although the same deck converged at tt and ss.

The set-reset latch is bistable and, with both amplifier outputs precharged high, the solver has no preferred state. The fix is a `.nodeset` on the latch outputs `q` and `qb` of each detector in the deck, which converges at every corner. A deck that holds several detectors should give the same hint for each.
