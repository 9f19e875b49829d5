.subckt preamp TOPP TOPN START IDLE XP XN VDD VSS
XMP1 XP TOPP TAIL VDD sg13_lv_pmos w=60u l=0.13u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMC1 XP XN VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC2 XN XP VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
.ends preamp

.subckt latch XP XN EN RST P N D RDYB VDD VSS
XMI1 DA XP S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 DB XN S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends latch
