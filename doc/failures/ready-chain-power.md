# Ready chain draws more than its share of power

With the first RC delay (18 kOhm and 0.1 pF behind a 4 um inverter) the ten ready cells drew 35 uA from VDD at the
typical corner, 42 uW at 10 MS/s, against 25 uW budgeted for latches, ready chain and driver gates together. A
split of the quantizer supply showed the preamplifier at 47 uA and the ten latches at 16 uA in the same conversion.
The charge goes into the delay capacitors, the crowbar current of the inverter behind each slow RC ramp, and the
IDLE line, which toggles ten times a conversion and carries an estimated 80 fF.

Fix, in part: a higher resistor with a quarter of the capacitance, a narrow inverter behind it and a smaller
driver in front. One ready cell now draws 141 fC a conversion instead of 174 fC, and the split run gives 22.9 uA
for the ready cells, 16.2 uA for the latches and 46.7 uA for the preamplifier (27, 19 and 56 uW). The ready chain
and latches together still exceed the 25 uW line of the power budget, while the preamplifier stays under its
80 uW.

Runs: the quantizer with a separate supply per block (one track phase and one conversion at 0.5 V common mode),
and the ready cell alone over one conversion cycle, typical, schematic.
