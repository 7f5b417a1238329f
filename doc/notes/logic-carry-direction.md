# The second direction of a class took a difference not yet seen

The logic keeps a step for carries up and one for carries down in each of the five boundary classes, because a carry up lands at the low fine codes and a carry down at the high ones, where the fine stage's LSB differs. When a class was first measured in one direction, the other direction was set once, to the measured step moved by the difference of the two directions that some class had shown by then. A class measured before any class had shown both directions kept a copy of its first step for the other direction, however many differences other classes showed later.

With the span tables regenerated from the model bench's own runs (detector swept in the same run, `OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner ff -j 1`, schematic), the ff drift case from 0.8 to 1.2 carried down across class 4 (coarse 16 to 15) with 20 LSB, the copy of its up step, where the table's step at that fine code was 24.3 LSB. Classes 0 and 1 had shown a difference of +2 LSB by then. The line stood 3.13 ps short with lock high, a failure of the logic bench (`python3 tb/run_logic.py`, edge model with schematic tables). With the earlier tables the same case had passed at 2.93 ps.

A direction not yet measured now takes the class's measured direction moved by the latest difference at the moment of the carry, rather than at the moment of the first measurement, so a difference shown later also reaches it. The stored seed is gone. The logic bench then gives a worst line error with lock high of 2.48 ps in that case (2.22 ps the other way), and 1.98 and 1.26 ps at tt and ss. On the previous committed tables, with their constant detector figures, the ff case gives 2.67 ps where it gave 2.93 ps. The calibration fault is still caught (63 of 261 checks failed in a patched copy).
