# Search end, the unused state and the gear after loss of lock

The search stopped with the end-stop flag after its vote at coarse 30, so coarse 31 was never tested and a line that reached one period only there could not lock. State code 7 had no exit, so an upset into it parked the loop. After loss of lock, tracking went on in the 1 LSB gear, which needs two cycles an LSB to follow a line that has moved.

The search now votes at coarse 31 and hands over at 30 when the line is late there, and halts with the end-stop flag only when coarse 31 is still short. State 7 restarts the search from minimum delay. Loss of lock, from 16 like decisions or an end-stop, restarts tracking in the 4 LSB gear.

In the behavioural loop bench (`tb/run_behav_loop.sh`, RTL against a behavioural line), a line 492.7 ps long at coarse 30 and 507.3 ps at coarse 31 (2.0 GHz) locked at coarse 30 within 0.16 ps. A line 487.3 ps long at coarse 31 halted there with STATUS 0xc6, and a restart left the halt. The next step after loss of lock was 4 LSB.
