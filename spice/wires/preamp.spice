* wire loads of the preamplifier, 0.1 fF/um of Metal2 to Metal4 at minimum width
.subckt preamp_wires TOPP TOPN START IDLE XP XN VSS
* top-plate spine to the input pair, about 60 um
ctopp TOPP VSS 6f
ctopn TOPN VSS 6f
* start line from the clock buffer, about 100 um
cstart START VSS 10f
* idle line along the ten ready cells, about 250 um
cidle IDLE VSS 25f
* outputs run along the row of ten latches, about 250 um each, kept symmetric
cxp XP VSS 25f
cxn XN VSS 25f
.ends
