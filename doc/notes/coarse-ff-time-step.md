# Cell bench time step at ff

With the wider coarse line that was tried for the multiplexer delay (nine- and eight-fin inputs, 40-fin multiplexer feet), `signoff sim signoff/outquad.toml cell --corner ff` aborted at 0.546 ns with a time step too small, naming the source node `drv` (schematic). The bench integrates with trap and a 2.5 ps maximum step.

In the first 3 ns of the same deck the first loop's unit and multiplexer ran cleanly, while the intermediate sizes (eight- and seven-fin inputs, 32-fin feet) aborted at 1.23 ns (node `qa4`) and the final sizes with four-fin select pull-ups at 0.90 ns (node `drv`). Those last sizes ran the 3 ns cleanly with a 2.0 ps maximum step and with gear integration. The whole run of the final sizes with a 2.0 ps maximum step (the bench's own deck and measurement code, run outside signoff) still aborted, at 13.9 ns (node `qa4`). The abort moves with every change to the line and with the integrator, and it is not tied to one node. The note on the cell bench records the same abort at a 3 ps step with the first loop's sizes.

With the final sizes the bench deck also aborts with gear integration, at 0.544 ns (node `drv`), at the moment when the idle `na` of a multiplexer in the third cell stands 0.155 V above `vddc` (see the note on the multiplexer delay). The four-fin select pull-ups, which hold that node, let the first 3 ns run under both integrators, but the whole run with them and gear integration still aborted, at 5.79 ns (node `drv`). The cause is not found. The coarse line was set back to its first-loop sizes with one wire load a net, whose cell bench runs at ff (see the note on the multiplexer delay).
