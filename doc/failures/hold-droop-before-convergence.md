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
kit's short devices leak less than slightly longer ones. The same 46 um switch with its gate at -0.1,
-0.15 and -0.2 V leaks 19, 7.0 and 2.6 nA.

Fix: in hold the gates of the main switch and the dummy are pulled below VSS by a capacitor kicked from
VDD down to VREF shortly after the sampling edge. The switch gate is now its own node, joined to the
boosted node in track and pulled down with it at the sampling edge, so that none of the devices of the
boost network sees the negative gate. The kick swing is VDD - VREF, because the gate may go only as far
below VSS as an input at VREF allows before the switch has more than VDD across it (0.08 V at the slow
corner). boost_hold reads the switch gate 68 ns into the hold phase at -0.23 V at the fast corner and
-0.060 V at slow. hold_droop at the fast corner then gave 0.0004 LSB above midscale and -0.054 LSB
below.

Runs: hold_droop, fast, schematic, before and after the fix; boost_hold, fast and slow, schematic; an
operating point of one switch at ff and 125 C for the leakage figures.
