# Cell bench stop at ff

After the repairs of the tap edges, the fine stage, the segment wiring, the retime flop and the spine root were merged, `signoff sim signoff/outquad.toml cell --corner ff` stopped at 2.28 ns with a time step too small, naming the node `drv` (the input of the bench's first tap driver). tt and ss ran to the end.

Short runs of the same deck to 8 ns, each with one change, showed that the node named in the message was not the cause:

| Change | Result |
|---|---|
| None | stopped at 2.28 ns |
| Maximum step 2.0 ps, or gear integration, or trap damping (xmu 0.45) | stopped at 2.81, 5.32 and 3.35 ns |
| Default tolerances, or itl4 = 100 | stopped at 2.28 ns |
| Source of 1, 50 or 200 ohm, with 0.15, 0.5, 2, 20 or 100 fF at `drv` | stopped between 0.27 and 6.87 ns, or ran 8 ns |
| First-loop retime flop, spine root, segment wiring, fine stage or replica input, one at a time | stopped between 0.27 and 2.28 ns |
| Maximum step 1.0 ps | ran 8 ns, at about 2.4 times the time points |

Every stop fell on an edge of tap 3, the output of the third cell, which the bench kept as a load of the second. Tap 3 drove only a cell input replica and two detector pins, so at ff its tap driver gave a far sharper edge than on any tap of the line. The bench now loads tap 3 with the spine root and its first branch and the divider pin too, as the other taps are, and the ff run passes the point where it stopped. The load of tap 3 does not reach the measured cell, whose output is tap 2.
