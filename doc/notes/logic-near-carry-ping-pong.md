# Near carries ping-pong on a line with widely spread steps

The near thresholds put a carry up just above the lock codes of calibration, so a carry up lands low in the fine range (about fine 20 on the behavioural wide line, whose calibrated step is 25 LSB). The wide line's steps spread from 19 to 45 LSB, and a first crossing of class 0 there lands about 19 LSB long. Tracking in the 4 LSB gear then ran fine down through the outer threshold, which the near threshold had moved down to 4, and the outer carry went back across the same class with the same wrong step. In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line) the drift case "drift wide short first" carried between coarse 8 and 9 every 20 logic cycles with lock low and failed its check that lock is kept across every repeat crossing and dropped at every first one (265 passed, 1 failed).

The logic now holds an outer carry back across the class that it is still learning, unless fine has reached 0 or 127 and the decision still pushes outward, so a carry that landed far off settles and is measured before it can be undone. The near threshold of a class is also moved where needed so that the carry lands inside the fine range, since a class can have a larger step than the calibrated one. The same bench then passed 266 of 266, with the wide line's drift cases within 1.54 and 1.45 ps whenever lock was high.

Note that the hold needs room below the landing. With the near thresholds 4 or 6 codes outside the lock codes (attempt 3 in `doc/notes/logic-carry-fine-range.md`) the carry lands at about fine 12, the line's own equilibrium falls below fine 0, and the loop carries back from the fine end, so the ping-pong returns. The near thresholds stay 8 codes outside the lock codes for that reason.
