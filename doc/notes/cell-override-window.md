# Quiet window from the worst tap low time

A cell takes a new code at the falling edge of its own output, and its selects move one clock-to-select time later. The change is clean when the selects have moved before the next rising edge enters the cell, so the cell delay at the old code must stay under the low time of the cell's input less the clock-to-select time. The cell bench took that low time as half a period. The taps are not at 50 % duty: the lanes bench's worst lane end reads 51.86 % at ss 2.5 GHz (clean-clone run of 51e0b6a, schematic), so at ss 2.5 GHz the last code of the old safe column, coarse 4 at fine 127, was a 146.3 ps cell against a window of 146.3 ps (192.6 ps of low time less 46.3 ps of clock to select). An override written there had no margin left for mismatch or ripple.

## Fix

The window now takes the worst tap low time, the period times 1 less the worst lane-end duty less three sigma of the duty's random part. Both are constants of `benches/cell.py` with their source.

| Constant | Value | Source |
|---|---|---|
| `WORST_DUTY` | 51.86 % | lanes bench at ss 2.5 GHz, eight seeds, clean-clone run of 51e0b6a, the largest of every corner and frequency |
| `DUTY_SIGMA` | 0.517 % | the larger of the architecture's random budget (1.5 % at three sigma, 0.5 %) and the sample standard deviation of the eight seeds' random parts at the worst lane end (l2_270), lanes bench at ss 2.5 GHz on f4ec7d3 |
| `GUARD_CODES` | 1 | the safe codes stop one coarse code below the last code inside the window |

The low time is then 46.59 % of the period, 186.36 ps at 2.5 GHz and 232.95 ps at 2.0 GHz. A code is inside the window when its worst delay over both edges and both measured cells is under that low time less the clock to select. For any fine code the bench adds the largest fine span (over both cells, both edges and coarse 0 and 31) to the delay at fine 0. The computation is `low_time`, `quiet_window` and `safe_codes` in `model/cell.py`, tested in `tests/test_cell.py` with known answers, a duty above and below 50 %, guards of 0, 1 and 2 codes, a window that holds no safe code, and missing or garbled inputs.

The range sweep's own changes are still judged against half a period, because its source has a 50 % duty. That window is wider than the new one, so it judges more of the sweep's changes, not fewer.

The bench logs the whole table for its corner, with the clock to select, the low time, the limit, the last code inside and the last safe code at 2.5 and 2.0 GHz, and ends the section with the corner's row of the README's table.

## Override case

The bench then runs the line's four cells at 2.5 GHz from a source whose duty leaves tap 0 low for exactly the worst low time. The tap driver moves tap 0's duty a little, so the source is set from the range sweep's tap 0, whose low time less half its period gives the driver's share (0.56 ps at ss). The codes step from (0,0) to the last safe code for any fine code at fine 127, back to (0,0), to the last safe code at fine 0, and back to (0,0), each held two periods. From a period before the first change to the end of the run the case counts every rising edge of taps 0 to 4, after dropping pulses under 0.2 periods, lists every pulse under 0.2 periods and every pair of rising edges under half a period apart as a split pulse, and reads every cell's code back before each change. It fails on a missing edge, a split pulse, a wrong code, or a tap 0 low time more than 0.2 ps over the worst low time. Every pulse under 0.4 periods is logged. The case runs at every corner.

## Results

`signoff sim signoff/outquad.toml cell --corner ss --out /work/runs/cell-wt-ss`, tree w-cell at commit 82022b1 (schematic):

| Figure | ss |
|---|---|
| Clock to select | 46.3 ps |
| Limit at 2.5 GHz, last code inside at fine 0 and any fine code | 140.0 ps, coarse 7 and 3 |
| Limit at 2.0 GHz, last code inside at fine 0 and any fine code | 186.6 ps, coarse 12 and 8 |
| Largest fine span | 31.7 ps |
| Safe codes at 2.5 GHz, any fine code and fine 0 | coarse 0 to 2, coarse 0 to 6 |
| Safe codes at 2.0 GHz, any fine code and fine 0 | coarse 0 to 7, coarse 0 to 11 |
| Override case codes | (0,0), (2,127), (0,0), (6,0), (0,0) |
| Tap 0 low time in the case | 186.32 to 186.39 ps against 186.36 ps |
| Split pulses, missing edges, wrong codes | 0, 0, 0 |
| Shortest low and high pulse, tap 4 | 93.9 ps, 87.8 ps |
| CPU | 312 s, 3,567 time points |

## Pulses that a change shortens

A change to a shorter code shortens the pulses around it, even inside the window. Cell 1 switches while it is low, so the next rising edge leaves it earlier by the delay it lost, and tap 1's low pulse is that much shorter (138.7 ps after (2,127) to (0,0) at ss, against 186.4 ps). Each later cell takes the code a cell delay after the one before it, and its input low pulse is already short, so from cell 2 or 3 on the rising edge is inside the cell when its selects move. The edge then leaves early through the bypass, because a segment given up is bypassed by the input that is further on, and no pulse splits. The high pulse that follows is shortened as well. At ss, tap 4 had low pulses of 93.9 ps and high pulses down to 87.8 ps (0.22 periods) after both steps down, with one rising edge in every period on every tap.

The architecture asks that a code change never shorten a pulse, and the divider and the lane flops see these pulses. The search and tracking move the line by one step at a time, but an override written far below the code in force, the release of an override (which restarts the search from minimum delay) and a restart all step down at once. The case logs these pulses and does not fail on them: how short a pulse the divider and the lane flops take is not measured by any bench here.
