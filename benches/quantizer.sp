quantizer decides a held input ten times, both signs, at 0.5 V and 0.03 V common mode
.include spice/quantizer.spice

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvref vref_src 0 {vref}
rvref vref_src vref 50

* track phase and start, 200 ps edges behind 50 ohm
vrst rst_src 0 pwl(0 0 1n {vdd} 30n {vdd} 30.2n 0 100n 0 100.2n {vdd} 130n {vdd} 130.2n 0
+ 200n 0 200.2n {vdd} 230n {vdd} 230.2n 0 300n 0 300.2n {vdd} 330n {vdd} 330.2n 0 400n 0)
rrst rst_src rst 50
vstart start_src 0 pwl(0 0 30.5n 0 30.7n {vdd} 100n {vdd} 100.2n 0 130.5n 0 130.7n {vdd}
+ 200n {vdd} 200.2n 0 230.5n 0 230.7n {vdd} 300n {vdd} 300.2n 0 330.5n 0 330.7n {vdd} 400n {vdd})
rstart start_src start 50

* held input, +1 mV and -1 mV around 0.5 V, then around 0.03 V
vinp inp_src 0 pwl(0 0.5005 101n 0.5005 103n 0.4995 201n 0.4995 203n 0.0305 301n 0.0305 303n 0.0295)
vinn inn_src 0 pwl(0 0.4995 101n 0.4995 103n 0.5005 201n 0.5005 203n 0.0295 301n 0.0295 303n 0.0305)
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
save vdd vvdd#branch start done p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 d0 xq.xp xq.xn
+ xq.rdyb1 xq.rdyb2 xq.rdyb3 xq.rdyb4 xq.rdyb5 xq.rdyb6 xq.rdyb7 xq.rdyb8 xq.rdyb9 xq.rdyb10
tran 0.1n 400n

* analysis time of the run, in the log
rusage time

* decision times from start and signs, four cases
meas tran supply find v(vdd) at=20n
let half = supply / 2
let wrong = 0
let missing = 0
let decisions = 0
set cases = ( hi_pos hi_neg lo_pos lo_neg )
let expect = vector(4)
let expect[0] = 1
let expect[1] = -1
let expect[2] = 1
let expect[3] = -1
let c = 0
foreach case $cases
  let begin = 30e-9 + 100e-9 * c
  let finish = begin + 69e-9
  let tstart = -1
  meas tran tstart when v(start)=half rise=1 from=$&begin to=$&finish
  let k = 1
  while k le 10
    let tr = -1
    meas tran tr when v(xq.rdyb$&k)=half fall=1 from=$&begin to=$&finish
    if tr lt 0
      let missing = missing + 1
    else
      let dt = (tr - tstart) * 1e9
      echo "t{$&k}_$case = $&dt"
    end
    if k lt 10
      let vp = 0
      let vn = 0
      meas tran vp find v(p$&k) at=$&finish
      meas tran vn find v(n$&k) at=$&finish
      let sign = 0
      if vp gt half and vn lt half
        let sign = 1
      end
      if vn gt half and vp lt half
        let sign = -1
      end
    else
      * latch 10 has only its pin output
      let vd = 0
      meas tran vd find v(d0) at=$&finish
      let sign = -1
      if vd gt half
        let sign = 1
      end
    end
    if sign ne expect[c]
      let wrong = wrong + 1
    end
    echo "sign{$&k}_$case = $&sign"
    let decisions = decisions + 1
    let k = k + 1
  end
  let c = c + 1
end

* totals
echo "wrong_decisions = $&wrong"
echo "missing_decisions = $&missing"
let points = length(time) / decisions
echo "time_points_per_decision = $&points"

* supply power over the last three periods of 100 ns, each one track phase and one conversion
meas tran supply_current avg vvdd#branch from=100n to=400n
let power = -supply_current * supply * 1e6
echo "vdd_power_uw = $&power"
.endc
.end
