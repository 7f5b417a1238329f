# Split pulses in the cell bench

The cell bench dropped every pulse shorter than 0.2 periods before it paired edges, and said nothing about it. Once each dropped pulse was logged, `signoff sim signoff/outquad.toml cell --corner ss` (schematic, 2.0 GHz) showed two full-swing runts at the change from coarse 15 to coarse 16: a 37.8 ps high pulse on tap 1 and a 31.4 ps high pulse on tap 2, each between two low pulses of 100 to 128 ps. The same change at tt gave no pulse under 0.4 periods.

The cause is the cell delay, not the retime flops. At ss the worst clock-to-select time over the run is 50.9 ps, so a code can change cleanly only while the cell delay is under 199.1 ps at 2.0 GHz (149.1 ps at 2.5 GHz). Coarse 15 takes about 208 ps at ss. The selects therefore move while the next rising edge is already inside the cell, and the segment that leaves the path cuts the edge in two. The loop never makes such a change, since search and tracking stop at one period, but an override beyond the window can.

The fix is in the bench. It lists every pulse under 0.4 periods on taps 0 to 2 with its tap, time, width, level and code change, marks those it dropped, and fails on any such pulse at a change whose two codes are both inside the quiet window. It also logs the window's limit and the longest coarse code inside it. At ss, 2.0 GHz, that is coarse 14, so the runts at 15 to 16 are logged and do not fail the bench.

The first run of the new check failed on a 68.7 ps pulse on tap 2 at 0.92 ns, in the second input period. Before cell 2 has seen its first falling output edge, its flops hold whatever code they woke up with, because the run starts from all nodes at zero. Pulses before the half period ahead of the first measured window (1.35 ns at 2.0 GHz) are now listed as warm-up and not judged.
