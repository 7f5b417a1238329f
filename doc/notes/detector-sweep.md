# Detector sweep in the model and loop benches

The edge model took the detector's offset, slew sensitivity and metastable window from constants, measured once by the detector block check (`benches/blocks/pd.py`), which no configuration runs. A change to the detector netlist left lock_time_ns, the loop bench's preset and the model's crossing on the old figures, and no slip in the detector could move a row of the model.

The model and loop benches now sweep the detector in their own run (`model/detector.py`). The deck holds two detectors. Each has a ref net and a clk net, driven by tap drivers from sources with 15 ps ramps, and each net carries the six loads of a tap: the detector's own pin, the ring neighbour's other pin, a cell input, a spine root with its branch, a divider pin and a local buffer. The hold latch is transparent. The second detector's clk net carries 2 fF more, which slows it by 1.4 to 4.1 ps and shows the slew sensitivity. One skew a period is applied, and each decision is read at `late` 0.8 of a period after the clk rise.

## Two sweeps

The first version swept the skew in 0.02 ps steps from -0.3 to +0.3 ps of the sources' skew. At tt (`signoff sim` of a scratch configuration running `detector.run`, 2.0 GHz, schematic) the skew at the pins came out about 0.3 ps above the sources', so the fine points all fell on one side of the turn and the turn was bracketed only by -0.11 and +0.07 ps. The pin skew departs from the source skew because the two tap drivers see pins that load them differently while the amplifier switches.

The fix is a first sweep over the whole period (8 far points, near points and a 0.1 ps grid from -1 to +1 ps) and a second sweep in 0.02 ps steps around the source skew at which the first one turned. The skew is always measured at the pins.

The second detector's first sweep used the same near range at first, with a 0.25 ps grid to 2.5 ps. At ss the 2 fF net's own delay put its pin skew 3.1 ps above the source's, so its turn (near -2.1 ps) lay below every point, and the sensitivity was logged as not measured and set to 0 (the first ss span run, since discarded). Its first sweep now runs from -6 to +6 ps in 0.4 ps steps with points at plus and minus 8 ps, and it measures +0.50 ps/ps at ss.

## Ramps and tolerances

The first runs drove the tap drivers with 15 ps ramps at the cell bench's looser tolerances (`abstol=1e-10 vntol=1e-5`). The loop bench's sweep at ss, 2.5 GHz stopped on a time step too small at 16.8 ns, at a corner of the sources' ramps (`signoff sim signoff/outquad.toml loop --corner ss`, the detector run's log). ngspice's default tolerances alone did not clear it. With 20 ps ramps and the default tolerances the sweep ran at tt, ss and ff at 2.0 and 2.5 GHz, and with the planted fault at each corner at 2.0 GHz (nine runs of a scratch configuration calling `detector.run`).

## Figures

From the span runs of the model bench at 2.0 GHz (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner CORNER -j 1`, schematic), which made the committed tables:

| Figure | tt | ss | ff |
|---|---|---|---|
| Turn (offset), line error | -0.070 ps | -0.055 ps | -0.068 ps |
| Sense | late above | late above | late above |
| Slew sensitivity | +0.383 ps/ps | +0.496 ps/ps | +0.335 ps/ps |
| Slew difference of the second detector | +2.23 ps | +3.77 ps | +1.35 ps |
| Longest settling at `late` | 80.3 ps | 117.6 ps | 64.4 ps |
| Window | 0.02 ps, the sweep step | 0.02 ps, the sweep step | 0.02 ps, the sweep step |
| Sweep CPU, both runs | 129 s | 135 s | 124 s |

At 2.5 GHz the same sweeps gave turns of -0.069, -0.049 and -0.068 ps and sensitivities of 0.380, 0.496 and 0.334 ps/ps. The block check gave offsets of -0.020 to -0.024 ps in its own convention (ref after clk), which is +0.020 to +0.024 ps of line error, and sensitivities of 0.37 to 0.48 ps/ps with 1 fF. The sweep's turns lie about 0.08 ps lower. The block check drove its nets with one root and one buffer each and 2 fF standing in for the cell input, where the sweep has every tap load, and the two disagree by less than a tenth of a line LSB.

No point of either sweep came near the half period that the amplifier has before it is precharged, so the sweep cannot resolve the window, and its 0.02 ps step stands for it. The earlier constant was the block check's 0.1 ps step.

## Planted fault

`tests/faults/detector_pins_swapped.patch` lists the detector's clk pin before its ref pin in its subcircuit. The sweep then reads early above the same turn, logged as an inverted detector. In a cold start the search stops at 1.5 periods and tracking holds the line there, where the inverted detector turns the other way, and the logic raises the lock flag with the line half a period long. In a run of the edge model on the committed tt tables with an inverted ideal detector (`model.run.cold_start` at 2.0 GHz, not a bench) the flag rose at 478 ns with the line +249.5 ps from one period. The model bench therefore counts a lock only with the line within 3 ps of one period, logs any other flag as a false lock, and prints the run's end (3,162 ns there) when no lock at one period is seen.
