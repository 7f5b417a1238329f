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

Cw_n1 n1 vss {0.15f*cscale*wload}
Cw_n2 n2 vss {0.15f*cscale*wload}
Cw_n3 n3 vss {0.15f*cscale*wload}
Cw_n4 n4 vss {0.15f*cscale*wload}
Cw_n5 n5 vss {0.15f*cscale*wload}
Cw_n6 n6 vss {0.15f*cscale*wload}
Cw_n7 n7 vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends seg8
