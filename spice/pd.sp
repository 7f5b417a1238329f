* Phase detector
.subckt pd ref clk hold late vdda vss

* sense amplifier
* The reference input is clk itself, so equal edges meet a symmetric amplifier and balance exactly
* at zero skew. Against a fixed vdda/2 the late edge won the integration and the offset was many ps.
Ntail tail clk vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; twice an input device
Nina xa ref tail vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; input pair, ref against clk
Ninb xb clk tail vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; same device as the ref side
Nla oa ob xa vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; regenerates fast against the precharged outputs
Nlb ob oa xb vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; regenerates fast against the precharged outputs
Npla oa ob vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; one fin, restores the high output
Nplb ob oa vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; one fin, restores the high output
Npra oa clk vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge, one fin is enough in half a period
Nprb ob clk vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge, one fin is enough in half a period
Npxa xa clk vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge, one fin is enough in half a period
Npxb xb clk vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; precharge, one fin is enough in half a period

* output inverters
* A latch hung on oa and ob loads them by its state and made the amplifier repeat its last decision.
Nia ia oa vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, equal loads on oa and ob
Nna ia oa vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, equal loads on oa and ob
Nib ib ob vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, equal loads on oa and ob
Nnb ib ob vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, equal loads on oa and ob

* set-reset latch, q high when ref was high
Nsp1 sq ib vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nsp2 q qb sq vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nsn1 q ib vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nsn2 q qb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nrp1 rq ia vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nrp2 qb q rq vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nrn1 qb ia vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only
Nrn2 qb q vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, latch drives the hold latch only

* hold latch, transparent while hold is high
Nhp holdb hold vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, holdb drives two gates
Nhn holdb hold vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, holdb drives two gates
Ntn store hold qb vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, writes the storage node
Ntp store holdb qb vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, writes the storage node
Nop late store vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, late drives one logic input
Non late store vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, late drives one logic input
Nfp1 fp late vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, keeper
Nfp2 store hold fp vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, keeper
Nfn2 store holdb fn vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, keeper
Nfn1 fn late vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, keeper

* wire loads
Cw_tail tail vss {0.15f*cscale*wload}
Cw_xa xa vss {0.15f*cscale*wload}
Cw_xb xb vss {0.15f*cscale*wload}
Cw_oa oa vss {0.15f*cscale*wload}
Cw_ob ob vss {0.15f*cscale*wload}
Cw_ia ia vss {0.15f*cscale*wload}
Cw_ib ib vss {0.15f*cscale*wload}
Cw_q q vss {0.15f*cscale*wload}
Cw_qb qb vss {0.15f*cscale*wload}
Cw_sq sq vss {0.15f*cscale*wload}
Cw_rq rq vss {0.15f*cscale*wload}
Cw_holdb holdb vss {0.15f*cscale*wload}
Cw_store store vss {0.15f*cscale*wload}
Cw_fp fp vss {0.15f*cscale*wload}
Cw_fn fn vss {0.15f*cscale*wload}
Cw_late late vss {0.15f*cscale*wload}
.ends pd
