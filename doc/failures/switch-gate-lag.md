# Switch gate lagged the boosted node

When the switch gate was split from the boosted node GATE for the hold underdrive, it was first joined
to GATE by a 2 um PMOS (gate on BOOST_BOTTOM) and a 2 um NMOS (gate on LINK_ON, driven by a 0.5 um PMOS).
A two-period run of the boost_hold circuit at the fast corner, 125 C, with the inputs at 1.0 and 0 V,
showed the switch gate still at 0.69 V when GATE had reached 0.11 V. The switch with the 0 V input
opened about 0.1 ns later than before the split, and the one with the 1.0 V input about 0.01 ns later,
so the sampling instant depended on the input. The falling gate also coupled LINK_ON down from 1.0 to
0.54 V through the NMOS, which weakened it further.

Fix: both joining devices widened to 8 um, the NMOS returned to STACK instead of GATE so that it pulls the
switch gate through one device, and the LINK_ON driver widened to 2 um. The switch gate then crosses
0.3 V (0 V input) and 1.3 V (1.0 V input) within 0.01 ns of where the unsplit gate did.

Runs: two-period boost_hold circuit, fast, 125 C, schematic, before the split and with each sizing.
