# clk_logic watchdog aliased at a 2:1 clock ratio

The first watchdog sampled a flop that toggled on every clk_logic edge and declared clk_logic stopped when the sampled value held still for 64 pclk cycles. With pclk at exactly half of clk_logic (8 ns against 4 ns), every pclk edge saw the toggle at the same phase, so the watchdog reported a stopped clock while the loop was running. That clears the lock output and sets loss of lock. The reset test (tb/run_reset_test.sh, RTL only) caught it in its check "pclk at half clk_logic", which failed with 13 passed and 1 failed.

The watchdog now sends a ping from pclk that clk_logic echoes back through two-flop synchronisers both ways. A new ping goes out only when the echo returns, so the check does not depend on the clock ratio. The same run now passes 14 of 14.
