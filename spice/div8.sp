* Divide-by-8 and strobes
.subckt div8 ck clk_logic load hold vdda vss

* clock pin
Xck ck ckb vdda vss ckbuf

* Each flop is a TSPC flop of the n type on ckb, so it takes its first stage's output x on the rising
* edge of ck. Its output holds while ck is low and bumps up when it stays low across an edge.

* counter flop 0, takes c (o3 inverted)
Nx0p x0 c vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx0n x0 ckb s0 vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx0d s0 c vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Ny0n y0 ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny0c u0 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny0p y0 x0 u0 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
No0c w0 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
No0p o0 y0 w0 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages
No0n o0 y0 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages

* counter flop 1 takes o0 NAND (o2 OR o3) in place of o0 inverted. The legal count always has
* o2 or o3 high with o0, and every illegal state reaches the legal count within five edges.
Nx1p1 x1 o0 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1p2 t1 o2 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1p3 x1 o3 t1 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1n x1 ckb s1 vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1d s1 o0 r1 vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1e2 r1 o2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx1e3 r1 o3 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Ny1n y1 ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny1c u1 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny1p y1 x1 u1 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
No1c w1 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
No1p o1 y1 w1 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages
No1n o1 y1 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages

* counter flop 2
Nx2p x2 o1 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx2n x2 ckb s2 vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx2d s2 o1 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Ny2n y2 ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny2c u2 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny2p y2 x2 u2 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
No2c w2 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
No2p o2 y2 w2 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages
No2n o2 y2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages

* counter flop 3
Nx3p x3 o2 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx3n x3 ckb s3 vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nx3d s3 o2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Ny3n y3 ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny3c u3 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Ny3p y3 x3 u3 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
No3c w3 ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
No3p o3 y3 w3 vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages
No3n o3 y3 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, counter output drives first stages

* twist
Ncp c o3 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives two first stages
Ncn c o3 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives two first stages

* load strobe flop, low in the period after o0 and c are both high
Nxlp1 xl o0 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxlp2 xl c vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxln xl ckb sl vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxld1 sl o0 rl vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxld2 rl c vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nyln yl ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nylc ul ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nylp yl xl ul vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
Nolc wl ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nolp lb yl wl vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one inverter
Noln lb yl vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one inverter

* hold strobe flop, low in the period after o1 and o2 are both high
Nxhp1 xh o1 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxhp2 xh o2 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxhn xh ckb sh vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxhd1 sh o1 rh vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxhd2 rh o2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nyhn yh ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nyhc uh ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nyhp yh xh uh vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
Nohc wh ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the ckbuf load light
Nohp hb yh wh vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the strobe inverter
Nohn hb yh vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the strobe inverter

* strobe extension flop, on the other clock phase
* It holds the load strobe half a period past the strobe flop's own period, so the strobe covers
* one period and a half and every cell delay leaves a falling edge of tap 1 a quarter period or more
* inside it. A flop on the same phase would race the strobe flop's fast rise and split the strobe.
Nkdp ckd ckb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, clocks one flop
Nkdn ckd ckb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, clocks one flop
Nldp ld lb vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives a first stage and the gate
Nldn ld lb vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives a first stage and the gate
Nxep xe ld vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxen xe ckd se vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nxed se ld vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, first stage drives one gate
Nyen ye ckd vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the clock load light
Nyec ue ckd vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the clock load light
Nyep ye xe ue vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one gate
Noec we ckd vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum keeps the clock load light
Noep le ye we vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one inverter
Noen le ye vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives one inverter

* strobe gate
* The strobe is high while either flop's output is low. Each output drives only a small inverter,
* since it floats in half of every period and the gate's switching would couple into it.
Nlep led le vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the gate
Nlen led le vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the gate
Nnp1 sp ld vdda vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; series pair, twice the nmos fins
Nnp2 nb led sp vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; series pair, twice the nmos fins
Nnn1 nb ld vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the strobe inverter
Nnn2 nb led vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the strobe inverter

* output drivers
Nlp load nb vdda vdda pmos_rvt nfin=3 l=20n delvtrand={offset(3, 20)} ; enable pins of twelve retime flops
Nln load nb vss vss nmos_rvt nfin=3 l=20n delvtrand={offset(3, 20)} ; equal fins with the pmos
Nhp hold hb vdda vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; hold pins of five detectors
Nhn hold hb vss vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; equal fins with the pmos
Nbp ob0 o0 vdda vdda pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the clk_logic inverter
Nbn ob0 o0 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; minimum, drives the clk_logic inverter
Nkp clk_logic ob0 vdda vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; logic clock input and its wire
Nkn clk_logic ob0 vss vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; equal fins with the pmos

* wire loads
* ckb has none here, because its driver, the ckbuf, already carries that net's wire load.
Cw_x0 x0 vss {0.15f*cscale*wload}
Cw_s0 s0 vss {0.15f*cscale*wload}
Cw_y0 y0 vss {0.15f*cscale*wload}
Cw_u0 u0 vss {0.15f*cscale*wload}
Cw_w0 w0 vss {0.15f*cscale*wload}
Cw_o0 o0 vss {0.15f*cscale*wload}
Cw_x1 x1 vss {0.15f*cscale*wload}
Cw_t1 t1 vss {0.15f*cscale*wload}
Cw_s1 s1 vss {0.15f*cscale*wload}
Cw_r1 r1 vss {0.15f*cscale*wload}
Cw_y1 y1 vss {0.15f*cscale*wload}
Cw_u1 u1 vss {0.15f*cscale*wload}
Cw_w1 w1 vss {0.15f*cscale*wload}
Cw_o1 o1 vss {0.15f*cscale*wload}
Cw_x2 x2 vss {0.15f*cscale*wload}
Cw_s2 s2 vss {0.15f*cscale*wload}
Cw_y2 y2 vss {0.15f*cscale*wload}
Cw_u2 u2 vss {0.15f*cscale*wload}
Cw_w2 w2 vss {0.15f*cscale*wload}
Cw_o2 o2 vss {0.15f*cscale*wload}
Cw_x3 x3 vss {0.15f*cscale*wload}
Cw_s3 s3 vss {0.15f*cscale*wload}
Cw_y3 y3 vss {0.15f*cscale*wload}
Cw_u3 u3 vss {0.15f*cscale*wload}
Cw_w3 w3 vss {0.15f*cscale*wload}
Cw_o3 o3 vss {0.15f*cscale*wload}
Cw_c c vss {0.15f*cscale*wload}
Cw_xl xl vss {0.15f*cscale*wload}
Cw_sl sl vss {0.15f*cscale*wload}
Cw_rl rl vss {0.15f*cscale*wload}
Cw_yl yl vss {0.15f*cscale*wload}
Cw_ul ul vss {0.15f*cscale*wload}
Cw_wl wl vss {0.15f*cscale*wload}
Cw_lb lb vss {0.15f*cscale*wload}
Cw_ckd ckd vss {0.15f*cscale*wload}
Cw_ld ld vss {0.15f*cscale*wload}
Cw_led led vss {0.15f*cscale*wload}
Cw_sp sp vss {0.15f*cscale*wload}
Cw_nb nb vss {0.15f*cscale*wload}
Cw_xe xe vss {0.15f*cscale*wload}
Cw_se se vss {0.15f*cscale*wload}
Cw_ye ye vss {0.15f*cscale*wload}
Cw_ue ue vss {0.15f*cscale*wload}
Cw_we we vss {0.15f*cscale*wload}
Cw_le le vss {0.15f*cscale*wload}
Cw_xh xh vss {0.15f*cscale*wload}
Cw_sh sh vss {0.15f*cscale*wload}
Cw_rh rh vss {0.15f*cscale*wload}
Cw_yh yh vss {0.15f*cscale*wload}
Cw_uh uh vss {0.15f*cscale*wload}
Cw_wh wh vss {0.15f*cscale*wload}
Cw_hb hb vss {0.15f*cscale*wload}
Cw_ob0 ob0 vss {0.15f*cscale*wload}
Cw_load load vss {0.15f*cscale*wload}
Cw_hold hold vss {0.15f*cscale*wload}
Cw_clk_logic clk_logic vss {0.15f*cscale*wload}
.ends div8
