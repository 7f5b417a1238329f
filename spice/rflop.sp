* Retime flop with load enable
.subckt rflop d q clk en vddc vss
* load enable
* Single pass devices save an enable inverter and two devices a flop. The weak level they pass
* (a threshold off the rail) only drives the first stage's gates, which still switch it cleanly.
Nn1 dm en d vss nmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; passes d while loading, slvt for the smallest level loss
Np1 dm en q vddc pmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; recirculates q while holding, slvt for the smallest level loss

* first stage, transparent while clk is low
* A 0 captured while clk is high leaves a floating high. If the code rises during a clock stop,
* Nn4 would pull a down and leave b floating low, so Npka holds a near mid-rail whenever b is low.
* A captured 1 leaves a floating low, and a code that falls during a stop lets it leak up until
* b discharges, so Nnka holds a low whenever b is high. Its source is
* the clocked foot of the second stage, so it is cut off while clk is low and never fights the
* stage. b is never low while clk is low, so Npka never fights it either.
Np4 s1 dm vddc vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Np5 a clk s1 vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; rvt leaks less into a floating low a, on the setup path only
Nn4 a dm vss vss nmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum
Npka a b vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; keeper, near the strength of Nn4 so a stays above the threshold of Nn5, rvt for low leakage
Nnka a b s2 vss nmos_rvt nfin=1 l=200n delvtrand={offset(1, 200)} ; keeper, long gate so a droops little before b falls at a captured 0

* second stage, precharged while clk is low
* A captured 1 leaves b floating high while clk is high, where the keeper holds it.
Np6 b clk vddc vddc pmos_lvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge
Nn5 b a s2 vss nmos_slvt nfin=2 l=20n delvtrand={offset(2, 20)} ; discharges b before the third stage can dip qb, slvt for clock to select
Nn6 s2 clk vss vss nmos_slvt nfin=2 l=20n delvtrand={offset(2, 20)} ; discharges b before the third stage can dip qb, slvt for clock to select
Npkb b qb vddc vddc pmos_rvt nfin=1 l=200n delvtrand={offset(1, 200)} ; keeper, long gate for about a seventh of the discharge current

* third stage, evaluates while clk is high
* qb floats while clk is low, so a keeper from q holds it through a stop of any length.
Np7 qb b vddc vddc pmos_slvt nfin=2 l=20n delvtrand={offset(2, 20)} ; drives the large output inverter
Nn7 qb clk s3 vss nmos_slvt nfin=1 l=20n delvtrand={offset(1, 20)} ; one fin keeps the clock pin load
Nn8 s3 b vss vss nmos_slvt nfin=2 l=20n delvtrand={offset(2, 20)} ; widened so the clocked device sets the stack
Npkq qb q vddc vddc pmos_rvt nfin=1 l=200n delvtrand={offset(1, 200)} ; keeper, long gate for about a quarter of the evaluation current
Nnkq qb q vss vss nmos_rvt nfin=1 l=200n delvtrand={offset(1, 200)} ; keeper, long gate for about a quarter of the evaluation current

* output
Np8 q qb vddc vddc pmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; 32 fins of the weight-64 bit driver, or a select and enable, within 60 ps at ss
Nn9 q qb vss vss nmos_slvt nfin=5 l=20n delvtrand={offset(5, 20)} ; fall matched to the rise into the same loads

Cw_dm dm vss {0.15f*cscale*wload}
Cw_s1 s1 vss {0.15f*cscale*wload}
Cw_a a vss {0.15f*cscale*wload}
Cw_b b vss {0.15f*cscale*wload}
Cw_s2 s2 vss {0.15f*cscale*wload}
Cw_qb qb vss {0.15f*cscale*wload}
Cw_s3 s3 vss {0.15f*cscale*wload}
Cw_q q vss {0.15f*cscale*wload}
.ends rflop
