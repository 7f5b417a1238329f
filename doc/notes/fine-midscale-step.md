# Fine stage at the middle code, ss

The closed transistor loop at ss (`signoff sim signoff/outquad.toml loop --corner ss`, 2.5 GHz, schematic, the runs of `doc/notes/model-trajectory.md`) passed fine 63 on its way up and came back down to 64, all at coarse 0. The line errors over each code's tap-4 rises were:

| Fine code | Cycle | Line error |
|---|---|---|
| 59 | 1 | -4.649 ps |
| 63 | 2 | -0.164 ps |
| 64 | 9 | -0.838 ps |
| 65 | 7, 8 | +0.281, +0.279 ps |

Code 63 reads 0.67 ps longer than code 64, where one LSB (about 1.0 ps on the line at ss) more was expected, so the line steps back by about 1.7 LSB where the fine code's top bit turns on and the six bits below it turn off. The same run with the 6 LSB preset gave -0.165 ps at 63 (cycle 1) and -0.838 ps at 64, so it is not a one-off. The tt and ff runs did not pass that code. The cell bench logs the fine increments over 8 codes, and the tables take a code every 4, so neither would show a step back of under 2 LSB at one code.

What it does to the loop: a code that reads later than the code above it can make a second pair of codes where the detector turns from early to late. Here the threshold lies between 64 and 65, above both 63 and 64, so both read early and the loop turns once, at 64/65. Were the threshold between -0.84 and -0.16 ps, 63 would read late and 64 early, and the loop could settle at 62/63 or at 64/65, either within about 1 ps of the threshold, so the static phase error would still hold.

Not yet traced. The likely cause is the bit weights at the split: the top bit's capacitance on the two bank nodes against the sum of the six below it, at ss, where the fall increments from fine 12 to 16 also run short (`doc/notes/tables-time-step.md`). The cell bench does not yet measure a single-code step at 63/64, and no row of the specification asks for monotonicity, so this is kept here rather than in `signoff/pending`.
