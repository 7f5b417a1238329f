# Junction areas and perimeters

The specification has the schematics simulated with junction areas. Commit 1d8c7b9 gave every device line in `spice/` its source and drain junction areas and perimeters (`asej`, `adej`, `psej`, `pdej`), from the functions of a file `spice/junction.sp` that both configurations included beside `spice/mismatch.sp` (the kit's lane flop, a kit cell, carries none), and d5e59ff widened the fine stage's drivers and the tap driver so that the zero-code budget at ss held again. Both are reverted in fa35487, for the cause under Taken out again below, and stand in `signoff/pending` as `junction_areas`. This note keeps the derivation and what was measured with them.

## Derivation

From the kit's design rule manual (`$PDK_ROOT/asap7/docs/asap7_drm.pdf`): the fin pitch is 27 nm (FIN.S.1) and an active region is as wide as its fins, in steps of 27 nm (ACTIVE.W.2); the gate pitch is 54 nm (GATE.S.1) and a gate 20 nm wide (GATE.W.1), so a source or drain region between two gates is 34 nm long.

- Each device is one finger, as wide as its fins: a source or drain region is fins x 27 nm wide and 34 nm long, area fins x 918 nm2.
- Its two long edges lie under gates: its own, and the next device's or the dummy gate where the diffusion breaks, as at the kit's cell edges. Its junction perimeter is therefore its two short edges, 2 x 34 nm = 68 nm, whatever its width.
- A region that two devices share, the inner node of a stack (a net that joins the channels of exactly two devices and nothing else but wire loads), is split between them: each takes half a region of its own width (fins x 459 nm2) and one short edge (34 nm). Every other source or drain is a region of its own.

The test that came with it, `tests/test_junctions.py` (in 1d8c7b9), parsed every subcircuit in `spice/` and checked each device's four values against this rule, with the device's own fin count, and the rule's numbers, the includes and the stack rule on a made-up subcircuit.

## What the model does with them

The kit's model cards give no junction parameters, so BSIM-CMG's own defaults apply. An AC run of an off nmos at 0.35 V on its drain (tt, 1 GHz, schematic, a deck run by hand outside the tree, recorded in 1d8c7b9) read the drain capacitance as:

| Device | Drain capacitance |
|---|---|
| 1 fin, no junction | 11.28 aF |
| 4 fins, no junction | 45.12 aF |
| 1 fin, adej 1e-15 m2, pdej 100 nm | 57.00 aF |
| 4 fins, the same | 90.84 aF |
| 1 fin, adej 1e-15 m2 alone | 11.71 aF |
| 1 fin, pdej 100 nm alone | 56.57 aF |

The junction adds the same 45.7 aF to one fin and to four, so the values are a device's totals, not per fin. The perimeter carries nearly all of it, about 0.45 fF/um at that bias (the model's default sidewall capacitance is 0.5 fF/um at zero bias), against 0.43 aF for 1e-15 m2 of area. With the rule above a 4-fin end region adds about 32 aF at tt (`test_a_drain_junction_loads_its_node_as_the_model_defaults_give` of the same test file), against the 150 aF of wire on every net.

## The zero-code budget

See `doc/notes/zero-code-budget.md`, Junction areas: the junctions added 5.8 ps to the zero-code path at ss, and with the wider fine stage and tap driver the budget held by 1.53 ps at a converged step.

## Taken out again

A clean-clone run of `.ci/run` on 05c46ae (the junctions, the wider drivers and the cell bench's converged deck) was started and stopped after 32 minutes, once the lanes bench at ss 2.0 GHz had failed: seed 7's detector, swept alone with its read-back offsets from 2.67 ps below to 2.91 ps above the turn without mismatch, read late at every skew, so it turns further than 2.67 ps below it. Before the junctions the same seed turned 2.30 ps below it and set the worst spacing error at that corner, +3.26 ps against the 4 ps row (`doc/notes/lanes-bench.md`, Runs on the two-stage unit); the 270-to-0 spacing takes most of a seed's detector offset, so with the junctions that spacing would stand at about 4 ps or over. That is the design review's finding on the detector's random offset, four times its budget: its sense amplifier is to be sized for matching on the netlists with junction areas, so the junctions come back with it.

What that run had measured before it was stopped (schematic, the clean-clone run of `.ci/run` on 05c46ae):

| Bench | tt | ss | ff |
|---|---|---|---|
| cell: spare_low_steps, spare_high_steps, fine_cover_steps | 4.59, 24.79, 3.30 | 1.53, 28.81, 2.83 | 7.04, 21.73, 4.05 |
| cell: zero-code delay and largest step at 2 ps | 66.97, 7.19 ps | 86.04, 9.11 ps | 56.49, 6.18 ps |
| cell: zero-code budget margin at 2 ps and at 0.5 ps | 22.24, 24.24 ps | 0.29, 1.53 ps | 34.24, 36.66 ps |
| cell: CPU of the converged deck | 704 s | 518 s | 683 s |
| loop, 2.5 GHz: locked, static phase error, trajectory, settled | 1, +0.17 ps, 0.0 %, 3.9 % | not reached | not reached |
| lanes, 2.5 GHz: spacing_error_ps, duty_pct | +2.47 ps, 51.00 % | not reached | not reached |

No cell verdict turned at the converged step at any corner.
