* Delay cell
.subckt dcell in out load c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vddc vss
* coarse line, longest segment first
* Bit k both enables segment k and selects it, so an idle segment is held low.
Xs16 in q4 o16 vddc vss seg16
Xm16 in o16 q4 y16 vddc vss mux2
Xs8 y16 q3 o8 vddc vss seg8
Xm8 y16 o8 q3 y8 vddc vss mux2
Xs4 y8 q2 o4 vddc vss seg4
Xm4 y8 o4 q2 y4 vddc vss mux2
Xs2 y4 q1 o2 vddc vss seg2
Xm2 y4 o2 q1 y2 vddc vss mux2
Xs1 y2 q0 o1 vddc vss seg1
Xm1 y2 o1 q0 y1 vddc vss mux2

* fine stage and tap driver
Xf y1 xf q5 q6 q7 q8 q9 q10 q11 vddc vss fine
Xd xf out vddc vss tapdrv

* retime flops
* The local buffer clocks them on the falling edge at out, so every select and
* capacitor bit changes while the whole cell is low.
Xck out ck vddc vss ckbuf
Xr0 c0 q0 ck load vddc vss rflop
Xr1 c1 q1 ck load vddc vss rflop
Xr2 c2 q2 ck load vddc vss rflop
Xr3 c3 q3 ck load vddc vss rflop
Xr4 c4 q4 ck load vddc vss rflop
Xr5 f0 q5 ck load vddc vss rflop
Xr6 f1 q6 ck load vddc vss rflop
Xr7 f2 q7 ck load vddc vss rflop
Xr8 f3 q8 ck load vddc vss rflop
Xr9 f4 q9 ck load vddc vss rflop
Xr10 f5 q10 ck load vddc vss rflop
Xr11 f6 q11 ck load vddc vss rflop
.ends dcell
