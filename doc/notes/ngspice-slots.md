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

signoff's faults check plants each fault in a copy of the tree of its own (under /var/tmp), and each copy took its slots from its own `build/ngspice-slots/`, so the copies together were not held to the cores: one sample of a faults check showed 10 ngspice runs at once on 8 cores. signoff starts every bench with the environment it was given (its own variables are added to it), so `.ci/run` and the Makefile set `OUTQUAD_NGSPICE_SLOT_DIR` to the clone's `build/ngspice-slots/` as an absolute path, and every copy takes its slots there too. Each bench process names the pool in its log once (`ngspice slots: 8 in ...`), so the faults check's logs show which folder each copy used. `tests/test_runner.py` runs two processes, each with a deck in a folder of its own, on one shared slot and shows them run one after the other.
