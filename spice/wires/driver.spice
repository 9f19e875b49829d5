* wire loads of one 32-unit driver cell, instantiated with the same m as its driver
.subckt driver_wires IN OUT VREF VSS
* share of the latch output route and gate strap, about 20 um
cin IN VSS 2f
* drain strap to the bit line, about 20 um
cout OUT VSS 2f
* share of the reference bus (2 fF) and of the n-well shared by a row of drivers, from the kit's well diode at 1 V reverse bias (0.04 fF/um2, 0.36 fF/um)
cvref VREF VSS 7.5f
.ends
