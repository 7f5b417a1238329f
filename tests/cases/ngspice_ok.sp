* RC step for the runner tests
V1 a 0 pulse(0 1 0 10p 10p 100p 200p)
R1 a b 1k
C1 b 0 10f
.tran 1p 1n
.control
run
rusage trantime tranpoints traniter
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
