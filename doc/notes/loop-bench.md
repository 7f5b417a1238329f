# Loop bench

The loop bench closes the whole loop on transistors: the receiver, four delay cells, the five-detector ring, the divider, the dummy tap loads and four spine roots with their first branch as tap loads, about 2,300 transistors. The RTL runs in Icarus through ngspice's d_cosim, inside the bench's preset wrapper (`tb/loop_wrapper.sv`). The forwarded clock is a 200 mVpp square wave with 20 ps edges through 50 ohm, the specification's minimum swing. The supplies ramp up from zero in 200 ps, because the cells and the detector latches have no unique operating point, and the logic clock is held off for 14 reference periods while the receiver's bias settles.

## Preset

You get the preset from one short open-loop run of the receiver and the first two cells, with every tap loaded as in the loop (the next cell input, a spine root with its branch, a detector clock pin and data pin, a divider clock pin and a local clock buffer). Cell 1 is driven by the receiver and cell 2 by cell 1, so the line is estimated as cell 1 plus three times cell 2. Each cell's delay is read from its own input to its own output, so no reading wraps at half a period.

| Run | Codes | What it gives |
|---|---|---|
| probe_coarse | coarse 0 and 4 at fine 64, fine 96 at coarse 4 | the coarse step and the fine LSB on the whole line, the coarse code that puts the lock nearest fine 64, the fine code where the line reaches the detector's threshold, and the coarse step in fine LSB |

Each code is held for 3 reference periods, and its delays are read on the tap-0 rise that follows the retiming of both cells. The first code is held through the 14 periods of the receiver's settling.

A second run (`probe_fine`, every 4 fine codes over 24 codes at that coarse code and over 16 at the neighbour) refined the crossing and the step until the clean-clone run of a4bb8f1. In that run the coarse probe's guess of the crossing was 70.0, 64.8 and 57.7 against 69.56, 64.41 and 57.55 from the fine run at tt, ss and ff, so both give the same first late code and the same preset fine code, and its step 25.7, 31.3 and 20.5 LSB against 26.16, 32.79 and 20.06. The preset needs the crossing within 1.5 LSB, and STEP counts only at a carry, which fails the run anyway, so the fine run (400 to 440 CPU s a corner, ahead of the closed loop) was dropped.

The detector turns late at a line error equal to minus its offset, less its slew sensitivity times the amount by which tap 4 is slower than tap 0. The offset and sensitivity of each corner come from the detector block check (`benches/blocks/pd.py`, schematic).

| Corner | Detector offset | Slew sensitivity |
|---|---|---|
| tt | -0.020 ps | 0.40 ps/ps |
| ss | -0.021 ps | 0.48 ps/ps |
| ff | -0.024 ps | 0.37 ps/ps |

Tap 4's slew is taken as tap 2's in the probe, and the threshold is computed from the slews at coarse 4, fine 64. The preset is 6 LSB below the first late code, at the coarse code of the table, with STEP set to the measured coarse step rounded to a whole LSB. The wrapper starts the logic in tracking with calibration done, carries enabled, the 4 LSB gear and lock low. The bench fails if the wrapper has no PRESET_STEP parameter, so that the step can never be left at its default unnoticed.

## Closed loop and judgement

The closed loop runs 19 logic cycles after the receiver has settled, and 6 reference periods more, so that the last cycle's code reaches tap 4 for a whole logic cycle. The bench fails when the waveforms stop short of that end, or when a code bit or the lock output rests at half the supply (the bridge's level for x or z) anywhere after the preset.

`locked` is 1 only if the coarse code never moves and the fine code sits in a two-code dither over the last two dither periods of the run (its last 8 logic cycles, counting the move into the first of them), with at least four moves. The static phase error is the mean line error (tap 4 against tap 0 plus one period) over the tap-4 edges of those 8 cycles, and it is printed only when `locked` is 1. The log lists every cycle's codes and mean line error, the two dither codes' line errors, the tap 0 and tap 4 slews over the judged cycles, and the CPU time and time points of each ngspice run.

## Results

From `signoff sim signoff/outquad.toml loop --corner tt` and `--corner ss`, 2.5 GHz, schematic, with the wrapper's PRESET_STEP supplied by a local copy of the wrapper that forces the logic's state to tracking and its STEP register to the measured step. The ff corner was not run with this bench.

| Item | tt | ss |
|---|---|---|
| Probe: coarse step and fine LSB on the whole line | 26.86 ps, 0.85 ps | 35.72 ps, 0.86 ps |
| Probe: slews of tap 0 and of tap 2 at the crossing | 7.93 ps, 9.80 ps | 11.46 ps, 12.67 ps |
| Detector threshold | -0.73 ps of line error | -0.56 ps of line error |
| Crossing at the lock coarse code, and at its neighbour | fine 47.59 at 5, fine 81.18 at 4 | fine 44.54 at 2, fine 83.55 at 1 |
| Coarse step, and STEP | 33.59 LSB, 34 | 39.01 LSB, 39 |
| Preset | coarse 5, fine 42 | coarse 2, fine 39 |
| Dither codes and their line errors | 47 at -1.280 ps, 48 at -0.248 ps | 45 at -0.299 ps, 46 at +0.704 ps |
| First cycle at a dither code | 5 | 4 |
| Tap 0 and tap 4 slews over the judged cycles | 7.72 ps, 9.69 ps | 11.15 ps, 12.40 ps |
| locked | 1 | 1 |
| Static phase error | -0.764 ps | +0.202 ps |

At tt the first late code that the probe predicted (48) is the late code of the dither, so the preset was exactly 6 LSB below it. At ss the prediction (45) was one code low, so the preset was 7 LSB below, which the 6 LSB distance allows for. At tt both dither codes give negative line errors, because tap 4 is still about 2 ps slower than tap 0, twice the 1 ps that the tap loads are meant to hold. At ss the slews are 1.25 ps apart and the dither codes straddle zero.

## CPU time

At tt the two open-loop runs took 80 and 219 CPU s (4,249 and 9,973 time points), and the closed loop 2,169 CPU s (68.8 ns in 36,542 time points, a mean step of 1.88 ps), 2,467 CPU s in all. At ss the figures were 79, 238 and 2,120 CPU s with the same time points, 2,437 CPU s in all. The closed loop is over its 30-minute share at both corners. Its time points are as many as in the first loop's 20-cycle run (37,394 for 70.4 ns, 1,675 CPU s), but each took about 33 % more CPU time, for a cause not traced yet. A larger maximum step is not an option (see the note on the loop's time step).

## Power bench

The power bench takes its lock code from the same two probe runs and holds it with sources (coarse 5, fine 48 at tt, the first late code). From `signoff sim signoff/outquad.toml power --corner tt`, 2.5 GHz, 200 mVpp, schematic:

| Block | Power |
|---|---|
| Receiver | 0.0138 mW |
| Line | 0.3197 mW |
| Detectors | 0.0087 mW |
| Divider | 0.0064 mW |
| Spine, lane flops' clock pins included | 0.7039 mW |
| Total | 1.0525 mW |

The probes took 316 CPU s and the power run 1,149 CPU s (11.2 ns in 5,954 time points).
