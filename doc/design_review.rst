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
       each segment's units and must fail fine_cover. In signoff's faults check on a clean clone it gave
       1.84 steps at tt, 1.51 at ss and 2.39 at ff (schematic), so the row fails.
   * - 2
     - Step calibration was undone by its own drift carry, and carries then ran away to an end-stop.
     - high
     - Carries are held off until calibration ends. The calibration direction follows the first-lock fine
       code, the step is averaged over the dither and accepted only within 24 to 80 LSB, else the default
       stays and STATUS says so. End-stop is set only when fine really saturates.
     - Behavioural closed-loop test in Icarus (tests/test_logic.py): STEP against the line's own step
       after reset at 2.0 and 2.5 GHz, two calibrations that can't succeed, and plus and minus 20 % delay
       drift across carries with no loss of lock. The sweep over 2.0 to 2.5 GHz in 20 steps against each
       corner's delay tables is *to come* with the logic bench.
   * - 3
     - A single-polarity MOS capacitor loaded the falling edge 1.5 to 3.4 times more than the rising one,
       which moved phase 270 by up to 33 ps at ss.
     - high
     - Each fine bit is a complementary NMOS and PMOS pair. The duty budget carries at most 0.3 ps of
       rise-fall difference a cell at any code.
     - Cell bench logs the rise and fall increments of fine codes 0, 16, 64, 112 and 127 at every corner.
       The lanes bench is *to come*.
   * - 4
     - The 270-to-0 spacing took three quarters of the line's error, and tap 0 was lighter than the other
       taps, so phase 0 ran 1.5 to 2.5 ps early.
     - high
     - Seven fine bits (LSB at most 0.33 ps) and a detector offset of at most 0.6 ps keep the line's error
       within 1.5 ps. Each cell clocks its flops through one local buffer, and every tap drives the same six
       loads, real or dummy (spice/core.sp).
     - The spacing measurement's known-answer test (a line 2.6 ps long gives -1.95 ps on 270 to 0 and
       +0.65 ps on the others) in tests/test_measure.py. The lanes bench with mismatch off is *to come*.
   * - 5
     - The zero-code delay budget at ss left out most of the fine stage, which put range_low_spare at 0.6
       steps.
     - high
     - The zero-code delay is budgeted with the multiplexers, the fine driver, the capacitor load and the
       output stage driving a real tap load, and it was closed on the ss cell bench first.
     - range_low_spare on the cell bench at every corner. The slow-cold and fast-hot crossings are *to come*.
   * - 6
     - The whole-loop run was too short to show lock, and the CPU plan undercounted.
     - high
     - The transistor run drops the lane flops, starts in acquisition 8 LSB from lock and judges lock by the
       settled dither, while the model and the logic bench show the lock flag.
     - The loop bench at every corner. Its CPU time and mean step at tt are in doc/notes/loop-bench.md.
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
