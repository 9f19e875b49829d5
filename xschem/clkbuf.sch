v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=CLK}
C {devices/opin.sym} -400 40 0 0 {name=p1 lab=PH}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=PHB}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=START}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {small input load behind the 50 ohm source} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MIN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 330 0 0 {name=l8 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {clock again, for the hold gate} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MIN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 390 0 0 {name=l12 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MTRACKPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=TRACK_SERIES}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {PH waits for PHB low} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MTRACKPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 150 0 0 {name=l20 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 780 120 0 0 {name=l21 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 820 90 0 0 {name=l22 sig_type=std_logic lab=TRACK_SERIES}
C {devices/lab_pin.sym} 820 120 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MTRACKNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 210 0 0 {name=l24 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 780 240 0 0 {name=l25 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 270 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 240 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MTRACKNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 330 0 0 {name=l28 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 780 360 0 0 {name=l29 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 820 390 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 360 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MHOLDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 630 0 0 {name=l32 sig_type=std_logic lab=HOLD_SERIES}
C {devices/lab_pin.sym} 780 600 0 0 {name=l33 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 820 570 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {PHB waits for PH low} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=MHOLDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 750 0 0 {name=l36 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 780 720 0 0 {name=l37 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 820 690 0 0 {name=l38 sig_type=std_logic lab=HOLD_SERIES}
C {devices/lab_pin.sym} 820 720 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=MHOLDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 810 0 0 {name=l40 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 780 840 0 0 {name=l41 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 820 870 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 840 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MHOLDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 820 930 0 0 {name=l44 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 780 960 0 0 {name=l45 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 820 990 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 960 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPH1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l48 sig_type=std_logic lab=PH_PRE}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l49 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {pre-driver, a third of the output stage} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MPH1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l52 sig_type=std_logic lab=PH_PRE}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l53 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPH2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l56 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l57 sig_type=std_logic lab=PH_PRE}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {about 150 fF: both switches, quantizer reset, wiring} 1660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MPH2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l60 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l61 sig_type=std_logic lab=PH_PRE}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPHB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l64 sig_type=std_logic lab=PHB_PRE}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l65 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {pre-driver, a third of the output stage} 1660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MPHB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l68 sig_type=std_logic lab=PHB_PRE}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l69 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPHB2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l72 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l73 sig_type=std_logic lab=PHB_PRE}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {pull-down gates of both switches} 1660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MPHB2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l76 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1580 1020 0 0 {name=l77 sig_type=std_logic lab=PHB_PRE}
C {devices/lab_pin.sym} 1620 1050 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1020 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MDELAY1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l80 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l81 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {minimum, light load on PHB} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MDELAY1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l84 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l85 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MDELAY2P l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l88 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l89 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {long channels: START comes at least 0.3 ns after the switch gates have fallen} 2460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MDELAY2N l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l92 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l93 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MDELAY3P l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l96 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l97 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {second long stage of the delay} 2460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 720 0 0 {name=MDELAY3N l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l100 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l101 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MSTARTPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l104 sig_type=std_logic lab=START_SERIES}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l105 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {falls one gate after PHB, rises after the delay} 2460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1020 0 0 {name=MSTARTPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l108 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2380 1020 0 0 {name=l109 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l110 sig_type=std_logic lab=START_SERIES}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1140 0 0 {name=MSTARTNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 1110 0 0 {name=l112 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2380 1140 0 0 {name=l113 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1140 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1260 0 0 {name=MSTARTNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l116 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2380 1260 0 0 {name=l117 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 2420 1290 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1260 0 0 {name=l119 sig_type=std_logic lab=VSS}
