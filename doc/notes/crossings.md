# Crossing runs

The signed-off corners pair the slow process with low supply and heat, and the fast process with high supply and cold. The crossing runs check that each block also works where the specification's ranges cross those pairings. Every block check and the cell bench (the line cells' shortest bench) run at four extra corners, all with a wire load of 1:

| Corner | Process | Supply | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 C | 1.15 | 1.10 |
| ff_lowv_hot | ff | 0.665 V | 100 C | 0.85 | 0.90 |
| ss_passive_low | ss | 0.665 V | 100 C | 0.85 | 0.90 |
| ff_passive_high | ff | 0.735 V | 0 C | 1.15 | 1.10 |

The corners, benches and rows are in `signoff/crossings/crossings.toml`, which also holds tt, ss and ff for `make blocks`. It sits below `signoff/`, so CI does not run it. `signoff validate` accepts it, and it includes no locked limits file, so `make crossings` runs it with `signoff sim` and never with `signoff run`. The rows are the project's own and not the specification's. Each block check's row holds the limit that the check itself applies, and the cell bench keeps the range rows of the specification (spare_low_steps and spare_high_steps at least 1, fine_cover_steps at least 2).

You run every crossing with `make crossings` (two simulations at a time, about 215 CPU minutes in all, the sum of the CPU column over the crossing runs that met their rows). The flop hold runs as its own bench at the two ff crossings, because it is judged where leakage is highest and a stop run takes about ten minutes. The flop check runs all of its decks at 100 C at an ff corner, so ff_passive_high is run hot there.

## Results

Every figure in this section is from the schematic, printed by `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH_CORNER` in a work tree of the project. Their folders were not kept. The runs were made one bench and corner at a time, in the order that two simulation slots allowed, and not by one `make crossings`. The Run column names each run by its command and by the commit that recorded it, because the commit that each run was made on was not noted. The CPU time is the sum that the bench logs for its ngspice runs, over both frequencies where a row names two. Where a row gives two frequencies, the worst value is shown.

The tables below were written by `doc/notes/crossings_table.py` from each run's `spec/table.md`. Their Run column, and that of every result table further down, first named each run's folder on the machine it ran on. Those folders were not kept, so the column was later rewritten from the folder names into the command and commit that `crossings_table.py --recorded COMMIT` now writes, and every other cell is as first generated.

| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| ss_cold | cell | Coarse steps below 100 ps at the shortest code | at least 1 | 2.9707 steps | met on the schematic | 1188 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | cell | Coarse steps above 125 ps at the longest code | at least 1 | 26.688 steps | met on the schematic | 1188 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | cell | Fine range over the largest coarse step | at least 2 | 3.4789 steps | met on the schematic | 1188 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 103.04 % | met on the schematic | 211 | `signoff sim signoff/crossings/crossings.toml rx --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.409 % | met on the schematic | 211 | `signoff sim signoff/crossings/crossings.toml rx --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | none | not measured | 0 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | none | not measured | 0 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | none | not measured | 0 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Hold latch keeps and follows its decision | at least 1 | none | not measured | 0 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.02986 ps | met on the schematic | 153 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.029792 ps | met on the schematic | 153 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 96.583 ps | met on the schematic | 153 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 153 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0337 T | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.96533 T | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.95703 T | met on the schematic | 818 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 545 | `signoff sim signoff/crossings/crossings.toml spine --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 48.642 ps | met on the schematic | 146 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss_cold -j 1`, recorded in 76eab6d |
| ss_cold | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 146 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss_cold -j 1`, recorded in 76eab6d |
| ff_lowv_hot | cell | Coarse steps below 100 ps at the shortest code | at least 1 | 5.2624 steps | met on the schematic | 1239 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | cell | Coarse steps above 125 ps at the longest code | at least 1 | 24.729 steps | met on the schematic | 1239 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | cell | Fine range over the largest coarse step | at least 2 | 5.0208 steps | met on the schematic | 1239 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 101.83 % | met on the schematic | 175 | `signoff sim signoff/crossings/crossings.toml rx --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.588 % | met on the schematic | 175 | `signoff sim signoff/crossings/crossings.toml rx --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.027779 ps | met on the schematic | 174 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.027775 ps | met on the schematic | 174 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 62.412 ps | met on the schematic | 174 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 174 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 43.052 ps | met on the schematic | 140 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ff_lowv_hot | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 140 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff_lowv_hot -j 1`, recorded in 76eab6d |
| ss_passive_low | cell | Coarse steps below 100 ps at the shortest code | at least 1 | 1.98 steps | met on the schematic | 1272 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | cell | Coarse steps above 125 ps at the longest code | at least 1 | 26.8 steps | met on the schematic | 1272 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | cell | Fine range over the largest coarse step | at least 2 | 3.6969 steps | met on the schematic | 1272 | `signoff sim signoff/crossings/crossings.toml cell --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 102.01 % | met on the schematic | 157 | `signoff sim signoff/crossings/crossings.toml rx --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.531 % | met on the schematic | 157 | `signoff sim signoff/crossings/crossings.toml rx --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.027184 ps | met on the schematic | 195 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.027169 ps | met on the schematic | 195 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 92.056 ps | met on the schematic | 195 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 195 | `signoff sim signoff/crossings/crossings.toml pd --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0335 T | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.96644 T | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.95678 T | met on the schematic | 826 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 484 | `signoff sim signoff/crossings/crossings.toml spine --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 52.621 ps | met on the schematic | 141 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ss_passive_low | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 141 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss_passive_low -j 1`, recorded in 76eab6d |
| ff_passive_high | cell | Coarse steps below 100 ps at the shortest code | at least 1 | 6.528 steps | met on the schematic | 1509 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | cell | Coarse steps above 125 ps at the longest code | at least 1 | 20.505 steps | met on the schematic | 1509 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | cell | Fine range over the largest coarse step | at least 2 | 4.71 steps | met on the schematic | 1509 | `signoff sim signoff/crossings/crossings.toml cell --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 102.51 % | met on the schematic | 208 | `signoff sim signoff/crossings/crossings.toml rx --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.102 % | met on the schematic | 208 | `signoff sim signoff/crossings/crossings.toml rx --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.027064 ps | met on the schematic | 167 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.027025 ps | met on the schematic | 167 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 52.795 ps | met on the schematic | 167 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 167 | `signoff sim signoff/crossings/crossings.toml pd --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0197 T | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.98128 T | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.97655 T | met on the schematic | 658 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 505 | `signoff sim signoff/crossings/crossings.toml spine --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 41.975 ps | met on the schematic | 130 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff_passive_high -j 1`, recorded in 76eab6d |
| ff_passive_high | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 130 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff_passive_high -j 1`, recorded in 76eab6d |

The cell bench also logs figures that carry no row here. They are from the same runs, at 2.0 GHz:

| Corner | Zero-code delay | Largest coarse step | Quiet window at fine 0 | Clock to select |
|---|---|---|---|---|
| ss_cold | 77.55 ps | 7.56 ps | up to coarse 18 | 42.0 ps |
| ff_lowv_hot | 65.94 ps | 6.47 ps | up to coarse 24 | 36.4 ps |
| ss_passive_low | 83.52 ps | 8.32 ps | up to coarse 15 | 45.3 ps |
| ff_passive_high | 58.33 ps | 6.38 ps | up to coarse 29 | 32.1 ps |

Low passives at ss give the longest zero-code delay of the four corners and the least low-end spare (1.98 steps, against 2.97 at ss_cold). Its cause was not looked into, and the row is still met by almost one step.

## The last four crossings

The divider and the spine at ff_lowv_hot, and the flop hold at ff_lowv_hot and ff_passive_high, were run after the others. Each was its own `signoff sim` run with `-j 1`, so it ran one ngspice job at a time on one thread, and no more than two runs went side by side. All four met every row. Every figure is from the schematic. The run folders lie outside the work tree and hold each run's decks, logs and `spec/table.md`. The table was written by `doc/notes/crossings_table.py` from those four folders, and its CPU time is the sum that the bench logs for its ngspice runs, over both frequencies where a row names two.

| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| ff_lowv_hot | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0215 T | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.97981 T | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.97304 T | met on the schematic | 428 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 240 | `signoff sim signoff/crossings/crossings.toml spine --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Worst select droop through a 2 us stop with the clock high | at most 10 | 0.064281 % | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Code in place as the clock stops high | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | New code taken at the first edge after a stop with the clock high | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Worst select droop through a 2 us stop with the clock low | at most 10 | 0.08302 % | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Code in place as the clock stops low | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | New code taken at the first edge after a stop with the clock low | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Code held while the load enable is low | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_lowv_hot | rflop_hold | Code loaded when the load enable returns | at least 1 | 1 | met on the schematic | 572 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Worst select droop through a 2 us stop with the clock high | at most 10 | 0.059811 % | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Code in place as the clock stops high | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | New code taken at the first edge after a stop with the clock high | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Worst select droop through a 2 us stop with the clock low | at most 10 | 0.07538 % | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Code in place as the clock stops low | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | New code taken at the first edge after a stop with the clock low | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Code held while the load enable is low | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |
| ff_passive_high | rflop_hold | Code loaded when the load enable returns | at least 1 | 1 | met on the schematic | 573 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 |

| Bench | Corner | Command | CPU (s) | Wall time (s) |
|---|---|---|---|---|
| rflop_hold | ff_lowv_hot | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_lowv_hot -j 1`, recorded in 77257e8 | 572 | 573 |
| rflop_hold | ff_passive_high | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff_passive_high -j 1`, recorded in 77257e8 | 573 | 574 |
| div8 | ff_lowv_hot | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1`, recorded in 77257e8 | 428 | 431 |
| spine | ff_lowv_hot | `signoff sim signoff/crossings/crossings.toml spine --corner ff_lowv_hot -j 1`, recorded in 77257e8 | 240 | 242 |

The flop hold runs at 100 C at both corners. The select droop through the 2 us stop stays below 0.09 % of the supply against 10 %, and bit 5 droops most in both runs. The divider's worst values come at 3.0 GHz. The spine times every lane end at 2.0 and 2.5 GHz, and the same run logs, without a row, a rise delay of 27.9 ps and a fall delay of 28.7 ps from the tap with a lane duty cycle of 49.95 %. Note that CPU time on the shared machine varies with its load, so the divider took 428 CPU s here against 658 to 826 s at the other crossings.

## Cell bench on the two-stage unit

After the unit became two identical nand2 stages and the tap driver 12/9 fins, the cell bench was run at the four crossings again (schematic, 2.0 GHz, with the resolving deck). ss_cold, ss_passive_low and ff_passive_high are from `signoff sim signoff/crossings/crossings.toml cell --corner ss_cold,ff_lowv_hot,ss_passive_low,ff_passive_high -j 4 --out build/crossings_cell` at commit 6856e6d, whose range sweep still took a 2.5 ps largest step and ran the fine codes at coarse 0 upwards. In that run ff_lowv_hot failed on a pulse of 196.8 ps on tap 2 at the change from (0,127) to (1,0), the narrowing that such a jump must give (Cell bench at ff with the two-stage unit). The range sweep now runs those fine codes downwards, at a 2 ps step, and ff_lowv_hot is from `signoff sim signoff/crossings/crossings.toml cell --corner ff_lowv_hot -j 1 --out build/crossings_cell3` at commit b39690b. The other three crossings were not run again at the 2 ps step. Every row is met at all four crossings.

| Figure | ss_cold | ff_lowv_hot | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| spare_low_steps | 3.06 | 5.63 | 2.16 | 6.67 |
| spare_high_steps | 26.7 | 25.0 | 27.4 | 21.1 |
| fine_cover_steps | 3.42 | 5.06 | 3.78 | 4.72 |
| Zero-code delay | 76.5 ps | 64.1 ps | 82.1 ps | 57.4 ps |
| Largest coarse step | 7.67 ps | 6.36 ps | 8.28 ps | 6.39 ps |
| Smallest fine span | 26.3 ps | 32.2 ps | 31.3 ps | 30.1 ps |
| Rise minus fall at fine 0, every coarse code (resolving deck) | -0.32 to -0.11 ps | +0.04 to +0.21 ps | -0.60 to -0.34 ps | +0.31 to +0.47 ps |
| Fine increments' rise minus fall, coarse 0 and 31 (resolving deck) | +0.05 to +0.07 ps | -0.06 to +0.19 ps | -0.12 to +0.11 ps | -0.06 to +0.09 ps |
| Segment residue o, rise and fall (resolving deck) | +0.026, -0.017 ps | -0.013, -0.033 ps | -0.003, -0.030 ps | -0.004, -0.020 ps |
| Missing rising edges | 0 | 0 | 0 | 0 |
| CPU of the bench | 2,139 s | 2,169 s | 1,935 s | 2,238 s |

The zero-code delay stays inside its budget at the 0 C crossing: at ss_cold 76.5 ps against 100 less 1.5 x 7.67 = 88.5 ps (Zero-code delay budget at ss). The cell's rise minus fall follows the process corner, as at ss and ff: about -0.3 to -0.6 ps at the slow crossings and +0.04 to +0.47 ps at the fast ones, which the row cell_rise_fall in `signoff/pending` carries (the project key fine_rise_fall before the resolving deck became a bench of its own).

## Failures found and mended

Three checks failed in their first crossing run at ss_cold, before any figure was printed. None of these was a fault of a block.

| Check | What failed | Cause | Fix |
|---|---|---|---|
| pd | No operating point (gmin stepping singular at `qb` of the second detector) | Only the latch outputs had a `.nodeset`, which was enough at ff 0 C but not at ss 0 C | Every latch and precharged node of both detectors gets its clock-low value (Detector operating point at ff, in this folder) |
| spine | The kit flop's clock-pin deck found no operating point | signoff's netlist of DFFHQNx1_ASAP7_75t_R keeps the kit's 10 uohm shorts, which the check's own copy of the flop had raised to 10 mohm | The pin deck ramps its supply from zero with `uic`, as the spine deck already did |
| rflop | The clock slew measurement stopped on arrays of 10 and 11 edges | At ss 0 C the local clock rises to 0.22 V while the supply ramps up, which crossed 20 % but not 80 % | Each 80 % crossing is paired with the last 20 % crossing before it |

The spine and flop failures came from moving the checks onto signoff's header and netlist, and the detector's from the cold corner. After each fix the failed check was run again at ss_cold. The detector's failed run keeps its own folder and appears in the table with no values. The spine and flop reruns used the failed runs' folders, which signoff empties first, so those two failures are recorded here from the logs of the first runs and not in the table. The detector fix changes only the bench's start, so its check was run again at tt, ss and ff:

| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| tt | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.026389 ps | met on the schematic | 186 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 76eab6d |
| tt | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.026352 ps | met on the schematic | 186 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 76eab6d |
| tt | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 67.896 ps | met on the schematic | 186 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 76eab6d |
| tt | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 186 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 76eab6d |
| ss | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.028757 ps | met on the schematic | 183 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 76eab6d |
| ss | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.028737 ps | met on the schematic | 183 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 76eab6d |
| ss | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 100.95 ps | met on the schematic | 183 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 76eab6d |
| ss | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 183 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 76eab6d |
| ff | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.028084 ps | met on the schematic | 184 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 76eab6d |
| ff | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.028054 ps | met on the schematic | 184 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 76eab6d |
| ff | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 48.147 ps | met on the schematic | 184 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 76eab6d |
| ff | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 184 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 76eab6d |

## Block checks at tt, ss and ff

The block checks of `make blocks` were run again at the signed-off corners after they moved onto signoff's header and netlist. As in `make blocks`, the flop hold runs at ff only. Each check and corner was its own `signoff sim` run with `-j 1`, two at a time, rather than one `make blocks`. Every row is met at every corner. Every figure is from the schematic. The table was written by `doc/notes/crossings_table.py` from the sixteen run folders, which lie outside the work tree.

| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| tt | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 102.56 % | met on the schematic | 99 | `signoff sim signoff/crossings/crossings.toml rx --corner tt -j 1`, recorded in 99fc992 |
| tt | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.526 % | met on the schematic | 99 | `signoff sim signoff/crossings/crossings.toml rx --corner tt -j 1`, recorded in 99fc992 |
| tt | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.026389 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 99fc992 |
| tt | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.026352 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 99fc992 |
| tt | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 67.896 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 99fc992 |
| tt | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0245 T | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.97567 T | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.96913 T | met on the schematic | 410 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 |
| tt | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 262 | `signoff sim signoff/crossings/crossings.toml spine --corner tt -j 1`, recorded in 99fc992 |
| tt | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 42.566 ps | met on the schematic | 80 | `signoff sim signoff/crossings/crossings.toml rflop --corner tt -j 1`, recorded in 99fc992 |
| tt | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 80 | `signoff sim signoff/crossings/crossings.toml rflop --corner tt -j 1`, recorded in 99fc992 |
| ss | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 101.9 % | met on the schematic | 103 | `signoff sim signoff/crossings/crossings.toml rx --corner ss -j 1`, recorded in 99fc992 |
| ss | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.721 % | met on the schematic | 103 | `signoff sim signoff/crossings/crossings.toml rx --corner ss -j 1`, recorded in 99fc992 |
| ss | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.028757 ps | met on the schematic | 111 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 99fc992 |
| ss | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.028737 ps | met on the schematic | 111 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 99fc992 |
| ss | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 100.95 ps | met on the schematic | 111 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 99fc992 |
| ss | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 111 | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0401 T | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.95884 T | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.94927 T | met on the schematic | 425 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 |
| ss | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 276 | `signoff sim signoff/crossings/crossings.toml spine --corner ss -j 1`, recorded in 99fc992 |
| ss | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 54.507 ps | met on the schematic | 73 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss -j 1`, recorded in 99fc992 |
| ss | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 73 | `signoff sim signoff/crossings/crossings.toml rflop --corner ss -j 1`, recorded in 99fc992 |
| ff | rx | Tap 0 swing from a 200 mVpp input, share of the supply | at least 95 | 102.64 % | met on the schematic | 95 | `signoff sim signoff/crossings/crossings.toml rx --corner ff -j 1`, recorded in 99fc992 |
| ff | rx | Tap 0 duty cycle over the last ten cycles | at least 49, at most 51 | 50.288 % | met on the schematic | 95 | `signoff sim signoff/crossings/crossings.toml rx --corner ff -j 1`, recorded in 99fc992 |
| ff | pd | Timing offset, skew swept upward | at least -0.6, at most 0.6 | -0.028084 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 99fc992 |
| ff | pd | Timing offset, skew swept downward | at least -0.6, at most 0.6 | -0.028054 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 99fc992 |
| ff | pd | Longest resolution time of the sweeps, within one 2.5 GHz period | at most 400 | 48.147 ps | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 99fc992 |
| ff | pd | Hold latch keeps and follows its decision | at least 1 | 1 | met on the schematic | 110 | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0163 T | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Load strobe width in reference periods | at least 0.9, at most 1.1 | 0.98495 T | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.9801 T | met on the schematic | 415 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 |
| ff | spine | Lane ends whose rise and fall delay from the tap are measured | at least 16 | 16 | met on the schematic | 263 | `signoff sim signoff/crossings/crossings.toml spine --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop | Falling tap to every select within 10 % of its rail | at most 60 | 41.325 ps | met on the schematic | 79 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop | Captures that take a wrong code | at most 0 | 0 | met on the schematic | 79 | `signoff sim signoff/crossings/crossings.toml rflop --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Worst select droop through a 2 us stop with the clock high | at most 10 | 0.062999 % | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Code in place as the clock stops high | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | New code taken at the first edge after a stop with the clock high | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Worst select droop through a 2 us stop with the clock low | at most 10 | 0.083478 % | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Code in place as the clock stops low | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | New code taken at the first edge after a stop with the clock low | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Code held while the load enable is low | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |
| ff | rflop_hold | Code loaded when the load enable returns | at least 1 | 1 | met on the schematic | 551 | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 |

| Bench | Corner | Command | CPU (s) | Wall time (s) |
|---|---|---|---|---|
| rx | tt | `signoff sim signoff/crossings/crossings.toml rx --corner tt -j 1`, recorded in 99fc992 | 99 | 100 |
| pd | tt | `signoff sim signoff/crossings/crossings.toml pd --corner tt -j 1`, recorded in 99fc992 | 110 | 111 |
| div8 | tt | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1`, recorded in 99fc992 | 410 | 411 |
| spine | tt | `signoff sim signoff/crossings/crossings.toml spine --corner tt -j 1`, recorded in 99fc992 | 262 | 263 |
| rflop | tt | `signoff sim signoff/crossings/crossings.toml rflop --corner tt -j 1`, recorded in 99fc992 | 80 | 81 |
| rx | ss | `signoff sim signoff/crossings/crossings.toml rx --corner ss -j 1`, recorded in 99fc992 | 103 | 104 |
| pd | ss | `signoff sim signoff/crossings/crossings.toml pd --corner ss -j 1`, recorded in 99fc992 | 111 | 112 |
| div8 | ss | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1`, recorded in 99fc992 | 425 | 427 |
| spine | ss | `signoff sim signoff/crossings/crossings.toml spine --corner ss -j 1`, recorded in 99fc992 | 276 | 277 |
| rflop | ss | `signoff sim signoff/crossings/crossings.toml rflop --corner ss -j 1`, recorded in 99fc992 | 73 | 74 |
| rx | ff | `signoff sim signoff/crossings/crossings.toml rx --corner ff -j 1`, recorded in 99fc992 | 95 | 96 |
| pd | ff | `signoff sim signoff/crossings/crossings.toml pd --corner ff -j 1`, recorded in 99fc992 | 110 | 112 |
| div8 | ff | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1`, recorded in 99fc992 | 415 | 417 |
| spine | ff | `signoff sim signoff/crossings/crossings.toml spine --corner ff -j 1`, recorded in 99fc992 | 263 | 265 |
| rflop | ff | `signoff sim signoff/crossings/crossings.toml rflop --corner ff -j 1`, recorded in 99fc992 | 79 | 79 |
| rflop_hold | ff | `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1`, recorded in 99fc992 | 551 | 552 |

The sixteen runs add up to 3462 CPU s, about 58 CPU minutes. The detector repeats, to the printed digits, the figures of its earlier runs at tt, ss and ff under the failures above, in 110 CPU s against 183 to 186 s. The tightest rows are the flop's clock to select at ss (54.5 ps against 60 ps) and the divider's hold strobe width at ss (0.949 T against 0.9 T). The same spine runs log, without a row, rise and fall delays from the tap of 31.2 and 31.9 ps at tt, 43.6 and 43.5 ps at ss and 23.9 and 24.8 ps at ff, and a lane duty cycle of 49.55 to 50.01 %.

## Divider with the load strobe of a period and a half

The load strobe's extension (`doc/notes/startup-load.md`) changed the divider, so its check was run again at the four crossings and at tt, ss and ff on the netlists of 8922cdd, each corner its own `signoff sim` run with `-j 1`, seven side by side and beside other runs. Every row is met at every corner, and these rows stand in place of the divider's rows in the tables above, which are of the strobe of one period. Every figure is from the schematic. The table was written by `doc/notes/crossings_table.py` from the seven run folders, which lie outside the work tree, and its CPU time is the sum that the bench logs for its ngspice runs over both frequencies.

| Corner | Bench | Row | Limit | Value | Status | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| ss_cold | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0338 T | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4637 T | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 96.939 % | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ss_cold | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.95695 T | met on the schematic | 530 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_cold -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0215 T | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4744 T | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 99.08 % | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ff_lowv_hot | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.973 T | met on the schematic | 503 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_lowv_hot -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0335 T | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4611 T | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 96.063 % | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ss_passive_low | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.95672 T | met on the schematic | 567 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss_passive_low -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0197 T | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4782 T | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 99.604 % | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| ff_passive_high | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.9765 T | met on the schematic | 512 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff_passive_high -j 1` at commit 8922cdd |
| tt | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0245 T | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4723 T | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 98.9 % | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| tt | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.96908 T | met on the schematic | 513 | `signoff sim signoff/crossings/crossings.toml div8 --corner tt -j 1` at commit 8922cdd |
| ss | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0401 T | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.455 T | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 94.748 % | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ss | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.94923 T | met on the schematic | 533 | `signoff sim signoff/crossings/crossings.toml div8 --corner ss -j 1` at commit 8922cdd |
| ff | div8 | Logic clock period in reference periods | at least 7.9, at most 8.1 | 8 T | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Logic clock high time in reference periods | at least 3.9, at most 4.1 | 4.0163 T | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Reference period of the load strobe after the logic clock rises | at least 4, at most 4 | 4 | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Reference period of the hold strobe after the logic clock rises | at least 6, at most 6 | 6 | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Load strobe width in reference periods | at least 1.4, at most 1.6 | 1.4807 T | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Lowest level of the load strobe inside its width, away from its edges, in % of the supply | at least 90 | 99.757 % | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |
| ff | div8 | Hold strobe width in reference periods | at least 0.9, at most 1.1 | 0.98006 T | met on the schematic | 518 | `signoff sim signoff/crossings/crossings.toml div8 --corner ff -j 1` at commit 8922cdd |

The startup bench, which holds the divider and the whole line, was run at ss_cold and ff_lowv_hot at 2.5 GHz from long codes, and cell 1 took its code at the first strobe at both (`doc/notes/startup-load.md`, Results). It was not run at the two passive crossings.

## Open

Every block check and the cell bench have been run at every crossing, and every row is met at all four, apart from the detector's first run at ss_cold, which was mended. The block checks of `make blocks` meet every row at tt, ss and ff. The runs were made one bench and corner at a time, so neither `make crossings` nor `make blocks` has been run whole as one command, and the CPU totals above are sums of the separate runs. The spine's mismatch mode (bench spine_mismatch) has not been run in its new form.
