* Tap driver
.subckt tapdrv in out vddc vss
Np1 out in vddc vddc pmos_slvt nfin=12 l=20n delvtrand={offset(12, 20)} ; three fins over the nmos offset the coarse line's slower rising edge, about 1.5 ps a cell
Nn1 out in vss vss nmos_slvt nfin=9 l=20n delvtrand={offset(9, 20)} ; six tap loads and the tap wire, slvt for the zero-code delay
Cw_out out vss {0.15f*cscale*wload}
.ends tapdrv
