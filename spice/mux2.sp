* Two-input multiplexer
.subckt mux2 a b sel y vddc vss
* select inverter
Np0 selb sel vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static select
Nn0 selb sel vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static select

* input gates, identical for a and b
Np1 na a vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; same input gate as the unit, so a segment adds exactly its units
Np2 na selb vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static select
Nn1 na a sa vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; data on top of the stack
Nn2 sa selb vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; static select, wide to take the stack drop
Np3 nb b vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; same as the a side
Np4 nb sel vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static select
Nn3 nb b sb vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; same as the a side
Nn4 sb sel vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; static select, wide to take the stack drop

* output gate
* Two half stacks in opposite order give na and nb the same delay and load.
Np5 y na vddc vddc pmos_slvt nfin=7 l=20n delvtrand={offset(7, 20)} ; a segment input, a multiplexer input and wire, rise matched to fall
Np6 y nb vddc vddc pmos_slvt nfin=7 l=20n delvtrand={offset(7, 20)} ; same as na
Nn5 y na s1 vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; half stack, na on top
Nn6 s1 nb vss vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; half stack
Nn7 y nb s2 vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; half stack, nb on top
Nn8 s2 na vss vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; half stack

Cw_selb selb vss {0.15f*cscale*wload}
Cw_na na vss {0.15f*cscale*wload}
Cw_nb nb vss {0.15f*cscale*wload}
Cw_sa sa vss {0.15f*cscale*wload}
Cw_sb sb vss {0.15f*cscale*wload}
Cw_s1 s1 vss {0.15f*cscale*wload}
Cw_s2 s2 vss {0.15f*cscale*wload}
Cw_y y vss {0.15f*cscale*wload}
.ends mux2
