* Unit delay stage
.subckt unit in en out vddc vss
* gate
Np1 nx in vddc vddc pmos_slvt nfin=4 l=20n ; same input gate as a multiplexer input, so a segment end sees its usual load
Np2 nx en vddc vddc pmos_slvt nfin=1 l=20n ; static enable
Nn1 nx in sx vss nmos_slvt nfin=4 l=20n ; signal on top of the stack, the faster input
Nn2 sx en vss vss nmos_slvt nfin=8 l=20n ; static enable, wide to take the stack drop

* output
Np3 out nx vddc vddc pmos_slvt nfin=4 l=24n ; longer gate sets the rise equal to the fall at every corner
Nn3 out nx vss vss nmos_slvt nfin=3 l=20n ; one unit or multiplexer input and wire

Cw_nx nx vss {0.15f*cscale*wload}
Cw_sx sx vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends unit
