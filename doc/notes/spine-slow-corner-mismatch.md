# Spine mismatch at the slow corner

A root of rvt devices with a 20/20-fin first stage and a 64/56-fin output stage met the path budget at tt but not at ss. The spine check's mismatch mode (`python3 benches/blocks/spine.py --mismatch`, schematic, 2.5 GHz, 8 seeds, 16 paths) gave these rms path shifts:

| Corner | Rise | Fall | Spine power |
|---|---|---|---|
| tt | 0.362 ps | 0.348 ps | 0.762 mW |
| ss | 0.572 ps | 0.528 ps | 0.735 mW |

The ff corner was not run with this root.

## Cause

A threshold offset moves a stage's delay in proportion to the delay itself and inversely to the gate overdrive. At ss the rvt devices have the least overdrive (0.665 V, 100 C) and the slowest edges, so the same offsets cost about 1.6 times the tt shift. More gate area in the first stage was not available, because the tap driver is sized for the input load of a 20/20-fin l=20n inverter.

## Fix

Both stages of the root moved to slvt. The larger overdrive shortens every stage and lowers its sensitivity to an offset, and the leakage adds little at the typical corner. An slvt gate takes more charge than an rvt gate of the same fins, so the first stage fell to 17/17 fins to stay under the tap driver's load. A full-swing edge into the root's input took 1.475 fC with 17 slvt fins against 1.521 fC with 20 rvt fins (tt, a short deck with an ideal 20 ps ramp, schematic). The ratio was about 96 % at ss and 98.5 % at ff. The output stage is 64/60 fins, which keeps the tap-to-lane rise and fall within 1 ps of each other at every corner.

The sizes were chosen on a one-phase study deck (the root, its H tree and the tap loads of the spine check, with each flop pin as a 0.47 fF capacitor, 40 seeds, schematic), which is not kept in the repository. It reproduced the check on the rvt root at ss (0.55 and 0.57 ps against 0.572 and 0.528 ps) and gave these rms shifts at ss:

| First stage | Output stage | Rise | Fall |
|---|---|---|---|
| rvt 20/20 | rvt 64/56 | 0.55 ps | 0.57 ps |
| lvt 20/20 | lvt 64/56 | 0.40 ps | 0.40 ps |
| slvt 20/20 | slvt 64/56 | 0.32 ps | 0.31 ps |
| slvt 17/17 | slvt 64/60 | 0.35 ps | 0.34 ps |

The spine check's figures for the slvt root are in Spine path mismatch (Results).
