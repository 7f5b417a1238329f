* Spine root repeater
.subckt root in out vddc vss
Np1 mid in vddc vddc pmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; light tap load, drives the output stage at about fanout 8
Nn1 mid in vss vss nmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; equal fins, edges alike at every corner
Np2 out mid vddc vddc pmos_rvt nfin=36 l=20n delvtrand={offset(36, 20)} ; two 20 fF branches and their far loads in about 20 ps
Nn2 out mid vss vss nmos_rvt nfin=32 l=20n delvtrand={offset(32, 20)} ; four fewer fins than the pmos balance rise and fall across corners
Cw_mid mid vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends root
