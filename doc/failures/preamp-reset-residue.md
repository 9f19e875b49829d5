# Preamplifier outputs not balanced when the reset ends

The preamplifier reset XP and XN to VSS with one 1 um NMOS each while PRE was high. In four conversions at the
fast corner, XP - XN when PRE fell reached 2.71 mV after the first decision and shrank with each bit weight. The
cross pair's full swing had long decayed by then. What was left came from the input pair, which still carries
some current while the tail turns off and which couples the DAC step through its gate-drain capacitance. Both
reach the outputs against only the resistance of one reset device. Far from a threshold the residue follows
the plate difference and helps the next decision. Near a threshold only the kick of the DAC step is left, and
it has the sign of the decision just taken (0.50 mV before latch 2).

Fix: an NMOS (XMEQ, w=4u l=0.13u) between XP and XN, gated by PRE, shunts the differential current. With 2 um the
worst residue was 0.56 mV, with 4 um 0.38 mV, and 4 um with 2 um resets 0.34 mV, so the resets stay at 1 um.
Near the threshold of latch 2 the residue fell from 0.50 mV to 0.033 mV, and the threshold of latch 2 after a
first decision of 1 moved from 249.694 LSB to 249.639 LSB. That is 0.107 mV at the input for 0.467 mV less
residue, an integrating gain of 4.4.
The equaliser lengthens a conversion from the sampling edge to DONE by 0.35 ns at fast and by 0.36 to 0.59 ns
at slow (46.2 ns at most), and the worst residue at slow falls from 1.11 mV to 0.39 mV.

Runs: reset_residue bench (levels of 0, +0.3, -0.3, +100.3 and -200.7 LSB, the first discarded), fast,
schematic, for every size above, and the same conversions at slow. carry_over bench, fast, schematic,
with and without XMEQ.
