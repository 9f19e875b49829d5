# Unequal coupling of XP and XN in the drawn quantizer

The first hand drawing kept the totals of XP and XN within 0.54 fF of each other, but not their
coupling to the nets that switch. In the preamplifier XP coupled 0.30 fF to PRE and XN 0.75 fF, and
TOPP reached XP with 0.57 fF against 0.80 fF from TOPN to XN. In each latch the Metal1 strap that
takes the enable to the tail gate ran from the left channel to the centre line, so it crossed XP's
riser and not XN's (0.092 against 0.010 fF), and RDYB ran under the XP bus.

On the extracted quantizer the reset residue at fast read 0.180 LSB against 0.1 (0.058 on the
schematic). A run of the schematic with 48 fF more on each of XP and XN gave 0.044 LSB, so the
larger load was not the cause. With the preamplifier balanced the residue fell to 0.103 LSB, but
the quantizer bench at the crossings still decided -1 mV at 0.03 V common mode the wrong way in
latches 1 to 5 at slow_fast and in latch 1 at fast_low_hot.

Fix: the preamplifier's PRE bar, plate crossing and XN bar were redrawn so that XP and XN couple to
PRE and to their own plate within 0.05 fF. In the latch, the enable and RDYB reach the tail gates
through poly straps that cross both risers alike, which leaves every coupling of XP and XN in a
latch within 0.005 fF. The residue is then 0.0998 LSB at fast, and the quantizer bench decides all
40 right at slow_fast, fast_low_hot, fast_low_cold and slow_short_delay.

Run: `signoff sim signoff/foysar.toml reset_residue --corner fast` and `signoff sim
studies/studies.toml quantizer --corner slow_fast,fast_low_hot,fast_low_cold,slow_short_delay`, on
the extracted quantizer before and after each change.
