# In-run code choice of the lanes, jitter and power benches

The lanes, jitter and power benches were rebuilt to choose their second fine code inside one transient. Each run paused after the first cycle's tap 4 rise, measured that cycle's line error in ngspice's control lines, set the next code with `alter` on DC code sources behind 1 kohm and 10 fF, and resumed, so that the load strobe of the fourth period took the new code inside a quiet window. The lanes bench then found each seed's own lock point from its own two codes, in place of a fixed bracket of 4 codes around the nominal point, and the power bench started from the lanes bench's initial conditions with a 16-period run.

The version was merged and then taken back before the clean-clone run, because its jitter bench stopped at ff, 2.0 GHz with "Timestep too small ... trouble with node c0" at 9.43 ns, after the pause. supply_jitter was met by the earlier version at every corner, so the row would have failed. The cause was not traced. Both commits stay in the history (the merge "Merge branch 'corner'" and its revert), so the version can be restored once the code input is mended.

Its figures, all from `signoff sim signoff/outquad.toml BENCH --corner C --at fclk=F` on the schematic, at a load average of about 7 on 8 cores:

| Bench | Corner and frequency | Figure | CPU |
|---|---|---|---|
| lanes | tt 2.5 GHz | spacing -2.15 ps, duty 47.92 % | 1,557 s |
| lanes | tt 2.0 GHz | spacing -2.14 ps, duty 48.70 % | 1,994 s |
| lanes | ss 2.0 GHz | spacing -2.92 ps, duty 47.69 % | 1,863 s |
| lanes | ss 2.5 GHz | spacing +2.12 ps, duty 47.20 % | 1,378 s |
| lanes | ff 2.5 GHz | spacing -1.55 ps, duty 48.61 % | 1,687 s |
| jitter | tt 2.5 GHz | 1.86 ps peak to peak | 1,624 s |
| jitter | ff 2.0 GHz | stopped, time step too small at c0 | |
| power | tt 2.5 GHz | 1.2647 mW | 545 s |

Only the ss 2.5 GHz lanes figure comes from the final rule for the seeds' second code (the step guessed from the coarse probe). The other lanes runs used the nominal run's own two-code step, and ff 2.0 GHz was not run to the end. At ss 2.0 GHz seed 1 locked at fine 74.90 against 70.21 without mismatch and was bracketed by its own codes, which the fixed bracket could not do. The lanes runs did not reach the 15 CPU minutes aimed at, and the jitter run alone holds at least 10,000 time points at about 85 to 123 ms each.
