* Local clock buffer
.subckt ckbuf in out vddc vss
Np1 out in vddc vddc pmos_lvt nfin=4 l=20n delvtrand={offset(4, 20)} ; clocks twelve retime flops within the clock-to-select budget
Nn1 out in vss vss nmos_lvt nfin=4 l=20n delvtrand={offset(4, 20)} ; equal fins give near-equal edges
Cw_out out vss {0.15f*cscale*wload}
.ends ckbuf
