# Table runs over their CPU share

The delay tables were planned at about 12 CPU minutes a corner. At tt and 2.5 GHz (`signoff sim signoff/outquad.toml loop --corner tt`, schematic) they took 1,318 CPU s: the coarse run 599 s (25.8 ns in 11,303 time points), the fine run 709 s (30.6 ns in 13,565 time points) and the receiver's slew run 10 s. At ff the first fine run took 1,087 s, because the bound that still counted coarse 6 as long held every code of one fine table for two periods.

The table deck has the cell bench's drive and tap loads with two whole cells, about 1,250 transistors, and holds each of about 100 codes for one or two reference periods. Each time point costs about 53 ms, against about 69 ms for the 2,520 transistors of the closed loop, so the deck pays more a device than the loop, for a cause not traced yet.

Not tried yet: driving cell 2 from a copy of a cell's output path (the fine stage at mid code and the tap driver, as the receiver does) in place of cell 1 and its retime flops, which would take out about 40 % of the devices. The cell bench's drive was kept so that the tables can be read against the cell bench's own log. The row stays over its share until that is done and measured.

The model bench's coarse table now runs in one deck and its fine tables for a cold start in one more, where it had four coarse decks and two a fine table. Run side by side at tt with the tree before the change (`signoff sim signoff/outquad.toml model --corner tt`, schematic), the table runs took 1,186 CPU s against 1,360 (coarse 604 against 690 s, fine 473 against 563 s), with the same lock time, 382 ns (`doc/notes/model-bench.md`).
