# Wiring load of the drawn quantizer

The first DRC-clean and LVS-matched quantizer took every port's Metal4 trunk over the whole cell
height, ran the Metal5 buses 0.6 µm apart with XP and XN at minimum spacing from their VSS shields,
put every trunk at the left end of its cell and ordered each channel's tracks by name. On the
extracted netlist the quantizer bench at typical decided only latches 1 to 6 within each 69 ns
window, each decision about 12 ns after the one before, and every decision at +1 mV took the wrong
sign.

| net | extracted wiring capacitance | estimate in the schematic's wire loads |
|---|---|---|
| XP | 537 fF | 25 fF |
| XN | 558 fF | 25 fF |
| IDLE | 515 fF | 25 fF |

Once the trunks were shortened, XN still carried 6.8 fF more than XP (152 and 159 fF), and all 40
decisions took the sign of a negative input. Adding 6.8 fF from XP to VSS in that extracted deck
alone restored the right signs, so the imbalance, not the latches, set the offset.

Fix: each port trunk runs only from its tracks to its bus, and the buses cross the cells low down.
Every other trunk stands over the middle of its own stubs, and tracks that do not overlap share a
channel row. XP and XN get tracks of equal extent between three VSS shield tracks in every channel,
and trunks of equal length with no other trunk within 3 µm. XP and XN then differ by 1 to 2.5 fF.

The wiring that remains still slows each decision step about twofold against the schematic. Timed
from START in the first conversion at typical, on the schematic and on the extracted netlist of the
committed layout:

| event | schematic | extracted |
|---|---|---|
| XP reaches 0.3 V | 0.73 ns | 1.41 ns |
| RDYB1 falls | 1.81 ns | 3.84 ns |
| EN2 rises | 3.47 ns | 6.57 ns |
| RDYB2 falls | 5.20 ns | 10.45 ns |

Removing the extracted capacitance of the ready cells, IDLE and the enable chain from that deck
brought RDYB2 to 8.41 ns, and the rest comes from the latches' internal nodes (A and B carry about
30 fF each) and from XP and XN (about 175 fF each). The quantizer bench passes at typical, fast and fast_cold on the
extracted netlist (at typical the last decision comes 63.5 ns after START, in a 69 ns window), but at
slow each step takes about 12.3 ns, only latches 1 to 5 decide in time, and the bench counts 11 wrong
and 14 missing decisions. This stays open: the latch and ready cells need denser wiring than
the row-and-channel scheme gives, with A, B, DA, DB, IDLE and the ready delay nodes kept to a few fF.

Runs: `signoff sim signoff/quantizer.toml quantizer --corner typical` on each layout,
`signoff extract signoff/quantizer.toml quantizer` for the capacitances, and copies of the extracted
deck run to 45 ns with the events measured.
