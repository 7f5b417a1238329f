# Double wire loads in the divider and the spine

Every net carries one wire load of `0.15f*cscale*wload`, placed in the subcircuit that drives it, and every spine branch carries 20 fF as a pi of two 10 fF halves. Two places broke that rule until this fix, and the retime flop check still loaded its tap with stand-ins.

## Cause

| Net | Driver | Loads it carried | Load that stays |
|---|---|---|---|
| Divider clock `ckb` | the divider's ckbuf | `Cw_out` in the ckbuf and `Cw_ckb` in the divider | `Cw_out` in the ckbuf |
| Bar ends `ea*`, `eb*` (8 nets) | the phase's root, through its bar | the bar's far half and a local `Cw` | the bar's far half |
| Lane ends `l*_*` (16 nets) | the repeater root, through its leg | the leg's far half and a local `Cw` | the leg's far half |

The ckbuf is a leaf cell with its own output wire load, and the divider added a second one on the same net. In the spine, the far half of a branch is the wire of the net at its end, so the local load at each bar end and lane end counted that wire twice. The flop check loaded its tap with a ckbuf behind 20 ohm and 1 fF in place of the spine root and a ckbuf for each detector pin.

## Fix

`Cw_ckb` and the 24 far-end loads of the spine were removed, each with a comment on where the net's wire load is. The flop check now loads its tap with a root and its bar branch into a far root (as the cell bench does), the data pin of one detector clocked by the tap before and the clock pin of another that samples the next tap, the divider pin, the next cell's input and the local clock buffer. A test in the block checks counts the wire loads on every net of the divider, spine, root and ckbuf, with those of the instances on their ports, and fails on a net with two. Another checks the flop check's tap loads.

## Figures that moved

All figures are from the schematic. Before is the tree before the fix, after is the tree with it, each run with `signoff sim signoff/crossings/crossings.toml BENCH --corner tt,ss,ff` (the flop hold at ff only) with the `--out` folders named below.

| Figure | Before | After |
|---|---|---|
| Spine path rms over 8 seeds, rise and fall, tt, 2.5 GHz (ps) | 0.233, 0.208 | 0.233, 0.207 |
| Spine path rms, ss (ps) | 0.351, 0.298 | 0.350, 0.297 |
| Spine path rms, ff (ps) | 0.165, 0.148 | 0.165, 0.147 |
| Spine nominal tap to lane, rise and fall, tt (ps) | 31.16, 31.87 | 31.05, 31.76 |
| Spine power in the mismatch check's nominal run, tt (mW) | 0.803 | 0.797 |
| Divider ck to clk_logic at 1.5 GHz, tt, ss, ff (ps) | 40.4, 58.1, 30.1 | 39.8, 57.1, 29.7 |
| Divider clk_logic high, load and hold widths | as after, within 0.001 T | 4.008 to 4.040 T, 0.959 to 0.992 T, 0.949 to 0.990 T |
| Flop clock to select, tt, ss, ff (ps) | 42.6, 54.5, 41.3 | 42.5, 54.3, 41.4 |
| Flop clock 20 to 80 % rise at the flop pins, tt, ss, ff (ps) | 13.1, 17.4, 12.7 | 13.4, 17.6, 13.0 |
| Flop hold droop through a 2 us stop, clock high and low, ff at 100 C (mV) | 0.46, 0.61 | 0.46, 0.61 |
| Jitter, ss, 2.0 GHz (ps peak to peak) | 4.00 | 3.99 |
| Power, tt, 2.5 GHz (mW) | 1.2645 | 1.2599 |

The before runs used `--out build/before_mismatch`, `build/before_blocks`, `build/before_rflop` and `build/before_hold` on commit cce38a1, and the after runs `--out build/blocks_mismatch`, `build/blocks_div8`, `build/blocks_rflop` and `build/blocks_hold`. The after run of the divider at ff and 1.5 GHz timed out while it waited for a free ngspice slot, and was rerun alone with `--at fclk=1.5e9 --out build/blocks_div8_ff15`. The spine's ff figure before is from the first run in Spine path mismatch (Results), because the before run at ff was stopped to free the cores. At tt and ss the before run matched that first run within 0.001 ps. The divider's ff figures before are from the legal and first illegal starting states, because that run was stopped before the third. The jitter and power figures before are those of the README (Results), and the after figures are from `signoff sim signoff/outquad.toml jitter --corner ss --at fclk=2.0e9 --out build/jitter_ss20` and `signoff sim signoff/outquad.toml power --corner tt --out build/power_tt`. In that power run the spine takes 0.822 mW and the divider 0.006 mW.

Removing the loads makes the divider's clock edge and the spine's far ends a little faster (about 1 ps less from `ck` to `clk_logic` at ss, and 0.1 to 0.2 ps less from tap to lane end) and changes no row. The real tap loads move the flop's clock to select by 0.2 ps at most. The spine's path mismatch is unchanged within 0.001 ps.
