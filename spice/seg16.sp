* Segment of 16 units
.subckt seg16 in en out vddc vss
* The first unit is the segment's AND gate, so an idle segment stays low.
Xu1 in en n1 vddc vss unit
Xu2 n1 vddc n2 vddc vss unit
Xu3 n2 vddc n3 vddc vss unit
Xu4 n3 vddc n4 vddc vss unit
Xu5 n4 vddc n5 vddc vss unit
Xu6 n5 vddc n6 vddc vss unit
Xu7 n6 vddc n7 vddc vss unit
Xu8 n7 vddc n8 vddc vss unit
Xu9 n8 vddc n9 vddc vss unit
Xu10 n9 vddc n10 vddc vss unit
Xu11 n10 vddc n11 vddc vss unit
Xu12 n11 vddc n12 vddc vss unit
Xu13 n12 vddc n13 vddc vss unit
Xu14 n13 vddc n14 vddc vss unit
Xu15 n14 vddc n15 vddc vss unit
Xu16 n15 vddc out vddc vss unit
.ends seg16
