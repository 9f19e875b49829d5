# Long-channel delay inverters overshot VDD

The first underdrive timing used two inverters with 0.5 um channels, one delaying PHB and one delaying
the kick. In a two-period run of the boost_hold circuit at the fast corner, 125 C, their outputs rose
to 1.54 and 1.58 V at the sampling edges, 0.22 and 0.26 V above VDD. The input edge couples through the
large gate-to-drain capacitance of a long channel into an output node that carries only a few small
gates.

Fix: three minimum-length inverters in a chain (DELAY1 to DELAY3) give the delay instead, and the kick
drivers are minimum length too.

Runs: two-period boost_hold circuit, fast, 125 C, schematic.
