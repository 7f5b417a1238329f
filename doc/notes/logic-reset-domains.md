# A logic reset replayed the last register command

rst_n cleared the clk_logic side of the register handshake but not the request toggle on pclk. After an odd number of accesses the request and acknowledge then differed, and the logic ran the last command again when it left reset. In the Icarus reset test (`tb/run_reset_test.sh`, RTL only) run on the earlier RTL, a freeze written before a logic reset came back after it ("logic reset: no command replayed" failed with CONTROL reading 0x02).

rst_n was made to reset both clock domains, with its release synchronised separately to pclk and to clk_logic, and presetn to reset the register port on both sides without resetting the loop. The reset test checks that nothing replays after a logic reset, that a write made after pclk's release but before clk_logic's is kept and in force, and that a register port reset clears freeze while the loop runs on.

The port's reset has since changed again, so that accesses complete while rst_n is low (`doc/notes/logic-reset-port-hold.md`, which gives the present resets).
