# Zero-code delay of the delay cell at ss

The first cut of the delay cell took 110 ps at coarse 0 and fine 0 (rising edge, ss, a one-cell check deck with a cellin and four ckbufs on its output, schematic), against the budget of about 85 ps. Each multiplexer took 16 ps, the fine stage 12 ps and the tap driver 14 ps.

The multiplexer gates were minimum-sized, so the 0.15 fF wire load on every net, stack nodes included, dominated their load, and the tap driver was an rvt inverter with six fins driving six tap loads. The fix sizes the zero-code path in slvt: the multiplexer input gates have four fins on each device of the data input, the output gate has seven-fin pmos and two half stacks of four fins, and the tap driver has nine slvt fins a side. The fine stage uses long-gate capacitor bits (120 nm), whose off-state load is only their overlap and fringe capacitance.

With these sizes the zero-code delay is 75.7 ps at ss in `signoff sim signoff/outquad.toml cell --corner ss` (schematic). A multiplexer takes about 10.6 ps there (one-cell check deck, schematic), which is still above its own 9 ps target.
