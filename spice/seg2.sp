* Segment of 2 units
.subckt seg2 in en out vddc vss
* The first unit is the segment's AND gate, so an idle segment stays low.
Xu1 in en n1 vddc vss unit
Xu2 n1 vddc out vddc vss unit
.ends seg2
