# The model's error window took in an edge of the previous code

The edge model averages the line error of each logic cycle over a window of tap 4 rises, which the loop bench compares with the same window on transistors. `window_errors` opened the window exactly 5 reference periods after the logic edge. In the model the logic edge falls on a tap 0 rise, so tap 4 of the cycle's fifth reference edge, still at the previous code (the new code first reaches the sixth), rises exactly at the window's start when the line error is zero. On a line of one period or longer that edge fell inside the next cycle's window, and a cycle whose own line was long lost its last edge. A window held 7, 8 or 9 edges where it should hold 8. In pytest on hand-made tables (tests/test_edge.py), fine 60 (line 4 ps short) read -3.11 ps after fine 68 instead of -4 ps.

On transistors the logic edge is the rise of clk_logic, which follows tap 0 by the divider's delay, so the loop bench's window (model/loop.py cycle_windows) already held the sixth to the thirteenth edges.

The model's window now runs from 5.5 to 13.5 periods after the logic edge, which holds the same eight edges for any line error under half a period. The known-answer test puts tap 4 3 ps late and 3 ps early and expects the same eight edges both times. The loop bench's settled comparison moves by a few hundredths of a picosecond in a two-code dither from this, an estimate that no bench run has checked separately.
