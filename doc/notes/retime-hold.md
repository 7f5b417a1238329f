# Retime flop hold through a clock stop

The retime flop is a TSPC flop with a load enable. Its dynamic nodes are now held by keepers, so a stored code survives a clock stop of any length with the clock stopped high or low, and the flop still takes the next code on the first rising clock edge after the stop.

## Keepers

Each node that can float is held by a device driven from a later node of the same flop. No keeper is clocked, so the clock pin still sees the same four gates (Np5, Np6, Nn6 and Nn7).

| Node | Floats when | Held by |
|---|---|---|
| qb | clk low, any code | Npkq and Nnkq from q (weak inverter, 200 nm gates) |
| b | clk high, captured 1 | Npkb from qb (200 nm gate) |
| a | clk high, captured 1, code falls during the stop | Nnka from b, through the clocked foot s2 of the second stage |
| a | clk high, captured 0, code rises during the stop | Npka from b |

Npkq, Nnkq and Npkb fight the evaluation on every code change, so they are long-gate rvt devices. Note that a longer gate buys little in this kit: a one-fin rvt NMOS gives 44 uA at 20 nm and still 28 uA at 60 nm (ff, 0.7 V, 100 C), so 200 nm is used. Nnka only conducts while clk is high, because its source is the foot of the second stage, and Npka only while b is low, which never happens while clk is low. Neither fights the first stage in normal use.

To keep the clock to select within 60 ps at ss with the real loads, the output inverter grew to 8 and 5 slvt fins and the third stage and the discharge path of the second stage moved to slvt. The flop has 18 devices (13 before).

## Results

All figures are from the schematic, with the flop check (`benches/blocks/rflop.py`). It clocks twelve flops from one local clock buffer behind a real tap (source, 1 kohm, tap driver, fine stage, tap driver). The tap carries its other loads as the core places them: a spine root with its bar branch into a far root, the data pin of one detector and the clock pin of another, a divider pin and the next cell's input. The coarse bits drive a unit enable and a multiplexer select, the fine bits drive the fine stage's bit inputs, and every q drives the next cell's flop. Clock to select runs from the falling tap (the local buffer input) at half the rail to q within 10 % of its final rail, and is judged before the next tap edge, because the fine stage output kicks the small plates that the flops drive directly.

The figures below were printed by `signoff sim signoff/crossings/crossings.toml rflop --corner tt,ss,ff -j 3 --out build/blocks_rflop` and `signoff sim signoff/crossings/crossings.toml rflop_hold --corner ff -j 1 --out build/blocks_hold`.

| Figure | tt, 25 C | ss, 100 C | ff, 100 C |
|---|---|---|---|
| Clock to select, worst of both edges (ps) | 42.5 | 54.3 | 41.4 |
| Clock to select, q rising and q falling (ps) | 42.1, 42.5 | 53.4, 54.3 | 41.4, 40.9 |
| Clock to q at half the rail (ps) | 35.8 | 45.7 | 33.8 |
| Flop clock 20 to 80 % rise (ps) | 13.4 | 17.6 | 13.0 |
| Clock pin charge over the swing, rising edge (fF) | 0.236 | 0.209 | 0.281 |
| Worst droop on q through the 2 us stop, clk high (mV) | not run | not run | 0.46 (0.06 % of the rail) |
| Worst droop on q through the 2 us stop, clk low (mV) | not run | not run | 0.61 (0.08 % of the rail) |
| Code correct before each stop and after each restart | not run | not run | yes |
| Code held with the load enable low, loaded when it rises | not run | not run | yes |

The worst clock to select is the weight-64 bit driver (q rising) or the coarse select and enable (q falling). Before the real tap loads, the check loaded the tap with stand-ins (a ckbuf behind 20 ohm and 1 fF for the root, a ckbuf for each detector pin). On the same netlists, with the stand-ins, it gave 42.6, 54.5 and 41.3 ps, flop clock rises of 13.1, 17.4 and 12.7 ps, and droops of 0.46 and 0.61 mV (the same commands on commit cce38a1, with `--out build/before_rflop` and `--out build/before_hold`), so the real loads move the clock to select by 0.2 ps at most. The first form of this table, from the stand-ins on the netlists of the time, gave 44.3, 56.9 and 42.9 ps and droops of 0.47 and 0.81 mV. The clock pin load before the keepers was 0.234 fF at tt and 0.279 fF at ff and 100 C, so it rose by about 1 %.

The hold run stops the clock for 2 us with the flop clock high and then for 2 us with it low. The code is inverted 200 ns into each stop, so every flop holding a 1 and every flop holding a 0 also sees its d move the other way. The ff run is at 100 C, which the check sets with a second `.temp` line after the corner header. The hold run is made only at ff and 100 C, where leakage is highest. It was not run at tt or ss, and ff at 0 C and the doubled wire load were not run.

## Failures on the way

The flop as it was (13 devices, no keepers) lost every stored 1 in the ff, 100 C hold run: with the clock stopped high, q fell 10 % after 63 ns and crossed half the rail after 66 ns, and with the clock stopped low, after 46 ns and 71 ns. The same flop gave 76.6 ps clock to select at ss (the weight-64 bit driver, q rising), because the check now settles q to 10 % of the rail and loads it with the fine stage. The earlier figure of 45 to 48 ps was at half the rail with a select and a unit enable only.

A first set of keepers, with a full inverter on b and a one-fin, 60 nm NMOS on a gated by q, never let b precharge in the bench: b stopped at 0.51 V at ff and every flop stuck at 0. The NMOS half of the b keeper was removed and the keepers moved to 200 nm gates. The second set held a low by leakage alone after a falling code, and the ff, 100 C hold run showed a rising to 0.16 V and q collapsing 280 ns into the clock-high stop, which added Nnka.

## Simulation notes

The kit's models do not converge at an edge that follows a step of more than a few picoseconds, and ngspice ignores a `maxstep` option and takes the largest step from `.tran` alone. The hold run therefore allows steps of 100 ps and forces 2 ps steps within 2 ns of every edge and code change with the corners of an unconnected PWL source. The run takes about 9 minutes.
