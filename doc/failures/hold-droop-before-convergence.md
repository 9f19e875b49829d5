# Off-switch leakage before the plates converge

The hold_droop bench (fast corner, 125 C, schematic) converts just above and just below midscale with a
zero-volt probe between each switch cell and its plate. From 1 ns after the sampling edge to DONE the off
switches moved 0.69 LSB of charge onto the plates when the first decision went to P and -0.80 LSB when it went
to N, against the 0.1 LSB hold budget.

After the first step the plate that fell sits near 0.02 V. Its main switch and its dummy both have about 0.5 V
of input on their far side and their gates at VSS, so both leak into it, while the plate that stayed near
0.5 V sees almost nothing. The dummy cancels only after the plates have converged, so early in the
conversion it doubles the droop, and the sign follows the first decision. The sample_hold bench never steps
the DAC and cannot see this.

An operating point of one off switch at ff and 125 C, plate at 0.02 V and input at 0.5 V, shows where a fix
lies. The 46 um, 0.13 um switch leaks 148 nA. Two devices of twice the width in series (the same on-resistance)
leak 100 nA, because their middle node rises only to 63 mV. A 70 um, 0.2 um device leaks 690 nA, since the
kit's short devices leak less than slightly longer ones. The same 46 um switch with its gate at -0.2 V leaks
2.5 nA. The off gates of the main switches and the dummies therefore need to be pulled below VSS during
hold, for example by a capacitor kicked by the sampling edge, while every device stays within VDD across its
terminals. This is not built yet, and the row stays in the pending list.
