v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1000 lab=RC}
C {ipin.sym} -200 40 0 0 {name=p1001 lab=RST}
C {ipin.sym} -200 80 0 0 {name=p1002 lab=RDYB}
C {ipin.sym} -200 120 0 0 {name=p1003 lab=NEXT}
C {opin.sym} -200 160 0 0 {name=p1004 lab=ENOUT}
C {iopin.sym} -200 200 0 0 {name=p1005 lab=IDLE}
C {iopin.sym} -200 240 0 0 {name=p1006 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p1007 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 2 {name=p1 sig_type=std_logic lab=RC}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 30 0 2 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 2 {name=p4 sig_type=std_logic lab=VSS}
T {clears the delay at once in track} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MD1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 -30 0 2 {name=p5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 0 0 0 {name=p6 sig_type=std_logic lab=RC}
C {lab_pin.sym} 440 30 0 2 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 2 {name=p8 sig_type=std_logic lab=VSS}
T {long channel: out of weak inversion at slow, reads the rc ramp} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MD1P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 2 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=p10 sig_type=std_logic lab=RC}
C {lab_pin.sym} 860 30 0 2 {name=p11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 0 0 2 {name=p12 sig_type=std_logic lab=VDD}
T {long channel, light load on rc} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 -30 0 2 {name=p13 sig_type=std_logic lab=ENOUT}
C {lab_pin.sym} 1240 0 0 0 {name=p14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 30 0 2 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 2 {name=p16 sig_type=std_logic lab=VSS}
T {enable out, squares up the slow stage} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 -30 0 2 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=p18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 30 0 2 {name=p19 sig_type=std_logic lab=ENOUT}
C {lab_pin.sym} 1700 0 0 2 {name=p20 sig_type=std_logic lab=VDD}
T {pull-up of the enable} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2120 -30 0 2 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=p22 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 2120 30 0 2 {name=p23 sig_type=std_logic lab=U}
C {lab_pin.sym} 2120 0 0 2 {name=p24 sig_type=std_logic lab=VDD}
T {pulls idle high from this decision until the next enable} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MU2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 230 0 2 {name=p25 sig_type=std_logic lab=U}
C {lab_pin.sym} -20 260 0 0 {name=p26 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 20 290 0 2 {name=p27 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 20 260 0 2 {name=p28 sig_type=std_logic lab=VDD}
T {next enable on the idle side, so a finished cell adds no node to idle} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CD model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=p101 sig_type=std_logic lab=RC}
C {lab_pin.sym} 420 290 0 0 {name=p102 sig_type=std_logic lab=VSS}
T {about 65 fF, large against the wiring on rc; each bit's resistor is in the quantizer} 460 300 0 0 0.2 0.2 {}
