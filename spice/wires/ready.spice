* wire loads of one ready cell, 0.1 fF/um of Metal2 to Metal4 at minimum width
.subckt ready_wires ENOUT IDLE VSS
* enable to the next latch and ready cell, about 30 um
cen ENOUT VSS 3f
.ends
