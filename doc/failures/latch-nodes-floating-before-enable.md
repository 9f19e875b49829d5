# Latch nodes floating before the enable

Each latch precharged its regenerative nodes A and B through XMR1 and XMR2, whose gates were on
RSTB, so A and B were held at VDD only in track. From the sampling edge until the latch's own EN
rose they floated, for up to about 30 ns at typical for latch 10. While they float, the loop from A
and B through the output inverters (D, DN), the ready node RDYB, RDY and the foot XMF1, XMF2 is held
by the charge on A and B alone.

Whole-converter runs at RELTOL 1e-3 showed two effects of that. In the settling check at typical
with every ready delay stretched 2.25 times, latch 4 decided about 15 ns after sampling, before its
EN rose, with A and RDYB falling together and FIRE still low. The conversion of +0.31 V then read
666 instead of 674. The same deck with its stop time at 366 ns instead of 380 ns, or at RELTOL 1e-4,
did not do it, so the decision was the integrator's, not the circuit's. The stall 'Timestep too small
... trouble with node "vref"' (failure note on the stall at VREF) also came as a latch switched. The
crossing at ff, 1.32 V, -40 C with wcs passives (the longest ready delay on the fastest transistors) converted +0.93, -0.93 and +0.31 V to 959, 23 and 567 at RELTOL 1e-3 and to
997, 26 and 673 at RELTOL 1e-4, the same codes as at the other corners within 3 LSB.

The gates of XMR1 and XMR2 moved to EN, so A and B stay precharged until the latch is enabled. EN is
low in track, so the precharge in track is as before. The drawn quantizer has the same two gate
connections (DRC clean and LVS matched after the change). The fault was in the simulation, not in
the silicon: a review of the change at RELTOL 1e-4 found A and B 7 to 26 mV above VDD while they
floated before it (fast and slow at 125 C), drifting away from the inverter threshold, and the change
costs 10 to 14 ps for each decision and about 1 µW (design review, review of the latch change).

| run, schematic | before | after |
|---|---|---|
| staircase, typical, decks that stalled | 2 of 8 (clean-clone run of f40012e) | 0 of 8 (here and in the clean-clone run) |
| staircase, typical, time points of deck 0 | 8,862 | 8,641 |
| staircase, typical, error and power | 0.508 LSB, 179.4 µW | 0.508 LSB, 180.0 µW |
| staircase, fast, decks that stalled | 8 of 8, each in its discarded first conversion | 0 of 8 (clean-clone run) |
| settling bench at the fast_long_delay crossing, RELTOL 1e-3 | 959, 23, 567 | 997, 26, 673 |

The stalls did not become fewer. The clean-clone `make check` of the change had 39 stalled deck runs
against 43 in that of f40012e: the staircase decks that stalled were 0 at typical and 0 at fast
(against 2 and 8), but 7 at slow and 5 at fast_cold (against 3 and 2). So the stall has another
cause, and the fallbacks of the stall note stay.

One false decision of the same kind remains at RELTOL 1e-3. In the stretched settling check at typical, latch
2 decided at its enable, before FIRE rose, and +0.93 V read 639. At RELTOL 1e-4 it decided
correctly. The stretched run is only a check, so the settling check now runs both its decks at
RELTOL 1e-4.

Runs: staircase bench at typical and fast (`signoff sim`, schematic), the clean-clone `make check` of
the change, the settling bench at
fast_long_delay and the settling check at typical from `studies/studies.toml`, and the stretched
deck again with its stop time changed and at RELTOL 1e-4.

The change slowed the drawn quantizer more than the schematic. In the clean-clone `make check` of
commit 222b767 the quantizer bench on the extracted netlist at typical decided latch 9 at 62.2 ns
(59.6 ns before the change) and missed latch 10 at 0.5 V common mode and +1 mV, one wrong and one
missing decision where there were none. Each step grew by about 0.3 ns on the drawn wiring against
10 to 14 ps on the schematic. The cause is not found. The case is in the pending list under the
quantizer rows, with the slow corner that failed before.
