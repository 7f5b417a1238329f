# Runs that stop on a time step too small

In the clean-clone run of `.ci/run` on 459f1f3 three kinds of deck stopped on ngspice's `Timestep too small`, where the same decks had run through before the unit became two nand2 stages and the tap driver 12/9 fins:

| Bench | Deck | Corner | Where it stopped |
|---|---|---|---|
| lanes, jitter | bias.sp, the receiver's bias from power-up without a clock | tt, 2.0 and 2.5 GHz | 29.1 ps, during the 40 ps supply ramp, after singular-matrix warnings at internal nodes of the receiver's fine-stage capacitors |
| loop | model/slew.sp, tap 0's slew behind the receiver | ff, 2.5 GHz | 1.413 ns, 3 ps after the end of a pad edge |

Both name the node `pad` and give a time step of about 1e-24 s, which is ngspice's smallest step and not a figure of the circuit.

## What was tried on the stopped decks

Each deck was copied out of the run folder and run alone (ngspice 1 thread, signoff's `.spiceinit`).

The slew deck at ff 2.5 GHz, 16 periods at a 2 ps largest step:

| Change | Result |
|---|---|
| none | stops at 1.413 ns |
| `method=gear` | stops at 0.213 ns |
| `xmu=0.4` | stops at 0.213 ns |
| KLU | stops at 6.213 ns |
| `itl4=100` | stops at 1.413 ns |
| `rshunt=1e9`, `gmin=1e-10`, `reltol=1e-4`, `abstol=1e-10`, `trtol=1` or `vntol=1e-4` | stops at 0.21 to 2.61 ns |
| the pad's source as a pulse, or as a written-out PWL, instead of a PWL with `r=` | the pulse runs through at 2 ps and stops at 2.1 ps; the written-out PWL stops at 1.813 ns |
| the receiver's input started at half the supply | stops at 2.213 ns |
| largest step 1.9, 1.5 or 1.125 ps | runs through |

Every stop lay 1.5 largest steps after the end of a pad edge (210 ps plus whole periods), whatever the solver, integration method or tolerances. At tt, ss and ff 2.0 GHz the same deck runs through, and its tap 0 slew moved by at most 0.03 ps with the pulse source or the half-supply start.

The bias deck (largest step 5 ps) stopped at tt with the 40 ps ramp, ran through with a 100, 200 or 1000 ps ramp and stopped with a 500 ps one; gear ran through at tt and ss and stopped at ff; a 1 pF pad capacitor did not help. With the steps at 0.75 or 0.5625 of their values it ran through at tt, ss and ff, and every run that ended put the input's bias at the same level within 10 nV (347.5156 mV at tt).

## Fix

`benches/common.py` runs a deck that stopped on a time step too small again with its `.tran` step and largest step at 0.75 of their values, and then at 0.5625, and takes its figures from the first run that ends. The stopped run's log is kept as `NAME_stopN.log` and the smaller-step deck as `NAME_stepN.sp`; the bench's command log names the stop's time and the factor, and the bench's CPU counts every run. A deck that stops at all three steps fails as before. `tests/test_runner.py` tests the card rewrite, the stop's time and both reruns with a stand-in ngspice.

Run again through this code (`ngspice_together` on the two stopped decks, 2 slots), the bias deck ended at 0.75 of its steps with the same 347.5156 mV, and the slew deck ended at 1.5 ps in 17 CPU s in all.

A figure from a rerun comes from a smaller step than the bench's own, so it differs from a run at the bench's step by the step's own error (`time_step` in `signoff/pending`, `doc/notes/tables-time-step.md`): for the slew deck at ff 2.5 GHz the runs at 1.9, 1.5 and 1.125 ps gave a tap 0 slew of 5.53, 5.46 and 5.40 ps (5.48 ps from the pulse source at 2 ps). The model takes the slew offset from the difference of tap 4's and tap 0's slews times the detector's slew sensitivity, about 0.5 ps/ps, so 0.07 ps of slew moves the tabled crossing by about 0.04 LSB.

## Lanes bench: a cut fall at ss 2.5 GHz

In the same CI run the lanes bench at ss 2.5 GHz stopped on `fall through 20 %: no edge after 2.27938e-09 and before 2.42229e-09`. The second measured cycle's tap 4 falls 1.5 periods after its tap 0 rise, at 5.68 periods there, and the run ended at 5.7 periods, between that fall's 80 % and 20 % points. The run now ends at 6.0 periods, which lengthens each lanes transient by about 5 %.

## In the clean-clone runs

In the run of 459f1f3 the faults check missed the swapped detector pins for the same cause: the faulted copy's model bench at ff 2.0 GHz stopped on its slew deck at 1.263 ns, 1.5 steps after a pad edge, so lock_time had no figure there and signoff counts a crash as no catch, although tt and ss read 3,162 ns. In the run of 51e0b6a the rerun at 1.5 ps ended, the faulted cold start read 3,162 ns at tt, ss and ff, and the faults check caught all three faults. The same run made three kinds of deck again, each once at 0.75 of its steps, and no other deck stopped: the bias deck at tt (both frequencies, lanes and jitter benches), the loop bench's slew deck at ff, and the jitter bench's deck at ff 2.0 GHz, which stopped at 6.4 ps, during its start, and ran at 1.875 ps instead of a two-hundredth of a period (2.5 ps), so the ff 2.0 GHz jitter figure, 2.37 ps, comes from the finer step.

The jitter bench now starts its deck from the receiver's settled state under the clock instead of its bias without a clock. It has been run that way at tt only, where no deck stopped, so whether its ff 2.0 GHz deck still stops during its start is not yet known.
