* Unit delay stage
.subckt unit in en out vddc vss
* first stage, takes the enable
Np1 nx in vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; same input gate as a multiplexer input, so a segment end sees its usual load
Np2 nx en vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static enable
Nn1 nx in sx vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; signal on top of the stack, the faster input
Nn2 sx en vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; static enable, wide to take the stack drop

* second stage, a copy of the first
* Its enable is tied high. Each edge then passes one pull-up and one pull-down of the same
* gate into the same load, so rise equals fall at every corner.
Np3 out nx vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as Np1
Np4 out vddc vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; as Np2, always off
Nn3 out nx sy vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; as Nn1
Nn4 sy vddc vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; as Nn2, always on

Cw_nx nx vss {0.15f*cscale*wload}
Cw_sx sx vss {0.15f*cscale*wload}
Cw_sy sy vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends unit
