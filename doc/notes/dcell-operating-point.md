# Delay cell operating point

A one-cell deck converged at ss but its operating point failed at tt (gmin stepping, source stepping and the transient operating point all failed, schematic), with singular-matrix warnings on the internal nodes of the fine stage's capacitor bits.

The retime flops are true single-phase clock flops, so in either clock state one of their nodes is held only by charge, and the capacitor bits have source and drain on one net with no channel current when they are off. Neither has a unique DC solution. The fix is in the benches: the cell bench starts the transient with `uic` and ramps vddc from zero in 40 ps, which gives the flops and capacitor bits a defined history. Any deck that holds a dcell or the line must do the same (or give every dynamic node a `.nodeset`), because adding keepers would cost transistors in every flop.
