# Wrong codes with a long ready delay on fast, cold transistors

At fast_long_delay (ff, 1.32 V, -40 C, res and cap wcs), a crossing of the locked corners, the settling bench
converted +0.93, -0.93 and +0.31 V to 959, 23 and 567 instead of 999, 24 and 674. With the earlier 4 um delay
capacitor it gave 997, 19 and 671, so the fault is older than the larger capacitor, which makes it worse. The
settling check at fast_cold, whose stretched ready delays are 2.25 times longer, gave 696 for 999 in the same
way, while the same conversions with the normal delays were right.

In the first conversion at fast_long_delay, decision 3 steps the plates by 64 LSB, and then about half of that
step comes back before latch 4 fires. Latch 4 then decides 0 against a residue of +70 LSB, at once, and the
next enable follows 1.36 ns later instead of about 2.9 ns. A long wait between a decision and the next enable
on fast, cold devices therefore upsets the decision already taken or the preamplifier's reset. The latch's
hold path, the partly driven outputs of the latch that has decided, and the ready cell's slow RC edge into a
0.15 um inverter are the first suspects.

Not fixed. The case stands in the pending list as crossing_fast_long_delay.

Runs: settling bench at fast_long_delay with both capacitors, settling_check at fast_cold, schematic.
