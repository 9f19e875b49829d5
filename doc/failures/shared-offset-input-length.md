# Shared offset set by the input pair's length mismatch

Between mismatch samples the mean of the ten thresholds moved with a sigma of 2.8 LSB at the fast corner, 1.2 LSB
at typical and 0.36 LSB at slow. The cross pair was suspected, because its offset is divided only by the gain the
stage has before it regenerates. Direct decisions show otherwise. One sigma of the cross pair's threshold mismatch
(2.5 mV a device) moves latch 1 by 0.57 mV and latch 10 by 0.89 mV. One sigma of the kit's length mismatch on one
input device (2 nm on l=0.13u) moves latch 1 by 3.70 mV. The input pair runs at minimum length, where the drain
current changes by more than a percent for 2 nm, and a hot, fast device has the lowest gm/I to divide it by.

| source, one sigma of one device | shift of latch 1 | shift of latch 10 |
|---|---|---|
| XMP1 threshold (0.79 mV) | 0.79 mV | 0.79 mV |
| XMP1 length (2 nm) | 3.70 mV | not run |
| XMC1 threshold (2.52 mV) | 0.57 mV | 0.89 mV |
| latch 10 input threshold | | below 0.01 mV for 10 mV |

The same length offset moves latch 1 by 2.49 mV at fast_cold, 1.61 mV at typical and 0.80 mV, with the other
sign, at slow. With the input pair's own threshold mismatch (1.11 mV for the pair) this gives an offset sigma of
2.8 LSB at fast, 1.9 LSB at fast_cold, 1.3 LSB at typical and 0.8 LSB at slow.

Fix: not made. The input pair must be longer, which adds top-plate capacitance and lowers gm for the same
area, so range, integration time and the gain rows all move together. A larger cross pair would not help.
With the input pair at w=120u l=0.26u the same length offset moved latch 1 by 0.48 mV at the fast corner, and
the estimate fell to 0.45 LSB. That netlist has not been run through the gain, quantizer or converter benches.

Runs: preamp_offset and preamp_offset_latch1 benches (direct decisions, gate sources of +-5 mV and length offsets of
+-2 nm), latch_division bench, latch1_threshold with mismatch samples 1 to 4, all fast, schematic.
preamp_offset_input bench at fast_cold, typical and slow, schematic, and at fast with the longer input pair.
