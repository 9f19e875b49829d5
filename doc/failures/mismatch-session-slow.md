# Mismatch bench in one session, unbracketed at slow

The mismatch bench was rebuilt so that its harness holds every converter instance in the
converter's order, a sample's rounds run in one ngspice session through the simulator's shared
library, and each round stops when DONE rises. Steering moved to one fixed 17 fF capacitor per latch
on each plate, driven by an inverter between a 0.45 V low level and a supply set for each round.
At typical and fast it agreed with the previous bench (36 of 40 brackets overlapping over two
samples each, the other four 0.0002 LSB apart) and took 7 to 11% fewer time points a round.

The clean-clone `make check` of commit 0e686bd then ran it on the leaner decision chain. At typical
every sample was bracketed in 2 or 3 rounds (2.1 to 4.4 CPU-minutes), but at slow 12 of the first 20
samples ended with 'thresholds not found within 0.5 lsb in 14 rounds', with some latches' brackets
still 0.7 to 0.9 LSB wide, so the threshold_spread row had no figure there. The bench had not been
run at slow before. The likely cause is the steering inverter's NMOS, whose source sits at 0.45 V, so
that at 1.08 V and -40 C it has about 0.6 V of gate drive and the plates may still move when the next
latch fires. This was not confirmed.

The bench went back to one ngspice process a round, with the previous harness, whose steering
capacitors are driven by DAC drivers from VREF. The in-order harness, the session and the stop at
DONE stay to be rebuilt with a steering drive that settles at slow.
