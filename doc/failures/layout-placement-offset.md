# Generated devices land 0.46 µm off the box

The layout script took each generated device's size and terminal positions from its own cell and
placed it with `magic::gencell` at the box corner. With a guard ring, the generator puts the ring's
inner corner at the box, not the cell's lower-left corner, so every device landed 0.46 µm down and to
the left of the position the script assumed. Gate stubs missed their pads (922 M2.b errors) and the
bulk rails missed the guard rings (M1.b). The Via4 drops of the top level missed the Metal4 trunks
too, because getcell places a cell by its bounding box rather than by its origin.

Magic's bounding box of an NMOS device also includes 0.28 µm of substrate around the guard ring that
is not written to GDS, so rails placed from the box missed the ring by that much.

Fix: the script places a device once in a scratch cell, reads the offset of its use from the box,
and subtracts it when placing. The bulk rails are placed from the B label on the guard ring. Cells
are placed at the top level by their bounding box corner.

Run: `signoff run signoff/quantizer.toml --only drc` on the first assembled quantizer.
