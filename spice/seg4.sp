* Segment of 4 units
.subckt seg4 in en out vddc vss
* The first unit is the segment's AND gate, so an idle segment stays low.
Xu1 in en n1 vddc vss unit
Xu2 n1 vddc n2 vddc vss unit
Xu3 n2 vddc n3 vddc vss unit
Xu4 n3 vddc out vddc vss unit
.ends seg4
