* Clock receiver
.subckt rx pad out vdda vss

* coupling and self-bias
Cc pad in {100f*cscale} ; far above the amplifier input, so the swing passes almost whole
Rf amp in {20k*rscale} ; 2 ns with Cc, bias settles within a few ns

* input amplifier and restoring stages
Np1 amp in vdda vdda pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; four fins steepen the edge at amp for the restoring stage
Nn1 amp in vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; four fins steepen the edge at amp for the restoring stage
Np2 drv amp vdda vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; two fins drive the second restoring stage
Np3 drv amp vdda vdda pmos_rvt nfin=1 l=40n delvtrand={offset(1, 40)} ; weak trim, sets a low tap at DC for a few mV of trip shift
Nn2 drv amp vss vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; two fins drive the second restoring stage
Np4 restored drv vdda vdda pmos_slvt nfin=7 l=20n delvtrand={offset(7, 20)} ; the last multiplexer's pull-up, so the fine stage sees a cell's input edge
Nn4 restored drv vss vss nmos_slvt nfin=4 l=20n delvtrand={offset(4, 20)} ; about the multiplexer's two stacked pull-down pairs

* output path of a cell
* The fine stage at the mid code (bit 6 set) and the tap driver copy the path that drives
* tap 4, so tap 0 leaves with the same edge. The extra restoring stage keeps tap 0 low at DC.
Xf restored delayed vss vss vss vss vss vss vdda vdda vss fine
Xout delayed out vdda vss tapdrv

Cw_in in vss {0.15f*cscale*wload}
Cw_amp amp vss {0.15f*cscale*wload}
Cw_drv drv vss {0.15f*cscale*wload}
Cw_restored restored vss {0.15f*cscale*wload}
.ends rx
