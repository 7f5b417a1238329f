# Step learning never started while the line drifted

The first version of the step learning took the loop as settled when the lock detector's band counter had run 16 cycles. In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line, tt, ramp to 0.8 of the line's delay first), the carries 8 to 9 and 9 to 10 were never learned, and the later carries 10 to 9 and 9 to 8 dropped lock as first crossings. The band is 4 LSB either side of an anchor that moves whenever the code leaves it, so under drift the counter restarts every few LSB and was below 16 when the carry came.

The logic now takes the loop as settled in the 1 LSB gear from the third reversal after a coarse move, and uses a window only if it was settled at both its first and its last cycle. The same ramp then learned every class on its first crossing and kept lock on every later one.
