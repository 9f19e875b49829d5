# Boost capacitor drew from the input at the sampling edge

The first bootswitch connected the bottom plate of the boost capacitor to IN through an NMOS whose gate was the
boosted switch gate, as in the classic circuit. A 32-sample version of the sample_hold deck gave 66.8 dB SFDR at
typical, with a third harmonic that fell 11.7 dB at half amplitude. With the 100 ohm input resistors shorted the same
deck gave 79 dB.

At the sampling edge PHB pulls the bottom plate to VSS while the boosted gate is still high, so the bottom-plate
device pulls current from IN. IN dipped by 75 mV for about 0.1 ns (0.8 V DC input, typical), and the plate, still
connected, followed part of the dip. The dip depends on the input level, so the pedestal was curved: 1.6 mV per
0.125 V step at the bottom of the range and 0.6 mV at the top.

Fix: the bottom plate now reaches IN through a transmission gate clocked by PH and a local complement of PH
(MINPUTN, MINPUTP). It opens before PHB rises, so the turn-off draws no charge through the source resistance. The
pedestal became straight (0.44 to 0.52 mV per step) and the 32-sample deck gave 82.9 dB at typical.

Runs: 32-sample sample_hold deck and a DC pedestal deck, typical, schematic.
