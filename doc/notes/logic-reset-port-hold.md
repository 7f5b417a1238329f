# The register port stalled under a logic reset

The register port took its reset from rst_n and presetn together. While rst_n was low the whole port was held in reset, so an access made then never saw pready, and a write made then was lost. An override written under reset was cleared, and after release the loop searched instead of applying it. The port's reset chain also needed a pclk edge inside the reset. With rst_n low from time zero and released before pclk's first edge, no flop saw a falling edge, the chain went from unknown to 1 without ever resetting the port, and the loop, held by an unknown clock stop, never left reset in simulation.

The port now takes its reset from presetn alone, and a logic reset stops it as a clock stop does. A flop set by rst_n and cleared by pclk catches every logic reset, however short, and a two-flop synchroniser with no reset carries it to pclk, so it settles from an unknown state within two pclk edges of release. While the port is stopped, every access completes at once, writes to CONTROL, OVERRIDE_COARSE and OVERRIDE_FINE go to the port's own copies, and reads answer from the loop's reset state without sampling the loop. The copies are cleared when the port first sees the reset, and an access cut short at that moment still lands. The registers in force on the clk_logic side are cleared by rst_n at once, while the command handshake is reset only once the port has stopped, so the reset can never complete an open access with an acknowledge it did not give. A held write sets the loop's hold, and the loop leaves reset only after one CONTROL command has restored the copies. A reset with no held write needs no restore, and the loop leaves reset two clk_logic cycles after rst_n rises, as before. The model's cold starts at 2.0 GHz on the committed tables (`model/run.py`, `cold_start`) still lock after 382, 310 and 394 ns at tt, ss and ff, and a run from the loop bench's preset wrapper gives the same codes cycle for cycle on both RTLs.

| Reset | Asserted by | Released on |
|---|---|---|
| Register port, pclk side | presetn | pclk |
| Command handshake, clk_logic side | presetn or a stopped port (clock stop or logic reset) | clk_logic |
| Registers in force (CONTROL, OVERRIDE) | presetn, a stopped port or rst_n | clk_logic |
| Watchdog echo | presetn | clk_logic |
| Loop | rst_n, or a hold until held writes are restored | clk_logic |

The logic bench's case "logic reset held 2.2 us" holds rst_n low across writes and reads, once with clk_logic running and once with it stopped. Run on the earlier RTL in a copy of the tree (`python3 tb/run_logic.py`, edge model with schematic tables), six of its checks failed: no access completed, so no read came back, and after release the loop searched. On the present RTL (`signoff sim signoff/outquad.toml logic`) every check passes: STATUS reads 0x00 under reset with the clock running and 0x02 once the watchdog has seen it stop, the overrides (12 and 40, then 9 and 70) read back as written, and after release the loop goes from its reset code straight to the override.

The Icarus reset test (`tb/run_reset_test.sh`, RTL only) now starts with rst_n and presetn low from time zero and releases rst_n at 3 ns, after clk_logic's first rising edge and before pclk's. It passes 22 of 22 and still fails on a planted unknown output. presetn must be asserted once after power-up, because no other reset reaches the port's copies of the registers.
