# Split fine stage and tap 0 output path

## Fine stage

The seven binary-weighted capacitor bits are split in two equal halves, one on each of two nodes of opposite polarity (bank1 and bank2). Each bit stays a complementary pair, an NMOS on the inverted bit and a PMOS on the bit, and both halves share the plate drivers. A rising edge at the cell input discharges bank1 and charges bank2, a falling edge does the reverse, so each edge passes one rising and one falling half and the pmos-to-nmos ratio of the bank drivers drops out of the difference between edges.

| Stage | Input, output | Size (slvt) | Purpose |
|---|---|---|---|
| First driver | in, bank1 | 10/10 fins | Drives the first half bank, loads the last multiplexer as before |
| Buffer | bank1, mid1, mid2 | 10/10 then 5/5 fins | Gives the second driver a sharp input. Its first gate equals the output inverter's, so both bank nodes carry one load |
| Second driver | mid2, bank2 | 8/8 fins | Drives the second half bank |
| Output inverter | bank2, out | 10/10 fins | Drives the tap driver and keeps the tap edge apart from the code |
| Tap driver | out, tap | 9/9 fins | Six tap loads and the tap wire |

The fine stage has five inversions and the tap driver one, so the cell stays non-inverting. Each half of bit k (k from 1 to 6) has 2^(k-1) fins at 120 nm, and each half of bit 0 has one fin at 60 nm. The second driver is two fins smaller than the first because the multiplexer's output edge is slower than the buffer's and stretches the first half a little (see Second driver of the split fine stage).

## Results

All figures are from the schematic, each from the cell bench at the corner named (2.0 GHz, the bench's own tap loads, with a ckbuf standing in for the spine root). You can repeat a column with `signoff sim signoff/outquad.toml cell --corner ss`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Zero-code delay (ps) | 69.6 | 89.4 | 58.7 |
| Largest coarse step (ps) | 7.40 | 9.68 | 6.47 |
| Fine span at coarse 0, rise and fall (ps) | 28.58, 28.87 | 31.22, 31.29 | 29.96, 30.21 |
| Fine span at coarse 31, rise and fall (ps) | 28.92, 28.70 | 31.23, 31.40 | 30.97, 30.48 |
| Fine LSB, largest span / 127 (ps) | 0.228 | 0.247 | 0.244 |
| Rise minus fall of the fine increments, fine 16 to 112, coarse 0 (ps) | -0.15 to -0.06 | -0.12 to 0.11 | -0.03 to 0.13 |
| The same at coarse 31 (ps) | 0.05 to 0.54 | 0.00 to 0.31 | -0.07 to 0.02 |
| Rise minus fall of the cell, fine 16 to 112, coarse 0 (ps) | 1.34 to 1.43 | 1.55 to 1.78 | 1.50 to 1.66 |
| The same at coarse 31 (ps) | -1.54 to -1.06 | 3.62 to 3.93 | -3.89 to -3.79 |
| spare_low_steps | 4.11 | 1.09 | 6.39 |
| spare_high_steps | 24.8 | 27.8 | 21.4 |
| fine_cover_steps | 3.86 | 3.22 | 4.63 |
| CPU (s) and time points | 646, 15,187 | 649, 15,188 | 698, 15,185 |

The fine code no longer moves one edge against the other at coarse 0, where the increments agree within 0.15 ps at every corner. At coarse 31 the second cell shows up to 0.54 ps at tt and 0.31 ps at ss, against the duty budget's 0.3 ps a cell, with no pattern over the codes (0.38, 0.54 and 0.05 ps at fine 16, 64 and 112 at tt). The first cell of the same runs, which is the same circuit at the same code, gives -0.07 to 0.17 ps there at every corner, and the two cells differ by up to 0.4 ps at coarse 0 as well, so this spread is the bench's resolution for a difference of increments rather than a property of the stage. A one-cell check deck (a multiplexer driven through a tap driver, the fine stage, the tap driver and the six line loads with a 20/20-fin root, 1 ps maximum step, schematic) gives at most 0.13 ps at ss and 0.10 ps at tt over fine 16 to 112, with either multiplexer input selected.

The rest of the cell's rise minus fall comes from the coarse line. In the same check deck one multiplexer delays the rising edge 0.30 ps more than the falling edge at ss (0.27 ps at tt), which gives about 1.5 ps over five, while the fine stage and tap driver add between -0.06 and 0.11 ps at ss. The old single-driver fine stage had offset this with -1.2 ps of its own at fine 0 and had lost it by fine 112 (same check deck, ss).

The fine stage and tap driver take 31.8 ps of the zero-code delay at ss (check deck, multiplexer output to tap, bench loads), against 38 ps allotted. The rest of the 89.4 ps is the five multiplexers, 11.5 ps each in this bench. With multiplexers at their 9 ps target the zero-code delay at ss would be about 77 ps, an estimate that no run has checked.

## Receiver output path

The receiver's restoring inverter now drives a second restoring inverter (7/4 fins, slvt, like the last multiplexer's output stage), then a fine stage at code 64 with its bits tied to the rails, then a tap driver. Tap 0 thus leaves through the same stages and loads as tap 4. The extra restoring inverter keeps the number of inversions odd, so tap 0 is low at DC and the receiver keeps its polarity.

Every tap drives the same six loads in the core: the next cell's input (a cellin on tap 4), a spine root (the spine on taps 0 to 3, a dummy on tap 4), the clock pin of one detector and the data pin of another, a divider clock pin or its ckbuf dummy, and a local clock buffer (the driving cell's own, or a dummy on tap 0).

The slews were checked in a core deck at 2.5 GHz: the receiver driven from a 50 ohm source with 200 mVpp and 20 ps edges, codes held on the line from the start, spine roots with a 20/20-fin first stage on taps 0 to 4 and a 20 fF branch on taps 0 to 3, and one wire load on every tap (the line's and cell's duplicate tap loads taken out). The 20 to 80 % slews are averaged over the last ten periods of a 30-period run (schematic).

| Corner, code | Tap 0 rise, fall (ps) | Tap 4 rise, fall (ps) | Tap 0 less tap 4, rise and fall (ps) |
|---|---|---|---|
| tt, coarse 4 fine 34 (line 402.1 ps) | 7.09, 5.55 | 6.96, 5.54 | 0.13, 0.01 |
| ss, coarse 0 fine 43 (line 385.9 ps) | 9.59, 6.68 | 9.49, 6.83 | 0.10, -0.15 |
| ff, coarse 6 fine 31 (line 380.2 ps) | 6.21, 5.02 | 6.15, 5.01 | 0.06, 0.01 |

The slews agree within 0.15 ps at every corner, against the 1 ps allowed. The line length is tap 4 less tap 0 on the rising edge, within 20 ps of the 400 ps period, and the tap slews do not depend on the code because the output inverter stands between the bank and the tap driver. The tap driver keeps its 9/9 fins with the larger root. In the same runs the duty cycle of tap 0 is 50.27 %, 50.46 % and 50.13 % at tt, ss and ff, and that of tap 4 is 49.08 %, 49.07 % and 49.60 %, which is mostly the coarse line's rise minus fall over four cells.

## Not run

When the runs above were made, the cell bench had not been run at ss 0 C or at the crossings, and it loaded each tap with a ckbuf in place of the spine root. The receiver block check, the lanes bench and the loop bench had not been run with the new receiver, and the receiver block check did not yet include the fine stage's schematic.

Since then the cell bench loads every tap with the real root and its branch (Cell bench, section Tap loads), and its crossing runs are in Crossing runs. The receiver block check includes the fine stage, and the lanes and loop bench figures with this receiver are in the README (Results). The slew table above is from the core deck with the 20/20-fin rvt root, before the root moved to 17/17 slvt fins, and it was not rerun with the present root.
