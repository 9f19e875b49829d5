v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {drive for 32 units, msb instance takes m=8} -200 -140 0 0 0.2 0.2 {}
T {holds the other plates at vref while a bit steps, wider gives more gate load on vref} 90 -90 0 0 0.2 0.2 {}
T {pulls 32 units to vss, ng=2 shares the output diffusion} 90 40 0 0 0.2 0.2 {}
T {bulk on vref, the cell has no vdd pin} 90 -60 0 0 0.2 0.2 {}
