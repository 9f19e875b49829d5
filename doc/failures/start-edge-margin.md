# START too close to the switch turn-off

The first clock buffer derived START from PHB through three minimum inverters and a NOR gate. START rose 0.22 ns
after the switch gate had fallen to 0.1 V at typical, under the 0.3 ns that every corner needs, and the fast corner
is quicker still.

Fix: the two middle inverters of the delay have 0.8 um channels. The sample_hold deck then gave 0.54 ns at typical
and -40 C and 0.75 ns at 125 C.

Runs: first clock-buffer check deck and sample_hold, typical, schematic.
