# First conversion with CLK high from power-up

A deck of the typical staircase was run with CLK held high while the supplies ramped, so that the
quantizer stays reset instead of toggling before the first clock edge (that toggling costs about a
fifth of the time points of a one-conversion deck). The first conversion then did not finish: DONE
never rose before the next CLK rise, and the bits read 448. The second conversion gave the same code
(14) as the deck with CLK low at power-up. The cause was not looked into. The README and datasheet
already call the first conversion after power-up invalid, because the boost capacitors charge only
while CLK is low.

Nothing was changed. The benches keep CLK low until its first rise at 20 ns and discard the first
conversion where they convert more than one level.

Run: typical staircase deck 0 cut at 221 ns, with and without CLK high in the ramp, schematic.
