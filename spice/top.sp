* Outquad top
.subckt outquad pad l0_0 l0_90 l0_180 l0_270 l1_0 l1_90 l1_180 l1_270 l2_0 l2_90 l2_180 l2_270 l3_0 l3_90 l3_180 l3_270 clk_logic late c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vddc vdda vss

* receiver, line, detectors and divider
Xcore pad tap0 tap1 tap2 tap3 tap4 clk_logic late c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vdda vddc vdda vdda vss core

* spine to the four lanes
Xspine tap0 tap1 tap2 tap3 l0_0 l0_90 l0_180 l0_270 l1_0 l1_90 l1_180 l1_270 l2_0 l2_90 l2_180 l2_270 l3_0 l3_90 l3_180 l3_270 vddc vss spine
.ends outquad
