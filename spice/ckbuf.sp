* Local clock buffer
.subckt ckbuf in out vddc vss
Np1 out in vddc vddc pmos_rvt nfin=4 l=20n ; drives the clock pins of twelve retime flops
Nn1 out in vss vss nmos_rvt nfin=4 l=20n ; equal fins give near-equal edges on ASAP7
Cw_out out vss {0.15f*cscale*wload}
.ends ckbuf
