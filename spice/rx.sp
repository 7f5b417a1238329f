* Clock receiver
.subckt rx pad out vdda vss

* coupling and self-bias
Cc pad in {100f*cscale} ; far above the amplifier input, so the swing passes almost whole
Rf amp in {20k*rscale} ; 2 ns with Cc, bias settles within a few ns

* input amplifier and restoring stages
Np1 amp in vdda vdda pmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; four fins steepen the edge at amp for the restoring stage
Nn1 amp in vss vss nmos_rvt nfin=4 l=20n delvtrand={offset(4, 20)} ; four fins steepen the edge at amp for the restoring stage
Np2 drv amp vdda vdda pmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; two fins drive the tapdrv input
Np3 drv amp vdda vdda pmos_rvt nfin=1 l=40n delvtrand={offset(1, 40)} ; weak trim, sets a low tap at DC for a few mV of trip shift
Nn2 drv amp vss vss nmos_rvt nfin=2 l=20n delvtrand={offset(2, 20)} ; two fins drive the tapdrv input
Xout drv out vdda vss tapdrv

Cw_in in vss {0.15f*cscale*wload}
Cw_amp amp vss {0.15f*cscale*wload}
Cw_drv drv vss {0.15f*cscale*wload}
.ends rx
