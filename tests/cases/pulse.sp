* Pulse for the wrdata reader test
Va a 0 pulse(0 0.7 10p 10p 10p 40p 100p)
Rb a b 1k
Cb b 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 5p 200p
wrdata pulse.wrdata v(a) v(b)
.endc
.end
