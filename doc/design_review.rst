Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported faults that they could show. A second reading of the
plan and the specification added the cases R1 to R4, also worked by hand. Each row gives the failing case,
its severity, the fix that the design carries, and the bench or test that covers it. A row marked *to come*
names a bench that is not built yet; signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The coarse line was neither power-of-two nor monotonic. A selected segment added its AND gate and the
       multiplexer's slower input on top of its 2^k units, so the steps at tt swung from +19 ps to -25 ps,
       the fine range covered only 0.9 to 1.3 steps and step calibration could measure a negative step.
     - high
     - The unit is a NAND2 and an inverter, and each segment's first unit is its AND gate, so a selected
       segment adds exactly 2^k units. Both multiplexer inputs have equal delay and load. The fine range is
       sized on the largest measured step.
     - Cell bench at every corner logs all 31 coarse steps, and fine_cover_steps divides by the largest.
       The planted patch tests/faults/segment_and_gate.patch puts a separate AND gate back in front of
       each segment's units and must fail fine_cover. In signoff's faults check on a clean clone of the
       first loop it gave 1.84 steps at tt, 1.51 at ss and 2.39 at ff (schematic), so the row failed.
       On the present design, in the faults check of the clean-clone run of 5264167, it gave 2.25 at tt,
       1.90 at ss (missed, so the fault is caught) and 2.50 at ff (schematic).
   * - 2
     - Step calibration was undone by its own drift carry, and carries then ran away to an end-stop.
     - high
     - Carries are held off until calibration ends. The calibration direction follows the first-lock fine
       code, the step is averaged over the dither and accepted only within 24 to 80 LSB, else the default
       stays and STATUS says so. End-stop is set only when fine really saturates.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): STEP against the line's own step
       after reset at 2.0 and 2.5 GHz, two calibrations that can't succeed, and plus and minus 20 % delay
       drift across carries with no loss of lock. The logic bench's cold starts at 20 frequencies from
       2.0 to 2.5 GHz against each corner's delay tables, with STEP checked against the table's step
       (edge model, schematic tables; results and misses in signoff/pending).
   * - 3
     - A single-polarity MOS capacitor loaded the falling edge 1.5 to 3.4 times more than the rising one,
       which moved phase 270 by up to 33 ps at ss.
     - high
     - Each fine bit is a complementary NMOS and PMOS pair. The duty budget carries at most 0.3 ps of
       rise-fall difference a cell at any code.
     - Cell bench logs the rise and fall increments of fine codes 0, 16, 64, 112 and 127 at every corner.
       The lanes bench prints duty_pct at each seed's lock point at every corner and both frequencies.
   * - 4
     - The 270-to-0 spacing took three quarters of the line's error, and tap 0 was lighter than the other
       taps, so phase 0 ran 1.5 to 2.5 ps early.
     - high
     - Seven fine bits (LSB at most 0.33 ps) and a detector offset of at most 0.6 ps keep the line's error
       within 1.5 ps. Each cell clocks its flops through one local buffer, and every tap drives the same six
       loads, real or dummy (spice/core.sp).
     - The spacing measurement's known-answer test (a line 2.6 ps long gives -1.95 ps on 270 to 0 and
       +0.65 ps on the others) in tests/test_measure.py and tests/test_lanes.py. The lanes bench logs a run
       without mismatch and the tap slews at every corner.
   * - 5
     - The zero-code delay budget at ss left out most of the fine stage, which put range_low_spare at 0.6
       steps.
     - high
     - The zero-code delay is budgeted with the multiplexers, the fine driver, the capacitor load and the
       output stage driving a real tap load, and it was closed on the ss cell bench first.
     - range_low_spare on the cell bench at every corner, and in the crossing runs at ss 0 C (2.97 steps), ff 0.665 V 100 C (5.26) and with low and high passives (1.98, 6.53), schematic (doc/notes/crossings.md).
   * - 6
     - The whole-loop run was too short to show lock, and the CPU plan undercounted.
     - high
     - The transistor run drops the lane flops, starts in acquisition 8 LSB from lock and judges lock by the
       settled dither, while the model and the logic bench show the lock flag.
     - The loop bench at every corner: a settling run of the RTL against a behavioural line that must show the dither and the lock flag, and the transistor loop closed from a preset 10 LSB below the estimated first late code until three logic cycles past the settling run's arrival at its dither, where its detector must turn from early to late on adjacent codes (doc/notes/loop-bench.md).
   * - 7
     - A torn coarse code read from the register port and restored with resume could lock the loop at two
       periods with the lock flag set.
     - high
     - Multi-bit fields cross by request and acknowledge from a snapshot, and OVERRIDE and CONTROL are
       captured whole on one write pulse. Resume without search is gone (see R1).
     - Logic bench with a skewing synchroniser model, *to come*.
   * - 8
     - The spine's power share was too small.
     - medium
     - Spine 1.0 mW, receiver 0.15 mW, margin 0.3 mW.
     - Power bench at tt prints each block's share.
   * - R1
     - At ss and 2.5 GHz, a resume from a stale coarse 8 or 9 sets the line near 1.9 periods. The detector
       reads short, fine rises until the line is two periods long, and lock is asserted. The guard on a
       coarse move of more than two codes never acts, because coarse need not move.
     - high
     - Releasing an override always restarts the search from minimum delay. The search fits the lock-time
       budget.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): an override released at about
       1.55 periods restarts the search from minimum delay and locks at one period. The logic bench case
       against the model is *to come*.
   * - R2
     - At 2.5 GHz the search stops at a coarse code 0.5 ps short, and a 2 mV supply drop then makes the line
       1 ps late at fine 0. Every decision reads late, fine sits at 0, carries are held off before
       calibration, and neither lock nor end-stop is ever reached.
     - high
     - Before calibration ends, a fine code clamped at 0 or 127 with the decision still pushing outward
       carries one coarse step with the default step.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): fine clamped at 0 before calibration
       carries coarse 5 to 4 with fine 48 and then locks. The logic bench case against the model is
       *to come*.
   * - R3
     - The forwarded clock stops while the loop is locked. The divider and clk_logic stop, so the lock pin
       stays high and a register read waits for an acknowledge that never comes.
     - high
     - A watchdog in the pclk domain sees clk_logic stop, clears lock, sets loss of lock in STATUS and
       completes register accesses without clk_logic.
     - Icarus reset test (tests/test_logic.py): with clk_logic stopped, lock falls, STATUS shows loss of
       lock and a write completes, and a pclk at half the clk_logic rate never reads as a stop.
   * - R4
     - Loss of lock is flagged in good states: after freeze (16 like decisions at a frozen code about
       0.6 ps short) and after a carry whose default step is 10 LSB off the real one.
     - medium
     - The like-decision counter pauses during freeze. After each coarse move it restarts, and tracking
       steps 4 LSB a decision until the first reversal.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): freeze holds the codes and the lock
       flag, and drift across carries keeps lock with no loss of lock in STATUS.

Second round
------------

The first loop was read as built, netlists, benches, measurement code and RTL, with short block simulations
and Icarus runs where a case needed a number. The plan was revised, and the revision was read once more with
only the specification, its limits and the first loop's figures. Rows 9 to 24 are that round's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Tap 0 was driven from a small inverter with one wire load, taps 1 to 4 from the loaded fine node with
       three, so tap 0 rose 0.9 to 3.0 ps faster than tap 4 at the lock codes and the loop settled 0.75 to
       1.36 ps short with both dither codes negative.
     - high
     - One wire load per net, at its driver. The receiver's output path copies a cell's own (the fine stage
       at the mid code, then the tap driver), and every tap drives the same six loads.
     - The loop bench logs the tap 0 and tap 4 slews and both dither codes' line errors at every corner. The receiver's own check (benches/blocks/rx.py) and a core deck gave slews within 0.15 ps at tt, ss and ff (doc/notes/fine-split.md). The lanes bench logs the tap slews at each seed.
   * - 10
     - The fine stage's rise minus fall reached -4.2 ps a cell at ss, and no fin ratio of a single driver
       with one bank trims it.
     - high
     - The bank is split in two equal halves on two nodes of opposite polarity, so each edge sees one rising
       and one falling half.
     - Cell bench at every corner logs the rise and fall increments of fine 16, 64, 112 and 127. At ss they agree within 0.15 ps (doc/notes/fine-split.md, doc/notes/cell-bench.md).
   * - 11
     - Spine path mismatch was 0.80 ps rms against 0.45 ps, 78 % of it in the roots' 8/8-fin first stages.
     - high
     - The root's first stage is sized for matching first.
     - Spine check with the stated sigma and 8 seeds (benches/blocks/spine.py --mismatch, before it became the spine_mismatch bench of signoff/crossings/crossings.toml): 0.23, 0.35 and 0.17 ps rms at tt, ss and ff (doc/notes/spine-mismatch.md). The bench in its new form has not been run yet. The lanes bench prints spacing_error_ps.
   * - 12
     - The segment residue o (0.79, 1.03 and 0.52 ps at tt, ss and ff) spread the coarse steps from 19 to
       45 fine LSB, so one calibrated step misfit other boundaries.
     - high
     - Segment outputs carry the same wire as multiplexer outputs, and o is held under 0.15 ps. The logic
       also learns a step for each of the five boundary classes of a power-of-two line and each direction
       of carry.
     - Cell bench logs u and o from a fit of the 32 coarse delays at every corner (o of -0.01 and -0.06 ps at ss). The behavioural closed-loop test runs drift ramps across every boundary class (doc/notes/logic-carry-boundary-classes.md).
   * - 13
     - Step calibration refused correct steps under its 24 LSB floor, and its 48 LSB default then put
       carries 13.6 to 22.8 ps off with lock high.
     - high
     - Default 33 LSB, acceptance 12 to 80 LSB.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): cold start at 21 frequencies from 2.0
       to 2.5 GHz on lines with tt, ss, ff and widely spread steps, STEP within 2 LSB of the calibrated
       boundary's step. The cocotb logic bench repeats the cold start at 20 frequencies against the edge model
       with the model bench's tables of the three corners, and passes it there, as do its drift cases at every
       corner (README, Logic bench).
   * - 14
     - After a carry, tracking restarted in the 4 LSB gear and threw a well-landed line 3.3 ps off for two
       or three cycles with lock high.
     - high
     - A carry across a boundary class whose step is measured keeps lock and the 1 LSB gear. The first
       carry across any other class drops lock (without loss of lock) and restarts in the 4 LSB gear.
     - Behavioural closed-loop test: plus and minus 20 % drift ramps in both orders on each line, worst
       error with lock high 2.00 ps (tt line) to 2.42 ps (widely spread steps), no loss of lock.
   * - 15
     - A reset of the logic alone replayed or dropped the last register command.
     - high
     - rst_n resets both clock domains, released by a synchroniser in each.
     - Icarus reset test: a freeze written before a logic reset does not come back after it, and CONTROL
       reads back what is in force.
   * - 16
     - Writes made while clk_logic was stopped completed but were dropped.
     - high
     - Writes to CONTROL, OVERRIDE_COARSE and OVERRIDE_FINE during a stop are held, read back as written,
       and applied together when the clock returns.
     - Icarus reset test: an override written during the stop takes effect when the clock returns.
   * - 17
     - After a clock stop the lock pin came back from the old lock state with the line 95 ps short.
     - high
     - The loop is held in reset while clk_logic is stopped, so it searches again and qualifies lock afresh.
     - Behavioural closed-loop test: a stop at 2.5 GHz and a restart at 2.0 GHz search from coarse 0 and
       lock at one period.
   * - 18
     - A read taken as the watchdog cleared returned STATUS for a COARSE read.
     - medium
     - During a stop, reads answer at once from the loop's reset state, each from the register it addressed.
     - Icarus reset test: 96 reads swept across the watchdog's clear each return their own register.
   * - 19
     - The loop bench judged lock only before the logic's own calibration moved coarse, and printed a static
       phase error for a loop that was not locked.
     - high
     - The bench's wrapper presets calibration done with the step measured on the same transistors. The
       bench judges the whole run's tail, fails on any coarse move and prints no phase error unless locked.
     - Loop bench at every corner: the wrapper's PRESET_STEP, the settling run's judgement of its last two dither periods with any coarse move failing, the closed transistor loop's detector decisions and line length at the two codes where it turns, any coarse move failing, and a failed exit on short data (tests/test_loop.py tests the judgements).
   * - 20
     - A fixed run of 14 logic cycles showed lock for only some starting distances D.
     - high
     - The preset is D = 4m + 2 LSB below the estimated first late code, and the run is sized for the
       worst D the estimate allows.
     - Loop bench at every corner, preset 10 LSB below the estimated first late code. The settling run lasts 64 logic cycles, which covers the worst D and the lock flag's qualification, and the closed transistor loop is sized from the settling run's own arrival at its dither (doc/notes/loop-run-length.md, doc/notes/loop-bench.md).
   * - 21
     - The model left out the detector's offset and the tap slew offset, which decide both model rows.
     - high
     - The model carries both offsets and a fine table every 4 codes around lock.
     - The edge model (model/edge.py) applies both offsets, and model/tables.py measures the fine table every 4 codes at the two coarse codes around lock (tests/test_edge.py, tests/test_tables.py). The loop bench sets the model on the 2.5 GHz tables, taken at the loop's 2 ps step from the cell-driven cell, against the closed transistor loop from the same preset: With the detector swept in the loop bench's own run, the clean-clone run of bc6cbc3 gave trajectory_error_pct 20.0, 0.0 and 18.2 % and settled_phase_error_pct 8.1, 0.1 and 4.9 % at tt, ss and ff (doc/notes/model-trajectory.md). The trajectory meets its row at tt with no margin.
   * - 22
     - The cell bench dropped every pulse under 0.2 T without a word, which hid two runts of 39 and 33 ps at
       ss.
     - high
     - Every dropped pulse is counted and logged, and a pulse under 0.4 T at a code inside the quiet window
       fails the bench.
     - Cell bench at every corner logs every pulse under 0.4 T with its tap, width and code change, and fails on one inside the quiet window (tests/test_cell.py tests the pulse measurement).
   * - 23
     - The repairs added about 7 to 14 ps to the ss zero-code delay against a target of about 86 ps.
     - high
     - The 86 ps was divided before the change (doc/notes/zero-code-budget.md), the zero-code path stays on
       slvt, and every tap load is on the cell bench.
     - Cell bench at ss: zero-code delay 85.3 ps and range_low_spare 1.80 steps (doc/notes/zero-code-budget.md). The crossing runs of the cell bench kept at least 1.98 steps (ss with low passives, schematic, doc/notes/crossings.md).
   * - 24
     - The CI budget did not close: the benches to come added about 450 CPU minutes.
     - medium
     - CI stays under 80 minutes on 8 cores, from CPU time measured on the revised netlists.
     - doc/notes/ci-time.md, from the report.json of the clean-clone run.

Third round
-----------

The corners were read once more as built. The logic bench was run, the edge model was given a delay table
with a planted backward step, and the lanes bench was run on mismatch seeds it had not used. That round's
findings are numbered 25 to 33.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The duty cycle had no margin on seeds the lanes bench never ran: 46.62 % at tt, 2.5 GHz and 46.29 %
       at ss, 2.0 GHz, against 48.03 and 47.76 % on its own seeds. Each gate of the coarse line was balanced
       by its own fin ratio, which holds at one corner only, and each multiplexer added about +0.3 ps of rise
       minus fall.
     - high
     - The unit's two stages identical with equal loads, the multiplexers' term cancelled, the systematic
       term at most 0.3 ps a cell at every code.
     - The unit is two identical nand2 stages (spice/unit.sp), and the tap driver has three more pmos than
       nmos fins (spice/tapdrv.sp), which offsets the multiplexers' term. The three structures tried are
       in doc/notes/cell-rise-fall.md. The resolving bench (the cell bench's resolving deck until row 37's
       last cut) prints the cell's rise minus fall at
       every coarse code at fine 0 and that of the fine increments at coarse 0 and 31, with the resolution
       beside each (row 32). The lanes bench prints duty_pct at every corner and both frequencies, with
       each seed's worst lane end split into its systematic and random parts (model/lanes.py duty_split,
       tests/test_lanes.py). The 0.3 ps target is met at tt and missed at ss (-0.60 to -0.36 ps over the coarse codes) and ff
       (+0.29 to +0.47 ps), which stands in signoff/pending as the row cell_rise_fall.
   * - 26
     - The lanes bench read its cycles while the receiver was still settling, with tap 0's period 0.52 and
       0.22 ps short of the source's.
     - high
     - The receiver starts from a bias taken under the clock, and a measured cycle whose tap-0 period
       departs from the source's by more than 0.05 ps fails the run.
     - Lanes bench at every corner and frequency: a side run of the receiver alone under the clock, with
       the seed's read-back offsets, gives the lanes deck's initial condition, and model/lanes.py
       cycle_period fails the run when a measured tap-0 period departs from the source's by more than
       0.05 ps (tests/test_lanes.py: a short cycle read, a departure either way failing, missing edges
       failing). Every transient's last time point is checked against its planned stop.
   * - 27
     - The lanes bench placed each seed's lock at zero line error, not where its own detector turns.
     - medium
     - Each seed's detector offsets are read back and imposed on a one-detector skew sweep, which places
       that seed's lock point.
     - Lanes bench: each seed's lanes deck prints the delvtrand of the 100 detector and receiver devices,
       a one-detector sweep with those values gives the seed's turn, and the lock point is that turn less
       the tap slew offset, logged beside the seed's lock code. A seed whose read-back offsets are all zero,
       or differ from the deck's, or whose lane ends equal the nominal run's, fails the run
       (tests/test_lanes.py read_offsets tests; tests/test_detector.py seed_turn tests: known turns, no turn
       inside the sweep, an inverted detector and a missing file). The sweep itself is model/detector.py
       (row 28).
   * - 28
     - The model's detector figures were constants, so no circuit slip could move a model row. The offset,
       slew sensitivity and window in model/tables.py came from a block check in no configuration, and fed
       lock_time_ns, the loop bench's preset and the model's crossing.
     - high
     - The model and loop benches sweep the detector at their own corner and frequency, with its real tap
       loads, beside their other decks, and the edge model reads the signed decision table. A cold start that
       sees no lock at one period runs to twice the specification's lock time, read from the limits file, and
       prints its end; an end inside the limit fails the bench. The swapped detector pins are planted
       against lock_time_ns.
     - Model bench at every corner logs the detector's turn, its sense, its slew sensitivity and its window
       (model/detector.py, tests/test_detector.py). The planted patch tests/faults/detector_pins_swapped.patch
       swaps ref and clk in the detector's subcircuit and must fail lock_time at every corner in signoff's
       faults check (README, Planted faults).
   * - 29
     - The register port's reset was rst_n and presetn together, so an access made while the logic was held
       in reset never completed, an override written then was cleared, and after release the loop searched
       instead of applying it. With rst_n low from time zero and released before pclk's first edge, the
       port's reset chain went from unknown to 1 and the loop never left reset in simulation.
     - high
     - presetn alone resets the port. rst_n resets the loop and the registers in force, and while it is low
       the port behaves as in a clock stop: every access completes, writes are held, read back, and
       restored before the loop leaves reset. The port sees rst_n through a synchroniser with no reset,
       which reaches a known state from an unknown one.
     - Logic bench (``signoff sim signoff/outquad.toml logic``, edge model with schematic tables): rst_n
       held low 2.2 us across writes and reads, once with clk_logic running and once with it stopped. Every
       access completes, the override reads back as written and is in force after release with no search.
       On the earlier RTL these checks failed 6 times. The Icarus reset test starts with rst_n low from
       time zero, released after clk_logic's first edge and before pclk's, and fails on any unknown output
       (doc/notes/logic-reset-port-hold.md).
   * - 30
     - The logic bench keyed its listed misses by case, so any failing check of the case with 10 LSB steps
       would have printed MISS. That case scales the steps at fine 64, which leaves about 12 LSB where
       calibration measures, and the logic rightly accepts the 13 LSB it reads there, where the pending
       row said 12.
     - medium
     - Listed misses are keyed by check. The case stays as it stands, with a true reason in signoff/pending,
       and a second case scales the steps to at most 10 LSB at the fine codes where calibration measures.
     - Logic bench: only the check "calibration failed in STATUS, default step kept" of the 10 LSB case was
       a miss, and the case scaled at the fine codes calibration measures is refused (STATUS 137, STEP 33).
       On the tables regenerated with the two-stage unit the listed check passed, the bench failed it as a
       stale listing, and it was taken off the list.
       tests/test_logic.py tests the keying: a listed check that fails is a miss, another failing check of
       its case is a failure, and a listed check that passes, has no pending row or does not run is a
       failure (doc/notes/logic-listed-misses.md).
   * - 31
     - A swallowed pulse passed the cell bench, which saw only pulses with two mid-rail crossings.
     - medium
     - Each tap's rising edges are counted in every reference period, and a missing one at a change inside
       the quiet window fails the bench.
     - Cell bench: the range sweep's runs count the rising edges of taps 0 to 2 in every reference
       period, after dropping pulses under 0.2 periods, and a missing edge at a change whose two codes lie
       inside the quiet window fails the bench (tests/test_cell_resolution.py: a full train, a removed
       edge found where it was due, a runt counted as missing, the tap and period named, failing only
       inside the window, garbled input failing).
   * - 32
     - The cell bench could not resolve its own targets at ff: at its 2.5 ps largest step cell 2 less cell 1
       scattered from -1.07 to +1.04 ps.
     - medium
     - The rise-minus-fall figures and the segment residue come from a short deck at a 0.5 ps largest step,
       with the resolution logged beside each.
     - Resolving bench (the cell bench's resolving deck, a bench of its own since row 37's last cut):
       the deck at a 0.5 ps largest step (two cells since row 40)
       measures coarse 0, 1, 2, 4, 8, 15, 16, 30 and 31 at fine 0 and fine 16, 64 and 112 at coarse 0 and
       31, fits the other coarse codes by segment terms, and logs the rise minus fall, u and o with the
       resolution (the first code measured again at the end) beside each (doc/notes/cell-resolution.md,
       tests/test_cell_resolution.py). At tt the first code repeated within 0.004 ps.
   * - 33
     - The model's tests missed a swapped edge. Falling edges propagated with the rise delays, and a logic
       cycle read one reference period early or late, both passed. The loop bench's static-error weighting
       and the lanes bench's wrap spacing were computed in bench code that no test reached.
     - medium
     - The edge model's tests use rise and fall tables that differ and a known cycle offset. The weighting
       is model/loop.py static_error and the spacing is model/lanes.py lane_spacings, each called by its
       bench.
     - tests/test_edge.py: test_rise_and_fall_delays_from_their_own_tables,
       test_each_cell_takes_its_code_after_its_own_falling_edge, test_a_code_after_the_quiet_window_is_counted,
       test_new_code_first_reaches_the_sixth_edge, test_decision_is_read_on_the_sixth_edge and
       test_window_holds_the_cycles_own_code_on_a_short_line. Each fails when its slip is applied to a copy of
       model/edge.py (falling edges on the rise tables, the load, the decision edge or the window one period
       early or late). tests/test_loop.py: the static_error tests, with -2 and +1 ps weighted 0.25 and 0.75
       to give +0.25 ps, the weights in both orders, and missing or garbled inputs failing. tests/test_lanes.py:
       the lane_spacings tests, where a line 2.6 ps long gives +0.65 ps on 0 to 90, 90 to 180 and 180 to 270
       and -1.95 ps on 270 to 0 in every lane, and missing or garbled rises fail.
       test_window_holds_the_cycles_own_code_on_a_long_line found that window_errors opened exactly 5 periods
       after the logic edge, where tap 4 of the fifth edge rises at zero line error, so a cycle after one whose
       line was one period or longer took in that edge of the previous code (fine 60, 4 ps short, read
       -3.11 ps after fine 68, in pytest on hand-made tables). The window now runs from 5.5 to 13.5 periods,
       the sixth to the thirteenth edge as the transistor loop's window holds them, and the test passes
       (doc/notes/model-window-edge.md).

Fourth round
------------

The landed tree was read as built after the detector moved into the model's run and the cell's rise and
fall were repaired, with short decks run beside it and the lanes bench run on seeds it had not used.
Findings 34 to 44 come from that round. Rows 37 to 42 are below. Findings 34, 35, 36 and 44 (the detector's
matching, junction areas, the converged step and the duty) are not built yet, and finding 43 stands in
signoff/pending as the row cell_rise_fall. Junction areas on every device (finding 35), with the fine
stage and tap driver widened for the zero-code budget, and the cell bench's deciding codes at a converged
step (finding 36) were built and taken out again (commits 1d8c7b9, d5e59ff and 05c46ae, reverted in
fa35487): with the junctions the lanes bench at ss 2.0 GHz found seed 7's detector turning below its
sweep, so finding 34 comes with them (doc/notes/junction-areas.md, doc/notes/time-step-error.md;
junction_areas and time_step in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - CI had no room for the parts still to come: clean-clone runs took 88.7 and 99.6 minutes against 80
       planned, and each planted copy of the faults check took its ngspice slots from its own tree, so the
       copies together ran more jobs than cores.
     - high
     - The benches' structure is cut, not their checks: one pool of ngspice slots for every tree
       (``OUTQUAD_NGSPICE_SLOT_DIR`` in ``.ci/run`` and the Makefile; signoff passes the environment to each
       bench and to each planted copy), the cell bench's range sweep in two runs and with two cells, the
       resolving deck a bench of its own in one run, the model bench's coarse table in two runs, the jitter
       bench started from the receiver's settled state and run as two short windows at the ripple's trough
       and crest, the closed loop started from the receiver's settled state, the lanes bench's figures
       without mismatch taken from its fine probe, and the looser solver tolerances on the power deck, the
       one whole-core deck whose figure they left the same. On the closed loop, the lanes and the jitter decks they moved edges by more than 0.001 ps and
       are not used.
     - doc/notes/ci-time.md gives each change run beside the tree before it, at one corner, with both
       figures and both CPU times, the sum of the savings, the CPU that the repairs of rows 40 and 41
       add, and the clean-clone run's table from report.json. tests/test_runner.py
       test_one_pool_holds_two_processes_to_its_slots holds two processes to one pool's slots.
       The finding is not closed: four recorded attempts took the clean-clone run from 133.2 minutes
       (f890efe) to 110.7 (de3cc9a, the model bench's coarse table in four parts again), 93.4 (2a79868,
       the resolving deck a bench of its own with the delay cell's rows, so that the faults check no
       longer reruns it, and signoff -j 9, so that the faults check runs its planted corners together) and
       82.2 (176c48c, the ngspice slots served in the order of each bench's start), every figure the same;
       the benches took 598 CPU minutes there, 74.8 minutes of eight cores, and the machine's speed moved
       the same decks by more than the 2.2 minutes' miss. A fifth attempt, the resolving bench's runs
       served before the other benches', took 91.9 minutes on 4c51a3b on a slower day with no gain seen
       in the checks' tails. The fifth round's cuts of what no figure needs save about 63 CPU minutes a
       run, each run beside the tree before it with its printed figures (doc/notes/ci-time.md, What no
       figure needs), and the clean-clone run of e3934f6 took 72.9 minutes (spec check 3,271 s, faults
       check 1,085 s; 405 and 96 CPU minutes) on a faster day; bench_cpu stays open until the margin
       holds against the machine's day-to-day speed and the benches still to come. bench_cpu in signoff/pending carries it with the cuts that are left, each of
       which moves figures (doc/notes/ci-time.md, Five attempts at the 80 minutes). tests/test_runner.py holds the queue's order (test_slots_go_to_the_waiters_in_the_order_they_asked,
       test_a_bench_that_started_first_goes_first_though_it_asks_later,
       test_served_first_tickets_go_first_and_keep_their_start_order) and tests/test_cell_resolution.py the
       resolving bench's printed figures.
   * - 38
     - A listed miss of the logic bench hid a miss of any size: the drift check would print MISS at 12.5 ps
       as at 3.14 ps.
     - medium
     - Each listed miss carries the bound of its figure (the drift check's is the worst line error it
       showed, 3.14 ps), and the same check past its bound, or with no figure, is a failure.
     - tests/test_logic.py: test_listed_drift_check_is_a_miss_only_up_to_its_bound (12.5, 3.15, 3.14 and
       3.05 ps, and a pass at 2.9 ps), test_listed_check_beyond_its_bound_is_a_failure_in_either_order and
       test_listed_check_with_a_missing_or_garbled_figure_is_a_failure. The logic bench prints one listed
       miss with its bound (doc/notes/logic-listed-misses.md).
   * - 39
     - The detector's window moved no figure of the model: every committed table gave it as the 0.02 ps
       sweep step.
     - medium
     - model/regeneration.py fits the regeneration time constant to the settling times of ``late`` near the
       turn, and the window is the skew range whose decision settles later than half a period, when clk
       falls and precharges the amplifier. The model bench's table carries it into the edge model.
     - tests/test_detector.py: test_fit_recovers_tau_and_the_turn and test_fit_tells_tau_from_twice_tau_through_noise
       on synthetic settling times with a known constant, test_fit_of_an_inverted_detector,
       test_fit_fails_on_a_garbled_point, test_fit_fails_on_missing_points_or_no_regeneration,
       test_window_is_the_range_settling_past_the_time_allowed and test_settling_is_interpolated_between_time_points.
       The model bench logs tau at each corner (4.56, 6.33 and 3.36 ps at tt, ss and ff, schematic), and the
       window comes out far below a femtosecond at every corner (doc/notes/detector-sweep.md).
   * - 40
     - The resolving deck measured a cell that the line never has: cell 1 driven from a pulse through
       1 kohm and a tap driver.
     - medium
     - The deck is a chain of two cells at the 0.5 ps step, cell 2's input coming from cell 1's fine stage
       and tap driver as in the line, and cell 2 is the figure of record; both cells are logged.
     - Resolving bench log at every corner: both cells' rise minus fall at every measured code and their
       difference (tests/test_cell_resolution.py test_resolving_deck_is_a_loaded_chain_at_the_fine_step,
       test_resolving_figures_of_record_are_cell_two, test_a_chain_holds_the_short_code_one_period_more).
       Cell 2 reads 0.004 to 0.091 ps more negative than cell 1; the row cell_rise_fall, pending, takes
       cell 2's figures (doc/notes/cell-resolution.md).
   * - 41
     - The quiet window assumed a 50 % duty at the tap, so the README's last safe code at ss 2.5 GHz left
       no margin.
     - medium
     - The window is the worst tap low time (the lanes bench's worst duty, 51.93 %, plus three sigma of
       its random part, 0.548 %) less the clock to select, and the safe codes keep one guard code. The
       README's table was recomputed from the cell bench at each corner.
     - Cell bench: it logs the low time, the limit and the safe codes at its corner, and at ss it runs the
       line's four cells at 2.5 GHz from a source whose duty leaves tap 0 low for the worst low time,
       stepping from each last safe code to code zero and counting every tap's rising edges against tap
       0's; a split or lost edge fails the bench (tests/test_cell.py safe-code tests both ways, with the
       guard and with missing or garbled input; tests/test_cell_resolution.py edge_counts tests with a split
       and a swallowed pulse). The same steps from the tt and ff columns' own last codes lost an edge at
       tap 4, so the README keeps the ss columns for every corner (doc/notes/cell-override-window.md).
   * - 42
     - The lanes bench's tap-0 period check stood within 8 fs of failing on its own seeds.
     - medium
     - Every cycle's tap-0 period and each seed's margin to the check are logged. A side run with the deck's
       real tap-0 loads was costed at tt and not taken: it cost 137.5 CPU s against 12.9 (62 % of the
       bench's CPU, against the 5 % allowed) and moved the receiver's input by 0.1 uV.
     - Lanes bench log at every corner and frequency (model/lanes.py cycle_periods and period_margin,
       tests/test_lanes.py test_cycle_periods_reads_every_cycle_in_the_window,
       test_period_margin_takes_the_largest_error_in_both_orders and their failing inputs). The least
       margin read at tt and ss 2.5 GHz was 25.5 fs (doc/notes/lanes-bench.md, Tap-0 period margins); the
       jitter bench now starts from the receiver's settled state too.

Smaller points of the same round, each built: the logic bench's read case around a clock stop runs under
an override of coarse 2 and fine 70, so COARSE, FINE and STEP read 2, 70 and 33 and a read answered for
another register fails (doc/notes/logic-clock-stop.md); the README's and the detector note's turns and
slew sensitivities come from the committed tables, and tests/test_tables.py test_readme_quotes_the_committed_tables
and test_detector_note_quotes_the_committed_tables check them; the deck plumbing that model/detector.py and
model/tables.py shared is model/decks.py, so the two no longer import each other; the cold start runs to
twice the lock-time limit read from the limits file (row 28); ``make lock`` prints the loop bench's log
lines and signoff's as they come (benches/follow_logs.py, tests/test_follow_logs.py).

Fifth round
-----------

The landed tree was read after the CPU attempts and the first try at junction areas, with a clean-clone
run and the bench logs' CPU of every run. Findings 45 to 52 (the detector's matching, the duty's systematic
part, the receiver with a sine source, the reruns at a smaller step, the per-code delays measured three
times, the model's supply sensitivity, the open-items rows and the lanes bench at ff 2.5 GHz on other
seeds) are not built yet.

Smaller points of the same round, each run beside the tree before it (doc/notes/ci-time.md, What no figure
needs): the lanes bench makes no transient without mismatch, and takes the figures without mismatch and the
duty split's systematic part from its fine probe, with the check that mismatch took effect kept against it
(tests/test_lanes_placement.py); each seed's bracket centred on its own detector was run and not taken,
because it moved the worst spacing at ss 2.0 GHz by 0.050 ps against 0.028 ps between two brackets of one
seed (doc/notes/lanes-bench.md, Fewer runs); the closed loop starts from the receiver's settled state and
checks that cell 4 holds the preset when the logic's clock opens (tests/test_loop.py), while the probe and
the power deck keep their ramped start, since a settled start moved settled_phase_error_pct and power_mw
(doc/notes/loop-cpu.md, doc/notes/power-bench-time.md); the jitter bench runs two 1.5 ns windows at the
ripple's trough and crest, which gave the 11 ns window's figure within 14 fs at every corner and frequency
(doc/notes/jitter-bench.md, Two short windows; tests/test_lanes.py); the notes name each run by its command
and commit in place of this machine's folders, and the crossings table's generator takes the commit
(tests/test_crossings_table.py).

Later faults
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A power-up code putting tap 1's falling edges at both load-strobe edges kept cell 1's code (ss, coarse 19).
     - high
     - The load strobe lasts a period and a half.
     - Startup bench (startup_load); logic-bench power-up cases (doc/notes/startup-load.md).
