* Generated: the quantizer as layout/quantizer.tcl draws it, written by 'make netlists' at commit
* 6a42f50 from that commit's spice/quantizer.spice and the xschem cells preamp, latch and ready
* (sch_path lines removed). The converter has since moved to a leaner decision chain; this copy
* stays the drawing's schematic for LVS and extraction until the quantizer is drawn again.
*
* pin      | driven by
* Pk, k<10 | latch k, inverter on node B, which XN pulls down: high when TOPP was above TOPN
* Nk, k<10 | latch k, inverter on node A, which XP pulls down: high when TOPN was above TOPP
* D(10-k)  | latch k, second inverter on node B, same sense as Pk
* DONE     | ready cell 10, inverter on the ready of latch 10, which is taken from D0
*
* Pk drives the P-array driver of bit k and Nk the N-array driver. The input pair inverts:
* XP, the drain under TOPP, rises slower when TOPP is higher. RST is the track phase.
.subckt quantizer TOPP TOPN RST START
+ P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 P9 N9
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

xpre TOPP TOPN START IDLE XP XN VDD VSS preamp

xl1 XP XN START RST P1 N1 D9 RDYB1 VDD VSS latch
xr1 RDYB1 START EN2 RST EN2 READY1 IDLE VDD VSS ready

xl2 XP XN EN2 RST P2 N2 D8 RDYB2 VDD VSS latch
xr2 RDYB2 EN2 EN3 RST EN3 READY2 IDLE VDD VSS ready

xl3 XP XN EN3 RST P3 N3 D7 RDYB3 VDD VSS latch
xr3 RDYB3 EN3 EN4 RST EN4 READY3 IDLE VDD VSS ready

xl4 XP XN EN4 RST P4 N4 D6 RDYB4 VDD VSS latch
xr4 RDYB4 EN4 EN5 RST EN5 READY4 IDLE VDD VSS ready

xl5 XP XN EN5 RST P5 N5 D5 RDYB5 VDD VSS latch
xr5 RDYB5 EN5 EN6 RST EN6 READY5 IDLE VDD VSS ready

xl6 XP XN EN6 RST P6 N6 D4 RDYB6 VDD VSS latch
xr6 RDYB6 EN6 EN7 RST EN7 READY6 IDLE VDD VSS ready

xl7 XP XN EN7 RST P7 N7 D3 RDYB7 VDD VSS latch
xr7 RDYB7 EN7 EN8 RST EN8 READY7 IDLE VDD VSS ready

xl8 XP XN EN8 RST P8 N8 D2 RDYB8 VDD VSS latch
xr8 RDYB8 EN8 EN9 RST EN9 READY8 IDLE VDD VSS ready

xl9 XP XN EN9 RST P9 N9 D1 RDYB9 VDD VSS latch
xr9 RDYB9 EN9 EN10 RST EN10 READY9 IDLE VDD VSS ready

xl10 XP XN EN10 RST P10 N10 D0 RDYB10 VDD VSS latch
xr10 RDYB10 EN10 VSS RST EN11 DONE IDLE VDD VSS ready

.ends

.subckt preamp TOPP TOPN START IDLE XP XN VDD VSS
*.ipin TOPP
*.ipin TOPN
*.ipin START
*.iopin IDLE
*.opin XP
*.opin XN
*.iopin VDD
*.iopin VSS
XMP1 XP TOPP TAIL VDD sg13_lv_pmos w=60u l=0.13u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMP2 XN TOPN TAIL VDD sg13_lv_pmos w=60u l=0.13u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMT TAIL PRE VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR1 XP PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 XN PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 XP XN VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC2 XN XP VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMS IDLE START VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1N IDLEB IDLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1P IDLEB IDLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2N PRE IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2P PRE IDLEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEQ XP PRE XN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
.subckt latch XP XN EN RST P N D RDYB VDD VSS
*.ipin XP
*.ipin XN
*.ipin EN
*.ipin RST
*.opin P
*.opin N
*.opin D
*.opin RDYB
*.iopin VDD
*.iopin VSS
XMI1 DA XP S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2 DB XN S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT S FIRE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMS1 A FIRE DA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 B FIRE DB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 A FIREB DA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 B FIREB DB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1 DA FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ2 DB FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX1 A B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2 B A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR1 A EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH1 A B H VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 B A H VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF1 H RDY F VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF2 F RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOPN P B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOPP P B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMONN N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMONP N A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMODN D B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMODP D B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMODNN DN A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMODNP DN A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMY1 RDYB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMY2 RDYB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMY3 Y D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMY4 RDYB DN Y VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRDN RDY RDYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDP RDY RDYB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1 FIREB EN G VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2 G RDYB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3 FIREB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG4 FIREB RDYB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFIN FIRE FIREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFIP FIRE FIREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
.subckt ready RDYB EN NEXT RST ENOUT READY IDLE VDD VSS
*.ipin RDYB
*.ipin EN
*.ipin NEXT
*.ipin RST
*.opin ENOUT
*.opin READY
*.iopin IDLE
*.iopin VDD
*.iopin VSS
XMAN READY RDYB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAP READY RDYB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMD1N R1 READY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1P R1 READY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD R1 RC VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XCD RC VSS cap_cmim w=4.5e-6 l=4.5e-6 m=1
XMD2N R2 RC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2P R2 RC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3N R3 R2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3P R3 R2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XME1 ENOUT R3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME2 ENOUT RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME3 E RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME4 ENOUT R3 E VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK1 IDLE EN K VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK2 K RDYB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU1 IDLE RDYB U VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMU2 U NEXT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends
