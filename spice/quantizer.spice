* pin      | driven by
* Pk, k<10 | latch k, inverter on node B, which XN pulls down: high when TOPP was above TOPN
* Nk, k<10 | latch k, inverter on node A, which XP pulls down: high when TOPN was above TOPP
* D(10-k)  | latch k, two inverters behind Pk, same sense as Pk
* DONE     | ready cell 10, the enable it would give an eleventh latch
*
* Pk drives the P-array driver of bit k and Nk the N-array driver. The input pair inverts:
* XP, the drain under TOPP, rises slower when TOPP is higher. RST is the track phase.
*
* Each latch's ready starts its own RC delay through RDk. The resistor sets the delay of each bit,
* because the DAC step to settle halves from bit to bit while the capacitor in the ready cell stays.
.subckt quantizer TOPP TOPN RST START
+ P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 P9 N9
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

xpre TOPP TOPN START IDLE XP XN VDD VSS preamp

xl1 XP XN START P1 N1 D9 RDY1 RDYB1 IDLE VDD VSS latch
xrd1 RDY1 RC1 VSS rppd w=0.5e-6 l=50e-6 m=1 b=0
xr1 RC1 RST RDYB1 EN2 EN2 IDLE VDD VSS ready

xl2 XP XN EN2 P2 N2 D8 RDY2 RDYB2 IDLE VDD VSS latch
xrd2 RDY2 RC2 VSS rppd w=0.5e-6 l=45e-6 m=1 b=0
xr2 RC2 RST RDYB2 EN3 EN3 IDLE VDD VSS ready

xl3 XP XN EN3 P3 N3 D7 RDY3 RDYB3 IDLE VDD VSS latch
xrd3 RDY3 RC3 VSS rppd w=0.5e-6 l=45e-6 m=1 b=0
xr3 RC3 RST RDYB3 EN4 EN4 IDLE VDD VSS ready

xl4 XP XN EN4 P4 N4 D6 RDY4 RDYB4 IDLE VDD VSS latch
xrd4 RDY4 RC4 VSS rppd w=0.5e-6 l=45e-6 m=1 b=0
xr4 RC4 RST RDYB4 EN5 EN5 IDLE VDD VSS ready

xl5 XP XN EN5 P5 N5 D5 RDY5 RDYB5 IDLE VDD VSS latch
xrd5 RDY5 RC5 VSS rppd w=0.5e-6 l=42e-6 m=1 b=0
xr5 RC5 RST RDYB5 EN6 EN6 IDLE VDD VSS ready

xl6 XP XN EN6 P6 N6 D4 RDY6 RDYB6 IDLE VDD VSS latch
xrd6 RDY6 RC6 VSS rppd w=0.5e-6 l=42e-6 m=1 b=0
xr6 RC6 RST RDYB6 EN7 EN7 IDLE VDD VSS ready

xl7 XP XN EN7 P7 N7 D3 RDY7 RDYB7 IDLE VDD VSS latch
xrd7 RDY7 RC7 VSS rppd w=0.5e-6 l=42e-6 m=1 b=0
xr7 RC7 RST RDYB7 EN8 EN8 IDLE VDD VSS ready

xl8 XP XN EN8 P8 N8 D2 RDY8 RDYB8 IDLE VDD VSS latch
xrd8 RDY8 RC8 VSS rppd w=0.5e-6 l=42e-6 m=1 b=0
xr8 RC8 RST RDYB8 EN9 EN9 IDLE VDD VSS ready

xl9 XP XN EN9 P9 N9 D1 RDY9 RDYB9 IDLE VDD VSS latch
xrd9 RDY9 RC9 VSS rppd w=0.5e-6 l=42e-6 m=1 b=0
xr9 RC9 RST RDYB9 EN10 EN10 IDLE VDD VSS ready

* latch 10 drives no bit, so its delay only lets D0 settle before DONE, and its pull-up keeps the
* preamplifier in reset until the next track phase
xl10 XP XN EN10 P10 N10 D0 RDY10 RDYB10 IDLE VDD VSS latch
xrd10 RDY10 RC10 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
xr10 RC10 RST RDYB10 VSS DONE IDLE VDD VSS ready

.ends
