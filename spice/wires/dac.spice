* wire loads of one array side, 0.1 fF/um of routing at minimum width
.subckt dac_wires TOP BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 VSS
* top-plate spine to the switch and preamplifier inputs, about 120 um
ctop TOP VSS 12f
* metal5 bottom plate of each unit (3.5 um square, 0.09 fF area and 0.38 fF edge) plus about 100 um of bit line
cbot8 BOT8 VSS 130f
cbot7 BOT7 VSS 70f
cbot6 BOT6 VSS 40f
cbot5 BOT5 VSS 25f
cbot4 BOT4 VSS 18f
cbot3 BOT3 VSS 14f
cbot2 BOT2 VSS 12f
cbot1 BOT1 VSS 11f
cbot0 BOT0 VSS 10.5f
.ends
