# Periphery blocks

The receiver, detector, divider, spine root and spine are hand-sized transistor blocks on the ASAP7 kit models. Each has a block check under `benches/blocks/`, a command bench of the configuration `signoff/crossings/crossings.toml`, which you run through signoff at one or more corners, for example `signoff sim signoff/crossings/crossings.toml pd --corner tt,ss`, or at tt, ss and ff with `make blocks`. A check takes its models, corner and leaf cells from signoff's header and netlist, writes its decks, logs and waveforms to its run folder, prints its figures as `name = value` and exits non-zero when a run fails or a target is missed. Every figure below is from the schematic.

The tables in the sections on each block were printed by the earlier form of the checks (`python3 benches/blocks/NAME.py CORNER`, which wrote its own corner header), on the first netlists: a tap driver of eight slvt fins a side, a local clock buffer of four rvt fins a side, the first receiver and the first spine root, and the divider's clock net and the spine's far ends loaded twice. They are kept as the history of each block. The figures of the netlists as they stand now are in Present figures.

| File | Transistors | Instantiates | Leaf block |
|---|---|---|---|
| spice/rx.sp | 7, a fine stage and a tapdrv | fine, tapdrv | no |
| spice/pd.sp | 33 | nothing | yes |
| spice/div8.sp | 93 (91 and a ckbuf) | ckbuf | no |
| spice/root.sp | 4 | nothing | yes |
| spice/spine.sp | 48 (12 roots) | root | no |

## Receiver

The forwarded clock is coupled by a 100 fF capacitor onto the input of a four-fin inverter, which a 20 kohm feedback resistor holds at its trip point. A two-fin inverter restores the edge. A weak extra pmos (one fin, 40 nm) on it shifts its trip point by a few millivolts, so a receiver without input rests with tap 0 low and not half-way. The time constant of the coupling network is 2 ns (Rf times Cc), shortened by the gain of the input inverter. A second restoring inverter (7/4 slvt fins, like the last multiplexer's output stage) then drives a copy of a cell's output path, a fine stage at the mid code and a tapdrv, so tap 0 leaves with the edge of tap 4 (Fine stage split, section Receiver output path). In the first receiver the two-fin inverter drove the tapdrv directly.

The check (`benches/blocks/rx.py`) drives the pad through 50 ohm with a 200 mVpp square wave with 40 ps edges. Tap 0 is loaded by a root (without its branch), the `ref` pin of one detector and the `clk` pin of another, two ckbufs and 2 fF, which stands in for the cell input. The run starts from zero with vdda ramping up in 200 ps, and the start-up time is the first cycle after which every duty cycle stays within 1 % of the settled value. Duty is measured over the last ten of 40 cycles.

The table is from the first receiver.

| Corner, clock | Swing | Duty | Tap 20-80 % rise | Start-up | Power |
|---|---|---|---|---|---|
| tt, 2.0 GHz | full | 49.78 % | 9.8 ps | 2.92 ns | 20.1 uW |
| tt, 2.5 GHz | full | 49.70 % | 9.8 ps | 3.15 ns | 23.3 uW |
| ss, 2.0 GHz | full | 49.72 % | 14.6 ps | 3.93 ns | 17.0 uW |
| ss, 2.5 GHz | full | 49.61 % | 14.7 ps | 4.36 ns | 19.9 uW |
| ff, 2.0 GHz | full | 49.68 % | 7.5 ps | 2.41 ns | 26.3 uW |
| ff, 2.5 GHz | full | 49.59 % | 7.5 ps | 2.34 ns | 30.1 uW |

The swing reaches both rails at every corner (the largest minus the smallest output is 101 to 102 % of vdda, with overshoot). The worst duty error is 0.41 % (ff, 2.5 GHz) against the 1 % share, and the bias settles within 4.4 ns of the supply ramp (ss, 2.5 GHz).

## Detector

A StrongARM sense amplifier samples `ref` on the rising edge of `clk`. Its reference input is `clk` itself, so the two input devices see the same kind of edge and the amplifier balances exactly at zero skew when the two taps have equal slews. Each amplifier output drives a one-fin inverter, and the inverters set and reset a NOR latch, so that the latch state never loads the amplifier. A transmission-gate latch after it follows the decision while `hold` is high and keeps it while `hold` is low. `late` is high when `ref` was high at the `clk` edge.

| Devices | Fins | Length |
|---|---|---|
| Tail (clk) | 4 | 20 nm |
| Input pair (ref, clk) | 2 each | 20 nm |
| Cross-coupled nmos and pmos | 2 and 1 | 20 nm |
| Precharge, inverters, latches | 1 | 20 nm |

The check (`benches/blocks/pd.py`) drives `ref` and `clk` from two tapdrv instances. Each tap carries one `ref` pin and one `clk` pin (the second detector sits on the taps the other way round, as in the ring), a root without its branch, a ckbuf and 2 fF, which stands in for the cell input. The skew is stepped by 0.1 ps once a cycle around the flip, upward and then downward, and read at each tap's vdda/2 crossing. The offset is the mean of the two flips, each the midpoint between the last 1 and the first 0, so the 0.1 ps step sets a resolution of 0.05 ps. The hysteresis is the difference of the two flips. The resolution time is the longest time from the `clk` edge to the last excursion of the latch output by more than 10 % of vdda, over the fine sweeps. The hold figure checks that `late` keeps a 1 over a 0 decision with `hold` low, follows when `hold` rises, and keeps a 0 over 1 decisions.

| Corner | Offset | Hysteresis | Resolution | Hold latch | Offset with 1 fF more on the clk tap |
|---|---|---|---|---|---|
| tt | -0.020 ps | below 0.001 ps | 67 ps | passes | +0.62 ps (slews 1.6 ps apart) |
| ss | -0.021 ps | below 0.001 ps | 101 ps | passes | +1.14 ps (slews 2.4 ps apart) |
| ff | -0.024 ps | below 0.001 ps | 48 ps | passes | +0.42 ps (slews 1.2 ps apart) |

The last column shows what a tap slew mismatch costs: the detector moves by about 0.35 to 0.5 ps for each picosecond of slew difference between its two taps. The taps' 20 to 80 % slews must therefore agree well within 1 ps if the offset is to stay inside 0.6 ps.

## Divider

The divider is a twisted ring of four TSPC flops of the n type, clocked on `ckb` from its own ckbuf, so the count advances on the rising edges of `ck`. Flop 1 takes `o0 NAND (o2 OR o3)` in place of the inverted `o0`. That gate agrees with the plain ring on every legal state and sends every illegal state into the legal count within five edges, so no reset pin is needed. `clk_logic` is `o0` through two inverters.

The strobes come from two more flops whose first stages decode the count one edge early (`o0 AND c` for `load`, `o1 AND o2` for `hold`). Each strobe flop's output is low for one reference period and high otherwise. An n-type TSPC output bumps only when it stays low across an edge, which these outputs never do. A two-fin inverter turns the hold flop's output into `hold`, which is high in the seventh reference period after the rising edge of `clk_logic`.

`load` rises four periods after the rising edge of `clk_logic` and stays high for a period and a half. A third flop, clocked through an inverter on `ckb` so that it takes its input on the falling edge of `ck`, holds the load flop's output half a period longer (`le`), and `load` is high while either output is low (a NOR of their inverted copies, then a three-fin inverter). Cell 1's flops take the code at the falling edges of tap 1, whose place in the strobe depends on the cell delay. A strobe of one period holds exactly one falling edge, which some delays put at the strobe's edges. With a period and a half, one falling edge lies at least a quarter period inside the strobe at any delay, and a second capture of the same code changes nothing (`doc/notes/startup-load.md`). The extension flop runs on the other phase because a flop on the same phase would race the strobe flop, whose output rises at once on the clock edge but falls two stages later, and split the strobe. Each flop output drives only a one-fin inverter, because it floats for half of every period and the gate's switching would couple into it.

The divider's clock buffer carries the wire load of `ckb`, and the divider adds none of its own. Until the fix in Double wire loads in the divider and the spine, `ckb` carried both.

The check (`benches/blocks/div8.py`) drives `ck` from a tapdrv, loads `load` with twelve one-fin inverters, `hold` with ten (two gates for each of five detectors) and `clk_logic` with one, each with 1 fF of wire. Each run starts with `uic` from a set state of the counter and strobe flops (a legal one, and two illegal ones taking four and five edges to recover) and judges seven logic cycles after eight reference cycles. Every run at 1.5 and 3.0 GHz gave a `clk_logic` period of exactly 8 T, `load` once per logic cycle in slot 4 and `hold` once in slot 6. The first correct `clk_logic` rise came at reference edge 4 or 5 from every state.

| Corner, clock | clk_logic high | load width | hold width | Largest bump (load, hold) | ck to clk_logic, load, hold |
|---|---|---|---|---|---|
| tt, 1.5 GHz | 4.013 T | 0.987 T | 0.984 T | 2 mV, 8 mV | 42.8, 45.3, 47.1 ps |
| tt, 3.0 GHz | 4.025 T | 0.976 T | 0.969 T | 2 mV, 8 mV | 42.9, 45.1, 46.9 ps |
| ss, 1.5 GHz | 4.021 T | 0.979 T | 0.974 T | 13 mV, 31 mV | 61.8, 66.7, 69.9 ps |
| ss, 3.0 GHz | 4.040 T | 0.959 T | 0.949 T | 14 mV, 31 mV | 61.9, 66.2, 69.5 ps |
| ff, 1.5 GHz | 4.008 T | 0.992 T | 0.990 T | 1 mV, 3 mV | 31.6, 33.3, 34.3 ps |
| ff, 3.0 GHz | 4.016 T | 0.985 T | 0.980 T | 1 mV, 3 mV | 31.7, 33.2, 34.1 ps |

The figures are the same from all three starting states. Widths are taken at vdda/2, and the delays run from the rising `ck` crossing to each rising output crossing. The table is from the first netlists, with `ckb` loaded twice and the rvt clock buffer.

## Root repeater and spine

The root is two slvt inverters: 17 fins a side, then 64 pmos fins against 60 nmos fins. The first stage is sized for matching, and the four extra pmos fins keep the rise and fall delays within 1 ps of each other at every corner (Spine path mismatch, and Spine mismatch at the slow corner). Per phase, one root drives the bar of an H (two 20 fF branches), and a root at each end of the bar drives two 20 fF legs to the lane ends. Each branch is a pi of two 10 fF halves with 100 ohm (scaled by rscale) between them. The far half of a branch is the wire of the net at its end, so a bar end or a lane end carries no other wire load. Every path from a tap to a lane end passes the same two roots and the same branches, so the sixteen paths match by construction.

The check (`benches/blocks/spine.py`) drives the four phases a quarter period apart from tapdrv instances and loads each lane end with the kit flop DFFHQNx1_ASAP7_75t_R (data low, own supply). The spine has its own supply, so its current is the spine's power, lane-flop clock pins included. The supplies ramp up from zero and the last four of eight cycles are measured. Duty error is the lane-end duty less the duty of its tap.

The table is from the first root (eight rvt fins a side, then 36/32 rvt fins), with a local wire load on every far end.

| Corner, clock | Tap to lane, rise and fall | Spread of 16 paths | Lane 20-80 % rise | Lane duty error | Spine power |
|---|---|---|---|---|---|
| tt, 2.5 GHz | 62.8, 64.2 ps | below 0.001 ps | 22.4 ps | +0.35 % | 0.690 mW |
| tt, 2.0 GHz | 62.8, 64.2 ps | below 0.001 ps | 22.4 ps | +0.28 % | 0.551 mW |
| ss, 2.5 GHz | 94.8, 93.4 ps | below 0.001 ps | 36.9 ps | -0.35 % | 0.686 mW |
| ss, 2.0 GHz | 94.8, 93.4 ps | below 0.001 ps | 36.9 ps | -0.28 % | 0.543 mW |
| ff, 2.5 GHz | 44.1, 46.2 ps | below 0.001 ps | 14.6 ps | +0.52 % | 0.706 mW |
| ff, 2.0 GHz | 44.1, 46.2 ps | below 0.001 ps | 14.6 ps | +0.42 % | 0.568 mW |

The mismatch mode of the check (the bench `spine_mismatch`) runs eight seeds with a threshold offset on every device and compares each path with the nominal spine. The first root, with offsets written into copies of the netlists for four seeds, moved its paths by 0.80 ps rms on both edges (tt, 2.5 GHz, 64 paths) against the 0.45 ps target, which led to the present root (Spine path mismatch, section Earlier sizings).

## Kit flop in ngspice

The kit netlist does not load as it stands. Its devices are named M, which ngspice refuses for an OSDI model ("incorrect model type"). Renamed N, they fail on `W`, which BSIM-CMG does not take ("unknown parameter (w)"). With `W` dropped, the operating point is NaN at every node, because the extracted netlist shorts nets with 10 uohm resistors. The spine check first wrote its own copy of the flop and its parasitic subcircuits, with the devices renamed N, `W` removed and every resistor below 10 mohm raised to 10 mohm. It now takes the flop from signoff's netlist, as the lanes and power benches do. The `%` in the parasitic subcircuit names is accepted. The flop's clock pin is 0.470 fF at tt, 0.446 fF at ss and 0.506 fF at ff (charge of a full-swing edge, `benches/blocks/spine.py`).

## Starting a deck

ngspice does not find an operating point for the receiver with its detector loads at ff, nor for sixteen kit flops on the spine at tt, so these checks start from zero with the supplies ramping up (`uic`). The detector check converges at ff only with a `.nodeset` on `q` and `qb` of each detector. A deck that holds these blocks should start the same way or give initial conditions, and the receiver bias then settles within 4.4 ns (ss). The design failure notes in this folder (detector offset, latch memory, operating points) give the history of these choices.

## Open points

- The lane-end duty error of the spine has no share in the duty budget of the architecture (Present figures give it for the present root). With the first root, other sizings tried (six-fin first stage, 34 pmos fins, seven against six fins) spread wider across the corners.
- The receiver and detector checks still load their taps with 2 fF for the cell input and a root without its branch. The flop check, the cell bench and the core use the real blocks.
- The divider is 93 transistors against an aim of 30 to 60. The self-correcting ring needs four flops and one complex first stage, retiming the strobes in their own flops is what keeps them free of the TSPC output bumps, and the load strobe's extension takes 19.
- The hold strobe falls 34 to 70 ps after a rising edge of tap 0, less 1 to 5 % of a period (ck to hold and hold width above), which is about when the detector's decision from the tap 4 edge at that time arrives (resolution above). Whether the hold window takes that decision or the one before it depends on the corner. Both reflect the new code, but the timing should be checked in the loop.

## Present figures

After the tables above were made, the tap driver was resized to nine slvt fins a side and the local clock buffer moved from rvt to lvt devices (Retime clock to select). All four checks were then rerun with those sizes (`make blocks`, schematic, on the first root) and every one passed. The receiver's duty was 49.54 to 49.74 % with start-up within 4.36 ns (ss, 2.5 GHz), the detector's offset -0.022 to -0.026 ps with resolution within 100 ps (ss), the divider counted and strobed correctly from every starting state at 1.5 and 3.0 GHz, and the spine's lane-end duty error was -0.32 to +0.53 % at 2.5 GHz with 0.69 to 0.71 mW.

The divider and spine were then rerun with one wire load a net (Double wire loads in the divider and the spine), with these commands, at tt, ss and ff and both row frequencies:

    signoff sim signoff/crossings/crossings.toml div8 --corner tt,ss,ff -j 2 --out build/blocks_div8
    signoff sim signoff/crossings/crossings.toml spine --corner tt,ss,ff -j 2 --out build/blocks_spine

The divider's run at ff and 1.5 GHz timed out while it waited for an ngspice slot, and was rerun alone with `--corner ff --at fclk=1.5e9 --out build/blocks_div8_ff15`. The receiver and detector checks were not rerun, because neither includes the divider or the spine netlist.

Every divider run gave a `clk_logic` period of exactly 8 T from all three starting states, `load` once per logic cycle in slot 4 and `hold` once in slot 6. The widths and high times are the worst over the three states, and the delays are from the legal state.

| Corner, clock | clk_logic high | load width | hold width | Largest bump (load, hold) | ck to clk_logic, load, hold |
|---|---|---|---|---|---|
| tt, 1.5 GHz | 4.013 T | 0.987 T | 0.984 T | 2 mV, 8 mV | 39.8, 42.4, 44.1 ps |
| tt, 3.0 GHz | 4.025 T | 0.976 T | 0.969 T | 2 mV, 8 mV | 39.9, 42.2, 43.9 ps |
| ss, 1.5 GHz | 4.021 T | 0.979 T | 0.974 T | 13 mV, 31 mV | 57.1, 62.0, 65.3 ps |
| ss, 3.0 GHz | 4.040 T | 0.959 T | 0.949 T | 13 mV, 31 mV | 57.2, 61.6, 64.8 ps |
| ff, 1.5 GHz | 4.008 T | 0.992 T | 0.990 T | 1 mV, 3 mV | 29.7, 31.4, 32.3 ps |
| ff, 3.0 GHz | 4.016 T | 0.985 T | 0.980 T | 1 mV, 3 mV | 29.7, 31.3, 32.2 ps |

With the load strobe's extension the divider was run again (`signoff sim signoff/crossings/crossings.toml div8 --corner tt,ss,ff -j 3`, on the netlists of 8922cdd, schematic). Every run again gave a `clk_logic` period of exactly 8 T from all three starting states, `load` once per logic cycle in slot 4 and `hold` once in slot 6, and `clk_logic` and `hold` as in the table above. The load strobe's floor is its lowest level inside it, 30 ps from either edge.

| Corner, clock | load width | load floor | Largest bump on load | ck to load |
|---|---|---|---|---|
| tt, 1.5 GHz | 1.486 T | 98.95 % | 1.6 mV | 60.8 ps |
| tt, 3.0 GHz | 1.472 T | 98.90 % | 1.6 mV | 60.6 ps |
| ss, 1.5 GHz | 1.477 T | 94.79 % | 9.4 mV | 88.5 ps |
| ss, 3.0 GHz | 1.455 T | 94.75 % | 9.4 mV | 88.1 ps |
| ff, 1.5 GHz | 1.490 T | 99.78 % | 0.4 mV | 45.2 ps |
| ff, 3.0 GHz | 1.481 T | 99.76 % | 0.4 mV | 45.1 ps |

The spine's sixteen paths agree within 0.001 ps at every corner and both frequencies.

| Corner, clock | Tap to lane, rise and fall | Lane 20-80 % rise | Lane duty error | Spine power |
|---|---|---|---|---|
| tt, 2.5 GHz | 31.0, 31.8 ps | 10.0 ps | +0.18 % | 0.799 mW |
| tt, 2.0 GHz | 31.0, 31.8 ps | 10.0 ps | +0.14 % | 0.641 mW |
| ss, 2.5 GHz | 43.4, 43.3 ps | 15.5 ps | -0.02 % | 0.769 mW |
| ss, 2.0 GHz | 43.4, 43.3 ps | 15.5 ps | -0.01 % | 0.619 mW |
| ff, 2.5 GHz | 23.8, 24.7 ps | 7.0 ps | +0.22 % | 0.856 mW |
| ff, 2.0 GHz | 23.8, 24.7 ps | 7.0 ps | +0.18 % | 0.688 mW |

The spine's path mismatch for the present root is in Spine path mismatch (Results).
