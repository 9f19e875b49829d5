v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1000 lab=RDYB}
C {ipin.sym} -200 40 0 0 {name=p1001 lab=EN}
C {ipin.sym} -200 80 0 0 {name=p1002 lab=NEXT}
C {ipin.sym} -200 120 0 0 {name=p1003 lab=RST}
C {opin.sym} -200 160 0 0 {name=p1004 lab=ENOUT}
C {opin.sym} -200 200 0 0 {name=p1005 lab=READY}
C {iopin.sym} -200 240 0 0 {name=p1006 lab=IDLE}
C {iopin.sym} -200 280 0 0 {name=p1007 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p1008 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -30 0 2 {name=p1 sig_type=std_logic lab=READY}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 20 30 0 2 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 2 {name=p4 sig_type=std_logic lab=VSS}
T {ready out, drives done from cell 10 (20 fF)} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MAP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 440 30 0 2 {name=p5 sig_type=std_logic lab=READY}
C {lab_pin.sym} 400 0 0 0 {name=p6 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 440 -30 0 2 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 2 {name=p8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 2 {name=p9 sig_type=std_logic lab=R1}
C {lab_pin.sym} 820 0 0 0 {name=p10 sig_type=std_logic lab=READY}
C {lab_pin.sym} 860 30 0 2 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 2 {name=p12 sig_type=std_logic lab=VSS}
T {strong, so its on-resistance stays small against the resistor} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 30 0 2 {name=p13 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1240 0 0 0 {name=p14 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1280 -30 0 2 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 2 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RD w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=p17 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1680 30 0 0 {name=p18 sig_type=std_logic lab=RC}
T {about 52 kohm} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CD model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=p19 sig_type=std_logic lab=RC}
C {lab_pin.sym} 2100 30 0 0 {name=p20 sig_type=std_logic lab=VSS}
T {about 31 fF: rc of about 1.7 ns at fast, so the msb step has settled when the next latch fires; spread set by the resistor and cap corners} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MD2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 230 0 2 {name=p21 sig_type=std_logic lab=R2}
C {lab_pin.sym} -20 260 0 0 {name=p22 sig_type=std_logic lab=RC}
C {lab_pin.sym} 20 290 0 2 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 2 {name=p24 sig_type=std_logic lab=VSS}
T {narrow, little crowbar current on the slow ramp} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 290 0 2 {name=p25 sig_type=std_logic lab=R2}
C {lab_pin.sym} 400 260 0 0 {name=p26 sig_type=std_logic lab=RC}
C {lab_pin.sym} 440 230 0 2 {name=p27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 260 0 2 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 230 0 2 {name=p29 sig_type=std_logic lab=R3}
C {lab_pin.sym} 820 260 0 0 {name=p30 sig_type=std_logic lab=R2}
C {lab_pin.sym} 860 290 0 2 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 2 {name=p32 sig_type=std_logic lab=VSS}
T {squares up the rc ramp} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MD3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 290 0 2 {name=p33 sig_type=std_logic lab=R3}
C {lab_pin.sym} 1240 260 0 0 {name=p34 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1280 230 0 2 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 260 0 2 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 230 0 2 {name=p37 sig_type=std_logic lab=ENOUT}
C {lab_pin.sym} 1660 260 0 0 {name=p38 sig_type=std_logic lab=R3}
C {lab_pin.sym} 1700 290 0 2 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 260 0 2 {name=p40 sig_type=std_logic lab=VSS}
T {enable out} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 230 0 2 {name=p41 sig_type=std_logic lab=ENOUT}
C {lab_pin.sym} 2080 260 0 0 {name=p42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2120 290 0 2 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 260 0 2 {name=p44 sig_type=std_logic lab=VSS}
T {forces the enable low at once in track} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=ME3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 550 0 2 {name=p45 sig_type=std_logic lab=E}
C {lab_pin.sym} -20 520 0 0 {name=p46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 490 0 2 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 2 {name=p48 sig_type=std_logic lab=VDD}
T {nor pull-up} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=ME4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 550 0 2 {name=p49 sig_type=std_logic lab=ENOUT}
C {lab_pin.sym} 400 520 0 0 {name=p50 sig_type=std_logic lab=R3}
C {lab_pin.sym} 440 490 0 2 {name=p51 sig_type=std_logic lab=E}
C {lab_pin.sym} 440 520 0 2 {name=p52 sig_type=std_logic lab=VDD}
T {nor pull-up} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 490 0 2 {name=p53 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 820 520 0 0 {name=p54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 550 0 2 {name=p55 sig_type=std_logic lab=K}
C {lab_pin.sym} 860 520 0 2 {name=p56 sig_type=std_logic lab=VSS}
T {pulls idle low while this latch is enabled and undecided} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 490 0 2 {name=p57 sig_type=std_logic lab=K}
C {lab_pin.sym} 1240 520 0 0 {name=p58 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1280 550 0 2 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 520 0 2 {name=p60 sig_type=std_logic lab=VSS}
T {pull-down stack} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1700 550 0 2 {name=p61 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1660 520 0 0 {name=p62 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1700 490 0 2 {name=p63 sig_type=std_logic lab=U}
C {lab_pin.sym} 1700 520 0 2 {name=p64 sig_type=std_logic lab=VDD}
T {pulls idle high from this decision until the next enable} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MU2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2120 550 0 2 {name=p65 sig_type=std_logic lab=U}
C {lab_pin.sym} 2080 520 0 0 {name=p66 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 2120 490 0 2 {name=p67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 520 0 2 {name=p68 sig_type=std_logic lab=VDD}
T {pull-up stack} 2160 560 0 0 0.2 0.2 {}
