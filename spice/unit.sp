* Unit delay stage
.subckt unit in en out vddc vss
* gate
Np1 nx in vddc vddc pmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; same input gate as a multiplexer input, so a segment end sees its usual load
Np2 nx en vddc vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; static enable
Nn1 nx in sx vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; signal on top of the stack, the faster input
Nn2 sx en vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; static enable, wide to take the stack drop

* output
Np3 out nx vddc vddc pmos_slvt nfin=4 l=24n delvtrand={offset(4, 24)} ; longer gate sets the rise equal to the fall at every corner
Nn3 out nx vss vss nmos_slvt nfin=3 l=20n delvtrand={offset(3, 20)} ; one unit or multiplexer input and wire

Cw_nx nx vss {0.15f*cscale*wload}
Cw_sx sx vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends unit
