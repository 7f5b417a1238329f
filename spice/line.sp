* Delay line
.subckt line tap0 tap1 tap2 tap3 tap4 load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 vddc vss
* cell 1 takes the code under the load strobe, the others a quarter period later
X1 tap0 tap1 load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 vddc vss dcell
X2 tap1 tap2 vddc qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 vddc vss dcell
X3 tap2 tap3 vddc qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 vddc vss dcell
X4 tap3 tap4 vddc qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 vddc vss dcell

* dummy cell input on the last tap
Xin tap4 vddc vss cellin
.ends line
