* Spine root repeater
.subckt root in out vddc vss
Np1 mid in vddc vddc pmos_rvt nfin=20 l=20n delvtrand={offset(20, 20)} ; gate area for matching, at the tap driver's load limit
Nn1 mid in vss vss nmos_rvt nfin=20 l=20n delvtrand={offset(20, 20)} ; equal fins, edges alike at every corner
Np2 out mid vddc vddc pmos_rvt nfin=64 l=20n delvtrand={offset(64, 20)} ; two 20 fF branches and their far loads, fanout about 3 from the first stage
Nn2 out mid vss vss nmos_rvt nfin=56 l=20n delvtrand={offset(56, 20)} ; eight fewer fins than the pmos balance rise and fall across corners
Cw_mid mid vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends root
