# Coarse bit order fault

The fault `tests/faults/coarse_bit_order.patch` wires the longest segment of the delay cell to coarse bit 0 and the shortest to bit 4, so the coarse code reads bit-reversed and coarse 1 is 16 units longer than coarse 0. It is aimed at the model bench's lock_time row.

It was run once at tt with the patch applied to a copy of the tree (`signoff sim signoff/outquad.toml model --corner tt`, 2.0 GHz, schematic). The coarse table run took 672 CPU s (31.2 ns, 13,444 time points), and the bench then stopped with "code (2, 64): cell 2 held (1, 64)": coarse 1 now holds 16 units, so its cell passes half a period less the clock to select, and the edge measured for coarse 2 met a cell that was still changing code. The row lock_time gave no value, so it fails, but through the table run's own check rather than through the model's lock. The faults check of `signoff run`, which reruns the row at every corner, was not run.

With the model bench in the configuration, the patch was applied to a copy of the tree and the bench run at each corner (`signoff sim signoff/outquad.toml model --corner tt`, `ss` and `ff`, 2.0 GHz, schematic). At every corner the coarse table run finished (376, 343 and 402 CPU s) and the bench stopped on its hold check at code (2, 64), where cell 2 (tt, ff) or cell 1 (ss) still held coarse 1, so lock_time gave no value and fails. The fault was then put in the configuration against lock_time. In the faults check of the clean-clone run of 5264167 the same stop came at every corner, and the check failed the fault: it asks for an item of lock_time that goes from pass to fail, and a row left without a value is not one. The fault is out of the configuration again, and a circuit slip that changes lock_time without stopping the bench is still to be found. It is caught by the table run's check that each cell holds the code of its window, not by a longer lock time, since the model never runs on a line whose cells leave the quiet window.

