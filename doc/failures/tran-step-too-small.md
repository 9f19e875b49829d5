# Print step forced the time step

The quantizer bench first ran `tran 5p 400n`. ngspice caps its internal step at the print step when no maximum step
is given, so 400 ns took at least 80000 time points, and the run had not finished after 20 CPU minutes.

Fix: `tran 0.1n 400n`. The step control still places points on every edge. The same deck then took 304 s at the
typical corner with about 225 time points per decision.

Run: quantizer bench, typical, schematic.
