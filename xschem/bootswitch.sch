v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=IN}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=OTHER}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=TOP}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=PH}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=PHB}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSWITCH l=0.13u w=46u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.12p ad=8.74p ps=59.6u pd=49.8u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {below 30 ohm up to 1 V input at ss, 1.08 V, 125 C; minimum L leaks least} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDUMMY l=0.13u w=46u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.12p ad=8.74p ps=59.6u pd=49.8u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l4 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=OTHER}
C {devices/lab_pin.sym} 20 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {copy of MSWITCH, always off, so the other side sees the same leakage and feedthrough} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CBOOST1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=BOOST_BOTTOM}
T {4 x 0.39 pF: the gate keeps about 94% of VDD above the input} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CBOOST2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l10 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l11 sig_type=std_logic lab=BOOST_BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CBOOST3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l12 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l13 sig_type=std_logic lab=BOOST_BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CBOOST4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l14 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=BOOST_BOTTOM}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCHARGE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 230 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 820 170 0 0 {name=l18 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 820 200 0 0 {name=l19 sig_type=std_logic lab=BOOST_TOP}
T {refills BOOST_TOP to VDD well within the shortest hold} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MRESET l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 370 0 0 {name=l20 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} 780 400 0 0 {name=l21 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {bottom plate to VSS in hold; its pull on the plate also speeds the gate fall} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MINPUTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l24 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 430 0 0 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {clocked, opens before PHB rises so turn-off draws nothing from IN; 2 um holds the plate while the gate charges} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MINPUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 630 0 0 {name=l28 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} -20 600 0 0 {name=l29 sig_type=std_logic lab=TRACK_B}
C {devices/lab_pin.sym} 20 570 0 0 {name=l30 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {passes inputs above VDD - Vtn} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MTRACKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l32 sig_type=std_logic lab=TRACK_B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 830 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {local complement of PH, one gate ahead of PHB} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MTRACKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l36 sig_type=std_logic lab=TRACK_B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l37 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 970 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPASS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l41 sig_type=std_logic lab=PASS}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l42 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l43 sig_type=std_logic lab=BOOST_TOP}
T {connects the boosted plate to the gate in track} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPASSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l44 sig_type=std_logic lab=PASS}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l45 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {holds MPASS off in hold} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MPASSON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l48 sig_type=std_logic lab=PASS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l49 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l50 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {starts MPASS when PH rises} 1660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MPASSHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l52 sig_type=std_logic lab=PASS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l53 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l54 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {keeps PASS at the input so MPASS sees VDD, not VDD + VIN} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MPROTECT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 820 570 0 0 {name=l56 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 630 0 0 {name=l58 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 820 600 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {takes the boosted gate voltage off MPULLDOWN; twice its width keeps STACK up while GATE falls} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MPULLDOWN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 820 770 0 0 {name=l60 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 780 800 0 0 {name=l61 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {strong enough for a sharp sampling edge, weak enough to leave STACK up} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MSTACK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l64 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l65 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 820 970 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {parks STACK at VDD in track, so MPROTECT sees at most VIN drain to source} 860 980 0 0 0.2 0.2 {}
