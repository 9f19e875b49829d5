# Short ready delays and the preamplifier's reset kick

With a resistor per bit, the first trial gave the later bits resistors of 18 to 25 µm (about 0.9 to
1.2 ns of delay at slow), as the DAC steps of those bits alone would allow. The settling bench then
read 10.9 LSB at slow, 5.7 at fast and 4.5 at fast_cold, all at the enables of latches 7 to 10, with
every code right. The plates were not still settling from the DAC step. After a latch decides, IDLE
rises through the series pull-up of its ready cell and the preamplifier's two buffers before PRE
starts the reset, 0.64 to 0.94 ns after RDYB at slow (quantizer bench, 0.5 V common mode), and the
reset kicks the plate difference by about 4 LSB as XP and XN collapse, decaying in about 0.3 ns. With
the short delays that kick fell on the next enable.

A pull-up of 6 µm in place of 3 µm brought the reset forward by about 0.15 ns and the worst error to
2.7 LSB at slow, but each finished cell then hung more diffusion on IDLE, so the enable's path to PRE
grew from step to step. The pull-up now has the next enable on the IDLE side, so a finished cell
adds nothing to IDLE, and the resistors are 50 µm for bit 1, 45 µm for bits 2 to 4 and 38 µm for
bits 5 to 9. The settling bench then met both settling rows at every corner (settle_error 0.048 to
0.122 LSB, at latches 7 to 10 0.011 to 0.022 LSB).

An input pair of 60/0.2 µm, which carries a third more current than 0.13 µm, with stronger IDLE and
PRE buffers, shortened a conversion at slow by only 0.5 ns and raised the residue at latches 7 to 10
to 0.048 LSB at slow and 0.050 at fast_cold, since the larger pair kicks harder, so the preamplifier
kept its sizes.

Most of the kick is common mode at first. When the tail turns off, TAIL falls and the input pair's
gate charge leaves both plates together, 3.5 to 6.0 mV of common mode over the corners. That charge
reaches VREF through the bottom plates and sags it behind its 50 ohm source, and since the two
arrays hold different numbers of units on VREF, the sag becomes a plate difference that grows with
the code and decays in about 0.25 ns. With the reference source at 1 milliohm in the same deck the
plates were back within 0.25 LSB 0.10 ns after PRE rose, against 0.42 ns (fast, whole converter,
RELTOL 1e-4, previous chain). The regenerated XP and XN add 1.8 to 2.6 LSB with the sign of each
decision, which is gone about 0.15 ns after PRE rises at fast.

A cancelling network was tried on the preamplifier: a follower of PRE driving 38 fF onto each plate
to return the input pair's gate charge, with a second equaliser on IDLE that meets XP and XN before
the tail turns off. With the resistors above it held slow but left 0.076 LSB at latches 7 to 10 at
fast and 0.047 at fast_cold, against 0.04, and with resistors of 35 and 28 µm 0.76 LSB at slow, so
it was not kept. A later form of the network (5 µm capacitors, no second equaliser) brought the
plates within 0.25 LSB 0.14 to 0.24 ns after PRE rose, against 0.42 to 0.44 ns, on the previous
chain, but it has not been run with the leaner chain.

Runs: settling bench at slow, fast, fast_cold and typical, and quantizer bench copies saving IDLE,
PRE and the plates, schematic.
