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
xpre_w TOPP TOPN START IDLE XP XN VSS preamp_wires

xl1 XP XN START RST P1 N1 D9 RDYB1 VDD VSS latch
xl1_w P1 N1 D9 RDYB1 VSS latch_wires
xr1 RDYB1 START EN2 RST EN2 READY1 IDLE VDD VSS ready
xr1_w EN2 IDLE VSS ready_wires

xl2 XP XN EN2 RST P2 N2 D8 RDYB2 VDD VSS latch
xl2_w P2 N2 D8 RDYB2 VSS latch_wires
xr2 RDYB2 EN2 EN3 RST EN3 READY2 IDLE VDD VSS ready
xr2_w EN3 IDLE VSS ready_wires

xl3 XP XN EN3 RST P3 N3 D7 RDYB3 VDD VSS latch
xl3_w P3 N3 D7 RDYB3 VSS latch_wires
xr3 RDYB3 EN3 EN4 RST EN4 READY3 IDLE VDD VSS ready
xr3_w EN4 IDLE VSS ready_wires

xl4 XP XN EN4 RST P4 N4 D6 RDYB4 VDD VSS latch
xl4_w P4 N4 D6 RDYB4 VSS latch_wires
xr4 RDYB4 EN4 EN5 RST EN5 READY4 IDLE VDD VSS ready
xr4_w EN5 IDLE VSS ready_wires

xl5 XP XN EN5 RST P5 N5 D5 RDYB5 VDD VSS latch
xl5_w P5 N5 D5 RDYB5 VSS latch_wires
xr5 RDYB5 EN5 EN6 RST EN6 READY5 IDLE VDD VSS ready
xr5_w EN6 IDLE VSS ready_wires

xl6 XP XN EN6 RST P6 N6 D4 RDYB6 VDD VSS latch
xl6_w P6 N6 D4 RDYB6 VSS latch_wires
xr6 RDYB6 EN6 EN7 RST EN7 READY6 IDLE VDD VSS ready
xr6_w EN7 IDLE VSS ready_wires

xl7 XP XN EN7 RST P7 N7 D3 RDYB7 VDD VSS latch
xl7_w P7 N7 D3 RDYB7 VSS latch_wires
xr7 RDYB7 EN7 EN8 RST EN8 READY7 IDLE VDD VSS ready
xr7_w EN8 IDLE VSS ready_wires

xl8 XP XN EN8 RST P8 N8 D2 RDYB8 VDD VSS latch
xl8_w P8 N8 D2 RDYB8 VSS latch_wires
xr8 RDYB8 EN8 EN9 RST EN9 READY8 IDLE VDD VSS ready
xr8_w EN9 IDLE VSS ready_wires

xl9 XP XN EN9 RST P9 N9 D1 RDYB9 VDD VSS latch
xl9_w P9 N9 D1 RDYB9 VSS latch_wires
xr9 RDYB9 EN9 EN10 RST EN10 READY9 IDLE VDD VSS ready
xr9_w EN10 IDLE VSS ready_wires

xl10 XP XN EN10 RST P10 N10 D0 RDYB10 VDD VSS latch
xl10_w P10 N10 D0 RDYB10 VSS latch_wires
xr10 RDYB10 EN10 VSS RST EN11 DONE IDLE VDD VSS ready
xr10_w EN11 IDLE VSS ready_wires

.ends

.include spice/wires/preamp.spice
.include spice/wires/latch.spice
.include spice/wires/ready.spice
