# Loop wrapper stepped twice per clock under d_cosim

In an ngspice d_cosim smoke run of tb/loop_wrapper.sv (a pulse clock of 4 ns, pd_late held low, adc_bridge with in_low 0.3 V and in_high 0.4 V, RTL only), the fine code went from 9 to 13 and then to 17 within the same clk_logic edge. The bridge reports an unknown level while its input is between the two thresholds, so Icarus saw every edge as 0, x, 1. In Verilog both 0-to-x and x-to-1 are rising edges, so the logic clocked twice.

The wrapper now holds the last known level of clk_logic and pd_late and passes only 0 and 1 to the logic. The same run then steps 4 LSB per edge (9, 13, 17, 21). Note that d_cosim delays its outputs by 1 ns unless `delay` is set. With `delay=10p` the preset codes appear at 13 ps.
