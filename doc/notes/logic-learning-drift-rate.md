# Learned carry steps came out short under fast drift

In the first logic bench runs (`tb/run_logic.py`, RTL in Icarus against the edge model, provisional tt tables made from the behavioural loop bench's tt line, not committed) the line was scaled from 1.0 to 0.8, 1.2 and back at 6000 logic cycles per unit of scale, which moves a 500 ps line by 0.083 ps a logic cycle (21 ps/us). The step that the logic learned on the first crossing of class 1 was 30 LSB against the table's 33, and the repeat carries of that class landed 3.1 to 5.2 ps off with lock high.

The logic learns a step from the mean fine code in the last settled window before a carry and the first settled window after it. Under drift the fine code also moves between the two windows, by about 0.09 LSB a cycle at that rate, and this adds to the measured step with the sign of the drift.

The RTL is left as it is. Temperature moves the line by far less than 1 ps/us, so the bench ramps at 15000 cycles per unit of scale (0.033 ps a logic cycle, 8 ps/us), the rate of the behavioural loop bench. The same run then kept the line within 2.68 ps with lock high at tt, 2.66 ps at ss and 2.67 ps at ff. The margin to the 3 ps limit is small at that rate, so a faster drift case would fail.
