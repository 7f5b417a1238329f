# Spine path mismatch

The mismatch run of the spine check (`python3 benches/blocks/spine.py --mismatch tt`, schematic) gives every root device a threshold offset with the architecture's sigma (9.4 mV on the eight-fin first stages, 4.4 and 4.7 mV on the 36 and 32 fins of the output stages). Over four seeds and sixteen paths the tap-to-lane delay moved by 0.80 ps rms on the rising edge and 0.80 ps on the falling edge, against the 0.45 ps share of each spine path in the spacing budget.

Each path passes four inverting stages, two in the root and two in the repeater at the end of the bar. The first stage of each root drives its output stage at a fanout of about eight, so its edge is slow and its small first-stage devices carry the largest offsets. Their delay shifts add along the path.

This is not yet fixed. The first stages need more gate area (more fins or a longer channel) and a sharper edge, which has to be weighed against the root's load on the tap and the spine power (0.69 mW of the 1.0 mW share at tt, 2.5 GHz). The same run then shows whether the path reaches 0.45 ps.
