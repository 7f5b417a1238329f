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

Cw_n1 n1 vss {0.15f*cscale*wload}
Cw_n2 n2 vss {0.15f*cscale*wload}
Cw_n3 n3 vss {0.15f*cscale*wload}
Cw_n4 n4 vss {0.15f*cscale*wload}
Cw_n5 n5 vss {0.15f*cscale*wload}
Cw_n6 n6 vss {0.15f*cscale*wload}
Cw_n7 n7 vss {0.15f*cscale*wload}
Cw_n8 n8 vss {0.15f*cscale*wload}
Cw_n9 n9 vss {0.15f*cscale*wload}
Cw_n10 n10 vss {0.15f*cscale*wload}
Cw_n11 n11 vss {0.15f*cscale*wload}
Cw_n12 n12 vss {0.15f*cscale*wload}
Cw_n13 n13 vss {0.15f*cscale*wload}
Cw_n14 n14 vss {0.15f*cscale*wload}
Cw_n15 n15 vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends seg16
