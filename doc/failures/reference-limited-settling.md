# MSB settling limited by the reference source

The driver_settling bench (schematic) showed the top plate settling to 0.25 LSB in 1.36 ns after the MSB driver input crossed VDD/2 at the slow corner, 1.16 ns at typical, 1.02 ns at fast and 1.00 ns at fast_cold. The driver budget is 0.6 ns at every corner.

When the MSB bottom plate falls, the top plate falls by about 480 mV and pulls down every plate still held at VREF. About 1 pC must then come back through the 50 Ω source impedance of VREF, and it charges roughly 1.2 pF of array (255 units in series with the MSB plate and Cp) plus about 1 pF of driver gate and n-well on the VREF net. The resulting time constant is close to 190 ps at the slow corner, and the error needs about six of them to fall from 140 mV to 0.49 mV.

Wider drivers did not help. In an earlier state of the deck (14 µm preamplifier stand-ins, switches opened at 8 ns) the slow corner stayed between 1.32 and 1.41 ns for NMOS widths of 4 to 10 µm and PMOS widths of 8 to 14 µm per 32-unit cell, and with a 6 µm PMOS the top plate still moved by more than 0.12 mV between 2 and 3 ns after the edge. A wider PMOS adds gate capacitance to the same VREF net that it is meant to hold. Decoupling VREF inside the macro makes it worse, since the recovery time constant becomes 50 Ω times the decoupling capacitor, and about 1 nF would be needed before the droop alone falls below 0.25 LSB.

No fix was found inside the driver. With the same drivers the slow corner settles in 0.63 ns from a 0.1 Ω reference and in 0.74 ns from 10 Ω (the driver_settling deck with only the source resistor changed, run outside signoff). The ready delay, the reference source impedance or the 0.6 ns budget must change at the level above. The cell is kept at 6 µm NMOS and 10 µm PMOS per 32 units, which settled within 0.04 ns of the widest cell tried (10 µm and 14 µm) at two thirds of its input capacitance.
