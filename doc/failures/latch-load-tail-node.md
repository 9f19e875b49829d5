# Latch load on the preamplifier in reset and once decided

The leaner latch took its tail from two series devices, MT1 on EN and MT2 on RDYB, instead of one
device on a FIRE signal. The latch_load bench at fast then gave 2.853 fF on XP and XN in reset
against 3.420 fF once decided, a spread of 0.568 fF against the row's 0.1 fF, although XP and XN
matched within 0.0001 fF in every state. In reset the tail node S floats alone, once decided it
floats together with the node between MT1 and MT2, and the charge the input devices pull from S
while XP and XN ramp sets their gate capacitance.

PMOS halves on the pass gates alone, so that the input drains sit at VDD in reset as they do once
decided, made it worse (0.741 fF). S is now parked at VDD by MP1 (on EN) and MP2 (on RDYB) in both
states, and the pass gates keep their PMOS halves, which gives 3.488 fF in all six states and a
spread of 0.0001 fF (latch_load, fast, schematic). Parking S alone, without the PMOS halves, gave
0.095 fF. The latch has 34 devices.
