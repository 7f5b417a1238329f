# Model and loop benches, first runs

The first runs of the table decks, from `signoff sim signoff/outquad.toml loop --corner tt` and `--corner ss` at 2.5 GHz (schematic), gave these tables. Cell delays are one cell's, the mean of rise and fall.

| Item | tt | ss |
|---|---|---|
| Cell at coarse 0, fine 64 | 80.2 ps | 99.4 ps |
| Fine span below and above fine 64 (span run) | 13.76, 14.94 ps at coarse 4 | 14.97, 16.21 ps at coarse 0 |
| Fine tables at coarse | 3, 4 | 0, 1 |
| Fine 64 in the coarse run and in the fine run | 98.888 and 98.899 ps (coarse 3) | 99.409 and 99.402 ps (coarse 0) |
| Tap 0 slew (receiver) and tap 4 slew (tap 2 of the deck) | 8.20, 7.77 ps | 10.62, 10.38 ps |
| Slew offset | -0.172 ps | -0.116 ps |
| Supply sensitivity, 2 % drop on vddc | 0.423 %/% | 0.655 %/% |
| Clock to select | 36.60 ps | 46.63 ps |
| Preset from the tables | coarse 3, fine 61, first late 67, STEP 27 | coarse 0, fine 57, first late 63, STEP 32 |
| Phase step | 5.14 ps | 5.83 ps |
| Table CPU (coarse, fine, slew) | 599, 709, 10 s | 524, 716, 19 s |

The fine 64 delays of the two runs agree within 0.03 ps, so the code windows do not disturb each other. The tabled tap 4 is faster than tap 0 at both corners, while the clean-clone loop run saw tap 4 about 2 ps slower at tt. The deck's tap 2 carries a spine root with its branch where the loop's tap 4 has only a dummy root, so the slew offset of the tables and the loop's own slews can differ. The supply sensitivities are a third to a half of the 1.3 %/% that the budget assumed for the longest phase path. Both points are unexplained so far.

At ss the tables put the lock at coarse 0, so the loop is preset there. The ss closed loop with this preset was still running when these notes were written. The tt closed loop of the first run used a 2.5 ps step and was stopped unfinished (see the note on the closed loop's CPU time), so it gave no figure, and the ff run was stopped after a failed slew run to free its slot.

The model bench's first tt run (2.0 GHz) took fine tables at every code from 1 to 9 for the committed tables and passed the bench's 40-minute limit in its fine run, so it gave no lock time. The committed tables now take the cold start's codes only (six at each corner), in steps of 8 codes (see below). A run of the edge model from the tt 2.5 GHz tables by hand (`model.run.cold_start`, not a bench) locked at 2.0 GHz in 338 ns with STEP 31, and at 2.5 GHz in 238 ns with STEP 30.

## Span runs at 2.0 GHz

The model bench now stands in `signoff/outquad.toml` with a 40-minute limit, about twice the wall time of these runs. Its span runs made the committed tables `tests/cases/tables_tt.json`, `tables_ss.json` and `tables_ff.json`, one corner a run, with one ngspice thread each:

```
OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner tt -j 1
```

and the same with `--corner ss` and `--corner ff`, all three at commit 92a4ea8. The tables take cell 1 of the deck (`doc/notes/tables-time-step.md`). The lock times come from the edge model running the RTL from reset, and the tables from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_ns (model) | 362 | 310 | 394 |
| STEP after calibration | 31 | 33 | 24 |
| Fine tables at coarse | 4 to 9 | 0 to 5 | 7 to 12 |
| Table CPU (coarse, fine, slew) | 371, 731, 11 s | 344, 662, 12 s | 407, 774, 12 s |
| Table CPU in all | 1,114 s | 1,018 s | 1,192 s |
| Model run | 1 s | 1 s | 1 s |
| Wall time of the bench | 19.3 min | 17.7 min | 20.1 min |
| Rise increments over 8 fine codes | 1.37 to 1.99 ps | 1.47 to 2.17 ps | 1.29 to 2.17 ps |
| Fall increments over 8 fine codes | 1.15 to 2.21 ps | 1.28 to 2.28 ps | 0.97 to 2.37 ps |
| Fine steps against each table's mean LSB | 0.63 to 1.21 | 0.65 to 1.19 | 0.51 to 1.24 |
| Cell 2 against cell 1, largest difference | 1.05 ps | 0.65 ps | 1.91 ps |
| Slew offset | -0.110 ps | -0.317 ps | +0.016 ps |
| Supply sensitivity | 0.563 %/% | 0.550 %/% | 0.174 %/% |

Every lock time is well inside the specification's 1.5 us. The fine run holds 102 code windows and the supply step in 56.7 ns, and at fine 64 the coarse and fine runs agree within 0.04 ps at every tabled code. The tt and ss runs shared the machine with the ff run before the fix and with other work, so their wall times are about 10 % over those of the earlier runs.

The earlier span runs tabled cell 2 and gave lock times of 346 (tt), 298 (ss) and 418 ns (ff), with rise increments from 1.17 to 2.25 ps at tt, 1.41 to 2.27 ps at ss and 0.27 to 2.83 ps at ff. The ff scatter came from the solver's step on cell 2's edges, and the cause and its fix are described in `doc/notes/tables-time-step.md`.

The model bench as the configuration runs it, without `OUTQUAD_TABLES_OUT`, takes fine tables in steps of 4 codes at the search's two codes. With cell 1 tabled it was run at tt and ff (`signoff sim signoff/outquad.toml model --corner tt -j 1`, and the same at ff, recorded in b066310). It gave lock_time_ns of 362 (tt) and 402 (ff) from the edge model with schematic tables, fine steps over 8 codes of 0.64 to 1.19 (tt) and 0.60 to 1.22 (ff) of each table's mean LSB, 845 and 896 CPU s of table runs, and 14.1 and 15.0 minutes of wall time. The ss corner was not run this way.

## Span runs at the 2 ps step, cell 2 tabled

The committed tables were made again once the table runs took the loop's 2 ps step and cell 2 (`doc/notes/tables-time-step.md`, `doc/notes/model-trajectory.md`), by the same span command at each corner (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner tt -j 1`, and ss and ff), on a machine that ran the three loop bench runs at the same time:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_ns (model) | 382 | 310 | 394 |
| STEP after calibration | 28 | 34 | 23 |
| Fine tables at coarse | 4 to 9 | 1 to 5 | 7 to 13 |
| Table CPU in all | 1,575 s | 1,363 s | 1,621 s |
| Cell 1 against cell 2, largest difference | 0.81 ps | 0.51 ps | 1.04 ps |
| Rise increments over 8 fine codes | 1.17 to 2.06 ps | 1.56 to 2.27 ps | 1.45 to 2.22 ps |
| Fall increments over 8 fine codes | 0.78 to 2.20 ps | 1.07 to 2.36 ps | 1.08 to 2.40 ps |

With these tables the logic bench (`signoff sim signoff/outquad.toml logic`) passes every check but its listed miss, with the ff drift cases' worst line errors at 2.93 and 1.45 ps while lock is high, the first 0.07 ps inside the 3 ps bound.

## Decks side by side, detector swept in the run

The table decks now run in groups side by side: the coarse table in two halves with the tap 0 slew run and the two detector sweeps, then one fine deck a coarse code. The cold start's fine tables step by 8 codes, as the span tables do, and only the loop bench's preset keeps 4. The span runs that made the present committed tables (`OUTQUAD_TABLES_OUT=DIR signoff sim signoff/outquad.toml model --corner CORNER -j 1`, the three corners at once with the ss loop bench beside them) took 1,771 (ss) to 2,386 (ff) CPU s of decks, about 16 minutes of wall time each, and gave lock_time_ns of 382, 310 and 394 (edge model, schematic tables). At tt the two coarse halves took 292 and 294 CPU s, the six fine decks 214 to 262 CPU s each and the sweeps 129 CPU s. Split decks cost more CPU than one deck, since each has its own warm-up and the machine was loaded with other runs, but the wall time of the bench falls to that of its longest deck in each group.

Since then the coarse table runs in four parts and each fine table in two, because signoff's faults check reruns this bench two corners at a time (`doc/notes/ngspice-slots.md`); the tt bench gave the same lock time, 382 ns. The committed span tables are still those of the two-part runs above.

## One coarse deck and merged fine decks

Signoff's faults check now takes every ngspice run of every tree from one pool of eight slots, so it is bound by the CPU of its runs and gains nothing from shorter ones, while each extra deck pays its own supply ramp, three warm-up periods and tail. The coarse table therefore runs in one deck again, and the fine tables in as few decks as keep each no longer than the coarse deck (`fine_groups` in `model/tables.py`): the two codes of a cold start share one deck, and the six or seven codes of a span run take two or three. Every deck keeps the 2 ps largest step, the whole table circuit and every table point. The loop bench's one fine deck is unchanged, character for character.

The tt model bench was run in the tree before the change (f4ec7d3) and after it (4509113) at the same time on the shared machine (`signoff sim signoff/outquad.toml model --corner tt`, schematic tables, edge model):

| Figure | Before: four coarse runs, two a fine table | After: one coarse run, one fine run |
|---|---|---|
| lock_time_ns (model) | 382.0 | 382.0 |
| STEP after calibration | 27 | 27 |
| Fine tables at coarse | 8, 9 | 8, 9 |
| Coarse runs | 171, 173, 173, 173 CPU s (39.3 ns, 20,851 time points) | 604 CPU s (31.2 ns, 16,567 time points) |
| Fine runs | 132, 180, 131, 120 CPU s (30.8 ns, 16,398 time points) | 473 CPU s (22.7 ns, 12,120 time points) |
| Slew run and detector sweeps | 12, 54 and 42 CPU s | 14, 51 and 43 CPU s |
| Table CPU in all | 1,360 s | 1,186 s |
| Wall time of the bench | 6.0 min | 19.7 min |

Of the 132 tabled edges (rise and fall of 32 coarse codes and of 17 fine codes at each of coarse 8 and 9), 118 agree within 0.008 ps. The other 14 differ by 0.013 to 0.151 ps. Each lies at or near a code whose neighbours differ between the two trees: the codes that open or close a split run (coarse 10, 16, 17 and 24, and fine 64 at coarse 8, measured straight after a warm-up or just before a deck's end) and coarse 9's fine table, which now follows coarse 8's in the same deck. At the 2 ps step a code's delay moves that much with the codes before it. The same code measured twice in one tree differs by up to 0.134 ps before the change (coarse 9 at fine 64, fall, in the coarse run against the fine run) and 0.109 ps after it (coarse 8 at fine 64, fall, in the fine table against the supply step's nominal window, which follows coarse 9 at fine 127). The largest difference, 0.151 ps at coarse 17 rise, is 0.017 ps over the larger of those, at a code that the split tree measured straight after its warm-up, and it is two thirds of one cell's mean fine step (0.23 ps). The slew offset (-0.089 ps), the supply sensitivity (0.589 and 0.588 %/%) and the detector table agree, and the clock to select is 36.02 ps before and 36.46 ps after (longest of its runs).

The same tree then ran the bench at ss and ff, at the same time as its tt run (`signoff sim signoff/outquad.toml model --corner CORNER`, recorded in 4154f3d, schematic tables, edge model):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_ns (model) | 382 | 290 | 398 |
| STEP after calibration | 27 | 32 | 25 |
| Fine tables at coarse | 8, 9 | 4, 5 | 12, 13 |
| Table CPU (coarse, fine, slew, sweeps) | 645, 506, 14, 102 s | 553, 422, 12, 116 s | 614, 483, 13, 91 s |
| Fine 64 in the coarse run against the fine run, largest difference | 0.003 ps | 0.021 ps | under 0.001 ps |

At ff the lock time moved from 390 ns, which the tree before the change gave again in a run of its own (`signoff sim signoff/outquad.toml model --corner ff` at f4ec7d3, not run beside another, so its CPU is not compared). There the fine table at coarse 13 measured fine 64 as the last code of its first deck, 0.25 ps slower on the fall than the merged run and 0.16 ps (mean of both edges) off its own coarse run. The model reads a fine table as a change from its own fine 64, so that one point moved every code of coarse 13, and the turn at coarse 13 fell between fine 7 and 8 instead of fine 6 and 7. In the merged run the coarse and fine runs agree at coarse 12 and 13 within 0.001 ps.

The wall time grows from 6 to 20 minutes, inside the bench's 40-minute limit. A span run takes the coarse deck and two or three fine decks of about its length, so it ends in about the same time.

## Four coarse runs again

In the clean-clone run of f890efe the model bench, whose row is the last of the locked limits, started 61 to 67 minutes into the spec check and ran alone on the machine from about 77 to 90 minutes, and in the faults check its ff run ran alone from 115 to 133 minutes: its one coarse deck and the fine decks that wait for it held one or two cores while the rest stood idle (`doc/notes/ci-time.md`, The clean-clone run of f890efe). The coarse table therefore runs in four parts side by side again (`COARSE_RUNS`, `split_runs`), as before the merge, and the fine tables in runs no longer than one part, which puts each chosen coarse code's fine table in a run of its own.

Both sides ran at the same time on the shared slot pool, `signoff sim signoff/outquad.toml model --corner tt` (schematic, 2.0 GHz): the merged bench at b8d04c9 and the four-part bench of 6d6fa06.

| Figure | One coarse deck | Four coarse runs |
|---|---|---|
| lock_time_ns | 382.0 | 382.0 |
| Coarse table edges that differ | | 42 of 64, by up to 0.151 ps (rise) and 0.049 ps (fall) |
| Fine table edges that differ | | 35 of 68, by up to 0.146 ps |
| Clock to select | 36.464 ps | 36.018 ps |
| Coarse runs, CPU s | 712 | 841 (204 + 201 + 223 + 213) |
| Fine runs, CPU s | 438 (coarse 8 and 9 in one run) | 527 (287 + 240) |
| Tables in all, CPU s | 1,280 | 1,501 |
| Wall time of the bench | 1,153 s | 526 s |

The edges move by the 2 ps time step's scatter, as in the merge's own pair run (14 of 132 edges by 0.013 to 0.151 ps), and the lock time is the same. The four runs cost 221 CPU s (17 %) at tt and halve the bench's wall time. This has not yet been through a clean-clone run of `.ci/run`. With `tests/faults/detector_pins_swapped.patch` applied to a clone of that tree, the four-part bench at tt (`signoff sim signoff/outquad.toml model --corner tt`, schematic) still missed lock_time with 3,162 ns, the cold start's end, so the planted fault is still caught there.

## Two coarse runs

The coarse table now runs in two parts side by side (`COARSE_RUNS`), codes (0,0) to coarse 17 and coarse 18 to 31, 32 and 31 reference edges long at 2.0 GHz, against four parts of 17 or 18. The four parts were taken when the bench ended both checks alone, and every part pays its own supply ramp, warm-up and tail. The fine tables still go in runs no longer than one part, and at 2.0 GHz a chosen code's table with 8-code steps takes 22 to 28 edges, so no two fit in one part and every fine table still takes a run of its own, for a cold start and for a span run alike. The fine decks are the same text as with four parts.

Both sides were started together on the shared slot pool, each with `signoff sim signoff/outquad.toml model --corner tt` at tt, 2.0 GHz (edge model, schematic tables): four parts at af802d8 and two at b61ef54. The two-part side got its slots at once. The four-part side waited 67 s for its first coarse slot and ran its four parts two at a time, so its wall time is longer than its chain of runs.

| Figure | Four parts (af802d8) | Two parts (b61ef54) |
|---|---|---|
| lock_time_ns, printed | 382.000 | 382.000 |
| STEP after calibration | 27 | 27 |
| Fine tables at coarse | 8, 9 | 8, 9 |
| Coarse table edges that differ | | 31 of 64, 5 by more than 0.01 ps, largest 0.124 ps (coarse 24, rise) |
| Fine table edges that differ | | none of 68 |
| Slew offset, supply sensitivity, clock to select | -0.0892 ps, 0.5896 %/%, 36.018 ps | the same |
| Detector table | | the same |
| Coarse runs, CPU s | 597 (144 + 144 + 151 + 158) | 507 (253 + 254) |
| Coarse runs, time points | 20,848 | 17,993 |
| Fine runs, CPU s | 382 (210 + 172) | 393 (224 + 169) |
| Slew run and detector sweeps, CPU s | 11, 51 and 39 | 12, 53 and 40 |
| Tables in all, CPU s | 1,081 | 1,005 |
| Longest coarse run, then longest fine run | 164 s, then 211 s | 266 s, then 230 s |
| Wall time of the bench | 635 s | 509 s |

The five edges that moved by more than 0.01 ps are the rise and fall of coarse 10 and 24, which end a part of the four-part deck, and the rise of coarse 16 (0.057 ps), next to coarse 17, which ends a part in both. At the 2 ps step a code's delay moves with the codes around it by up to 0.134 ps (One coarse deck and merged fine decks), and these edges stay inside that. The cold start runs the same codes on both sides, and its logged line error differs only in the three cycles at coarse 10 (+8.677 against +8.939 ps). The printed lock time is the same, so two parts are adopted.

The fine decks took 11 CPU s more on the same text, which shows the machine's load. Two parts save 90 CPU s at tt in the coarse runs, 15 %, and 76 CPU s in all. CI runs the bench six times, at tt, ss and ff in the spec check and again in the faults check with the planted detector fault, so it saves about 540 CPU s, 9 CPU minutes, a CI run, taking the tt coarse saving for each corner. Only tt was run. Note that the bench's chain of runs grows by about 2 minutes, from 375 s to 496 s here, with the coarse part now 266 s long. In the clean-clone run of 4c51a3b the model bench's chains ended the spec check alone from 66.0 to 73.1 minutes (CI time), so the spec check can end about 2 minutes later, and in the faults check the planted copies of the model bench may set its end again.
