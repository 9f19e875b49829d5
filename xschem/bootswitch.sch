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
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSWITCH l=0.13u w=46u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.12p ad=8.74p ps=59.6u pd=49.8u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=SWITCH_GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {below 30 ohm up to 1 V input at ss, 1.08 V, 125 C; minimum L leaks least} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDUMMY l=0.13u w=46u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.12p ad=8.74p ps=59.6u pd=49.8u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l4 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=UNDER}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=OTHER}
C {devices/lab_pin.sym} 20 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {copy of MSWITCH, always off, so the other side sees the same leakage and feedthrough; its gate goes below VSS with the switch gate} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CBOOST1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=BOOST_TOP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=BOOST_BOTTOM}
T {4 x 0.39 pF: the switch gate keeps about 92% of VDD above the input} 860 -20 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MPASSON l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l48 sig_type=std_logic lab=PASS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l49 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l50 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {starts MPASS when PH rises; 3 um pulls PASS down before the bottom plate has risen, or at ss, -40 C and a 1.0 V input the boost capacitor empties through MCHARGE} 1660 580 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MLINKP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l68 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l69 sig_type=std_logic lab=BOOST_BOTTOM}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l70 sig_type=std_logic lab=SWITCH_GATE}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l71 sig_type=std_logic lab=GATE}
T {passes the boosted gate to the switch in track; 8 um keeps the switch gate close behind GATE at the sampling edge; well on GATE, which stays above SWITCH_GATE in hold} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MLINKN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l72 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l73 sig_type=std_logic lab=LINK_ON}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l74 sig_type=std_logic lab=SWITCH_GATE}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {pulls the switch gate to STACK at the sampling edge, 8 um so that the switch opens as fast as the boosted node falls; LINK_ON drops to UNDER before the kick} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MUNDERPROTECT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l76 sig_type=std_logic lab=SWITCH_GATE}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l78 sig_type=std_logic lab=UNDER_STACK}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {gate on VREF: VDD + VIN - VREF in track and VREF plus the underdrive in hold, both within VDD; carries only the kick} 2460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MUNDERSTACK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l80 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l81 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l82 sig_type=std_logic lab=UNDER_STACK}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l83 sig_type=std_logic lab=VREF}
T {parks UNDER_STACK at VREF in track} 2460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MUNDERPULL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l84 sig_type=std_logic lab=UNDER_STACK}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l85 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l86 sig_type=std_logic lab=UNDER}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {joins the switch gate to UNDER in hold; HOLD_REF rises once the switch gate is below VDD, so MUNDERPROTECT never sees VDD + VIN} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MUNDERRESET l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l89 sig_type=std_logic lab=LINK_ON}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l90 sig_type=std_logic lab=UNDER}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {UNDER at VSS in track and through the sampling edge; its gate follows UNDER in hold, so it leaks at zero gate voltage} 2460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CKICK1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l92 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l93 sig_type=std_logic lab=UNDER}
T {2 x 0.39 pF against about 0.2 pF on UNDER: the switch and dummy gates go about three quarters of VDD - VREF below VSS in hold} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=CKICK2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l94 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l95 sig_type=std_logic lab=UNDER}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MKICKUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l97 sig_type=std_logic lab=KICK_OFF}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l98 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {KICK at VDD in track} 3260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MKICKDOWN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l100 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l101 sig_type=std_logic lab=KICK_ON}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l102 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {KICK to VREF in hold, so the underdrive follows VDD - VREF and an input at VREF puts at most VDD across the off switch} 3260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MDELAYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l105 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l106 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {three minimum inverters hold off HOLD_REF until the switch gate is below VDD; long channels here coupled 0.25 V above VDD} 3260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MDELAYN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l108 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l109 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MHOLDREFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l112 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l113 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l114 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l115 sig_type=std_logic lab=VREF}
T {hold phase at VREF level for gates whose sources go below VSS} 3260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MHOLDREFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l116 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l117 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1400 0 0 {name=MLINKONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3220 1370 0 0 {name=l120 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l121 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 3220 1430 0 0 {name=l122 sig_type=std_logic lab=LINK_ON}
C {devices/lab_pin.sym} 3220 1400 0 0 {name=l123 sig_type=std_logic lab=VREF}
T {VREF in track, UNDER in hold; 2 um holds LINK_ON up while the switch gate falls past it} 3260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MLINKONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l124 sig_type=std_logic lab=LINK_ON}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l125 sig_type=std_logic lab=HOLD_REF}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l126 sig_type=std_logic lab=UNDER}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MKICKOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l129 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l130 sig_type=std_logic lab=KICK_OFF}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MKICKOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l132 sig_type=std_logic lab=KICK_OFF}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l133 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=MKICKONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l137 sig_type=std_logic lab=KICK_OFF}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l138 sig_type=std_logic lab=KICK_ON}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {long channel: the kick comes after LINK_ON has fallen} 4060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MKICKONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l140 sig_type=std_logic lab=KICK_ON}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l141 sig_type=std_logic lab=KICK_OFF}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MDELAY2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4020 770 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l145 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 4020 830 0 0 {name=l146 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MDELAY2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4020 970 0 0 {name=l148 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l149 sig_type=std_logic lab=DELAY1}
C {devices/lab_pin.sym} 4020 1030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1000 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=MDELAY3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4020 1170 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l153 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 4020 1230 0 0 {name=l154 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 4020 1200 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1400 0 0 {name=MDELAY3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4020 1370 0 0 {name=l156 sig_type=std_logic lab=DELAY3}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l157 sig_type=std_logic lab=DELAY2}
C {devices/lab_pin.sym} 4020 1430 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1400 0 0 {name=l159 sig_type=std_logic lab=VSS}
