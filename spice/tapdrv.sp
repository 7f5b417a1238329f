* Tap driver
.subckt tapdrv in out vddc vss
Np1 out in vddc vddc pmos_rvt nfin=6 l=20n ; six tap loads and the tap wire
Nn1 out in vss vss nmos_rvt nfin=6 l=20n ; equal fins give near-equal edges on ASAP7
Cw_out out vss {0.15f*cscale*wload}
.ends tapdrv
