* Cell input replica
.subckt cellin in vddc vss
* multiplexer input gate, a side with the segment bypassed
Np1 na in vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as mux2 Np1
Np2 na vddc vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; as mux2 Np2, off with the segment bypassed
Nn1 na in sa vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as mux2 Nn1
Nn2 sa vddc vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; as mux2 Nn2

* first unit of the idle segment
Np3 nx in vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as unit Np1
Np4 nx vss vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; as unit Np2, enable low
Nn3 nx in sx vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as unit Nn1
Nn4 sx vss vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; as unit Nn2

Cw_na na vss {0.15f*cscale*wload}
Cw_sa sa vss {0.15f*cscale*wload}
Cw_nx nx vss {0.15f*cscale*wload}
Cw_sx sx vss {0.15f*cscale*wload}
.ends cellin
