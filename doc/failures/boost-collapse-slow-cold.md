# Boost capacitor emptied at the slow corner, -40 C

After the switch gate was split from the boosted node, boost_hold at the slow corner (ss, 1.08 V,
-40 C) found the switch with a 1.0 V input never turned on: its gate stayed at 0.61 V and the boosted
node at 1.07 V for the whole track phase, so the on-resistance and track-time figures meant nothing.
The side with a 0 V input was normal.

When PH rises, MPASSON must pull PASS down to the bottom plate so that MPASS joins GATE to the boosted
plate. With a 1.0 V input the bottom plate rises fast, and once it is above PH - Vt the 1 um MPASSON
can no longer pull PASS down. MPASS stays off, the boosted plate runs ahead of GATE, and MCHARGE, whose
gate is GATE, discharges the boost capacitor into VDD. The unsplit design only just escaped this: its
heavier GATE slowed the bottom plate, and PASS dipped to 0.91 V before it recovered. With the switch
gate moved off GATE, the bottom plate rose faster and PASS went up to 1.30 V instead.

Fix: MPASSON widened from 1 to 3 um. The switch gate then reaches 2.00 V at 5 ns into the track phase
at the slow corner with the 1.0 V input.

Runs: boost_hold, slow, schematic; two-period boost_hold circuit, slow, -40 C, before the split, after
it, and with a 3 um MPASSON.
