preamp gain at the moment latch 1 and latch 10 trigger, 1 mV input at 0.5 V and 0.02 V common mode
.include spice/quantizer.spice

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvref vref_src 0 {vref}
rvref vref_src vref 50

* track phase and start, 200 ps edges behind 50 ohm
vrst rst_src 0 pwl(0 0 1n {vdd} 30n {vdd} 30.2n 0 100n 0 100.2n {vdd} 130n {vdd} 130.2n 0 200n 0)
rrst rst_src rst 50
vstart start_src 0 pwl(0 0 30.5n 0 30.7n {vdd} 100n {vdd} 100.2n 0 130.5n 0 130.7n {vdd} 200n {vdd})
rstart start_src start 50

* +1 mV around 0.5 V, then around 0.02 V
vinp inp_src 0 pwl(0 0.5005 101n 0.5005 103n 0.0205)
vinn inn_src 0 pwl(0 0.4995 101n 0.4995 103n 0.0195)
rinp inp_src topp 100
rinn inn_src topn 100

* top-plate stand-in, 4 pF a side
xcp1 topp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcp2 topp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcp3 topp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcp4 topp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcn1 topn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcn2 topn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcn3 topn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcn4 topn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xq topp topn rst start p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 quantizer

* dac drivers of bits 1 to 9, each loaded by a slice of bottom plate
xdp1 p1 bp1 vref 0 driver
xdn1 n1 bn1 vref 0 driver
xdp2 p2 bp2 vref 0 driver
xdn2 n2 bn2 vref 0 driver
xdp3 p3 bp3 vref 0 driver
xdn3 n3 bn3 vref 0 driver
xdp4 p4 bp4 vref 0 driver
xdn4 n4 bn4 vref 0 driver
xdp5 p5 bp5 vref 0 driver
xdn5 n5 bn5 vref 0 driver
xdp6 p6 bp6 vref 0 driver
xdn6 n6 bn6 vref 0 driver
xdp7 p7 bp7 vref 0 driver
xdn7 n7 bn7 vref 0 driver
xdp8 p8 bp8 vref 0 driver
xdn8 n8 bn8 vref 0 driver
xdp9 p9 bp9 vref 0 driver
xdn9 n9 bn9 vref 0 driver
xbp1 bp1 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn1 bn1 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp2 bp2 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn2 bn2 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp3 bp3 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn3 bn3 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp4 bp4 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn4 bn4 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp5 bp5 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn5 bn5 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp6 bp6 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn6 bn6 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp7 bp7 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn7 bn7 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp8 bp8 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn8 bn8 0 cap_cmim w=8e-6 l=8e-6 m=1
xbp9 bp9 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn9 bn9 0 cap_cmim w=8e-6 l=8e-6 m=1

* pin loads, 20 fF each
xld9 d9 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld8 d8 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld7 d7 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld6 d6 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld5 d5 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld4 d4 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld3 d3 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld2 d2 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld1 d1 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xld0 d0 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xldone done 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

.control
save vdd start xq.xp xq.xn xq.xl1.a xq.xl1.b xq.xl10.a xq.xl10.b
tran 0.1n 200n

* a latch triggers when the faster of its nodes a and b has fallen to 0.7 vdd,
* where its cross-coupled pmos pair starts to regenerate
meas tran supply find v(vdd) at=20n
let level = 0.7 * supply
let low1 = (v(xq.xl1.a) + v(xq.xl1.b) - abs(v(xq.xl1.a) - v(xq.xl1.b))) / 2
let low10 = (v(xq.xl10.a) + v(xq.xl10.b) - abs(v(xq.xl10.a) - v(xq.xl10.b))) / 2
let diff = v(xq.xn) - v(xq.xp)
let middle = (v(xq.xn) + v(xq.xp)) / 2
let gain1 = 0
let gain10 = 0
let cm1 = 0
let cm10 = 0
let trig1 = -1
let trig10 = -1
meas tran trig1 when low1=level fall=1 from=31n to=99n
meas tran trig10 when low10=level fall=1 from=131n to=199n

* a missing trigger leaves the gain at zero, which fails the row
if trig1 gt 0
  meas tran out1 find diff at=trig1
  meas tran cm1 find middle at=trig1
  let gain1 = out1 / 1e-3
end
if trig10 gt 0
  meas tran out10 find diff at=trig10
  meas tran cm10 find middle at=trig10
  let gain10 = out10 / 1e-3
end
echo "gain_latch1 = $&gain1"
echo "gain_latch10 = $&gain10"
let cm1_mv = cm1 * 1e3
let cm10_mv = cm10 * 1e3
echo "output_cm_latch1_mv = $&cm1_mv"
echo "output_cm_latch10_mv = $&cm10_mv"
.endc
.end
