# Quiet window from the worst tap low time

A cell takes a new code at the falling edge of its own output, and its selects move one clock-to-select time later. The change is clean when the selects have moved before the next rising edge enters the cell, so the cell delay at the old code must stay under the low time of the cell's input less the clock-to-select time. The cell bench took that low time as half a period. The taps are not at 50 % duty: the lanes bench's worst lane end reads 51.86 % at ss 2.5 GHz (clean-clone run of 51e0b6a, schematic), so at ss 2.5 GHz the last code of the old safe column, coarse 4 at fine 127, was a 146.3 ps cell against a window of 146.3 ps (192.6 ps of low time less 46.3 ps of clock to select). An override written there had no margin left for mismatch or ripple.

## Fix

The window now takes the worst tap low time, the period times 1 less the worst lane-end duty less three sigma of the duty's random part. Both are constants of `benches/cell.py` with their source.

| Constant | Value | Source |
|---|---|---|
| `WORST_DUTY` | 51.93 % | lanes bench at ss 2.5 GHz, eight seeds, with the load strobe of a period and a half, the largest of every corner and frequency |
| `DUTY_SIGMA` | 0.548 % | the larger of the architecture's random budget (1.5 % at three sigma, 0.5 %) and the sample standard deviation of the eight seeds' random parts at the worst lane end (l2_270), lanes bench at ss 2.5 GHz with the load strobe of a period and a half |
| `GUARD_CODES` | 1 | the safe codes stop one coarse code below the last code inside the window |

The low time is then 46.43 % of the period, 185.70 ps at 2.5 GHz and 232.13 ps at 2.0 GHz. The constants were 51.86 % and 0.517 % (a low time of 186.36 ps at 2.5 GHz) until the load strobe's extension added devices to the divider, which moved the draw of every offset parsed after it, the spine's among them (`doc/notes/startup-load.md`); the results below are from those constants. A code is inside the window when its worst delay over both edges and both measured cells is under that low time less the clock to select. For any fine code the bench adds the largest fine span (over both cells, both edges and coarse 0 and 31) to the delay at fine 0. The computation is `low_time`, `quiet_window` and `safe_codes` in `model/cell.py`, tested in `tests/test_cell.py` with known answers, a duty above and below 50 %, guards of 0, 1 and 2 codes, a window that holds no safe code, and missing or garbled inputs.

The range sweep's own changes are still judged against half a period, because its source has a 50 % duty. That window is wider than the new one, so it judges more of the sweep's changes, not fewer.

The bench logs the whole table for its corner, with the clock to select, the low time, the limit, the last code inside and the last safe code at 2.5 and 2.0 GHz, and ends the section with the corner's row of the README's table.

## Override case

At ss the bench then runs the line's four cells at 2.5 GHz from a source whose duty leaves tap 0 low for exactly the worst low time. The tap driver moves tap 0's duty a little, so the source is set from the range sweep's tap 0, whose low time less half its period gives the driver's share (0.56 ps at ss). The codes step from (0,0) to the last safe code for any fine code at fine 127, back to (0,0), to the last safe code at fine 0, and back to (0,0), each held two periods. From a period before the first change to the end of the run the case counts every mid-rail rising crossing of taps 0 to 4 against tap 0's, from each tap's edge after tap 0's first to its edge after tap 0's last. The run ends at the code it starts from, so a change that lengthens or shortens the line for a while moves no edge in or out of the count, and an extra edge is a split pulse and a lost one a missing edge. The case also reads every cell's code back before each change. It fails on a split or missing edge, a wrong code, or a tap 0 low time more than 0.2 ps over the worst low time, and it logs every pulse under 0.4 periods, marking those under 0.2 periods. The count is `edge_counts` in `model/cell.py`, tested in `tests/test_cell_resolution.py` with a line that stretches and comes back, a split pulse, a swallowed pulse, a shortened pulse, a run that ends at another code and garbled input.

The case runs at ss only. The README keeps an override inside the ss columns at every corner, and at tt and ff the step to zero from those corners' own last codes at fine 0 loses an edge (below), so their columns are not the ones to keep. It costs 312 CPU s at ss and would cost 379 and 421 CPU s at tt and ff, and the faults check reruns the bench at every corner. At tt and ff the log says that the case is not run there.

## Results

`signoff sim signoff/outquad.toml cell --corner CORNER`, tree w-cell, schematic. The ss run is at commit 82022b1 and the tt run at the same code; both ran the case at their corner, and their case logs were judged again with the edge count of commit ea0920e from the runs' own waveforms (the ss figures below and the tt count). The ff run is at commit ea0920e, before the case was limited to ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| Clock to select | 36.3 ps | 46.3 ps | 31.2 ps |
| Largest fine span | 29.7 ps | 31.7 ps | 30.9 ps |
| Limit at 2.5 GHz, last code inside at fine 0 and any fine code | 150.1 ps, coarse 13 and 8 | 140.0 ps, coarse 7 and 3 | 155.2 ps, coarse 18 and 13 |
| Limit at 2.0 GHz, last code inside at fine 0 and any fine code | 196.7 ps, coarse 21 and 16 | 186.6 ps, coarse 12 and 8 | 201.8 ps, coarse 27 and 21 |
| Safe codes at 2.5 GHz, any fine code and fine 0 | coarse 0 to 7, 0 to 12 | coarse 0 to 2, 0 to 6 | coarse 0 to 12, 0 to 17 |
| Safe codes at 2.0 GHz, any fine code and fine 0 | coarse 0 to 15, 0 to 20 | coarse 0 to 7, 0 to 11 | coarse 0 to 20, 0 to 26 |
| Override case codes | (7,127), (12,0) | (2,127), (6,0) | (12,127), (17,0) |
| Tap 0 low time in the case (target 186.36 ps) | 186.29 to 186.37 ps | 186.32 to 186.39 ps | 186.25 to 186.40 ps |
| Rising edges of taps 1 to 4 against tap 0 | tap 4 one short | all equal | tap 4 one short |
| Shortest low and high pulse on tap 4 | 72.8 ps, 38.2 ps | 93.9 ps, 87.8 ps | 56.3 ps, 27.6 ps |
| Case CPU s and time points | 379, 3,752 | 312, 3,567 | 421, 3,749 |

At tt the step from (12,0) to (0,0) left tap 3 with a high pulse of 82 ps (0.21 periods) that cell 4 swallowed, and at ff the step from (17,0) left tap 3 with one of 38 ps that cell 4 swallowed. The steps from the any-fine codes, (7,127) at tt and (12,127) at ff, kept every edge but left tap 4 with high pulses of 38 and 28 ps. No cell read back a wrong code at any corner.

The bench as it stands, with the case at ss only (commit 1e8145b), was run once more at ss (`signoff sim signoff/outquad.toml cell --corner ss`, schematic). It gave the same three figures, table, codes, edge counts and pulse widths, with 1,579, 1,143 and 383 CPU s for the range sweep, the resolving deck and the case on a machine with little else running.

## Pulses that a change shortens

A change to a shorter code shortens the pulses around it, even inside the window. Cell 1 switches while it is low, so the next rising edge leaves it earlier by the delay it lost, and tap 1's low pulse is that much shorter (138.7 ps after (2,127) to (0,0) at ss, against 186.4 ps). Each later cell takes the code a cell delay after the one before it, and its input low pulse is already short, so from cell 2 or 3 on the rising edge is inside the cell when its selects move, and the high pulse after it is shortened too. At tap 4 the low and high pulses together lose about the delay that the whole line loses (four times 47 ps at ss). While a pulse in flight is long enough, the edge leaves early through the bypass, because a segment given up is bypassed by the input that is further on. When the pulse in flight is short, the multiplexer moves to a bypass whose input has already gone low again and the pulse is lost, as at tt and ff. The quiet window holds each cell's input at the tap's low time, which is true for cell 1 and for a change of one step, but not for cells 2 to 4 after a large step down.

The architecture asks that a code change never shorten a pulse, and the divider and the lane flops see these pulses. The search and tracking move the line by about one step at a time. An override written far below the code in force, the release of an override (which restarts the search from minimum delay) and a restart all step down at once. At ss the case keeps every edge with pulses of 88 ps or more at the README's safe codes. The window alone does not bound the step, so the tt and ff columns it gives are not safe for a step to zero.

## The ss codes at tt and ff

The case was run once more at tt and ff with the ss codes, (2,127) and (6,0), outside the bench, by a scratch script that builds, runs and judges the case's deck with the bench's own functions (`job`, `judge_duty`) on the headers and cells of the tt and ff runs above, tree w-cell at commit 1e8145b, schematic.

| Figure | tt | ff |
|---|---|---|
| Rising edges of taps 1 to 4 against tap 0 | all equal | all equal |
| Shortest low pulse on taps 1 to 4, step from (2,127) | 144.8, 103.7, 87.5, 76.5 ps | 145.7, 105.3, 74.1, 64.4 ps |
| Shortest low pulse on taps 1 to 4, step from (6,0) | 149.1, 112.6, 95.4, 94.9 ps | 155.3, 124.5, 93.9, 80.0 ps |
| Shortest high pulse on tap 4 | 158.0 ps | 171.6 ps |
| CPU s and time points | 380, 3,540 | 392, 3,537 |

The ss codes keep every edge at all three corners. At tt and ff they still leave low pulses under 0.2 periods (80 ps at 2.5 GHz) on tap 4, and on tap 3 at ff, down to 64.4 ps, because the faster cells pass a shorter pulse before they take the code. Whether the divider and the lane flops count such a pulse is not known here, so a large step down is best avoided at any corner.
