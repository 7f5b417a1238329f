* Fine delay stage
.subckt fine in out f0 f1 f2 f3 f4 f5 f6 vddc vss
* bank drivers
* The bank is split in two equal halves on bank1 and bank2, which have opposite polarity, so
* every edge passes one rising and one falling half and the two increments cancel. A driver fed
* straight from a loaded bank node follows its ramp, and its increments no longer pair with the
* first driver's, so a two-inverter buffer gives the second driver a sharp input.
Np1 bank1 in vddc vddc pmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; sets the fine range with its half bank, zero-code path
Nn1 bank1 in vss vss nmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; equal fins, the bank's own pair cancels the pmos to nmos ratio
Np4 mid1 bank1 vddc vddc pmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; same gate as the output inverter, so both bank nodes carry one load
Nn4 mid1 bank1 vss vss nmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; same gate as the output inverter, so both bank nodes carry one load
Np5 mid2 mid1 vddc vddc pmos_slvt nfin=5 l=20n delvtrand={offset(5, 20)} ; restores a sharp edge for the second driver
Nn5 mid2 mid1 vss vss nmos_slvt nfin=5 l=20n delvtrand={offset(5, 20)} ; restores a sharp edge for the second driver
Np2 bank2 mid2 vddc vddc pmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; two fins under the first driver, whose slower input from the multiplexer stretches its half
Nn2 bank2 mid2 vss vss nmos_slvt nfin=8 l=20n delvtrand={offset(8, 20)} ; as the pmos, sets rise minus fall of the increments under 0.15 ps at ss

* output inverter
Np3 out bank2 vddc vddc pmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; restores the cell's polarity and keeps the tap slew apart from the code
Nn3 out bank2 vss vss nmos_slvt nfin=10 l=20n delvtrand={offset(10, 20)} ; drives the tap driver

* bit drivers
* Both plates of the three large bits are driven from here, so their channel charge never
* moves the retime flop's output and both edges see the same capacitance.
Npb0 fb0 f0 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 1
Nnb0 fb0 f0 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 1
Npb1 fb1 f1 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 2
Nnb1 fb1 f1 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 2
Npb2 fb2 f2 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 4
Nnb2 fb2 f2 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 4
Npb3 fb3 f3 vddc vddc pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 8
Nnb3 fb3 f3 vss vss nmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; holds the plates of weight 8
Npb4 fb4 f4 vddc vddc pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plates of weight 16
Nnb4 fb4 f4 vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plates of weight 16
Npt4 ft4 fb4 vddc vddc pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plates of weight 16
Nnt4 ft4 fb4 vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; holds the plates of weight 16
Npb5 fb5 f5 vddc vddc pmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plates of weight 32
Nnb5 fb5 f5 vss vss nmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plates of weight 32
Npt5 ft5 fb5 vddc vddc pmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plates of weight 32
Nnt5 ft5 fb5 vss vss nmos_rvt nfin=8 l=20n delvtrand={offset(8, 20)} ; holds the plates of weight 32
Npb6 fb6 f6 vddc vddc pmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plates of weight 64
Nnb6 fb6 f6 vss vss nmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plates of weight 64
Npt6 ft6 fb6 vddc vddc pmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plates of weight 64
Nnt6 ft6 fb6 vss vss nmos_rvt nfin=16 l=20n delvtrand={offset(16, 20)} ; holds the plates of weight 64

* capacitor bits
* Each bit is an NMOS on the inverted bit and a PMOS on the bit, so the channel forms
* on both halves of the swing. Long gates raise the ratio of on to off capacitance.
* Bit 0 halves its gate length, since one fin is the smallest width.
* half on bank1
Ncn0_1 fb0 bank1 fb0 vss nmos_rvt nfin=1 l=60n delvtrand={offset(1, 60)} ; weight 1
Ncp0_1 f0 bank1 f0 vddc pmos_rvt nfin=1 l=60n delvtrand={offset(1, 60)} ; weight 1
Ncn1_1 fb1 bank1 fb1 vss nmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 2
Ncp1_1 f1 bank1 f1 vddc pmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 2
Ncn2_1 fb2 bank1 fb2 vss nmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 4
Ncp2_1 f2 bank1 f2 vddc pmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 4
Ncn3_1 fb3 bank1 fb3 vss nmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 8
Ncp3_1 f3 bank1 f3 vddc pmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 8
Ncn4_1 fb4 bank1 fb4 vss nmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 16
Ncp4_1 ft4 bank1 ft4 vddc pmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 16
Ncn5_1 fb5 bank1 fb5 vss nmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 32
Ncp5_1 ft5 bank1 ft5 vddc pmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 32
Ncn6_1 fb6 bank1 fb6 vss nmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 64
Ncp6_1 ft6 bank1 ft6 vddc pmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 64
* half on bank2
Ncn0_2 fb0 bank2 fb0 vss nmos_rvt nfin=1 l=60n delvtrand={offset(1, 60)} ; weight 1
Ncp0_2 f0 bank2 f0 vddc pmos_rvt nfin=1 l=60n delvtrand={offset(1, 60)} ; weight 1
Ncn1_2 fb1 bank2 fb1 vss nmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 2
Ncp1_2 f1 bank2 f1 vddc pmos_rvt nfin=1 l=120n delvtrand={offset(1, 120)} ; weight 2
Ncn2_2 fb2 bank2 fb2 vss nmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 4
Ncp2_2 f2 bank2 f2 vddc pmos_rvt nfin=2 l=120n delvtrand={offset(2, 120)} ; weight 4
Ncn3_2 fb3 bank2 fb3 vss nmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 8
Ncp3_2 f3 bank2 f3 vddc pmos_rvt nfin=4 l=120n delvtrand={offset(4, 120)} ; weight 8
Ncn4_2 fb4 bank2 fb4 vss nmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 16
Ncp4_2 ft4 bank2 ft4 vddc pmos_rvt nfin=8 l=120n delvtrand={offset(8, 120)} ; weight 16
Ncn5_2 fb5 bank2 fb5 vss nmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 32
Ncp5_2 ft5 bank2 ft5 vddc pmos_rvt nfin=16 l=120n delvtrand={offset(16, 120)} ; weight 32
Ncn6_2 fb6 bank2 fb6 vss nmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 64
Ncp6_2 ft6 bank2 ft6 vddc pmos_rvt nfin=32 l=120n delvtrand={offset(32, 120)} ; weight 64

Cw_bank1 bank1 vss {0.15f*cscale*wload}
Cw_mid1 mid1 vss {0.15f*cscale*wload}
Cw_mid2 mid2 vss {0.15f*cscale*wload}
Cw_bank2 bank2 vss {0.15f*cscale*wload}
Cw_fb0 fb0 vss {0.15f*cscale*wload}
Cw_fb1 fb1 vss {0.15f*cscale*wload}
Cw_fb2 fb2 vss {0.15f*cscale*wload}
Cw_fb3 fb3 vss {0.15f*cscale*wload}
Cw_fb4 fb4 vss {0.15f*cscale*wload}
Cw_fb5 fb5 vss {0.15f*cscale*wload}
Cw_fb6 fb6 vss {0.15f*cscale*wload}
Cw_ft4 ft4 vss {0.15f*cscale*wload}
Cw_ft5 ft5 vss {0.15f*cscale*wload}
Cw_ft6 ft6 vss {0.15f*cscale*wload}
Cw_out out vss {0.15f*cscale*wload}
.ends fine
