# Segment overhead

With the unit's nand input smaller than the multiplexer's input gate (two-fin pmos and three-fin stack against four and five), the first coarse step at ss was 13.5 ps for a unit delay of 10.7 ps (one-cell check deck, coarse 1 against coarse 0, schematic). Each selected segment added 2.7 ps more than its units, so the step from 15 to 16 would have shrunk to about 3 ps.

The last unit of a segment drove the larger multiplexer input, and the multiplexer's b input saw the slow edge of a unit while its a input saw the sharp edge of the previous multiplexer. The fix gives the unit nand exactly the multiplexer's input gate (four-fin pmos, four-fin data device and an eight-fin device on the static input), so the last unit of a segment drives the same load as every other unit.

In `signoff sim signoff/outquad.toml cell --corner ss` (schematic) a segment now adds about 0.9 ps to its units (a fit of all 32 coarse delays). The steps run from 5.7 ps (15 to 16) to 9.8 ps, all positive.
