* Retime flop with load enable
.subckt rflop d q clk en vddc vss
* load enable
* Single pass devices save an enable inverter and two devices a flop. The weak level they pass
* (a threshold off the rail) only drives the first stage's gates, which still switch it cleanly.
Nn1 dm en d vss nmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; passes d while loading, slvt for the smallest level loss
Np1 dm en q vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; recirculates q while holding, slvt for the smallest level loss

* first stage, transparent while clk is low
Np4 s1 dm vddc vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Np5 a clk s1 vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Nn4 a dm vss vss nmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum

* second stage, precharged while clk is low
Np6 b clk vddc vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge
Nn5 b a s2 vss nmos_lvt nfin=2 l=20n delvtrand={offset(2, 20)} ; discharges b before the third stage can dip qb
Nn6 s2 clk vss vss nmos_lvt nfin=2 l=20n delvtrand={offset(2, 20)} ; discharges b before the third stage can dip qb

* third stage, evaluates while clk is high
Np7 qb b vddc vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Nn7 qb clk s3 vss nmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Nn8 s3 b vss vss nmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum

* output
* A low switching point keeps the short dip on qb at a rising clk out of q.
Np8 q qb vddc vddc pmos_lvt nfin=2 l=20n delvtrand={offset(2, 20)} ; low switching point
Nn9 q qb vss vss nmos_lvt nfin=3 l=20n delvtrand={offset(3, 20)} ; select lines, a bit driver or small plate, and the next cell's flop

Cw_dm dm vss {0.15f*cscale*wload}
Cw_s1 s1 vss {0.15f*cscale*wload}
Cw_a a vss {0.15f*cscale*wload}
Cw_b b vss {0.15f*cscale*wload}
Cw_s2 s2 vss {0.15f*cscale*wload}
Cw_qb qb vss {0.15f*cscale*wload}
Cw_s3 s3 vss {0.15f*cscale*wload}
Cw_q q vss {0.15f*cscale*wload}
.ends rflop
