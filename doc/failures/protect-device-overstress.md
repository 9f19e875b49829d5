# Protection device overstressed at turn-off

boost_hold checks the largest voltage across any two terminals of every device. With MPROTECT and MPULLDOWN both
4 um wide it gave 1.74 V at the fast corner (VDD 1.32 V) with a 1.0 V input, across MPROTECT from drain to source
for about 30 ps at each sampling edge. When PHB rises, MPULLDOWN pulls STACK to VSS faster than MPROTECT can
discharge the gate, which is still at VDD + VIN. The same run showed about 1.5 V for a shorter time on MPASSHOLD
(gate high while the bottom plate falls), and on MINPUTP and MPASSOFF when the bottom plate of the switch with a
0 V input was pushed to -0.2 V as the gate started to charge.

Fix: MPROTECT widened to 8 um, so STACK stays near VDD - Vt while the gate falls, and the input transmission gate
NMOS widened to 2 um, so it holds the bottom plate when the gate charges. The worst case became 1.61 V, still across
MPROTECT, for 34 ps at each sampling edge. The next pairs are MPASSHOLD gate to source (1.49 V), MINPUTP gate to
drain and MPASSOFF drain to source on the switch with a 0 V input (1.45 and 1.44 V), and the rest stay below 1.4 V.
MPROTECT cannot go lower in this circuit while it conducts, because its source cannot rise above VDD - Vt, so its
drain-source voltage is about VIN + Vt at the start of turn-off. The switch_stress row (1.32 V at the fast corner)
is therefore missed. boost_hold at the slow corner and 125 C gave 1.56 V against a 1.08 V supply.

Two further changes removed every other excursion but were not kept. A reset of the bottom plate delayed by two
local inverters, with a 12 um MPROTECT, gave 1.54 V but cost 5 dB of SFDR at fast, 125 C (held value read at 3 ns).
A PMOS from the boosted plate to PASS, gated by the switch gate, latched the gate at 1.14 V instead of 2.2 V in
track when it was 0.5 um wide at minimum length.

Runs: stress part of boost_hold and the 32-sample sample_hold deck, fast at 125 C, and boost_hold, slow at 125 C,
schematic.

Splitting the switch gate off the boosted node for the hold underdrive moved the worst pair. boost_hold then
checks every terminal pair of every device and gave 1.573 V at the fast corner and 1.612 V at the slow corner
(-40 C, 1.08 V supply), both on the two devices that join the switch gate to the boost network. A two-period
run of the same circuit names the pairs: at fast, MLINKP gate to drain (switch gate to bottom plate) 1.57 V,
MLINKN switch gate to STACK 1.56 V and MPROTECT 1.44 V; at slow, MLINKN 1.61 V and MPROTECT 1.53 V. The
inverters that time the underdrive peak at 1.386 V at fast and 1.208 V at slow (stress_underdrive_v), because
their outputs overshoot the rails at the clock edges. The existing TRACK_B inverter overshoots in the same way,
to about 1.34 V at fast.

A fourth attempt was not kept. MPULLDOWN was split into a 1 um device on PHB and a 3 um device on DELAY2, and
MRESET moved to DELAY2, so that STACK and the bottom plate fall about two gates later than the gates start to.
In a two-period run of the boost_hold circuit at fast, 125 C, the worst pairs became 1.50 V (MLINKN), 1.46 V
(MLINKP) and 1.46 V (MPROTECT), against 1.56, 1.57 and 1.44 V without the change, and both switches opened
0.05 ns later. The input transmission gate and MPASSOFF stay at 1.43 V either way, so the row is still missed
and stays in the pending list with 1.573 V.

Runs: boost_hold, fast and slow, schematic; two-period boost_hold circuit, fast, 125 C, with and without the
staged pull-down.
