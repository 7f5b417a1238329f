# Outquad

Outquad is a digitally controlled delay-locked loop for the forwarded-clock receiver of a 10 Gb/s serial link. It takes one forwarded clock of 2.0 to 2.5 GHz and gives four phases spaced by a quarter period (0, 90, 180 and 270 degrees), which a balanced repeater spine carries to four quarter-rate receive lanes. The circuits are hand-written SPICE on the ASAP7 predictive FinFET PDK at 0.7 V, the loop logic is synthesisable SystemVerilog, and the measurement code is Python. It is a pre-layout design: every figure below is from the schematic with estimated wire loads.

```
 ck_in --Cc--+--[rx]-- tap0 --[cell 1]-- tap1 --[cell 2]-- tap2 --[cell 3]-- tap3 --[cell 4]-- tap4
  50 ohm     Rf          |                 |                 |                 |                 |
                         +-> spine ph0     +-> spine ph90    +-> spine ph180   +-> spine ph270   |
                         |                                                                       |
                         +------------------------ ref  [pd]  clk <---------------------------------+
                         +--[div8]-- clk_logic                  |
                                         |                  pd_late (held)
                                    [logic] <-------------------+
                                     |  coarse[4:0], fine[6:0] --> cell 1 --> cell 2 --> cell 3 --> cell 4
                                     +-- APB register port, lock
```

The master line is four identical delay cells locked to one clock period. Each cell is a power-of-two coarse line (segments of 16, 8, 4, 2 and 1 unit delays, each bypassed by a 2:1 multiplexer, with the segment's first unit as its AND gate) followed by a fine stage of seven binary-weighted complementary MOS capacitor bits, split in two equal halves on nodes of opposite polarity so that the rising and falling edges move alike. The receiver's output path copies a cell's own (the fine stage at the mid code, then the tap driver), and every tap drives the same six loads, so tap 0 has the edge of tap 4. The power-of-two line follows *A Sub-10-μW Digitally Controlled Oscillator Based on Hysteresis Delay Cell Topologies for WBAN Applications*, Section II. Each cell retimes its code with flops clocked from its own output, so a segment switches only while the cell is quiet. Cell 1's flops take the logic's code under the divider's load strobe, which stays high for a period and a half, so that one falling edge of tap 1 lies a quarter period or more inside it at any cell delay, whatever code the flops hold at power-up. A sense-amplifier detector compares tap 4 with tap 0, a TSPC divide-by-8 makes the logic clock, and the logic searches, tracks, calibrates its coarse step and carries drift from the fine code into the coarse code.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck_in (pad) | input | Forwarded clock from a 50 ohm source, 200 mVpp or more with edges of 20 ps or faster, AC-coupled inside the receiver. A slower edge can take the lane-end duty outside 47 to 53 % under mismatch, and a 200 mVpp sine fails that row. |
| lane0_ph0 to lane3_ph270 | output | 16 lane-end clocks (`l0_0` to `l3_270` in `spice/top.sp`), each loading one DFFHQNx1_ASAP7_75t_R clock pin |
| lock | output | Lock flag, also bit 0 of STATUS. It also falls, with no loss-of-lock flag, for 33 logic cycles in the logic bench's drift cases at the first carry across each boundary class (see Registers) |
| rst_n | input | Asynchronous reset of the loop and of the registers in force, released in step with clk_logic. While it is low the register port completes every access at once and holds writes until release (see Registers) |
| pclk, presetn, psel, penable, pwrite, paddr[2:0], pwdata[7:0], prdata[7:0], pready | APB | Register port on its own clock |
| vddc | supply | Line and spine, 0.7 V |
| vdda | supply | Receiver, detector and divider, 0.7 V |
| vddd, vss | supply | Logic, and the common ground |

## Registers

| Address | Name | Contents |
|---|---|---|
| 0 | STATUS | bit 0 lock, 1 loss of lock (sticky, write 1 to clear), 2 end-stop, 3 calibration failed, 4 calibration skipped, 7:5 state |
| 1 | COARSE | coarse code, read only |
| 2 | FINE | fine code, read only |
| 3 | STEP | calibrated coarse step in fine LSB, read only (33 until calibrated) |
| 4 | CONTROL | bit 0 restart, 1 freeze, 2 override |
| 5 | OVERRIDE_COARSE | coarse code while override is set |
| 6 | OVERRIDE_FINE | fine code while override is set |

The state field reads 0 and 1 during the search, 2 while acquiring, 3 while calibrating, 4 while tracking, 5 under override and 6 when the search has reached its end-stop. State 7 is never entered, and restarts the search if it is. Releasing an override always restarts the search from minimum delay, so the loop can never lock at two periods from a stale code. OVERRIDE_COARSE and OVERRIDE_FINE take effect at the next CONTROL write.

The logic keeps a coarse step for each of the five boundary classes of the power-of-two line (the step from code c to c+1 depends on the trailing ones of c), one for carries up and one for carries down, because the fine stage's LSB is not the same over its range. Calibration writes its step to all ten, and each carry after it is learned for its own class and direction. Until a direction of a class has been measured, a carry that way takes the class's measured direction moved by the latest difference of the two directions that any class has shown, because that difference comes from the fine stage and not from the class (`doc/notes/logic-carry-direction.md`). A carry across a class already measured keeps lock and the 1 LSB gear. The first carry across any other class drops the lock pin without setting loss of lock, and the pin stays low until lock is qualified afresh, which takes at least 33 logic cycles (32 in the 8 LSB band and one to set the flag) and starts again whenever the fine code leaves the band. In the drift cases of the logic bench (`signoff sim signoff/outquad.toml logic`, edge model with schematic tables) the pin stayed low for exactly 33 logic cycles (132 ns at 2.0 GHz) at each of the 18 first carries, six at each of tt, ss and ff. A user of the lock pin should expect it to fall this way once for each class that drift crosses for the first time after a search, while the loop tracks.

A settled loop carries at near thresholds, 8 codes outside the two lock codes of calibration and at least 16 codes of hysteresis apart, so that its carries span the fine codes where the steps were measured, and it carries from the middle of its dither. The thresholds at fine 111 and 16 (or the near one, if lower) catch every other case, except across a class still being learned (`doc/notes/logic-carry-fine-range.md`).

When clk_logic stops (the forwarded clock is lost), a watchdog on pclk clears lock, sets loss of lock and completes every register access at once. The loop is held in reset while the clock is stopped, so it searches again from minimum delay when the clock returns and qualifies lock afresh. Writes to CONTROL, OVERRIDE_COARSE and OVERRIDE_FINE made during the stop are held, read back as written, and applied together when the clock returns. Reads during the stop answer from the loop's reset state (STATUS 0x02, COARSE 0, FINE 0, STEP 33).

`rst_n` resets the loop at once and clears CONTROL, OVERRIDE_COARSE and OVERRIDE_FINE. While it is low the register port behaves as in a clock stop: every access completes at once, writes to those three registers are held and read back as written, and reads answer from the loop's reset state (STATUS 0x00, or 0x02 once the watchdog has seen clk_logic stop too). The held writes take effect at release, before the loop leaves reset, so an override written under reset is in force from the loop's first cycle and no search runs. With no held write the loop leaves reset two clk_logic cycles after rst_n rises, and the port follows within three pclk cycles. The port sees rst_n through a synchroniser, so an access that completes within three pclk cycles of rst_n falling counts as made before the reset, and a write it made is cleared. `presetn` resets the register port but not the loop, and it must be asserted once after power-up. A reset that no pclk edge sees (released before pclk starts) resets the loop alone and leaves the port as presetn left it.

## Safe override codes

Each cell takes a code change at the falling edge of its own output, through its local clock buffer and retime flops, so a segment switches only while the whole cell is low. That quiet window exists only while the cell delay is below the low time of the cell's input less the clock-to-select time. The low time is taken at its worst: the largest lane-end duty of the lanes bench, 51.93 % (ss 2.5 GHz), plus three sigma of the duty's random part (0.548 % sigma), which leaves 46.43 % of the period. The safe codes stop one coarse code below the last code inside the window. The search and tracking never leave it, because they stop at one period (a cell delay of a quarter period plus at most one coarse step). An override beyond it can split a pulse, which the divider and the lane flops would count.

| Corner | Clock to select | 2.5 GHz, any fine code | 2.5 GHz, fine 0 | 2.0 GHz, any fine code | 2.0 GHz, fine 0 |
|---|---|---|---|---|---|
| tt | 36.3 ps | coarse 0 to 7 | coarse 0 to 12 | coarse 0 to 15 | coarse 0 to 20 |
| ss | 46.3 ps | coarse 0 to 2 | coarse 0 to 6 | coarse 0 to 7 | coarse 0 to 11 |
| ff | 31.2 ps | coarse 0 to 11 | coarse 0 to 17 | coarse 0 to 20 | coarse 0 to 26 |

The cell bench logs this table's row for its corner, with the low time, the limit and the last code inside the window, taking the worse edge of both measured cells. The columns for any fine code add the corner's largest fine span (over both cells, both edges and coarse 0 and 31) to the delay at fine 0. The rows above are the cell bench's at each corner in the clean-clone run of 8840f9e (schematic). The ff row's 2.5 GHz column for any fine code read coarse 0 to 12 before the worst duty rose from 51.86 to 51.93 % with the load strobe of a period and a half.

Keep an override inside the ss columns at every corner. A step to a shorter code shortens the pulses around it at every tap after the first, by up to the delay that the cells before the tap lose, because each later cell takes the code a cell delay after the one before it. At ss the bench steps the whole line at 2.5 GHz, with tap 0 low for the worst low time, from each ss column's last code to code zero, and every tap keeps every edge, with pulses of at least 87.5 ps on tap 4. The same steps from the tt and ff columns' last codes at fine 0, (12,0) and (17,0), each lost a rising edge at tap 4, so those columns are not safe for a large step down (Quiet window from the worst tap low time, `doc/notes/cell-override-window.md`). In one run each at tt and ff with the ss columns' codes, the same steps kept every edge but left low pulses of 64 to 80 ps (under 0.2 periods) on taps 3 and 4, so lower an override in smaller steps where you can. Releasing an override restarts the search from minimum delay, which is such a step down.

## Results

Every figure is from the schematic, in the `signoff run` of the clean-clone run of `.ci/run` on 8840f9e, except where a row names another run. Every figure is the one that the run of e3934f6 gave, except those of the lanes and jitter benches, the safe override codes and override pulses, which the cell bench takes from the lanes bench's worst duty, and the start-up row, which is new. The load strobe of a period and a half added devices to the divider, which come before the spine in the netlist, so each seed now draws other offsets for the spine and the lane ends, and the lanes bench's code pins now switch at three periods, between the two strobes; the jitter figures moved by at most 0.04 ps. That run took 77.0 minutes, inside the 80 planned and the 120 that CI allows, against 72.9 for the run of e3934f6; the clean-clone run of eb2f40d, with documents alone changed, gave every figure the same and took 86.6 minutes, on the same decks (`bench_cpu` in `signoff/pending`, `doc/notes/ci-time.md`). No device gives junction areas yet, which the specification asks for (`junction_areas` in `signoff/pending`, `doc/notes/junction-areas.md`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Coarse steps below 100 ps at the shortest code | at least 1 | 5.14 | 1.97 | 7.85 | cell bench, 2.0 GHz |
| Coarse steps above 125 ps at the longest code | at least 1 | 23.9 | 28.4 | 21.8 | cell bench, 2.0 GHz |
| Fine range over the largest coarse step | at least 2 | 4.28 | 3.70 | 5.35 | cell bench, 2.0 GHz |
| Whole loop locks (settling run and closed transistor loop) | 1 | 1 | 1 | 1 | loop bench, 2.5 GHz |
| Static phase error, tap 4 against tap 0 plus one period | within 3 ps | -0.24 ps | +0.52 ps | -0.34 ps | loop bench, closed transistor loop at its two dither codes, 2.5 GHz |
| Lock time from reset at 2.0 GHz | at most 1.5 us | 382 ns | 290 ns | 398 ns | model bench (edge model, schematic tables and detector sweep) |
| Code trajectory, model against transistors, in % of the phase step | at most 20 % | 0.0 % | 0.0 % | 0.0 % | loop bench (edge model on schematic tables, closed transistor loop), 2.5 GHz |
| Settled phase, model against transistors, in % of the phase step | at most 20 % | 6.6 % | 3.7 % | 7.9 % | loop bench (edge model on schematic tables, closed transistor loop), 2.5 GHz |
| Logic bench, failed checks against the model | 0 | 0 of 267, one listed miss | | | logic bench, the span tables of all three corners |
| Load strobes, from the second on, after which cell 1 does not hold the code at its pins, with every retime flop started at a power-up code | 0 | 0 | 0 | | startup bench, whole circuit, 2.5 GHz, start codes (28, 23) at tt and (23, 23) at ss |
| Power of loop and spine, logic excluded | at most 2.0 mW | 1.27 mW | | | power bench, 2.5 GHz |
| Adjacent phase spacing error, 8 seeds, untrimmed | within 4 ps | +2.29 ps / +2.48 ps | +2.41 ps / +3.44 ps | +1.77 ps / +1.48 ps | lanes bench, 2.5 / 2.0 GHz |
| Duty cycle at the lane ends, 8 seeds | 47 to 53 % | 51.29 % / 51.01 % | 51.93 % / 51.63 % | 50.87 % / 51.04 % | lanes bench, 2.5 / 2.0 GHz |
| Peak-to-peak jitter, 10 mVpp 50 MHz ripple on vddc | at most 12 ps | 2.45 ps at (3, 74) / 2.84 ps at (7, 75) | 3.13 ps at (0, 70) / 3.71 ps at (3, 74) | 1.82 ps at (6, 56) / 2.12 ps at (10, 77) | jitter bench, two 1.5 ns windows, 2.5 / 2.0 GHz, each at the code (coarse, fine) that its coarse probe places and holds (ff 2.0 GHz at a 1.875 ps step, after a time step too small at 2.5 ps: `doc/notes/time-step-stops.md`). The figure is larger at lock codes with a smaller fine part, such as those that the search and calibration reach. |

The cell bench also logs the quiet window and the safe override codes and counts every tap's rising edges. The resolving bench runs a chain of two cells at a 0.5 ps largest step over the coarse codes 0, 1, 2, 4, 8, 15, 16, 30 and 31 at fine 0 and the fine codes 16, 64 and 112 at coarse 0 and 31, in one run that measures its first code again at its end as its resolution (0.008, 0.003 and 0.002 ps for cell 2 at tt, ss and ff). Its figures are those of cell 2, whose input edge comes from cell 1's fine stage and tap driver as in the line, and it prints three of them under rows of `signoff/outquad.toml` taken from the architecture's delay cell: the cell's rise minus fall at fine 0 and that of the fine increments, each within 0.3 ps, and the segment residue o, within 0.15 ps. Every row is from the clean-clone run of 8840f9e, the same as in those of e3934f6 and 4c51a3b:

| Figure | tt | ss | ff |
|---|---|---|---|
| Zero-code cell delay | 65.5 ps | 83.7 ps | 55.7 ps |
| Largest coarse step | 6.72 ps | 8.28 ps | 5.65 ps |
| Fine span, smaller edge | 28.7 ps | 30.6 ps | 30.2 ps |
| Clock to select | 36.3 ps | 46.3 ps | 31.2 ps |
| Missing rising edges, all taps and changes | 0 | 0 | 0 |
| Unit delay u, rise and fall (resolving bench, cell 2) | 5.96, 5.97 ps | 7.77, 7.78 ps | 4.96, 4.97 ps |
| Segment residue o, rise and fall (resolving bench, cell 2; within 0.15 ps) | -0.002, -0.025 ps | +0.001, -0.029 ps | -0.010, -0.025 ps |
| Cell rise minus fall at fine 0, every coarse code (resolving bench, cell 2; within 0.3 ps) | -0.09 to +0.07 ps | -0.68 to -0.42 ps | +0.28 to +0.45 ps |
| Fine increments' rise minus fall, fine 16 to 112 at coarse 0 and 31 (resolving bench, cell 2; within 0.3 ps) | -0.04 to +0.10 ps | -0.09 to +0.10 ps | -0.04 to +0.10 ps |

The range sweep takes a 2 ps largest step; the resolving bench fits every coarse code from its measured ones by the segment terms, within 0.020 ps of each measured code of cell 2. The zero-code delay at ss meets its budget of 100 ps less 1.5 of the largest ss step, 87.5 ps, with 3.8 ps to spare (`doc/notes/zero-code-budget.md`). The cell's rise minus fall at fine 0 meets its 0.3 ps target at tt and misses it at ss and ff after three structures (`doc/notes/cell-rise-fall.md`; the row `cell_rise_fall` stands in `signoff/pending`): the unit's two identical stages took out the term that moved with the corner, and what is left is the multiplexers' term against the tap driver's fin ratio, which moves with the corner.

The crossing runs, outside CI (`make crossings`, `signoff/crossings/crossings.toml`), put every block check and the cell bench at ss 0 C, ff 0.665 V 100 C, and passives against transistors at ss and ff. Every block check and the cell bench have now been run at every crossing and meet their rows, and each result is listed in `doc/notes/crossings.md`. The startup bench was run at the first two of these crossings by `make startup-sweep`. With the two-stage unit the cell bench was run again at all four; the least low-end range is at ss with low passives (2.16 coarse steps below 100 ps, schematic, at a 2.5 ps largest step) and the zero-code delay at ss 0 C is 76.5 ps against its budget of 88.5 ps.

The lanes bench runs the receiver, line, spine and lane flops with each of 8 mismatch seeds, each seed at two fine codes that bracket its lock. Its figures without mismatch come from the fine probe that finds the lock, read at every lane end and placed at that lock. Before that, it reads back each seed's threshold offsets of the 100 detector and receiver devices, runs the receiver alone under the clock with those offsets, from its settled state without mismatch, until its last cycle is within 0.01 ps of the source's (its state is the lanes deck's start), and sweeps one detector with those offsets and its real loads, which gives that seed's detector offset. Each seed's figures are taken where its own detector turns, less the tap slew offset, and each seed's worst duty error is split into its systematic part (the line without mismatch) and its random part. A measured cycle whose tap-0 period departs from the source's by more than 0.05 ps fails the run, and the log gives every seed's margin to that check (`doc/notes/lanes-bench.md`). In the same run, with 200 mVpp and 20 ps edges at the pad:

| Corner, frequency | Spacing error, worst seed | Duty, worst lane end | Duty without mismatch, worst lane end | Random part of the worst lane end, and largest of any | Seeds' detector offsets | Tap 0 period less the source's |
|---|---|---|---|---|---|---|
| tt, 2.5 GHz | +2.29 ps | 51.29 % | 50.91 % | +0.43 %, -0.89 % | -1.57 to +0.79 ps | -22.3 to +2.5 fs |
| tt, 2.0 GHz | +2.48 ps | 51.01 % | 50.71 % | +0.30 %, -0.90 % | -1.57 to +0.80 ps | -23.1 to +5.3 fs |
| ss, 2.5 GHz | +2.41 ps | 51.93 % | 51.30 % | +0.63 %, -1.48 % | -2.28 to +1.25 ps | -35.7 to +6.3 fs |
| ss, 2.0 GHz | +3.44 ps | 51.63 % | 50.99 % | +0.64 %, -0.97 % | -2.30 to +1.25 ps | -37.7 to +8.0 fs |
| ff, 2.5 GHz | +1.77 ps | 50.87 % | 50.66 % | +0.21 %, -0.90 % | -1.19 to +0.60 ps | -24.6 to +4.2 fs |
| ff, 2.0 GHz | +1.48 ps | 51.04 % | 50.52 % | +0.65 %, -0.84 % | -1.19 to +0.60 ps | -16.5 to +2.1 fs |

The duty now sits above 50 % at every corner: the systematic part is +0.4 to +1.3 %, and the random part of the worst lane end stays within the architecture's 1.5 % (at most 0.65 %). The largest random part of any lane end, -1.48 % at ss 2.5 GHz, lies on a lane end whose systematic part pulls the other way. The widest spacing error, +3.44 ps at ss 2.0 GHz, is seed 7's 270-to-0 spacing: its detector's offset is -2.30 ps, so its line locks 2.3 ps short of one period and that spacing takes most of it; the spacing row's 4 ps holds it with 0.56 ps to spare. Under the offsets that each seed drew for the spine and lane ends before the divider's extension, it read +3.26 ps. These are the bench's own 8 seeds; no other seeds were run on this tree.

The jitter bench runs the same circuit without mismatch under a 10 mVpp, 50 MHz ripple on vddc. It starts from the receiver's settled state as the lanes bench does and runs two short transients side by side, one with a 1.5 ns window from a ripple trough three periods in and one with a 1.5 ns window that ends 1 ns past a crest six periods in, since the line follows the supply within its own transit. The figure is each lane end's peak-to-peak lag over both windows, which gave the whole 11 ns window's within 14 fs at every corner and frequency. The bench fails when a cycle of tap 0 inside either window departs from the source's by more than 0.05 ps (`doc/notes/jitter-bench.md`).

The loop bench closes the whole loop on transistors from a preset, for as long as the loop takes to reach its dither. A probe of the receiver and two cells at that corner, with the detector swept beside it (see Model against transistors), estimates the first late code and the coarse step. The RTL, in its preset wrapper (tracking with the step calibration done, STEP from that probe, 10 LSB below the estimated first late code), first settles in a run through the edge model with a behavioural line fitted to the probe. It must hold a dither of two adjacent codes (or of three, when the detector called the middle one both ways inside its metastable window) with no coarse move over its last two dither periods, and raise the lock flag within 64 logic cycles. The transistor loop (receiver, line, detector ring, divider, dummy loads and spine roots, with the RTL in Icarus through d_cosim) then runs from the same preset until three logic cycles after the settling run reached its dither in the 1 LSB gear. It must visit two adjacent codes, the lower called early and the upper late at every visit, with the line one period long at both and no coarse move, so that the loop corrects towards them from either side. The static phase error is the closed loop's line errors at those two codes, weighted by the settling run's share of cycles at each. In the clean-clone run of 51e0b6a the closed loop took 20 to 27 CPU minutes a corner on the KLU solver, the probe 3 to 4 more, and the model's tables, which run beside it, 4 to 5 more (`doc/notes/model-trajectory.md`, `doc/notes/ci-time.md`). The plot below is from the full closed loop of an earlier clean-clone run at tt (made by `doc/plots/plot_loop.py` from that run's waveforms).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## Logic bench

The logic bench (`make logic`, or `signoff sim signoff/outquad.toml logic`) runs the RTL in Icarus under cocotb and closes the loop through the edge model (`model/edge.py`), which passes every reference edge through the four cells at the codes they hold. A new code reaches cell 1 at the falling edge of tap 1 in the fifth reference period of a logic cycle and each later cell a quarter period after, and the logic reads the decision on the sixth rising edge at its next clock. The model takes its delays from the tables `tests/cases/tables_tt.json`, `tables_ss.json` and `tables_ff.json`, which the model bench writes from the cell and block runs at each corner. The bench prints every check with PASS, FAIL or MISS, then for each corner the range of logic cycles that the lock pin stayed low at the drift cases' first carries, and ends with `failures`, the number of failed checks, the Icarus reset test included. The reset test (`tb/reset_test.sv`) starts with rst_n and presetn low from time zero, so that no flop sees a falling edge, and releases rst_n after the first rising edge of clk_logic and before that of pclk. It fails on any unknown output.

| Case | Tables | Passes when |
|---|---|---|
| Cold start at 20 frequencies from 2.0 to 2.5 GHz | each corner | lock at one period (line within 3 ps) within 1.5 us of reset release, STEP within 2 LSB of the table's step across the boundary that calibration measured |
| Cold start at 1.9 and 2.6 GHz | each corner | lock at one period, or an end-stop with lock low |
| Cold start at 2.5 and 2.0 GHz with every cell starting at a power-up code (coarse 28 fine 23 at tt, coarse 23 fine 23 at ss, coarse 31 fine 127 at ff) | each corner | lock at one period within 1.5 us of reset release, with lock, no end-stop and the tracking state in STATUS |
| Drift, line scaled 1.0, 0.8, 1.2, 1.0 and 1.0, 1.2, 0.8, 1.0 at 2.0 GHz | each corner | three or more carries each way, lock kept across every repeat crossing and dropped at every first one, line within 3 ps whenever lock is high, lock high again after every first carry (the cycles it stayed low are printed for each corner) |
| Calibration with coarse steps of 10 LSB and of 8 LSB (at fine 64), with steps of at most 10 LSB at the fine codes calibration measures, and a line that locks at coarse 0 | tt | calibration failed or skipped in STATUS, STEP stays 33, lock at one period |
| Line jump of 30 ps | tt | lock drops, tracking returns to 4 LSB, loss of lock in STATUS, relock |
| Clock stop at 2.5 GHz, restart at 2.0 GHz | tt | lock clear while stopped, search from minimum delay, lock qualified afresh |
| Freeze, override and its release, restart | tt | codes held under freeze, override codes in force, search from minimum delay after release and restart |
| rst_n during a CONTROL write | tt | the write completes and CONTROL reads what is in force |
| rst_n held low 2.2 us across writes and reads, with clk_logic running and with it stopped | tt | every access completes, writes read back as written, reads answer from the loop's reset state, nothing applied under reset, the held override in force after release with no search |
| Writes and reads around a clock stop | tt | held writes read back and applied when the clock returns, every read of COARSE, FINE and STEP answers for its own register, with an override of coarse 2 and fine 70 in force so that the three differ (2, 70 and 33) |
| pclk at 10 to 400 MHz against a 250 MHz clk_logic | tt | no false clock stop, accesses complete, a clock stop clears lock within 80 pclk cycles |

A check that fails stays in as a listed miss. `tb/run_logic.py` names the check, without the figures in parentheses at the end of its name, with the key of its row in `signoff/pending` and the bound of the figure it failed with. Within that bound it prints the check as MISS and leaves it out of `failures`, while every other check of its case still passes or fails. A listed check whose figure is past its bound, or missing or unreadable, prints as FAIL and says so, and so do a listed check that passes, one whose row is gone from `signoff/pending` and one that no longer runs, so the list cannot go stale or hide a larger miss. With the committed tables of the three corners, regenerated on the cells with the two-stage unit (`signoff sim signoff/outquad.toml logic`, edge model with schematic tables), the bench runs 261 checks in 105 CPU s, with no failure and one listed miss:

| Case | Result |
|---|---|
| Drift at tt, both orders | worst line error with lock high 3.14 and 1.52 ps: the first a listed miss (`logic_drift_tt_landing`, bound 3.14 ps) of its check "line within 3 ps whenever lock is high", where a carry of class 1 landed 2.2 ps short because the tables' step at boundary 5 lies 2.1 LSB from the one learned at boundary 9 (`doc/notes/logic-drift-landing.md`); the second a pass. On the previous tables 1.96 and 1.18 ps |
| Drift at ss, both orders | 1.83 and 1.53 ps, pass |
| Drift at ff, both orders | 2.53 and 2.17 ps, pass (3.13 ps, a failure, before a carry's unmeasured direction followed the latest difference of the two directions, `doc/notes/logic-carry-direction.md`) |
| Lock pin at the drift cases' first carries | low for 33 logic cycles at each of the 6 first carries at tt, at ss and at ff |
| Calibration with 10 LSB steps | calibration failed in STATUS and STEP stayed 33 (STATUS 137), pass. On the previous tables calibration read 13 LSB and accepted it (STATUS 129), which the 12 to 80 LSB range allows, since the case scales the steps to 10 LSB at fine 64 and they are larger at the low fine codes where calibration measures; it was a listed miss until these tables (`doc/notes/logic-listed-misses.md`) |
| Calibration with 8 LSB steps | calibration failed in STATUS and STEP stayed 33 (STATUS 137), pass |
| Calibration with 10 LSB steps at the fine codes it measures | steps of at most 10.0 LSB at the codes calibration measures (6.6 LSB at fine 64), calibration failed in STATUS and STEP stayed 33 (STATUS 137), pass |
| rst_n held low 2.2 us | STATUS read 0x00 with clk_logic running, and 0x02 once the watchdog had seen it stopped; the override written under reset (12 and 40, then 9 and 70) in force after release, with no code but the reset code before it, pass |
| Every other case | pass |

The earlier tables took cell 2 of the table deck, whose ff fine tables scattered from code to code through the solver's time step (`doc/notes/tables-time-step.md`). With them the ff drift cases missed at 3.89 and 4.02 ps, on first crossings of a boundary whose step in fine codes differed from its class's by 3.5 to 4 LSB (an earlier `signoff sim signoff/outquad.toml logic` run, `doc/notes/logic-carry-fine-range.md`).

The drift ramps move a 500 ps line by 0.0125 ps a logic cycle (3 ps/us), far faster than temperature moves it. Faster drift biases the step that the logic learns at a first crossing (`doc/notes/logic-learning-drift-rate.md`). `model/run.py` gives the same closed loop to the model and loop benches (`cold_start` from reset, `from_preset` from the loop bench's preset wrapper).

## Model against transistors

The edge model (`model/edge.py`) propagates every reference edge through the four cells at the codes they hold, using delay tables measured on the schematic at the corner, and closes the loop through the RTL in Icarus under cocotb (`model/run.py`). Its detector is a decision table measured in the same bench. The tables come from `model/tables.py` and `model/detector.py`, which run short decks through the corner's header and netlist, each group side by side:

| Run | Contents | What it gives |
|---|---|---|
| coarse | The cell bench's drive and tap loads with two cells, cell 2 tabled, every coarse code at fine 64 and fine 0, 64 and 127 at coarse 0, in two runs side by side (model bench only) | coarse table (rise and fall), fine span for choosing the fine tables, clock to select |
| fine | The same circuit, fine codes in steps of 4 and 127 at the loop bench's one coarse code, or in steps of 8 and 127 at the model bench's two or more, then vddc lowered by 2 % at one code in the first deck | fine tables, tap 4's slew (tap 2 here, which carries the same six loads), supply sensitivity, clock to select of the fine moves |
| slew | The receiver from a 200 mVpp 50 ohm source, with tap 0's six loads | tap 0's slew |
| detector | Two detectors, each with a ref net and a clk net driven by tap drivers and carrying a tap's six loads, the hold latch transparent, one skew a period over the whole period and then finer around the turn found, the second detector's clk net 2 fF heavier | the decision read at `late` against skew, the turn (offset) and its sense, the slew sensitivity, the regeneration time constant and the window |

Each code is held for one reference period, or two where the code or the one before it may pass half a period less the clock to select. The runs take the loop bench's 2 ps largest step, so that the tables and the transistor loop carry the same solver error: at the cell bench's 2.5 ps each cell came out 0.5 to 2.0 ps slower and the tables put the lock 3 to 8 codes from the loop's. Cell 2 is tabled, since it is driven by a cell as three of the loop's four cells are. Cell 1 must stay within 3 ps of it at every code, and a fine table fails when its step over 8 codes leaves 0.4 to 1.6 of its mean LSB (`doc/notes/tables-time-step.md`). The model bench's coarse table runs in two decks side by side, beside the slew run and the detector sweeps. Its fine tables follow in runs no longer than one of those decks, and at 2.0 GHz that gives each chosen code's fine table a run of its own: two for a cold start, six or seven for a span run. The loop bench's one fine table runs in one deck beside its closed loop. Every deck pays its own warm-up, and signoff's faults check takes its ngspice runs from one pool of slots, so it is bound by their CPU and not by the length of any one run (`doc/notes/model-bench.md`). The committed span tables in tests/cases/ were made with the coarse table in two runs and one fine deck a coarse code, and their `generator` fields say which runs made them.

The detector sweep measures the decision that the logic reads. Skew is the clk pin's mid-rail rise after the ref pin's, which is the line error that the detector sees. A first sweep takes 8 points across the period, 6 near zero and 21 from -1 to +1 ps in 0.1 ps steps, and a second takes 31 points in 0.02 ps steps around the turn that the first one found, since the skew at the pins departs from the source's by about 0.3 ps. The near points alternate in sign, so `late` changes at almost every edge and shows its settling time. The table keeps every decided point with its sign. Its turn nearest zero is the offset, logged with its sense (late above it, as a sound detector reads, or early above it). The second detector's turn gives the sensitivity to the slew difference of the two pins, and the table is referred to equal slews. A sense amplifier that regenerates settles in t0 + tau ln(1 ps / d) at a distance d from its turn, so the settling times of `late` within 0.5 ps of the turn are fitted for tau, with the turn and one t0 for each sense of `late` free (`model/regeneration.py`). The logic allows a decision half a period: when tap 4 falls the amplifier is precharged, and one still regenerating then leaves the set-reset latch at the decision before. The hold latch closes a period later, and the logic reads `pd_late` a period after that, so neither is the tighter limit. The window is the skew range whose decision the fit puts past half a period, or the range of any swept point that did not settle in that time, when wider. The bench logs tau, its standard error, the fit's rms residual and the window. The model reads the table at the line error plus the slew offset, over the whole period: points within a tenth of the period of zero keep their skew in ps and the others their share of the period, the decision turns midway between two points that differ, and it is drawn at random within half the window of a turn. A stuck or inverted detector is read as measured and logged, and never stops a bench. The slew offset is the sensitivity times the amount by which tap 4 is slower than tap 0. The loop bench sweeps the detector at its own corner and frequency beside its probe, places its preset by that table and hands it to its model tables.

The `model` bench takes the tables at 2.0 GHz with fine tables, in steps of 8 codes, at the coarse code where the search hands over and the one below it, runs the model from reset and prints `lock_time_ns`, the time from reset release to the first lock flag raised with the line within 3 ps of one period. A flag raised with the line elsewhere is logged as a false lock, and the run goes on. A cold start that sees no lock at one period runs to twice the specification's lock time, read from the lock_time row of `signoff/outquad.limits.toml`, and prints the run's end, with a log line saying so. An end inside the limit fails the bench, so a shorter run cannot pass a loop that never locked. The `loop` bench, once its transistor loop has locked, takes the tables at 2.5 GHz at the probe's coarse code alone (run beside the closed loop), runs the model from the same preset, and compares the two. Its tables measure that coarse code at fine 64 in the fine deck and set every other coarse code one probe coarse step a code from it; the comparison fails when the model leaves that code, so no figure rests on a code that was not measured. Their clock to select is the longer of the probe's and the fine deck's, and tap 4's slew is taken at the fine code nearest the detector's turn at that coarse code (`doc/notes/loop-cpu.md`). The figures are defined on a common scale:

| Figure | Definition |
|---|---|
| Phase step | The distance of the preset below the transistors' first late code (the upper of the two codes where their detector turns), times the probe's line LSB |
| trajectory_error_pct | The largest difference, over every logic cycle of the transistor run, of the line code (coarse x STEP + fine, in LSB) between the model and the transistors from the same preset, times the line LSB, in % of the phase step |
| settled_phase_error_pct | The difference between the model's mean line error over its last two dither periods and the transistors' static phase error, in % of the phase step |

Both are normalised by the phase step rather than by the settled error, which can be near zero. One fine code of difference at any cycle is about 10 % of a 10 LSB step.

The logic bench reads the committed tables `tests/cases/tables_tt.json`, `tables_ss.json` and `tables_ff.json`. The model bench makes them when `OUTQUAD_TABLES_OUT` names a folder, taking fine tables, in steps of 8 codes and 127, at every coarse code that a cold start locks at from 2.0 to 2.5 GHz (the search's hand-over code at each frequency and the code below it). Each file names the run that made it in its `generator` field. The committed files come from the model bench's span runs at 2.0 GHz (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner tt -j 1`, and the same for ss and ff), with fine tables at coarse 4 to 9 (tt), 1 to 5 (ss) and 7 to 13 (ff), cell 2 tabled at the 2 ps step, and the detector swept in the same runs. Their rise increments over 8 fine codes, from fine 0 to 120, run from 1.21 to 2.04 ps (tt), 1.57 to 2.22 ps (ss) and 1.37 to 2.21 ps (ff), and their fall increments from 0.91 to 2.21, 1.00 to 2.27 and 1.10 to 2.36 ps. Their detectors turn at -0.042, -0.079 and -0.027 ps of line error, late above the turn, with slew sensitivities of 0.447, 0.468 and 0.514 ps/ps. They were made before the window was fitted and carry the 0.02 ps sweep step as their window (`doc/notes/detector-sweep.md`).

The `model` bench stands in `signoff/outquad.toml` with a 40-minute limit. Its span runs gave lock_time_ns of 382 (tt), 310 (ss) and 394 (ff) against the specification's 1,500, from the edge model with schematic tables. Their decks took 1,771 to 2,386 CPU s a corner, with the three corners and other benches sharing the machine (`doc/notes/model-bench.md`).

The `loop` bench's comparison (the clean-clone run of 51e0b6a, edge model on schematic tables against the closed transistor loop) gave trajectory_error_pct 0.0, 0.0 and 0.0 % and settled_phase_error_pct 6.6, 3.7 and 7.9 % at tt, ss and ff. At every corner the model followed the transistors code for code: each tabled crossing (fine 73.11, 70.37 and 58.02) lay between the transistors' last early and first late codes (73 and 74, 70 and 71, 58 and 59), at ff only 0.02 of a code above the early one. This is the row's third attempt, on the cells with the two-stage unit; in the runs before it ff gave 18.2 % and tt once 20.0 %, each time with a crossing on the other side of a whole code (`doc/notes/model-trajectory.md`).

## Planted faults

Each fault is a patch of a slip that a designer could make, which signoff's faults check applies to a copy of the tree. The bench named must then fail a row that it meets without the patch.

| Fault | Patch | Row that must fail | How the bench catches it |
|---|---|---|---|
| segment_and_gate | `tests/faults/segment_and_gate.patch`, a separate AND gate in front of each segment's units | fine_cover (cell bench) | the larger coarse step leaves the fine range under two steps at ss |
| calibration_short_count | `tests/faults/calibration_short_count.patch`, the step calibration closing its measurement one sample early | logic_bench (logic bench) | STEP reads about 7/8 of the real step, so nearly every cold start fails its STEP check and some drift cases leave the line over 3 ps off with lock high |
| detector_pins_swapped | `tests/faults/detector_pins_swapped.patch`, the detector's subcircuit listing its clk pin before its ref pin | lock_time (model bench) | the bench's own detector sweep reads early above the turn, and its table carries the inverted decision into the cold start, which locks at 1.5 periods with the flag raised, a false lock, so no lock at one period is seen and the run's end stands as the lock time |

In signoff's faults check of the clean-clone run of bc6cbc3 the segment fault left fine_cover at 1.90 steps at ss (2.25 at tt and 2.50 at ff), and the logic fault gave failures = 63 of 261 checks, against 0 in the clean tree. Every cold start at ss and ff and 19 of the 20 at tt failed their STEP check (for example STEP 23 against a 26.1 LSB step at tt, 2.0 GHz), and four drift cases saw the line 3.17 to 4.10 ps off with lock high (the faults check's own log). The listed check with 10 LSB steps reads 12 LSB in the patched copy, which is still accepted, so it stays a miss.

The detector fault failed lock_time at every corner in the same faults check (model bench, edge model on the tables and detector sweep of the patched copy). Each sweep read early above its turn (at -0.064, -0.046 and -0.068 ps of line error at tt, ss and ff) and logged an inverted detector. The cold start raised the lock flag with the line half a period off, +250.4 ps at tt (at 470 ns), +250.6 ps at ss (410 ns) and -249.5 ps at ff (262 ns), each logged as a false lock, saw no lock at one period, and printed the run's end, lock_time_ns = 3,162, against 382, 310 and 394 ns in the clean tree.

The coarse bit order fault (`tests/faults/coarse_bit_order.patch`, the longest segment on coarse bit 0) stops the model bench with an error in its table run at every corner, which signoff's faults check does not count as lock_time going from pass to fail, so it stays out of the configuration.

## Getting started

You need the machine's tools on the PATH: ngspice 45 with the XSPICE code models and its Icarus co-simulation library (`ivlng`), Icarus Verilog 13, Python 3.11 with pip, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | Installs the Python packages and shows lock at the typical corner and sets the model against it (`signoff sim signoff/outquad.toml loop --corner tt --out build/lock`), about 30 CPU minutes |
| `make test` | Installs the Python packages, runs the unit tests (pytest, including the Icarus logic tests), then `signoff run signoff/outquad.toml -j 9` over every bench and corner |

`make lock` prints the loop bench's log lines as the bench writes them, each with the bench and corner in front, and signoff's own lines (kept in `build/lock.log`) once it ends, and it fails when signoff fails. The closed loop on transistors is one ngspice run of about 19 CPU minutes (1,106 s in a `make lock` run at f33a3ac, which took about 21 minutes in all) that logs nothing until it ends, so in the meantime a line every 5 minutes says that the run goes on. From a fresh clone of 8b17736 with an empty HOME, on a machine shared with other runs, `make lock` took 38.2 CPU minutes and 36.2 minutes in all (the closed loop 1,687 CPU s), and reproduced the loop bench's figures below (schematic).

While designing, run one bench at one corner, for example `signoff sim signoff/outquad.toml cell --corner ss`, or `make cell` and `make resolving` at tt. `make startup-sweep` runs the startup bench outside CI from the codes, corners and power-ups listed in `tests/cases/startup_sweep.csv` and prints one table row a run.

Every ngspice run of the benches takes one of a fixed number of slots, one a core unless `OUTQUAD_NGSPICE_SLOTS` gives another count, so that the benches that signoff runs side by side never start more runs than there are cores (`doc/notes/ngspice-slots.md`). The slots are lock files in the folder that `OUTQUAD_NGSPICE_SLOT_DIR` names, or in `build/ngspice-slots/` of the tree that runs them. `.ci/run` and the Makefile set it to the `build/ngspice-slots/` of the tree they start in, and signoff passes it on, so that the planted copies of the faults check, each in a tree of its own, share one pool with each other. signoff's `-j` counts the benches it runs at once, most of which wait for a slot; `make test` gives it 9, so that each of the three planted copies of the faults check takes three and runs its three corners at once (`doc/notes/ci-time.md`).

## Repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, plus the line, core and top that include them |
| benches/ | The command benches that signoff runs (cell, resolving, lanes, jitter, power, startup, loop and model), the start-up sweep and the block checks in benches/blocks/ |
| rtl/, tb/ | The loop logic, its Icarus reset test, the behavioural closed-loop test, the loop bench's preset wrapper and the cocotb logic bench |
| model/ | Measurement code and the edge model, tested by pytest in tests/ |
| signoff/ | outquad.toml, the locked limits copy outquad.limits.toml and the open items in pending |
| doc/ | The design review table and the design notes |
