# Bench input changed before the slow conversion ended

The quantizer bench at the slow corner reported the tenth decision of the first case with the wrong sign. The
bench switched the input to the next case at 90 ns, but at the slow corner with 0.5 V common mode held for all ten
decisions the tenth decision came 64 ns after START, at about 95 ns, so latch 10 saw the next case's input.

Fix: the inputs change 1 ns after RST rises, inside the track phase, and the signs are read 1 ns before it.

Run: quantizer bench, slow, schematic (wrong_decisions went from 1 to 0 on the rerun).
