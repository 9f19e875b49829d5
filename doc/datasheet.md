# foysar datasheet

foysar is a 10-bit, 10 MS/s differential SAR converter for IHP SG13G2, built from sg13_lv devices
only. Bootstrapped NMOS switches sample the input on the top plates of two binary-weighted
cap_cmim arrays, and a shared-preamplifier quantizer with ten latches resolves one bit per latch.
foysar has no trim, so every error given here is untrimmed.

The figures are simulated with the extracted quantizer (see the quantizer layout document) and
the rest of the converter on its schematic, except where a row says schematic, and come from the
runs named in the README. The model is not built yet.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | -40 to 125 C |
| reference VREF | 1.0 V, from a source of up to 50 Ω with no external capacitance |
| input common mode | 0.5 V |
| full scale | 2 Vpp differential, 1 LSB = 1.95 mV |
| input source | 100 Ω per side |
| sample clock | 10 MS/s, CLK high tracks, 30 ns high in every 100 ns |
| output load | 20 fF per pin |

## Timing

| parameter | value | condition |
|---|---|---|
| sampling edge to DONE | 29.1 ns (slowest of 64 staircase levels) | typical |
| sampling edge to DONE, input within 0.5 LSB of the MSB threshold | 40.5 ns at -40 C, 43.0 ns at 125 C | slow, 1.08 V |
| longest CLK-high time | 4.8 µs | fast, 125 C, boost within 0.2 V of VDD |
| shortest CLK-low time that recharges the boost capacitor | 4.2 ns (7.2 ns slow, -40 C) | fast, 125 C |
| START after the switch gate has fallen | 0.37 ns or more | every corner of sample_hold |

Codes are valid 1 ns after DONE rises and hold until CLK rises. A conversion that has not finished
when CLK rises is abandoned and its undecided bits read 0. The boost capacitors charge while CLK is
low, so the first conversion after power-up is invalid.

## Performance

| parameter | value | condition |
|---|---|---|
| staircase error, 64 levels across ±0.95 V, after offset and gain | 0.549 LSB at typical, 0.682 LSB at worst (fast) | every corner |
| full scale | 1.959 V peak to peak (522.8 codes a volt) | typical |
| sampled-and-held SFDR, 63/128 of the sample rate | 72.4 dB | fast, -40 C (worst of six) |
| largest threshold difference between latches | at most 0.92 LSB at typical, 1.14 at slow and 1.79 at fast (20 samples each, bounds from 0.5 LSB brackets) | threshold search by decisions |
| offset, sigma between parts (estimate) | 2.8 LSB fast, 1.9 fast_cold, 1.3 typical, 0.8 slow | schematic, from the sensitivity of latch 1 to each preamplifier mismatch |
| offset, mean of the ten thresholds | 0.71 LSB rms at typical, 0.76 at slow, 0.96 at fast (20 samples each) | mismatch bench |
| power, VDD and VREF | 194.0 µW | typical, 10 MS/s; nothing draws static current |

| SNDR | not yet given | from the model, not built |

## Known limits

In hold the gates of the sampling switches and their dummies are taken below VSS by about 0.7 of
VDD - VREF, so that the off switches leak little into the plate that falls at the first step. At
the fast corner and 125 C the remaining droop during a conversion is 0.023 LSB. At each sampling
edge the two devices that join each switch gate to its boost network see up to 1.57 V, above VDD
for about 60 ps, at the fast corner, and 1.61 V at the slow corner against a 1.08 V supply. The
long-channel delay inverters of the clock buffer and of the ready cells also overshoot the rails at
clock edges and take the devices on their outputs above 1.32 V, for longer than those two devices,
and MPROTECT exceeds 1.32 V at each sampling edge. The reference source resistance limits the MSB
settling to 1.0 to 1.36 ns, and the plates are within 0.09 LSB of their settled value when each
latch fires, and within 0.023 LSB at latches 7 to 10. The ready delays are RC delays of rppd and
cap_cmim, so they follow the passives while the settling they wait for follows the transistors.
With slow transistors at 1.08 V and -40 C and both passives at their low end, the plates are still
0.2 to 0.7 LSB from their settled value when latches 2 to 10 fire (settling bench, outside CI),
and at slow transistors and 125 C one enable of latch 10 reads 0.045 LSB. The open items are listed
in `signoff/pending`.

The offset is shared by all ten latches and set by the preamplifier's input pair, whose minimum
channel length makes its current sensitive to the kit's length mismatch. It grows with temperature
and process speed. At the fast corner four mismatch samples gave latch 1 thresholds of 1.9 to
4.4 LSB (3.0 LSB rms), against the 2.8 LSB estimate.
