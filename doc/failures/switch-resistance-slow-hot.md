# Switch resistance over budget at the slow corner, hot

With a 40 um main switch the on-resistance late in track, measured with 20 mV across the switch, was 24 to 32.4 ohm
over 0 to 1 V input at ss, 1.08 V and 125 C, above the 30 ohm budget. The fast corner at 125 C gave 18.9 to 28.7 ohm
and slow at -40 C 18 to 20.7 ohm, so the hot slow corner sets the width. Longer channels were no help, because the
off leakage of this device grows with L near the minimum (5.9, 8.7 and 14 nA/um at 0.13, 0.15 and 0.18 um, ff,
125 C, 1 V across).

Fix: main switch and dummy widened to 46 um at minimum length, which scales the worst case to about 28 ohm.

Runs: on-resistance deck (switch with the clock buffer, 1 kohm into the plate), slow and fast at 125 C, slow at -40 C,
typical, schematic.
