* Spine root repeater
.subckt root in out vddc vss
Np1 mid in vddc vddc pmos_slvt nfin=17 l=20n delvtrand={offset(17, 20)} ; slvt overdrive for matching, input charge just under a 20/20-fin rvt inverter's
Nn1 mid in vss vss nmos_slvt nfin=17 l=20n delvtrand={offset(17, 20)} ; equal fins, edges alike at every corner
Np2 out mid vddc vddc pmos_slvt nfin=64 l=20n delvtrand={offset(64, 20)} ; two 20 fF branches and their far loads, fanout about 4 from the first stage
Nn2 out mid vss vss nmos_slvt nfin=60 l=20n delvtrand={offset(60, 20)} ; four fewer fins than the pmos keep rise and fall within 1 ps across corners
Cw_mid mid vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends root
