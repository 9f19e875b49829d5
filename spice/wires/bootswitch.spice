* wire loads of one bootswitch, 0.1 fF/um of Metal2 to Metal4 at minimum width
.subckt bootswitch_wires IN OTHER TOP PH PHB VDD VSS
* pin to main switch, about 100 um
cin IN VSS 10f
* cross route to the dummy of the other side, about 80 um
cother OTHER VSS 8f
* switch to the top-plate spine of the array, about 50 um
ctop TOP VSS 5f
.ends
