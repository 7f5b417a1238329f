* Tap driver
.subckt tapdrv in out vddc vss
Np1 out in vddc vddc pmos_slvt nfin=20 l=20n delvtrand={offset(20, 20)} asej={ajend(20)} adej={ajend(20)} psej={pjend} pdej={pjend} ; a third more fins than the nmos offset the coarse line's slower rising edge
Nn1 out in vss vss nmos_slvt nfin=15 l=20n delvtrand={offset(15, 20)} asej={ajend(15)} adej={ajend(15)} psej={pjend} pdej={pjend} ; six tap loads and the tap wire, slvt and 15 fins for the zero-code delay with junction areas
Cw_out out vss {0.15f*cscale*wload}
.ends tapdrv
