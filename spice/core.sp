* Outquad core
.subckt core pad tap0 tap1 tap2 tap3 tap4 clk_logic late c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vdd_rx vdd_line vdd_pd vdd_div vss

* receiver
Xrx pad tap0 vdd_rx vss rx

* master line, cell 1 loads under the divider's strobe
Xline tap0 tap1 tap2 tap3 tap4 load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vdd_line vss line

* detector ring, pd0 is the real one
Xpd0 tap0 tap4 hold late vdd_pd vss pd
Xpd1 tap1 tap0 hold late1 vdd_pd vss pd
Xpd2 tap2 tap1 hold late2 vdd_pd vss pd
Xpd3 tap3 tap2 hold late3 vdd_pd vss pd
Xpd4 tap4 tap3 hold late4 vdd_pd vss pd

* divider on tap 0
Xdiv tap0 clk_logic load hold vdd_div vss div8

* dummy divider pins on taps 1 to 4
Xdd1 tap1 dd1 vdd_div vss ckbuf
Xdd2 tap2 dd2 vdd_div vss ckbuf
Xdd3 tap3 dd3 vdd_div vss ckbuf
Xdd4 tap4 dd4 vdd_div vss ckbuf

* dummy local clock buffer on tap 0
Xdl0 tap0 dl0 vdd_line vss ckbuf

* dummy spine root on tap 4
Xdr4 tap4 dr4 vdd_line vss root

* every net's wire load sits at its driver's output
.ends core
