# Drift carries ping-pong when the step exceeds the carry window

In the behavioural loop bench (tb/run_behav_loop.sh, RTL with a behavioural line), a cell delay ramp run on the line with a 0.07 ps fine step made coarse alternate between 6 and 7 every 14 logic cycles. That line has a coarse step of 100 LSB. Calibration correctly refused it, so carries used the default step of 48 LSB and landed 52 LSB short of the lock point. At 4 LSB a decision, the fine code reached the opposite carry threshold (111 or 16) before it reversed. The lock flag stayed set, because each carry restarts the like-decision count.

The carry thresholds are 95 LSB apart, so this happens only when the real step is larger than 95 LSB. The line must cover at least two coarse steps with 127 fine LSB (a step of at most 63 LSB), and any step from 24 to 80 LSB is calibrated, so a line inside its own specification cannot reach this case. The logic was therefore left as it is. The bench now runs its ramps on the 0.12 ps line, which crosses 3 to 8 carries in each direction with no loss of lock.
