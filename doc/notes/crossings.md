# Crossing runs

The signed-off corners pair the slow process with low supply and heat, and the fast process with high supply and cold. The crossing runs check that each block also works where the specification's ranges cross those pairings. Every block check and the cell bench (the line cells' shortest bench) run at four extra corners, all with a wire load of 1:

| Corner | Process | Supply | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 C | 1.15 | 1.10 |
| ff_lowv_hot | ff | 0.665 V | 100 C | 0.85 | 0.90 |
| ss_passive_low | ss | 0.665 V | 100 C | 0.85 | 0.90 |
| ff_passive_high | ff | 0.735 V | 0 C | 1.15 | 1.10 |

The corners, benches and rows are in `signoff/crossings/crossings.toml`, which also holds tt, ss and ff for `make blocks`. It sits below `signoff/`, so CI does not run it. `signoff validate` accepts it, and it includes no locked limits file, so `make crossings` runs it with `signoff sim` and never with `signoff run`. The rows are the project's own and not the specification's. Each block check's row holds the limit that the check itself applies, and the cell bench keeps the range rows of the specification (spare_low_steps and spare_high_steps at least 1, fine_cover_steps at least 2).

You run every crossing with `make crossings` (two simulations at a time, about 160 CPU minutes in all). The flop hold runs as its own bench at the two ff crossings, because it is judged where leakage is highest and a stop run takes about ten minutes. The flop check runs all of its decks at 100 C at an ff corner, so ff_passive_high is run hot there.

## Results

Every figure below is from the schematic, printed by `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH_CORNER` in a work tree of this branch. The runs were made one bench and corner at a time, in the order that two simulation slots allowed, and not by one `make crossings`. The run folder is the `--out` folder. The CPU time is the sum that the bench logs for its ngspice runs, over both frequencies where a row names two. Where a row gives two frequencies, the worst value is shown.

RESULTS

## Failures found and mended

Three checks failed in their first crossing run at ss_cold, before any figure was printed. None of these was a fault of a block.

| Check | What failed | Cause | Fix |
|---|---|---|---|
| pd | No operating point (gmin stepping singular at `qb` of the second detector) | Only the latch outputs had a `.nodeset`, which was enough at ff 0 C but not at ss 0 C | Every latch and precharged node of both detectors gets its clock-low value (Detector operating point at ff, in this folder) |
| spine | The kit flop's clock-pin deck found no operating point | signoff's netlist of DFFHQNx1_ASAP7_75t_R keeps the kit's 10 uohm shorts, which the check's own copy of the flop had raised to 10 mohm | The pin deck ramps its supply from zero with `uic`, as the spine deck already did |
| rflop | The clock slew measurement stopped on arrays of 10 and 11 edges | At ss 0 C the local clock rises to 0.22 V while the supply ramps up, which crossed 20 % but not 80 % | Each 80 % crossing is paired with the last 20 % crossing before it |

The spine and flop failures came from moving the checks onto signoff's header and netlist, and the detector's from the cold corner. After each fix the failed check was run again at the same corner (the rows above with a second run folder). The detector fix changes only the bench's start, so its check was run again at tt, ss and ff:

PDRERUN

## Open

OPEN
