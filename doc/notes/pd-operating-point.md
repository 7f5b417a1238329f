# Detector operating point at ff

In the detector block check (`benches/blocks/pd.py`, ff, schematic) the operating point of the detector with a second detector on the neighbouring taps failed to converge (gmin stepping, source stepping and the transient operating point all failed), although the same deck converged at tt and ss.

The set-reset latch is bistable and, with both amplifier outputs precharged high, the solver has no preferred state. The fix is a `.nodeset` on the latch outputs `q` and `qb` of each detector in the deck, which converges at every corner. A deck that holds several detectors should give the same hint for each.

## At ss and 0 C

The crossing run of the detector check at ss, 0.665 V and 0 C (`signoff sim signoff/crossings/crossings.toml pd --corner ss_cold`, schematic) failed before its first time point. With only `q` and `qb` set, gmin stepping went singular at `qb` of the second detector, source stepping failed and so did the transient operating point. The check now sets every latch and precharged node of both detectors to the state they hold with the clock low (`oa`, `ob`, `xa`, `xb`, `q`, `sq` and `rq` high, `ia`, `ib` and `qb` low). An operating point alone with these hints converged at ss and 0 C on the same deck. The detector itself is unchanged.
