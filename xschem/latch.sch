v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1000 lab=XP}
C {ipin.sym} -200 40 0 0 {name=p1001 lab=XN}
C {ipin.sym} -200 80 0 0 {name=p1002 lab=EN}
C {opin.sym} -200 120 0 0 {name=p1003 lab=P}
C {opin.sym} -200 160 0 0 {name=p1004 lab=N}
C {opin.sym} -200 200 0 0 {name=p1005 lab=D}
C {opin.sym} -200 240 0 0 {name=p1006 lab=RDY}
C {opin.sym} -200 280 0 0 {name=p1007 lab=RDYB}
C {iopin.sym} -200 320 0 0 {name=p1008 lab=IDLE}
C {iopin.sym} -200 360 0 0 {name=p1009 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p1010 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 2 {name=p1 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 30 0 2 {name=p3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 2 {name=p4 sig_type=std_logic lab=VSS}
T {input: 1 um2, faster than minimum length here, offset divided by the preamp gain} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 -30 0 2 {name=p5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 400 0 0 0 {name=p6 sig_type=std_logic lab=XN}
C {lab_pin.sym} 440 30 0 2 {name=p7 sig_type=std_logic lab=S}
C {lab_pin.sym} 440 0 0 2 {name=p8 sig_type=std_logic lab=VSS}
T {matched to mi1} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 860 -30 0 2 {name=p9 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 0 0 0 {name=p10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 30 0 2 {name=p11 sig_type=std_logic lab=T}
C {lab_pin.sym} 860 0 0 2 {name=p12 sig_type=std_logic lab=VSS}
T {tail, on at enable} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MT2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1280 -30 0 2 {name=p13 sig_type=std_logic lab=T}
C {lab_pin.sym} 1240 0 0 0 {name=p14 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1280 30 0 2 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 2 {name=p16 sig_type=std_logic lab=VSS}
T {tail off once ready} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 -30 0 2 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=p18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 30 0 2 {name=p19 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 0 0 2 {name=p20 sig_type=std_logic lab=VDD}
T {parks the tail node at vdd before enable} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -30 0 2 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=p22 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 2120 30 0 2 {name=p23 sig_type=std_logic lab=S}
C {lab_pin.sym} 2120 0 0 2 {name=p24 sig_type=std_logic lab=VDD}
T {and after ready, so xp and xn see one load in every state} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 2 {name=p25 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 260 0 0 {name=p26 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 20 290 0 2 {name=p27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 260 0 2 {name=p28 sig_type=std_logic lab=VSS}
T {pass gate: the input drains leave a and b once ready} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 230 0 2 {name=p29 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 260 0 0 {name=p30 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 440 290 0 2 {name=p31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 440 260 0 2 {name=p32 sig_type=std_logic lab=VSS}
T {matched to ms1} 480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 230 0 2 {name=p33 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 260 0 0 {name=p34 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 860 290 0 2 {name=p35 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 260 0 2 {name=p36 sig_type=std_logic lab=VDD}
T {pmos half, carries the precharge to the input drains} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 230 0 2 {name=p37 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1240 260 0 0 {name=p38 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1280 290 0 2 {name=p39 sig_type=std_logic lab=B}
C {lab_pin.sym} 1280 260 0 2 {name=p40 sig_type=std_logic lab=VDD}
T {matched to ms3} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 230 0 2 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=p42 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1700 290 0 2 {name=p43 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1700 260 0 2 {name=p44 sig_type=std_logic lab=VDD}
T {parks the input drain at vdd once ready} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 230 0 2 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=p46 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 2120 290 0 2 {name=p47 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2120 260 0 2 {name=p48 sig_type=std_logic lab=VDD}
T {matched to mq1} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 490 0 2 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=p50 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 550 0 2 {name=p51 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 520 0 2 {name=p52 sig_type=std_logic lab=VDD}
T {regeneration} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 490 0 2 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 520 0 0 {name=p54 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 550 0 2 {name=p55 sig_type=std_logic lab=B}
C {lab_pin.sym} 440 520 0 2 {name=p56 sig_type=std_logic lab=VDD}
T {matched to mx1} 480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 490 0 2 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=p58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 550 0 2 {name=p59 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 520 0 2 {name=p60 sig_type=std_logic lab=VDD}
T {precharge until enabled} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 490 0 2 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 520 0 0 {name=p62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 550 0 2 {name=p63 sig_type=std_logic lab=B}
C {lab_pin.sym} 1280 520 0 2 {name=p64 sig_type=std_logic lab=VDD}
T {matched to mr1} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 490 0 2 {name=p65 sig_type=std_logic lab=A}
C {lab_pin.sym} 1660 520 0 0 {name=p66 sig_type=std_logic lab=B}
C {lab_pin.sym} 1700 550 0 2 {name=p67 sig_type=std_logic lab=H}
C {lab_pin.sym} 1700 520 0 2 {name=p68 sig_type=std_logic lab=VSS}
T {hold pair, keeps the state while the preamp resets} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 490 0 2 {name=p69 sig_type=std_logic lab=B}
C {lab_pin.sym} 2080 520 0 0 {name=p70 sig_type=std_logic lab=A}
C {lab_pin.sym} 2120 550 0 2 {name=p71 sig_type=std_logic lab=H}
C {lab_pin.sym} 2120 520 0 2 {name=p72 sig_type=std_logic lab=VSS}
T {matched to mh1} 2160 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 2 {name=p73 sig_type=std_logic lab=H}
C {lab_pin.sym} -20 780 0 0 {name=p74 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 810 0 2 {name=p75 sig_type=std_logic lab=F}
C {lab_pin.sym} 20 780 0 2 {name=p76 sig_type=std_logic lab=VSS}
T {hold footer, on once ready} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 750 0 2 {name=p77 sig_type=std_logic lab=F}
C {lab_pin.sym} 400 780 0 0 {name=p78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 810 0 2 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 780 0 2 {name=p80 sig_type=std_logic lab=VSS}
T {off before enable, so the precharge never fights the hold pair} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MYN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 750 0 2 {name=p81 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 820 780 0 0 {name=p82 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 810 0 2 {name=p83 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 780 0 2 {name=p84 sig_type=std_logic lab=VSS}
T {ready nand on a and b, weak stack} 900 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MYN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 750 0 2 {name=p85 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1240 780 0 0 {name=p86 sig_type=std_logic lab=B}
C {lab_pin.sym} 1280 810 0 2 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 780 0 2 {name=p88 sig_type=std_logic lab=VSS}
T {nand stack} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MYP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 750 0 2 {name=p89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 780 0 0 {name=p90 sig_type=std_logic lab=A}
C {lab_pin.sym} 1700 810 0 2 {name=p91 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1700 780 0 2 {name=p92 sig_type=std_logic lab=VDD}
T {strong pull-up: ready trips early on the falling node} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MYP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 750 0 2 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=p94 sig_type=std_logic lab=B}
C {lab_pin.sym} 2120 810 0 2 {name=p95 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2120 780 0 2 {name=p96 sig_type=std_logic lab=VDD}
T {matched to myp1} 2160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1010 0 2 {name=p97 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} -20 1040 0 0 {name=p98 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 1070 0 2 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 2 {name=p100 sig_type=std_logic lab=VSS}
T {ready inverter: tail, pass gates, parks and idle} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 1010 0 2 {name=p101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1040 0 0 {name=p102 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 440 1070 0 2 {name=p103 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 440 1040 0 2 {name=p104 sig_type=std_logic lab=VDD}
T {pull-up of the ready inverter} 480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 1010 0 2 {name=p105 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 1040 0 0 {name=p106 sig_type=std_logic lab=B}
C {lab_pin.sym} 860 1070 0 2 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1040 0 2 {name=p108 sig_type=std_logic lab=VSS}
T {drives the p-array driver, 45 to 360 fF} 900 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 1010 0 2 {name=p109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1040 0 0 {name=p110 sig_type=std_logic lab=B}
C {lab_pin.sym} 1280 1070 0 2 {name=p111 sig_type=std_logic lab=P}
C {lab_pin.sym} 1280 1040 0 2 {name=p112 sig_type=std_logic lab=VDD}
T {pull-up of p} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 1010 0 2 {name=p113 sig_type=std_logic lab=N}
C {lab_pin.sym} 1660 1040 0 0 {name=p114 sig_type=std_logic lab=A}
C {lab_pin.sym} 1700 1070 0 2 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1040 0 2 {name=p116 sig_type=std_logic lab=VSS}
T {drives the n-array driver, matched to mop} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 1010 0 2 {name=p117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1040 0 0 {name=p118 sig_type=std_logic lab=A}
C {lab_pin.sym} 2120 1070 0 2 {name=p119 sig_type=std_logic lab=N}
C {lab_pin.sym} 2120 1040 0 2 {name=p120 sig_type=std_logic lab=VDD}
T {pull-up of n} 2160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MOXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1270 0 2 {name=p121 sig_type=std_logic lab=DX}
C {lab_pin.sym} -20 1300 0 0 {name=p122 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 1330 0 2 {name=p123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 2 {name=p124 sig_type=std_logic lab=VSS}
T {pin buffer reads p, so a and b carry the same load} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MOXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 1270 0 2 {name=p125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=p126 sig_type=std_logic lab=P}
C {lab_pin.sym} 440 1330 0 2 {name=p127 sig_type=std_logic lab=DX}
C {lab_pin.sym} 440 1300 0 2 {name=p128 sig_type=std_logic lab=VDD}
T {pull-up of the pin buffer} 480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MODN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 860 1270 0 2 {name=p129 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 1300 0 0 {name=p130 sig_type=std_logic lab=DX}
C {lab_pin.sym} 860 1330 0 2 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1300 0 2 {name=p132 sig_type=std_logic lab=VSS}
T {pin copy of p, 20 fF and wire} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MODP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1280 1270 0 2 {name=p133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1300 0 0 {name=p134 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1280 1330 0 2 {name=p135 sig_type=std_logic lab=D}
C {lab_pin.sym} 1280 1300 0 2 {name=p136 sig_type=std_logic lab=VDD}
T {pull-up of d} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 1270 0 2 {name=p137 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1660 1300 0 0 {name=p138 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 1330 0 2 {name=p139 sig_type=std_logic lab=K}
C {lab_pin.sym} 1700 1300 0 2 {name=p140 sig_type=std_logic lab=VSS}
T {pulls idle low while enabled and undecided} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 1270 0 2 {name=p141 sig_type=std_logic lab=K}
C {lab_pin.sym} 2080 1300 0 0 {name=p142 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 2120 1330 0 2 {name=p143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1300 0 2 {name=p144 sig_type=std_logic lab=VSS}
T {pull-down stack} 2160 1340 0 0 0.2 0.2 {}
