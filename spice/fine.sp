* Fine delay stage
.subckt fine in out f0 f1 f2 f3 f4 f5 f6 vddc vss
* driver
Np1 out in vddc vddc pmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; sets the fine range with the capacitor bank, rise matched to fall
Nn1 out in vss vss nmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; zero-code path

* bit drivers
* Both plates of the three large bits are driven from here, so their channel charge never
* moves the retime flop's output and both edges see the same capacitance.
Npb0 fb0 f0 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 1
Nnb0 fb0 f0 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 1
Npb1 fb1 f1 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 2
Nnb1 fb1 f1 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 2
Npb2 fb2 f2 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 4
Nnb2 fb2 f2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 4
Npb3 fb3 f3 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 8
Nnb3 fb3 f3 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plate of weight 8
Npb4 fb4 f4 vddc vddc pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plate of weight 16
Nnb4 fb4 f4 vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plate of weight 16
Npt4 ft4 fb4 vddc vddc pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plate of weight 16
Nnt4 ft4 fb4 vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plate of weight 16
Npb5 fb5 f5 vddc vddc pmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plate of weight 32
Nnb5 fb5 f5 vss vss nmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plate of weight 32
Npt5 ft5 fb5 vddc vddc pmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plate of weight 32
Nnt5 ft5 fb5 vss vss nmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plate of weight 32
Npb6 fb6 f6 vddc vddc pmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plate of weight 64
Nnb6 fb6 f6 vss vss nmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plate of weight 64
Npt6 ft6 fb6 vddc vddc pmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plate of weight 64
Nnt6 ft6 fb6 vss vss nmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plate of weight 64

* capacitor bits
* Each bit is an NMOS on the inverted bit and a PMOS on the bit, so the channel forms
* on both halves of the swing. Long gates raise the ratio of on to off capacitance.
Ncn0 fb0 out fb0 vss nmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 1
Ncp0 f0 out f0 vddc pmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 1
Ncn1 fb1 out fb1 vss nmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 2
Ncp1 f1 out f1 vddc pmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 2
Ncn2 fb2 out fb2 vss nmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 4
Ncp2 f2 out f2 vddc pmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 4
Ncn3 fb3 out fb3 vss nmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 8
Ncp3 f3 out f3 vddc pmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 8
Ncn4 fb4 out fb4 vss nmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 16
Ncp4 ft4 out ft4 vddc pmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 16
Ncn5 fb5 out fb5 vss nmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 32
Ncp5 ft5 out ft5 vddc pmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 32
Ncn6 fb6 out fb6 vss nmos_rvt nfin=64 l=120n delvtrand={offset(64, 120)} ; weight 64
Ncp6 ft6 out ft6 vddc pmos_rvt nfin=64 l=120n delvtrand={offset(64, 120)} ; weight 64

Cw_fb0 fb0 vss {0.15f*cscale*wload}
Cw_fb1 fb1 vss {0.15f*cscale*wload}
Cw_fb2 fb2 vss {0.15f*cscale*wload}
Cw_fb3 fb3 vss {0.15f*cscale*wload}
Cw_fb4 fb4 vss {0.15f*cscale*wload}
Cw_ft4 ft4 vss {0.15f*cscale*wload}
Cw_fb5 fb5 vss {0.15f*cscale*wload}
Cw_ft5 ft5 vss {0.15f*cscale*wload}
Cw_fb6 fb6 vss {0.15f*cscale*wload}
Cw_ft6 ft6 vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends fine
