# Table run's hold for long codes

The first loop bench run at ss (`signoff sim signoff/outquad.toml loop --corner ss`, 2.5 GHz, schematic) stopped in the coarse table run, because cell 2 still held code (4, 127) when the edge measured for (4, 64) passed it. The run holds a code for two reference periods when the cell may be longer than half a period less the clock to select, and that bound took the cell bench's 75 ps plus 10 ps a coarse step with no allowance for the fine code. At ss the zero-code delay is 85 ps and the fine stage adds about 31 ps at fine 127, so coarse 4 at fine 127 (about 148 ps, plus 47 ps clock to select) was already past the 200 ps half period.

The bound now takes 90 ps plus 10 ps a coarse step and 0.25 ps a fine code, with 60 ps clock to select, for the coarse run. The fine run is scheduled from the delays and the clock to select that the coarse run has just measured, with a 15 ps margin, so the fine tables near lock keep one period a code where they can. The fine span is now taken at coarse 0, where fine 127 stays inside the window at every corner. Every window is still checked to hold its code at both cells' input and output edges, so a bound that is too short stops the run rather than giving a wrong delay.
