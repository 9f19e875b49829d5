# Hold droop read at the loose tolerance

The hold_droop bench ran its two conversions at RELTOL 1e-3, where it was known to read 0.03 to
0.05 LSB high on the schematic. On the extracted quantizer it read 0.129 LSB at fast against 0.1,
in the clean-clone run of commit 270ca58, with the same switches and arrays as before. The same
decks at RELTOL 1e-4 gave 0.0231 LSB, so about 0.1 LSB of the loose figure was integration error in
the probe currents, which the bench integrates from the sampling edge to DONE.

Fix: the bench runs its conversions at RELTOL 1e-4, which takes 1.6 CPU-minutes at fast.

Run: `signoff sim signoff/foysar.toml hold_droop --corner fast`, before and after the change.
