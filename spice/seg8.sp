* Segment of 8 units
.subckt seg8 in en out vddc vss
* The first unit is the segment's AND gate, so an idle segment stays low.
Xu1 in en n1 vddc vss unit
Xu2 n1 vddc n2 vddc vss unit
Xu3 n2 vddc n3 vddc vss unit
Xu4 n3 vddc n4 vddc vss unit
Xu5 n4 vddc n5 vddc vss unit
Xu6 n5 vddc n6 vddc vss unit
Xu7 n6 vddc n7 vddc vss unit
Xu8 n7 vddc out vddc vss unit
.ends seg8
