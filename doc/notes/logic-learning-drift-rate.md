# Learned carry steps came out short under fast drift

The logic learns a coarse step from the mean fine code in the last settled window before a carry and the first settled window after it. Under drift the fine code also moves between the two windows, and this adds to the measured step with the sign of the drift, so every later carry across that class lands off by the same amount.

The logic bench (`tb/run_logic.py`, RTL in Icarus against the edge model) scales the whole line from 1.0 to 0.8, 1.2 and back, and the reverse, at 2.0 GHz. These runs used provisional tables that are not committed: one set made from the behavioural loop bench's corner lines, the other from the cell bench figures in the README with an assumed slew offset of 0.3 ps (tt), 0.5 ps (ss) and -0.3 ps (ff).

| Ramp, logic cycles per unit of scale | Line drift | Tables | Worst line error with lock high |
|---|---|---|---|
| 6000 | 0.083 ps a cycle (21 ps/us) | behavioural, tt | 5.23 ps (class 1 learned as 30 LSB against 33) |
| 15000 | 0.033 ps a cycle (8 ps/us) | behavioural, tt, ss, ff | 2.68, 2.66, 2.67 ps |
| 15000 | 0.033 ps a cycle (8 ps/us) | README figures, tt, ss | 3.36, 3.53 ps (class 1 learned as 25 LSB against 27.4 at tt) |
| 40000 | 0.0125 ps a cycle (3 ps/us) | behavioural, tt, ss, ff | 2.60, 2.28, 2.42 ps |
| 40000 | 0.0125 ps a cycle (3 ps/us) | README figures, tt, ss, ff | 2.65, 3.03, 2.21 ps |

The RTL is left as it is. Temperature and a slow supply move the line by far less than 1 ps/us, which is over a thousand times slower than the bench's ramp, so the bench ramps at 40000 cycles per unit of scale (the rate was 15000, the behavioural loop bench's, until the runs above). Note that the margin is small even there. A line error of about 1 ps comes from the detector and slew offsets alone, and the 3.03 ps at ss came from a carry that landed 1.3 LSB below a dither code already at -1.66 ps.

## Run with the model bench's tables

The first tables from the model bench (tt and ss, written from the loop bench's runs at 2.5 GHz, schematic, with fine tables at coarse 3 and 4 only) were run through the tt and ss corner cases and the tt common cases of the bench at 40000 cycles per unit. The ff table did not exist yet. Every cold start, out-of-band start and common case passed, but all four drift cases failed their 3 ps check: 4.90 ps at tt in both patterns, 3.65 and 3.55 ps at ss. At tt a carry from 11 to 10 (class 0, a repeat crossing with lock high) landed at -4.75 ps from a dither code at -0.42 ps.

The cause is in the table, not in the drift rate. The coarse steps at tt spread from 6.02 to 6.47 ps within class 0 alone (4 to 5 is 6.05 ps, 14 to 15 is 6.47 ps), which is up to 1.9 LSB on the line, while the logic keeps one step for each class. The class model holds only while the segment residue dominates the spread. The miss stays listed. Note that the drift also takes the lock to coarse codes far from the two fine tables, where the model uses the fine table of coarse 4.

With the span tables of all three corners the same drift cases showed that most of these misses came from the direction of the carry rather than from the class, since a step learned on the way up was used on the way down. The fix and its figures are in `doc/notes/logic-carry-fine-range.md`.
