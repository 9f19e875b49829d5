v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1000 lab=TOPP}
C {ipin.sym} -200 40 0 0 {name=p1001 lab=TOPN}
C {ipin.sym} -200 80 0 0 {name=p1002 lab=START}
C {iopin.sym} -200 120 0 0 {name=p1003 lab=IDLE}
C {opin.sym} -200 160 0 0 {name=p1004 lab=XP}
C {opin.sym} -200 200 0 0 {name=p1005 lab=XN}
C {iopin.sym} -200 240 0 0 {name=p1006 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p1007 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 20 30 0 2 {name=p1 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 20 -30 0 2 {name=p3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 2 {name=p4 sig_type=std_logic lab=VDD}
T {input pair: 10 um fingers (wider ones lose current), 45 to 55 fF on each top plate} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 440 30 0 2 {name=p5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 400 0 0 0 {name=p6 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 440 -30 0 2 {name=p7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 0 0 2 {name=p8 sig_type=std_logic lab=VDD}
T {matched to mp1} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MT l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 860 30 0 2 {name=p9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=p10 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 860 -30 0 2 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 2 {name=p12 sig_type=std_logic lab=VDD}
T {tail: limits current at low common mode, near a switch at 0.5 v and slow} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 -30 0 2 {name=p13 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1240 0 0 0 {name=p14 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1280 30 0 2 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 2 {name=p16 sig_type=std_logic lab=VSS}
T {reset: clears both outputs well inside the ready delay} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 -30 0 2 {name=p17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 0 0 0 {name=p18 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1700 30 0 2 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 2 {name=p20 sig_type=std_logic lab=VSS}
T {matched to mr1} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MC1 l=0.2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 2120 -30 0 2 {name=p21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2080 0 0 0 {name=p22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2120 30 0 2 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 2 {name=p24 sig_type=std_logic lab=VSS}
T {cross-coupled: holds the output common mode below the tail at fast and regenerates} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC2 l=0.2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 230 0 2 {name=p25 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 260 0 0 {name=p26 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 290 0 2 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 2 {name=p28 sig_type=std_logic lab=VSS}
T {matched to mc1} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 290 0 2 {name=p29 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 400 260 0 0 {name=p30 sig_type=std_logic lab=START}
C {lab_pin.sym} 440 230 0 2 {name=p31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 260 0 2 {name=p32 sig_type=std_logic lab=VDD}
T {holds idle high until start} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 230 0 2 {name=p33 sig_type=std_logic lab=IDLEB}
C {lab_pin.sym} 820 260 0 0 {name=p34 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 860 290 0 2 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 2 {name=p36 sig_type=std_logic lab=VSS}
T {idle buffer} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 290 0 2 {name=p37 sig_type=std_logic lab=IDLEB}
C {lab_pin.sym} 1240 260 0 0 {name=p38 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1280 230 0 2 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 260 0 2 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 230 0 2 {name=p41 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1660 260 0 0 {name=p42 sig_type=std_logic lab=IDLEB}
C {lab_pin.sym} 1700 290 0 2 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 260 0 2 {name=p44 sig_type=std_logic lab=VSS}
T {drives the tail gate and both resets} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2120 290 0 2 {name=p45 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2080 260 0 0 {name=p46 sig_type=std_logic lab=IDLEB}
C {lab_pin.sym} 2120 230 0 2 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 260 0 2 {name=p48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MEQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 490 0 2 {name=p49 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 520 0 0 {name=p50 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 550 0 2 {name=p51 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 520 0 2 {name=p52 sig_type=std_logic lab=VSS}
T {equaliser: the dac step kicks xp and xn through the input pair while the resets hold them, 4 um leaves 0.4 mV at the end of reset} 60 560 0 0 0.2 0.2 {}
