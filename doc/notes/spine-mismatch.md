# Spine path mismatch

Each spine path passes two roots, the one on its phase's tap and the repeater at the end of the bar, so four inverting stages. The root is one subcircuit everywhere, the dummy root on tap 4 included:

| Stage | pmos | nmos | Device | Offset sigma |
|---|---|---|---|---|
| First | 17 fins | 17 fins | slvt, l=20n | 6.5 mV |
| Output | 64 fins | 60 fins | slvt, l=20n | 3.3 and 3.4 mV |

The first stage takes a little less charge from the tap than a 20/20-fin rvt inverter, the load the tap driver is sized for. It drives the output stage at a fanout of about four, so its edge is sharp and its offsets move the path little. The reasons for slvt and for these fin counts are in Spine mismatch at the slow corner.

## Running the check

You run the mismatch check through signoff, one or more corners at a time:

    signoff sim signoff/crossings/crossings.toml spine_mismatch --corner tt,ss,ff

Each corner runs at 2.5 GHz for six cycles and measures the last two. The nominal spine runs first, then one run for each of eight seeds (1 to 8). Every path's rise and fall delay, from its tap to its lane end, is compared with the nominal path, and the rms of the shifts over 8 seeds and 16 paths is printed for each edge. The spine power is from the nominal run, lane flops' clock pins included. The check exits non-zero when either rms exceeds 0.45 ps or the power exceeds 1.0 mW, and the configuration holds the same limits as rows.

The offsets come from the netlists. Each device line takes `delvtrand` from `offset(FINS, LENGTH_NM)`, which is zero until a deck sets `mismatch` to 1. A seed run writes `.option seed=N` below the deck header, and its control block runs `alterparam mismatch=1` and `reset` before the transient, so every device in the deck draws its own offset (the roots, the tap drivers and the tap-load buffers, but not the kit flops, which have no offset parameter).

## Offset draws

Before its seeds, the check runs a short deck of two roots side by side and stops unless every offset is zero with the switch off, the two instances draw different offsets under one seed, a rerun under that seed draws the same offsets exactly, and the next seed draws others. Under seed 1 at ss the draws were:

| Instance | np1 | nn1 | np2 | nn2 |
|---|---|---|---|---|
| xa | -7.361 mV | +5.839 mV | +3.675 mV | -1.448 mV |
| xb | +3.443 mV | -1.664 mV | -2.728 mV | -6.339 mV |

A separate short deck of 300 roots under one seed (the earlier eight-fin root, tt, schematic) gave a spread of 8.99 mV on the 8-fin devices against the stated 9.42 mV, and 4.32 mV on the 36-fin devices against 4.44 mV.

## Results

All figures are from the schematic, printed by `signoff sim signoff/crossings/crossings.toml spine_mismatch --corner tt,ss,ff -j 3 --out build/blocks_mismatch` (2.5 GHz, 8 seeds, 16 paths), on the spine with one wire load a net.

| Corner | Rise rms | Fall rms | Nominal rise, fall delay | Spine power |
|---|---|---|---|---|
| tt | 0.233 ps | 0.207 ps | 31.05, 31.76 ps | 0.797 mW |
| ss | 0.350 ps | 0.297 ps | 43.39, 43.33 ps | 0.768 mW |
| ff | 0.165 ps | 0.147 ps | 23.84, 24.73 ps | 0.857 mW |

Every corner is within the 0.45 ps share of each spine path in the spacing budget, and the power is within the spine's 1.0 mW share at tt. The nominal rise and fall delays differ by at most 0.9 ps at any corner. The mismatch check was not run at 2.0 GHz or with the doubled wire load. The lanes bench figures with this root are in the README (Results), and the nominal spine check at every corner and both frequencies is in Periphery blocks (Present figures).

Until the fix in Double wire loads in the divider and the spine, each bar end and lane end carried a local wire load on top of its branch's far half. With those loads, the same check on commit cce38a1 (`--out build/before_mismatch`) gave 0.233 and 0.208 ps at tt and 0.351 and 0.298 ps at ss, and the first form of this table (`python3 benches/blocks/spine.py --mismatch` at each corner, on the netlists of that time) gave:

| Corner | Rise rms | Fall rms | Nominal rise, fall delay | Spine power |
|---|---|---|---|---|
| tt | 0.233 ps | 0.208 ps | 31.21, 31.92 ps | 0.805 mW |
| ss | 0.352 ps | 0.299 ps | 43.64, 43.56 ps | 0.775 mW |
| ff | 0.165 ps | 0.148 ps | 23.95, 24.84 ps | 0.863 mW |

The nominal spine check of that time (`python3 benches/blocks/spine.py tt`, eight cycles, last four measured) gave the same tap-to-lane delays as the six-cycle nominal run (31.21 and 31.92 ps), a lane-end duty error of +0.18 % at 2.5 GHz and +0.14 % at 2.0 GHz, a 20 to 80 % lane rise of 10.1 ps, and a spine power of 0.805 mW at 2.5 GHz and 0.649 mW at 2.0 GHz.

## Earlier sizings

The first root had an 8/8-fin rvt first stage and a 36/32-fin rvt output stage. With offsets written into a copy of the netlists for each of four seeds (root devices only), its paths moved by 0.80 ps rms on both edges (tt). The first stage drove its output stage at a fanout of about eight, and its small devices carried 9.4 mV offsets, so they held 78 % of the variance. A 20/20-fin rvt first stage with a 64/56-fin output stage met the budget at tt (0.362 and 0.348 ps) but not at ss (0.572 and 0.528 ps), which led to the slvt root above.
