# Wiring load of the first drawn quantizer

The first DRC-clean and LVS-matched quantizer took every port's Metal4 trunk over the whole cell
height, ran the Metal5 buses 0.6 µm apart with XP and XN at minimum spacing from their VSS shields,
and ordered each channel's tracks by name. On the extracted netlist the quantizer bench decided
only latches 1 to 6 within each 69 ns window at typical, each decision about 12 ns after the one
before, and every decision at +1 mV took the wrong sign.

| net | extracted wiring capacitance | estimate in the schematic's wire loads |
|---|---|---|
| XP | 537 fF | 25 fF |
| XN | 558 fF | 25 fF |
| IDLE | 515 fF | 25 fF |

XN carried 21 fF more than XP, most of it from the RSTB track that lay beside XN in every latch, and
this imbalance put a systematic offset of more than 1 mV on every decision.

Every local net also had its trunk at the left end of the cell, so its tracks ran across the whole
row: the latch's regeneration nodes A and B and the ready cell's delay nodes carried tens of fF that
the schematic does not have.

Fix: the buses moved to a strip below the cells, 1.8 µm apart, and each port trunk runs only from its
tracks down to its bus. Every other trunk stands over the middle of its own stubs, tracks that do not
overlap share a channel row, and XP and XN get tracks of equal extent with an empty track on each
side and trunks of equal length with no other trunk within 1.5 µm.

Run: `signoff sim signoff/quantizer.toml quantizer --corner typical` on the extracted netlist, and
`signoff extract signoff/quantizer.toml quantizer` for the capacitances.
