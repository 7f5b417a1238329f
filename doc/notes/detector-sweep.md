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

The committed tables (`tests/cases/tables_tt.json`, `tables_ss.json` and `tables_ff.json`) come from the span runs of the model bench at 2.0 GHz that each file's `generator` field names (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner CORNER -j 1`, schematic). Their detector figures, which `tests/test_tables.py` checks against the files:

| Figure | tt | ss | ff |
|---|---|---|---|
| Turn (offset), line error, committed tables | -0.042 ps | -0.079 ps | -0.027 ps |
| Slew sensitivity, committed tables | +0.447 ps/ps | +0.468 ps/ps | +0.514 ps/ps |

Every table reads late above its turn. The model bench runs of this tree at 2.0 GHz (`signoff sim signoff/outquad.toml model --corner CORNER`, recorded in 4154f3d, schematic) swept the same turns and sensitivities to the digit, and gave these figures:

| Figure | tt | ss | ff |
|---|---|---|---|
| Slew difference of the second detector | +1.54 ps | +2.69 ps | +0.85 ps |
| Longest settling at `late` | 84.0 ps | 115.7 ps | 56.9 ps |
| Regeneration time constant tau (standard error) | 4.56 ps (0.05) | 6.33 ps (0.12) | 3.36 ps (0.06) |
| t0, `late` rising and falling | 48.6, 67.3 ps | 73.4, 100.0 ps | 35.0, 48.4 ps |
| Fit rms residual, points | 0.25 ps, 34 | 0.41 ps, 30 | 0.27 ps, 32 |
| Window | 4.1e-18 ps | 5.1e-11 ps | 9.2e-27 ps |
| Sweep CPU, both runs | 102 s | 116 s | 91 s |

The block check gave offsets of -0.020 to -0.024 ps in its own convention (ref after clk), which is +0.020 to +0.024 ps of line error, and sensitivities of 0.37 to 0.48 ps/ps with 1 fF. The sweep's turns lie 0.05 to 0.10 ps lower. The block check drove its nets with one root and one buffer each and 2 fF standing in for the cell input, where the sweep has every tap load, and the two disagree by less than a tenth of a line LSB.

## Window

The window is where the detector's decision is left to chance. Every table used to log it as the 0.02 ps sweep step, because a noiseless sweep decides cleanly down to its step and no point came near the time the logic allows. So the window moved no figure of the model.

The window now comes from the amplifier's regeneration. A latch that regenerates settles in t0 + tau ln(1 ps / d) at a distance d from its turn. The fine sweep's points alternate in sign around the turn, so `late` changes at almost every edge, and each settling time runs from the clk pin's mid-rail rise to `late`'s last entry into the band of 10 % of the supply around its final level, interpolated between time points. `model/regeneration.py` fits tau to the changed decisions within 0.5 ps of the turn, with the turn and one t0 for each sense of `late` free, since the set-reset latch, hold latch and output inverter pass a rise and a fall through different devices (the falls settle about 19 ps later at tt).

The logic allows a decision half a period from the clk rise. When tap 4 falls the amplifier is precharged, and one still regenerating is reset, which leaves the set-reset latch at the decision before. The divider's hold strobe keeps the hold latch open for the seventh reference period of each logic cycle, so it closes about a period after the last clk rise inside it, and the logic reads `pd_late` at the rising edge of `clk_logic` a period after that. Neither of those is the tighter limit. The settling time is measured at `late`, so it includes the latches' own delay, and the window taken at half a period is conservative by that delay.

The window is the skew range whose decision the fit puts past half a period, 1 ps x (exp((t0 rising - T/2) / tau) + exp((t0 falling - T/2) / tau)), or the range of any swept point that did not settle in half a period, when that is wider. At 2.0 GHz the longest settling seen is 57 to 116 ps, and half a period lies 24 (ss, falling) to 64 (ff, rising) time constants past t0, so the window is far below a femtosecond at every corner, and no decision of the model is drawn at random. The window is still logged and carried into the table, and a slower amplifier (a longer tau, or a sweep point that does not settle) widens it at once. The fit fails the bench on a sweep with fewer than three changed decisions on either side of the turn within 0.5 ps, or with settling times that do not grow towards the turn. A detector with no turn has no window, and the table says so.

The committed tables were made before the fit and still carry the 0.02 ps step as their window.

The model bench runs above gave lock_time_ns of 382 (tt), 290 (ss) and 398 (ff) with the fitted windows (edge model, schematic tables). The cold start was run again on each run's own tables with the window set back to the 0.02 ps step (`model.run.cold_start` at 2.0 GHz, seed 1, by hand and not a bench), and gave the same lock times. At ss the step's random draws moved calibration's STEP from 32 to 33, which the fitted window does not do.

## Planted fault

`tests/faults/detector_pins_swapped.patch` lists the detector's clk pin before its ref pin in its subcircuit. The sweep then reads early above the same turn, logged as an inverted detector. In a cold start the search stops at 1.5 periods and tracking holds the line there, where the inverted detector turns the other way, and the logic raises the lock flag with the line half a period long. In a run of the edge model on the committed tt tables with an inverted ideal detector (`model.run.cold_start` at 2.0 GHz, not a bench) the flag rose at 478 ns with the line +249.5 ps from one period. The model bench therefore counts a lock only with the line within 3 ps of one period, logs any other flag as a false lock, and prints the run's end (3,162 ns there) when no lock at one period is seen.

That catch rests on the run being longer than the lock-time limit. The cold start's length is twice the lock_time limit, read from `signoff/outquad.limits.toml` by `model/run.py`, and a run that ends inside the limit without a lock fails the bench instead of printing its end. `tests/test_edge.py` checks both, and runs a cold start with an inverted detector at the length the limits file gives, whose end must pass the limit.
