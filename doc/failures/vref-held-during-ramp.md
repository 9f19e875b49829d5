# Integrator stalls while VREF is held low

Converter and threshold decks held VREF at 0 V until VDD had ramped, then raised it. A threshold round at
typical stopped at 4.8 ns with 'Timestep too small ... trouble with node "vref"', and the bench's rerun at
RELTOL 1e-4 tripled that round's time points (3,236 against about 1,100). With VREF still at 0 V the drivers'
PMOS wells and sources sit at the VREF node while their gates and drains follow the rising VDD.

Fix: VREF ramps from 0 to 1.0 V together with VDD over the same 10 ns, which is also how a reference buffer
on the sensor chip comes up. The same deck then ran to the end at RELTOL 1e-3 in 1,039 time points. A
300 fF capacitor on VREF also let it through, but that is not a load the macro has.
