* wire loads of the clock buffer, 0.1 fF/um of Metal2 to Metal4 at minimum width
.subckt clkbuf_wires CLK PH PHB START VDD VSS
* pin to first inverter, about 50 um
cclk CLK VSS 5f
* both switches and the quantizer reset, about 300 um
cph PH VSS 30f
* both switches, about 150 um
cphb PHB VSS 15f
* quantizer start input, about 100 um
cstart START VSS 10f
.ends
