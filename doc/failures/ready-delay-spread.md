# Ready delay from an inverter chain spreads too far

The first ready cell delayed the ready edge with three inverters of 1 um channel length. At fast_cold the delay from
the ready of latch 1 to the enable of latch 2 was 0.9 to 1.0 ns, short of the 1.2 ns that DAC settling needs, and at
the slow corner the same chain took about twice as long.

Fix: the delay is an RC stage (rppd between inverters, loaded by a cap_cmim), whose spread follows the resistor and
capacitor corners rather than the transistors. The inverter in front of the resistor must be strong against the
resistor. With an 18 kOhm resistor and a 0.5 um NMOS in front of it the slow corner delay stayed at 2.9 ns, and a
4 um NMOS brought it to 2.67 ns. The final cell uses 52 kOhm (0.5 um by 100 um) and 25 fF (4 um square) behind a
1 um NMOS, which also halves the charge that the delay draws.

Run: the ready cell alone with RDYB stepped behind 1 kOhm, schematic. Final delay 1.31 ns at fast_cold, 1.34 ns at
fast, 1.68 ns at typical and 2.49 ns at slow.
