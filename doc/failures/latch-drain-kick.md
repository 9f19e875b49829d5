# Input drains kicked above VDD

The latch first isolated its input drains (DA, DB) from nodes A and B with single NMOS switches gated by FIRE. At
the slow corner DA and DB rose to 1.47 V, 0.39 V above VDD, each time FIRE rose. Both sides of the NMOS switch were
near VDD, so it stayed off, and the rising gate coupled straight into the small floating drain node. The input
devices then had to pull the drains down by a threshold before nodes A and B moved at all.

Fix: each switch is a transmission gate (NMOS on FIRE, PMOS on FIREB). The PMOS half conducts from the first moment
and its falling gate offsets the kick. DA and A now peak at 1.156 V at the slow corner, which is the precharge
level of A and B after the precharge devices release.

Run: quantizer with a held +1 mV input at 0.5 V common mode, slow, latch 10 nodes, schematic.
