* foysar: 10-bit differential SAR converter
*
* pin     | function
* INP INN | differential input, 0.5 V common mode, 2 Vpp differential full scale
* CLK     | sample clock, high tracks, the falling edge samples
* VREF    | 1.0 V reference, supplies the DAC drivers
* D9..D0  | offset-binary code, D9 the first decision, 1 when INP was higher
* DONE    | rises after D0 is valid, low while tracking
.subckt foysar INP INN CLK VREF D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* clock and sampling
xclk CLK PH PHB START VDD VSS clkbuf
xclk_w CLK PH PHB START VDD VSS clkbuf_wires
xswp INP INN TOPP PH PHB VDD VSS VREF bootswitch
xswp_w INP INN TOPP PH PHB VDD VSS bootswitch_wires
xswn INN INP TOPN PH PHB VDD VSS VREF bootswitch
xswn_w INN INP TOPN PH PHB VDD VSS bootswitch_wires

* arrays
xdacp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS dac
xdacp_w TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS dac_wires
xdacn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS dac
xdacn_w TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS dac_wires

* quantizer; Pk is high when TOPP was higher at decision k and pulls the P bottom plate of its bit
xq TOPP TOPN PH START
+ P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 P9 N9
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS quantizer

* drivers, one cell drives 32 units; the bits below 32 units take one cell

xdrvp8 P1 BP8 VREF VSS driver m=8
xdrvp8_w P1 BP8 VREF VSS driver_wires m=8
xdrvn8 N1 BN8 VREF VSS driver m=8
xdrvn8_w N1 BN8 VREF VSS driver_wires m=8
xdrvp7 P2 BP7 VREF VSS driver m=4
xdrvp7_w P2 BP7 VREF VSS driver_wires m=4
xdrvn7 N2 BN7 VREF VSS driver m=4
xdrvn7_w N2 BN7 VREF VSS driver_wires m=4
xdrvp6 P3 BP6 VREF VSS driver m=2
xdrvp6_w P3 BP6 VREF VSS driver_wires m=2
xdrvn6 N3 BN6 VREF VSS driver m=2
xdrvn6_w N3 BN6 VREF VSS driver_wires m=2
xdrvp5 P4 BP5 VREF VSS driver m=1
xdrvp5_w P4 BP5 VREF VSS driver_wires m=1
xdrvn5 N4 BN5 VREF VSS driver m=1
xdrvn5_w N4 BN5 VREF VSS driver_wires m=1
xdrvp4 P5 BP4 VREF VSS driver m=1
xdrvp4_w P5 BP4 VREF VSS driver_wires m=1
xdrvn4 N5 BN4 VREF VSS driver m=1
xdrvn4_w N5 BN4 VREF VSS driver_wires m=1
xdrvp3 P6 BP3 VREF VSS driver m=1
xdrvp3_w P6 BP3 VREF VSS driver_wires m=1
xdrvn3 N6 BN3 VREF VSS driver m=1
xdrvn3_w N6 BN3 VREF VSS driver_wires m=1
xdrvp2 P7 BP2 VREF VSS driver m=1
xdrvp2_w P7 BP2 VREF VSS driver_wires m=1
xdrvn2 N7 BN2 VREF VSS driver m=1
xdrvn2_w N7 BN2 VREF VSS driver_wires m=1
xdrvp1 P8 BP1 VREF VSS driver m=1
xdrvp1_w P8 BP1 VREF VSS driver_wires m=1
xdrvn1 N8 BN1 VREF VSS driver m=1
xdrvn1_w N8 BN1 VREF VSS driver_wires m=1
xdrvp0 P9 BP0 VREF VSS driver m=1
xdrvp0_w P9 BP0 VREF VSS driver_wires m=1
xdrvn0 N9 BN0 VREF VSS driver m=1
xdrvn0_w N9 BN0 VREF VSS driver_wires m=1

.ends

.include spice/wires/clkbuf.spice
.include spice/wires/bootswitch.spice
.include spice/wires/dac.spice
.include spice/wires/driver.spice
