driver settling of the msb and lsb bits on one array side
.include spice/wires/dac.spice
.include spice/wires/driver.spice

* supplies and reference
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vref vref_source 0 pwl(0 0 1n {vref})
rref vref_source vref 50

* track phase for the stand-in sampling switches, open at 14 ns
vtrack track_source 0 pwl(0 0 1n {vdd} 14n {vdd} 14.2n 0)
rtrack track_source track 50
vtrackb trackb_source 0 pwl(0 0 14n 0 14.2n {vdd})
rtrackb trackb_source trackb 50
vcm cm_source 0 pwl(0 0 1n 0.5)
rcmp cm_source cmp 100
rcmn cm_source cmn 100

* stand-in sampling switches
* at the slow corner they leave the top plate near 0.65 V, which only moves where the msb step lands
xswp_n topp track cmp vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswp_p topp trackb cmp vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswn_n topn track cmn vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xswn_p topn trackb cmn vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* preamplifier input gates, with the switches about 150 fF on each top plate
xpre_p vdd topp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpre_n vdd topn vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* arrays
xdacp topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vss dac
xdacp_wires topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vss dac_wires
xdacn topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss dac
xdacn_wires topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss dac_wires

* latch output inverters, msb edge at 16 ns and lsb edge at 21 ns
.subckt latch_inverter A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
vmsb msb_source 0 pwl(0 0 1n {vdd} 16n {vdd} 16.2n 0)
rmsb msb_source msb_a 50
xinv_msb msb_a msb_y vdd vss latch_inverter
vlsb lsb_source 0 pwl(0 0 1n {vdd} 21n {vdd} 21.2n 0)
rlsb lsb_source lsb_a 50
xinv_lsb lsb_a lsb_y vdd vss latch_inverter

* zero-volt current probes at the two driver inputs
vprobe_msb msb_y msb_in 0
vprobe_lsb lsb_y lsb_in 0

* p-side drivers, one 32-unit cell per m
xdp8 msb_in botp8 vref vss driver m=8
xdp8_wires msb_y botp8 vref vss driver_wires m=8
xdp7 vss botp7 vref vss driver m=4
xdp7_wires vss botp7 vref vss driver_wires m=4
xdp6 vss botp6 vref vss driver m=2
xdp6_wires vss botp6 vref vss driver_wires m=2
xdp5 vss botp5 vref vss driver m=1
xdp5_wires vss botp5 vref vss driver_wires m=1
xdp4 vss botp4 vref vss driver m=1
xdp4_wires vss botp4 vref vss driver_wires m=1
xdp3 vss botp3 vref vss driver m=1
xdp3_wires vss botp3 vref vss driver_wires m=1
xdp2 vss botp2 vref vss driver m=1
xdp2_wires vss botp2 vref vss driver_wires m=1
xdp1 vss botp1 vref vss driver m=1
xdp1_wires vss botp1 vref vss driver_wires m=1
xdp0 lsb_in botp0 vref vss driver m=1
xdp0_wires lsb_y botp0 vref vss driver_wires m=1

* n-side drivers, all holding their plates at vref
xdn8 vss botn8 vref vss driver m=8
xdn8_wires vss botn8 vref vss driver_wires m=8
xdn7 vss botn7 vref vss driver m=4
xdn7_wires vss botn7 vref vss driver_wires m=4
xdn6 vss botn6 vref vss driver m=2
xdn6_wires vss botn6 vref vss driver_wires m=2
xdn5 vss botn5 vref vss driver m=1
xdn5_wires vss botn5 vref vss driver_wires m=1
xdn4 vss botn4 vref vss driver m=1
xdn4_wires vss botn4 vref vss driver_wires m=1
xdn3 vss botn3 vref vss driver m=1
xdn3_wires vss botn3 vref vss driver_wires m=1
xdn2 vss botn2 vref vss driver m=1
xdn2_wires vss botn2 vref vss driver_wires m=1
xdn1 vss botn1 vref vss driver m=1
xdn1_wires vss botn1 vref vss driver_wires m=1
xdn0 vss botn0 vref vss driver m=1
xdn0_wires vss botn0 vref vss driver_wires m=1

* a third array alone, charged through 100 ohm, for its unit and total capacitance
vcap cap_source 0 pwl(0 0 2n 0 3n {vref})
rcap cap_source cap_top 100
vprobe_unit cap_unit 0 0
xdac_meas cap_top vss vss vss vss vss vss vss vss cap_unit vss dac

.control
save v(vdd) v(vref) v(vref_source) v(topp) v(msb_in) v(lsb_in) i(vprobe_msb) i(vprobe_lsb) i(vcap) i(vprobe_unit)
tran 10p 24n
let band = 0.25 * 1.953e-3

* a failed meas keeps the value it had, so every result starts from a value the checks reject
let vdd_level = -1
let vref_level = -1
let q_total = 0
let q_unit = 0
let tin_msb = -1
let thi_msb = -1
let tlo_msb = -1
let v0_msb = -1
let vfin_msb = -2
let vprev_msb = -3
let q_msb = 0
let tin_lsb = -1
let thi_lsb = -1
let tlo_lsb = -1
let v0_lsb = -1
let vfin_lsb = -2
let vprev_lsb = -3
let q_lsb = 0

* levels
meas tran vdd_level find v(vdd) at=5n
meas tran vref_level find v(vref_source) at=5n
let half = vdd_level / 2

* unit and total capacitance
meas tran q_total integ i(vcap) from=1.5n to=7n
meas tran q_unit integ i(vprobe_unit) from=1.5n to=7n

* msb step
meas tran tin_msb when v(msb_in)=half rise=1 from=15n to=18n
meas tran v0_msb find v(topp) at=15.9n
meas tran vfin_msb find v(topp) at=19n
meas tran vprev_msb find v(topp) at=18n
let hi_msb = vfin_msb + band
let lo_msb = vfin_msb - band
meas tran thi_msb when v(topp)=hi_msb cross=last from=15.9n to=19n
meas tran tlo_msb when v(topp)=lo_msb cross=last from=15.9n to=19n
let settle_msb = thi_msb - tin_msb
if tlo_msb gt thi_msb
  let settle_msb = tlo_msb - tin_msb
end
* input charge over the whole edge, so the gate-drain charge is counted in cin
meas tran q_msb integ i(vprobe_msb) from=15.9n to=18n

* lsb step
meas tran tin_lsb when v(lsb_in)=half rise=1 from=20n to=23n
meas tran v0_lsb find v(topp) at=20.9n
meas tran vfin_lsb find v(topp) at=24n
meas tran vprev_lsb find v(topp) at=23n
let hi_lsb = vfin_lsb + band
let lo_lsb = vfin_lsb - band
meas tran thi_lsb when v(topp)=hi_lsb cross=last from=20.9n to=24n
meas tran tlo_lsb when v(topp)=lo_lsb cross=last from=20.9n to=24n
let settle_lsb = thi_lsb - tin_lsb
if tlo_lsb gt thi_lsb
  let settle_lsb = tlo_lsb - tin_lsb
end
meas tran q_lsb integ i(vprobe_lsb) from=20.9n to=23n

* figures
let settle_msb_ns = settle_msb * 1e9
let settle_lsb_ns = settle_lsb * 1e9
let step_msb_mv = (v0_msb - vfin_msb) * 1e3
let step_lsb_mv = (v0_lsb - vfin_lsb) * 1e3
let cin_ff = abs(q_lsb) / vdd_level * 1e15
let cin_msb_ff = abs(q_msb) / vdd_level * 1e15
let cu_ff = abs(q_unit) / vref_level * 1e15
let ctotal_ff = abs(q_total) / vref_level * 1e15
* the msb step is vref * 256 cu / (ctotal + cp)
let cp_ff = 256 * cu_ff * vref_level / (step_msb_mv * 1e-3) - ctotal_ff

* each figure is printed only when every check passes; an error in a check leaves ok at 0
let ok = 0
if vdd_level gt 0 and vref_level gt 0 and cu_ff gt 0 and ctotal_ff gt 0
  if tin_msb gt 0 and settle_msb gt 0 and step_msb_mv gt 0 and abs(vfin_msb - vprev_msb) lt band / 4
    if tin_lsb gt 0 and settle_lsb gt 0 and step_lsb_mv gt 0 and abs(vfin_lsb - vprev_lsb) lt band / 4
      if cin_ff gt 0 and cin_msb_ff gt 0
        let ok = 1
      end
    end
  end
end
if ok eq 1
  echo "settle_msb_ns = $&settle_msb_ns"
  echo "settle_lsb_ns = $&settle_lsb_ns"
  echo "step_msb_mv = $&step_msb_mv"
  echo "step_lsb_mv = $&step_lsb_mv"
  echo "cin_ff = $&cin_ff"
  echo "cin_msb_ff = $&cin_msb_ff"
  echo "cu_ff = $&cu_ff"
  echo "ctotal_ff = $&ctotal_ff"
  echo "cp_ff = $&cp_ff"
else
  echo "error: a measurement failed or the top plate had not come to rest"
end
.endc
.end
