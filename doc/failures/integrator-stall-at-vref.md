# Converter decks stall at node VREF

The CI run of commit 7edf94c did not finish within its 120 minutes. Runs here of the staircase showed a likely
cause. Decks of about nine conversions at RELTOL 1e-3 (gear) stopped now and then with 'Timestep too small ...
trouble with node "vref"', each time as a latch's output started to switch its driver: one of eight at fast
in each of two runs, two of eight at typical. The bench then ran the deck again at RELTOL 1e-4, which takes
about three times the points. Under `make check` each staircase was one deck of 65 conversions, so a stall
late in it cost that staircase three times over, about 130 CPU-minutes more. The conversion bench at fast and
-40 C reran four of its decks in the same way.

A clean-clone `make check` of the next commit showed a second kind. At slow and -40 C every deck stalled at
6.26 ns, while VDD was still ramping, and two mismatch decks at typical stalled at 10.6 and 15.8 ns, while the
quantizer toggled before the first clock edge. The supplies had ramped as one straight segment, over which
the integrator took 125 ps steps as devices turned on. Written with a corner every 0.5 ns, which is the same
ramp with a breakpoint at each corner, the slow deck and the two mismatch decks ran
through. The converter decks now ramp that way.

The stalls later in a deck come from the sampling switches' hold circuit, which runs from VREF. Five decks
that had stalled (one at fast, four at typical) were run again with the bootswitches' VREF pin on a separate ideal 1.0 V source,
the drivers keeping the 50 ohm reference, and all five ran past their stall times. In hold the kick capacitor
couples the floating switch gate (UNDER) through XMKICKDOWN to VREF, which steps by a few millivolts at every
driver edge.

Options tried on the same decks, without that change:

| option beside gear, RELTOL 1e-3 | stalled deck | whole staircase |
|---|---|---|
| rshunt 1e12 | passed | another deck of the eight stalled at fast |
| vntol 1e-5 | two decks passed | one deck at fast still running after 11 minutes against 5.5 for the others |
| pivrel 1e-2 | passed | two of eight stalled at typical, with the first CLK edge at 12 ns |
| abstol 1e-10 | passed | not run |
| itl4 100, gmin 1e-15, Sparse 1.3 instead of KLU | stalled at the same time | not run |
| method trap instead of gear | passed with half the points | 9 of 48 codes differed from gear and the settling estimate read -44 LSB, so trap rings |
| RELTOL 2e-3 | | 2 of 6 decks stalled at typical |
| first CLK edge at 12 ns instead of 20, which shortens the quantizer's toggling at power-up and saves a fifth of a one-conversion deck's points | | 4 of 8 stalled at typical, so the edge stayed at 20 ns |

Not fixed in the circuit yet. Giving the hold circuit its own filtered branch of VREF changes the
bootswitch's role and needs a review and the boost, droop and sample-and-hold rows run again. Until then
the staircase runs as eight decks, and a deck that stalls keeps the conversions it finished while its other
levels go to a new deck. Typical deck 2 of the clean-clone run stalled at 754 ns, and its last two levels,
converted again in a new deck, gave the same codes as the rerun at RELTOL 1e-4, in 10,466 time points
against 33,833 for the stalled run, its stall again with pivrel 1e-2 and the rerun. A deck of the other benches that stalls, or a staircase deck that stalls before it
finishes a conversion, is run again with pivrel 1e-2, which takes another path through the same circuit at
the same RELTOL, and at 1e-4 only if that stalls too. Stalled logs are kept as `.stalledN.log`, and the
staircase, conversion and mismatch benches print the count as stalled_decks.

The case stands in the pending list as integrator_stall.

Runs: staircase bench at fast and typical, the stalled decks with the option variants and with the separate
reference, schematic.
