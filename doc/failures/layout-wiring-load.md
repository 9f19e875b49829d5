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

Fix: each port trunk now runs only from its tracks to its bus, the buses lie 1.8 µm apart, the
devices on IDLE, EN and RDYB sit at the trunk end of the ready cell's rows, and XP and XN get tracks
of equal extent with an empty track on each side and trunks of equal length over their devices.

Run: `signoff sim signoff/quantizer.toml quantizer --corner typical` on the extracted netlist, and
`signoff extract signoff/quantizer.toml quantizer` for the capacitances.
