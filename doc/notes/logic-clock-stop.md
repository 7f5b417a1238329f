# Register access and lock around a clk_logic stop

Three faults sat on the path that completes register accesses while clk_logic is stopped. Writes made during the stop completed but were dropped, so an override written before the forwarded clock started was lost. When the clock came back, the lock pin followed the loop's old lock state, which could be high for several cycles with the line far from a new period. A read taken on the stopped path could complete from the live snapshot of another register. In the Icarus reset test (`tb/run_reset_test.sh`, RTL only) run on the earlier RTL, a freeze written during the stop read back as 0x00 and was never applied.

Writes made while clk_logic is stopped are held and applied when the clock returns. They complete at once and go to the register port's own copies of CONTROL, OVERRIDE_COARSE and OVERRIDE_FINE, which read back what was written. When the watchdog sees the clock again, one CONTROL command restores all three before any other access, and the loop stays in reset until that command is acknowledged. A write of 1 to the loss-of-lock bit has no effect during the stop, because the stop itself keeps the bit set. A restart bit written during the stop is not needed, since the loop searches again anyway.

While the clock is stopped the loop is held in reset, so the lock pin stays low and the loop searches from minimum delay when the clock returns. An access made during the stop is answered in the same cycle from the loop's reset state (STATUS 0x02, COARSE 0, FINE 0, STEP 33) and never waits for the handshake. Note that a stop shorter than the watchdog's 64 pclk cycles is not seen, and loss of lock then catches a changed period after 16 like decisions.

In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line), a stop at 2.5 GHz followed by a restart at 2.0 GHz searched from coarse 0 and asserted lock after 105 cycles, with the line within 0.89 ps of the period whenever lock was high. An override written during a stop was in force when the clock returned. Of 96 reads of STEP, COARSE and FINE swept across the watchdog's clear, 24 started during the stop and 8 of them finished after the clear, and every read returned its own register.

## Reads that can tell COARSE from FINE

The logic bench's case of reads around a clock stop froze the loop, whose codes then came back from the stop at the reset code, so COARSE and FINE read 0 whether stopped or running and a read answered for the other register passed. The case now runs with an override of coarse 2 and fine 70 in force, so that COARSE, FINE and STEP read 2, 70 and 33 once the clock has returned. It first took coarse 11, inside the safe columns at 2.0 GHz as they stood; coarse 2 is inside them at every corner and both frequencies now that they come from the worst tap low time (README, Safe override codes). Each read is judged for its own register: a read that starts and ends while the clock is stopped must give the reset state (0, 0 and 33), one that starts once the override drives the line must give the override's value, and one between may give either. At least one COARSE and one FINE read must return the override's value, and the override must be in force again at the end.

In `signoff sim signoff/outquad.toml logic` (tree w-logic at commit 16ef48b, edge model with schematic tables) the case passed, with 22 reads started while stopped and 74 after, of which 24 COARSE and 26 FINE reads returned the override. With the override at coarse 2 and fine 70 (`signoff sim signoff/outquad.toml logic` on main after the merge of the cell bench's safe codes, edge model with schematic tables) the case passed with the same counts: 22 reads started while stopped and 74 after, 24 COARSE and 26 FINE reads returned the override, and the bench ended with 261 checks, 0 failed and its one listed miss. With COARSE and FINE swapped in the register snapshot, as a patch to a copy of the tree, the case failed on 50 reads (COARSE read 70 and FINE read 11), where the frozen case of the earlier bench passed with the same patch.
