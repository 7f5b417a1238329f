* Delay line
.subckt line tap0 tap1 tap2 tap3 tap4 load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vddc vss
* cell 1 takes the code under the load strobe, the others a quarter period later
X1 tap0 tap1 load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 vddc vss dcell
X2 tap1 tap2 vddc qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 vddc vss dcell
X3 tap2 tap3 vddc qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 vddc vss dcell
X4 tap3 tap4 vddc qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 vddc vss dcell

* dummy cell input on the last tap
Xin tap4 vddc vss cellin

Cw_qa0 qa0 vss {0.15f*cscale*wload}
Cw_qa1 qa1 vss {0.15f*cscale*wload}
Cw_qa2 qa2 vss {0.15f*cscale*wload}
Cw_qa3 qa3 vss {0.15f*cscale*wload}
Cw_qa4 qa4 vss {0.15f*cscale*wload}
Cw_qa5 qa5 vss {0.15f*cscale*wload}
Cw_qa6 qa6 vss {0.15f*cscale*wload}
Cw_qa7 qa7 vss {0.15f*cscale*wload}
Cw_qa8 qa8 vss {0.15f*cscale*wload}
Cw_qa9 qa9 vss {0.15f*cscale*wload}
Cw_qa10 qa10 vss {0.15f*cscale*wload}
Cw_qa11 qa11 vss {0.15f*cscale*wload}
Cw_qb0 qb0 vss {0.15f*cscale*wload}
Cw_qb1 qb1 vss {0.15f*cscale*wload}
Cw_qb2 qb2 vss {0.15f*cscale*wload}
Cw_qb3 qb3 vss {0.15f*cscale*wload}
Cw_qb4 qb4 vss {0.15f*cscale*wload}
Cw_qb5 qb5 vss {0.15f*cscale*wload}
Cw_qb6 qb6 vss {0.15f*cscale*wload}
Cw_qb7 qb7 vss {0.15f*cscale*wload}
Cw_qb8 qb8 vss {0.15f*cscale*wload}
Cw_qb9 qb9 vss {0.15f*cscale*wload}
Cw_qb10 qb10 vss {0.15f*cscale*wload}
Cw_qb11 qb11 vss {0.15f*cscale*wload}
Cw_qc0 qc0 vss {0.15f*cscale*wload}
Cw_qc1 qc1 vss {0.15f*cscale*wload}
Cw_qc2 qc2 vss {0.15f*cscale*wload}
Cw_qc3 qc3 vss {0.15f*cscale*wload}
Cw_qc4 qc4 vss {0.15f*cscale*wload}
Cw_qc5 qc5 vss {0.15f*cscale*wload}
Cw_qc6 qc6 vss {0.15f*cscale*wload}
Cw_qc7 qc7 vss {0.15f*cscale*wload}
Cw_qc8 qc8 vss {0.15f*cscale*wload}
Cw_qc9 qc9 vss {0.15f*cscale*wload}
Cw_qc10 qc10 vss {0.15f*cscale*wload}
Cw_qc11 qc11 vss {0.15f*cscale*wload}
Cw_qd0 qd0 vss {0.15f*cscale*wload}
Cw_qd1 qd1 vss {0.15f*cscale*wload}
Cw_qd2 qd2 vss {0.15f*cscale*wload}
Cw_qd3 qd3 vss {0.15f*cscale*wload}
Cw_qd4 qd4 vss {0.15f*cscale*wload}
Cw_qd5 qd5 vss {0.15f*cscale*wload}
Cw_qd6 qd6 vss {0.15f*cscale*wload}
Cw_qd7 qd7 vss {0.15f*cscale*wload}
Cw_qd8 qd8 vss {0.15f*cscale*wload}
Cw_qd9 qd9 vss {0.15f*cscale*wload}
Cw_qd10 qd10 vss {0.15f*cscale*wload}
Cw_qd11 qd11 vss {0.15f*cscale*wload}
Cw_tap1 tap1 vss {0.15f*cscale*wload}
Cw_tap2 tap2 vss {0.15f*cscale*wload}
Cw_tap3 tap3 vss {0.15f*cscale*wload}
Cw_tap4 tap4 vss {0.15f*cscale*wload}
.ends line
