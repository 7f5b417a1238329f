# Probe's tap wire loads tied to a floating node

The loop bench's probe of the receiver and two cells copies the line's own wire loads of taps 1 and 2 from the line subcircuit, so that its taps stay loaded like the line's if those loads change. The first version copied the lines unchanged (`Cw_tap1 tap1 vss ...`). At the top level of the probe deck `vss` is not ground, so the two capacitors formed a 0.075 fF series coupling from tap 1 to tap 2 through a floating node, and neither tap carried its wire load. ngspice gave no warning. It showed in the deck of the first run at tt (`signoff sim signoff/outquad.toml loop --corner tt`, schematic), which was stopped after its first probe.

The probe now writes each copied load to node 0.
