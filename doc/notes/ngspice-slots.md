# ngspice runs over the cores

signoff runs eight benches side by side on this machine's eight cores, and the model, loop, power and cell benches each run two to four ngspice jobs at once. In the clean-clone run of bc6cbc3 that put up to about 18 runs on the cores at the start of the spec check and in the faults check, and the CPU time of benches that had not changed grew by 10 to 30 % against the run of 82b5b4c (`doc/notes/ci-time.md`).

A copy of the tt loop bench's first coarse table deck cut to 3 ns (two cells, the cell bench's tap loads, SPARSE solver) was run outside the benches, with two other ngspice runs of the loop bench on the machine all along:

| Copies at once | CPU s of each |
|---|---|
| 1 | 39.8 |
| 6 | 46.0 to 48.0 |
| 14 | 50.2 to 52.0 |

Past the eight cores each run took about 8 % more CPU time than with the cores just full, and about 28 % more than alone. The benches now take a slot for every ngspice run (`benches/common.py`, `Slot`): one of as many lock files as there are cores, in `build/ngspice-slots/`, held by a kernel lock from the run's start to its end, so that no more runs than cores go at once and a run that dies frees its slot. `OUTQUAD_NGSPICE_SLOTS` sets another count. The Icarus and Python parts of the model runs take no slot. The tests in `tests/test_runner.py` show one slot running two jobs one after the other and two slots running them at once.

## The faults check, two corners at a time

In the clean-clone run of 8198a65 (`.ci/run`, 76 minutes: spec check 3,462 s, faults check 1,096 s) the faults check started the logic bench and the cell and model benches at tt and ss together, and their ff runs about 10 minutes later, when those had ended. So the cell bench's and the model bench's wall times each count twice there. The cell bench now runs in four parts (`doc/notes/cell-split.md`), and the model bench's coarse table in four runs and each fine table in two (`model/tables.py`, `COARSE_RUNS` and `FINE_RUNS`). The tt model bench of that tree (`signoff sim signoff/outquad.toml model --corner tt`, schematic, beside two cell benches) gave the same lock time, 382 ns; its table runs took 1,218 CPU s against about 1,000 with two coarse runs and one fine deck a code, and about 390 s of wall time against about 550.

## One pool for every tree

signoff's faults check plants each fault in a copy of the tree of its own (in a temporary folder outside the clone), and each copy took its slots from its own `build/ngspice-slots/`, so the copies together were not held to the cores: one sample of a faults check showed 10 ngspice runs at once on 8 cores. signoff starts every bench with the environment it was given (its own variables are added to it), so `.ci/run` and the Makefile set `OUTQUAD_NGSPICE_SLOT_DIR` to the clone's `build/ngspice-slots/` as an absolute path, and every copy takes its slots there too. Each bench process names the pool in its log once (`ngspice slots: 8 in ...`), so the faults check's logs show which folder each copy used. `tests/test_runner.py` runs two processes, each with a deck in a folder of its own, on one shared slot and shows them run one after the other.

## Three corners at once in the faults check

signoff gives each planted copy of the faults check its `-j` divided by the number of faults, so at `-j 8` each of the three copies ran two corners and then the third: in the clean-clone run of f890efe the model bench's planted fault ran tt and ss from 90 to 115 minutes and ff alone from 115 to 133. `make test` now runs `signoff run signoff/outquad.toml -j 9`, which gives each copy three, and every ngspice run still takes a slot of the one pool, so no more runs than cores go at once. In the clean-clone run of 2a79868 all six corners of the two planted benches started together, at 76.0 minutes, and the faults check took 1,042 s against 2,562 s in the run of f890efe (the resolving deck's move out of the cell bench, `doc/notes/cell-resolution.md`, took its part too). In the spec check `-j 9` keeps nine benches in flight against eight.

## Waiting in order

A waiting run polled the slots every 0.2 s and took the first one free, so whichever waiter polled first after a run ended took its slot, and a bench could wait on and on while the runs of benches that started after it went by. In the clean-clone run of 2a79868 (`.ci/run`, 93.4 minutes):

| Bench | Started | Ended | Wall | CPU of its runs |
|---|---|---|---|---|
| lanes, ff 2.0 GHz | 7.9 min | 68.7 min | 60.8 min | 2,008 s (33 min) |
| power, tt 2.5 GHz | 45.1 min | 70.4 min | 25.3 min | 535 s (9 min) |
| resolving, ss | 52.8 min | 76.0 min | 23.2 min | 1,044 s; its two runs took 494 and 551 s, and the bench waited 14 minutes for their slots |

The resolving bench at ss ended the spec check 5.6 minutes after every other bench, and the lanes bench at ff 2.0 GHz, which has a wall limit of 90 minutes, came within 30 of it. Each waiter now takes a ticket in the pool's `queue/` folder, named by the start of its bench's process and the time it asked, and holds a lock on it; only the first live ticket may take a free slot, and a ticket whose lock is free, left by a process that died, is removed by the next waiter that finds it. The slots themselves are still the kernel's locks, which bound the runs to the cores whatever the queue holds. A bench that started first is served first, so its wall time is its own chain of runs, and a bench started later waits only for the runs that the benches before it have queued. `tests/test_runner.py` holds it: three waiters take one slot in the order they asked, a bench that started first goes first though it asks later, a live older ticket holds a waiter back, and a dead waiter's ticket is removed and passed.

## The longest runs first

In the clean-clone run of 176c48c (`doc/notes/ci-time.md`) the resolving bench's rows, the project's own, come after every row of the locked limits, so signoff started its three corners last, at 44.7 to 48.7 minutes. Each corner's two runs are the longest of the spec check's last quarter (about 590 CPU s each), and in the order of bench starts they waited behind the jitter, power and model benches' runs: they ended at 62.4, 63.3 and 65.1 minutes, and from about 59.5 minutes they were the only runs on the machine, with two to six of the eight cores idle. The resolving bench now calls `serve_first()` (`benches/common.py`): its tickets take class 0, every other bench's class 1, and the queue serves class 0 first, each class in the order of bench starts and of asking. Its runs then start as soon as they ask, and the check was expected to end on the other benches' shorter runs, the model bench's fine tables among them; the run below shows that it did not. The model bench is not served first: in the faults check its chain of runs (detector sweeps, coarse table, then fine tables) would then hold the slots while the cell bench's planted copy, whose runs are about twice as long, waited for the end of the chain. `tests/test_runner.py` holds the order: a served-first bench goes before an older bench in both orders of start, served-first benches keep their start order among themselves, and the pool hands its slot to a served-first waiter before two older ones.

In the clean-clone run of 4c51a3b (`doc/notes/ci-time.md`, The clean-clone run of 4c51a3b) the resolving bench ran in 11.6 to 13.4 minutes from its start, against 17.7 to 18.4 before, and ended at 66.0 minutes; the model bench's chains then ended the spec check alone at 73.1 minutes, and the spec check's tail held fewer runs than cores for 4.6 minutes against 3.9 in the run of 176c48c. The class moved the tail from one bench to another and gained nothing that this run shows; it is kept, since the run that measured it is the run of the tree as it lands.
