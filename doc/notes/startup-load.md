# Start-up load of cell 1

Cell 1's twelve retime flops take the logic's code through their load enable, which the divider's load strobe drives, and they capture at the falling edges of tap 1. The strobe is timed from tap 0, so where tap 1's falling edges lie inside it depends on cell 1's delay, which is set by the code that the flops already hold.

## Failure

With a strobe of one reference period, exactly one falling edge of tap 1 lies inside each strobe. A delay that puts that edge at the strobe's rise puts the edge one period earlier at its fall, so neither capture sees the enable with its setup and hold. The single pass devices of the flop's enable hand `dm` back to `q` during such a capture, so a bit that must fall stays high, and the edge meets the strobe the same way at every strobe because the delay does not change. A power-up that leaves the flops at such a code leaves the line long, and the search from minimum delay then starts from a line of two or more periods.

The startup bench (`benches/startup.py`) runs the top level with the logic's pin loads as kit cells, the receiver settled, the divider one period before its load strobe and every retime flop at a long code, and counts the strobes, from the second on, after which cell 1 does not hold the code at its pins. On the circuit with the strobe of one period (`signoff sim signoff/outquad.toml startup --corner ss` and `--corner tt`, commit fb1471a, schematic, 2.5 GHz):

| Corner | Flops start at | Code pins | Tap 1 falls, from the strobe's rise | Strobe width | Cell 1 after both strobes | Line at the end, against one period |
|---|---|---|---|---|---|---|
| ss | coarse 19, fine 23 | coarse 2, fine 3 | -9.5 and +390.5 ps | 386.1 ps | coarse 19, fine 23 | +556.8 ps |
| tt | coarse 28, fine 23 | coarse 5, fine 19 | +14.0 and +414.1 ps | 391.3 ps | coarse 29, fine 23 | +595.9 ps |

At tt cell 1 took the one bit that had to rise and kept every bit that had to fall.

## Fix

The load strobe now stays high for a period and a half. A third flop in the divider, on the other clock phase, holds the strobe flop's output half a period longer, and the strobe is high while either output is low (`doc/notes/periphery-blocks.md`, Divider). With the strobe's rise at time zero, tap 1 falls at some time p inside the first period and again at p plus one period. When p is under half a period both falls are inside the strobe, one at p after its rise and the other half a period less p before its fall, so the better of the two has a quarter period or more on both sides. When p is half a period or more, the first fall alone is inside, with half a period or more on both sides. A quarter period is 100 ps at 2.5 GHz, several times the enable's setup and hold, and a second capture of a code already taken changes nothing, since `d` and `q` then agree. In lock the first capture lies where it did, so the code reaches the line at the same edge as before.

Two forms were tried and not kept:

- A flop on the same phase, one period behind the strobe flop, with a NAND of the two outputs. The strobe flop's output rises at once on the clock edge and the delayed flop's output falls two stages later, so the two overlapped by nothing and the strobe would dip at the middle edge.
- The extension on the other phase with the NAND of the two flop outputs driving `load` directly. The strobe ends while the strobe flop's output floats, and the NAND's fall coupled that output down to 0.56 V through the gate overlap, so the strobe ended slowly and read 48 mV 30 ps after its fall at tt. Each output now drives a one-fin inverter and the gate takes the inverted copies.

A bank of twelve retime flops on tap 0 ahead of cell 1 would also have fixed the timing, at 216 more devices in every deck of the whole circuit, about 8 % of its CPU, against 19 in the divider.

## The bench

The startup deck is the top level as the lanes bench builds it, with the logic's pins as kit cells: a BUFx2_ASAP7_75t_R holding each code pin, clk_logic into a BUFx4_ASAP7_75t_R and `late` into the D pin of a DFFHQNx1_ASAP7_75t_R clocked from that buffer. The forwarded clock is 200 mVpp with 20 ps edges through 50 ohm, and there is no mismatch. The receiver starts from its settled state, the divider one period before its load strobe with the strobe low, the code pins at their levels and every retime flop of the line at the start code. The run lasts 12 periods and holds two strobes. The bench reads cell 1's and cell 4's codes half a period after each strobe's fall, logs where tap 1 falls around each strobe, and prints `load_misses`, the count of strobes from the second on after which cell 1 does not hold the code at its pins, and `line_error_ps`, the line at the run's end against one period. The row `startup_load` holds `load_misses` at 0 at tt and ss, 2.5 GHz. The measurements are `model/startup.py`, tested in `tests/test_startup.py`.

The strobe now rises 14 to 27 ps later than before (ck to load in the divider check, against the table above it in `doc/notes/periphery-blocks.md`), so at ss coarse 19 put tap 1's falling edge 37.0 ps before the strobe's rise and no longer at it. The bench's start code at ss is coarse 23, fine 23, which puts it 5.6 ps before, and coarse 28, fine 23 still puts it 10.7 ps before at tt.

The deck takes the power deck's `abstol=1e-10 vntol=1e-5`. Run beside each other on one tree at tt, the deck took 252 CPU s and 11,120 iterations with them and 503 s and 23,605 iterations without, with the same strobes to 0.1 ps, tap 1's falls within 0.12 ps and the same codes. The line at the end read +0.63 ps against +0.3 ps.

A code left at time zero moves the nodes set there at the first step: with every flop at coarse 31, fine 127, the strobe net rose from 0 to 0.40 V in the first femtoseconds and fell below half the supply within 1 ps (ss, 2.0 GHz). The bench reads its waves from a tenth of a period on.

## Results

The divider's check passes at tt, ss and ff at 1.5 and 3.0 GHz with the strobe 1.455 to 1.490 periods wide (`doc/notes/periphery-blocks.md`, Present figures).

The startup bench on the mended circuit (`signoff sim signoff/outquad.toml startup --corner ss` and `--corner tt`, the tree of 8922cdd, schematic, 2.5 GHz):

| Corner | Flops start at | Code pins | Tap 1 falls, from the strobe's rise | Strobe width | Cell 1 after the first strobe | Misses from the second strobe on | Line at the end |
|---|---|---|---|---|---|---|---|
| ss | coarse 23, fine 23 | coarse 2, fine 3 | -5.6 and +394.5 ps | 588.0 ps | coarse 2, fine 3 | 0 | -0.3 ps |
| tt | coarse 28, fine 23 | coarse 5, fine 19 | -10.6 and +389.4 ps | 592.8 ps | coarse 5, fine 19 | 0 | +0.6 ps |

In both runs the code was taken at the falling edge 394.5 and 389.4 ps into the strobe, after the one at its rise, and cell 4 held it after the second strobe.

`make startup-sweep` (`benches/startup_sweep.py` over `tests/cases/startup_sweep.csv`, on the tree of 8922cdd, schematic) ran the bench from the longest code, from codes that put a falling edge of tap 1 at the strobe's rise, and from code zero, whose second capture comes at the strobe's fall, at tt, ss and ff and at 2.0 and 2.5 GHz, at two crossings, and as power-ups from zero under four mismatch draws with a sine and with 20 ps edges at the pad. The codes were chosen from the committed delay tables and the strobe's measured delay from tap 0. In the power-ups the supplies ramp from zero in 0.5 ns with no initial condition, the runs last 10 ns, and the first strobe, during the ramp, is not judged. The bench's log line of those seven runs failed on a strobe that came before any rise of tap 0, so their waves were read again with `read_run` of the bench as committed in 28140c2 (no run was repeated):

| Run | Corner, clock | Start | Code pins | Misses from the second strobe on | Line at the end | Tap 1 falls around the first strobe whose code is read, from its rise (strobe width) |
|---|---|---|---|---|---|---|
| tt_2.0_longest | tt, 2 GHz | coarse 31, fine 127 | coarse 7, fine 75 | 0 | +0.4 ps | strobe 1: -418.4, -18.8, +481.2, +820.6 (741.6 ps) |
| tt_2.5_longest | tt, 2.5 GHz | coarse 31, fine 127 | coarse 5, fine 19 | 0 | +0.6 ps | strobe 1: -319.1, +30.9, +245.4, +645.5 (591.8 ps) |
| tt_2.5_zero | tt, 2.5 GHz | coarse 0, fine 0 | coarse 5, fine 19 | 0 | +0.6 ps | strobe 1: -187.0, +213.0, +647.8 (594.1 ps) |
| ss_2.0_rise | ss, 2 GHz | coarse 27, fine 117 | coarse 3, fine 76 | 0 | +1.0 ps | strobe 1: -435.0, -1.0, +499.1, +798.2 (737.6 ps) |
| ss_2.0_longest | ss, 2 GHz | coarse 31, fine 127 | coarse 3, fine 76 | 0 | +1.0 ps | strobe 1: -401.2, +32.8, +297.4, +797.7 (737.0 ps) |
| ss_2.0_zero | ss, 2 GHz | coarse 0, fine 0 | coarse 3, fine 76 | 0 | +1.0 ps | strobe 1: -241.6, +258.3, +800.5 (739.8 ps) |
| ss_2.5_longest | ss, 2.5 GHz | coarse 31, fine 127 | coarse 2, fine 3 | 0 | -0.3 ps | strobe 1: -301.7, +82.8, +244.5, +622.3 (587.2 ps) |
| ff_2.0_longest | ff, 2 GHz | coarse 31, fine 127 | coarse 8, fine 116 | 0 | +0.3 ps | strobe 1: -423.4, -43.5, +456.6, +833.3 (744.0 ps) |
| ff_2.5_rise | ff, 2.5 GHz | coarse 31, fine 95 | coarse 5, fine 79 | 0 | +0.4 ps | strobe 1: -331.6, -1.4, +398.6, +658.4 (594.0 ps) |
| ff_2.5_longest | ff, 2.5 GHz | coarse 31, fine 127 | coarse 5, fine 79 | 0 | +0.4 ps | strobe 1: -323.8, +6.5, +406.5, +658.2 (593.8 ps) |
| ss_cold_2.5_rise | ss_cold, 2.5 GHz | coarse 23, fine 23 | coarse 2, fine 3 | 0 | -37.0 ps | strobe 1: -24.7, +375.3, +619.6 (589.6 ps) |
| ff_lowv_hot_2.5_longest | ff_lowv_hot, 2.5 GHz | coarse 31, fine 127 | coarse 5, fine 79 | 0 | +57.7 ps | strobe 1: -312.7, +33.2, +262.5, +663.0 (592.6 ps) |
| tt_2.5_power_up_1_sine | tt, 2.5 GHz | power-up, seed 1, sine | coarse 5, fine 19 | 0 | +2.2 ps | strobe 2: -386.1, -29.1, +354.3, +674.5 (620.1 ps) |
| tt_2.5_power_up_2_edges | tt, 2.5 GHz | power-up, seed 2, 20 ps edges | coarse 5, fine 19 | 0 | +2.1 ps | strobe 2: -41.7, +354.9, +657.9 (605.9 ps) |
| ss_2.5_power_up_1_sine | ss, 2.5 GHz | power-up, seed 1, sine | coarse 2, fine 3 | 0 | +1.0 ps | strobe 2: -39.4, +344.4, +662.9 (627.5 ps) |
| ss_2.5_power_up_3_sine | ss, 2.5 GHz | power-up, seed 3, sine | coarse 2, fine 3 | 0 | -1.7 ps | strobe 2: -367.7, +11.4, +399.7, +655.5 (619.5 ps) |
| ss_2.5_power_up_2_edges | ss, 2.5 GHz | power-up, seed 2, 20 ps edges | coarse 2, fine 3 | 0 | +1.2 ps | strobe 2: -131.9, +261.6, +642.6 (609.7 ps) |
| ff_2.0_power_up_1_sine | ff, 2 GHz | power-up, seed 1, sine | coarse 8, fine 116 | 0 | +1.0 ps | strobe 2: -114.6, +372.9, +841.5 (752.1 ps) |
| ff_2.0_power_up_2_edges | ff, 2 GHz | power-up, seed 2, 20 ps edges | coarse 8, fine 116 | 0 | +2.5 ps | strobe 2: -60.3, +437.3, +841.1 (753.6 ps) |

Cell 1 held the code at its pins after every judged strobe of every run. The closest captures were a falling edge 1.0 ps before the strobe's rise (ss, 2.0 GHz) and 1.4 ps before it (ff, 2.5 GHz), each followed by one 399 to 499 ps inside it that took the code, and in the power-up under seed 3 at ss the first judged strobe met a falling edge 11.4 ps after its rise and took the code at the next. The line at the end is against the code at the pins, which is a lock code of ss and ff and not of the crossings, so it reads -37.0 ps at ss_cold and +57.7 ps at ff_lowv_hot.

Not run: the passive crossings, mismatch draws with a start code, and the power-up at ff 2.5 GHz or at tt and ss 2.0 GHz.
