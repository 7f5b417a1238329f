# Junction areas and perimeters

Every device line in `spice/` gives its source and drain junction areas and perimeters (`asej`, `adej`, `psej`, `pdej`), from the functions of `spice/junction.sp`, which every configuration includes beside `spice/mismatch.sp`. The kit's lane flop, a kit cell, carries none.

## Derivation

From the kit's design rule manual (`$PDK_ROOT/asap7/docs/asap7_drm.pdf`): the fin pitch is 27 nm (FIN.S.1) and an active region is as wide as its fins, in steps of 27 nm (ACTIVE.W.2); the gate pitch is 54 nm (GATE.S.1) and a gate 20 nm wide (GATE.W.1), so a source or drain region between two gates is 34 nm long.

- Each device is one finger, as wide as its fins: a source or drain region is fins x 27 nm wide and 34 nm long, area fins x 918 nm2.
- Its two long edges lie under gates: its own, and the next device's or the dummy gate where the diffusion breaks, as at the kit's cell edges. Its junction perimeter is therefore its two short edges, 2 x 34 nm = 68 nm, whatever its width.
- A region that two devices share, the inner node of a stack (a net that joins the channels of exactly two devices and nothing else but wire loads), is split between them: each takes half a region of its own width (fins x 459 nm2) and one short edge (34 nm). Every other source or drain is a region of its own.

`tests/test_junctions.py` parses every subcircuit in `spice/` and checks each device's four values against this rule, with the device's own fin count, and checks the rule's numbers, the includes and the stack rule on a made-up subcircuit.

## What the model does with them

The kit's model cards give no junction parameters, so BSIM-CMG's own defaults apply. An AC run of an off nmos at 0.35 V on its drain (tt, 1 GHz, schematic, by hand in /tmp) read the drain capacitance as:

| Device | Drain capacitance |
|---|---|
| 1 fin, no junction | 11.28 aF |
| 4 fins, no junction | 45.12 aF |
| 1 fin, adej 1e-15 m2, pdej 100 nm | 57.00 aF |
| 4 fins, the same | 90.84 aF |
| 1 fin, adej 1e-15 m2 alone | 11.71 aF |
| 1 fin, pdej 100 nm alone | 56.57 aF |

The junction adds the same 45.7 aF to one fin and to four, so the values are a device's totals, not per fin. The perimeter carries nearly all of it, about 0.45 fF/um at that bias (the model's default sidewall capacitance is 0.5 fF/um at zero bias), against 0.43 aF for 1e-15 m2 of area. With the rule above a 4-fin end region adds about 32 aF at tt (`test_a_drain_junction_loads_its_node_as_the_model_defaults_give`), against the 150 aF of wire on every net.

## The zero-code budget

See `doc/notes/zero-code-budget.md`, Junction areas.
