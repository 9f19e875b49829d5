# Late settling on the drawn decision chain

With the hand-drawn quantizer in the settling bench, settle_error_late read 0.0445 LSB at slow
against 0.04, where the schematic had given 0.029. Every enable fed by a 38 µm resistor (latches 6
to 10) read 0.035 to 0.046 LSB, and latch 5's enable, behind 45 µm, read 0.006. The drawn wiring puts
64.7 fF on IDLE and 10.6 fF on PRE, so the preamplifier's reset starts later after each ready, while
the RC delay to the next enable does not move. The reset kick (failure note on short ready delays
and the reset kick) then decays for less time before the next latch fires.

Fix: the resistors of bits 5 to 9 are 42 µm, 10% longer. The settling bench on the extracted
quantizer then gives settle_error_late 0.0232 LSB at slow and 0.0132 at fast_cold, and settle_error
0.0548 and 0.0908 LSB.

Run: `signoff sim signoff/foysar.toml settling --corner slow` (and fast_cold), before and after the
change, on the extracted quantizer.
