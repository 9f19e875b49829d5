* wire loads of one latch, 0.1 fF/um of Metal2 to Metal4 at minimum width
.subckt latch_wires P N D RDYB VSS
* to the bit's P and N drivers, about 40 um each
cp P VSS 4f
cn N VSS 4f
* to the pin ring, about 150 um
cd D VSS 15f
* to the ready cell beside the latch, about 20 um
crdyb RDYB VSS 2f
.ends
