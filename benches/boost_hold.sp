boost capacitor life in long tracks, recharge in short holds, and droop in hold
.include spice/wires/clkbuf.spice
.include spice/wires/bootswitch.spice
.include spice/wires/dac.spice
.option reltol=1e-5
.param high=29.8n period=100n inp_start=1.0 inp_end=1.0 inn_start=0 inn_end=0 joined=1m apart=1T
+ test_level=0 test_r=1T

* supplies and reference
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 50

* clock, first track phase at 100 ns
vclk clk_source 0 pulse(0 {vdd} 100n 200p 200p {high} {period})
rclk clk_source clk 50

* inputs, moved 2 to 3 ns after the second sampling edge
vinp inp_source 0 pwl(0 {inp_start} 232n {inp_start} 233n {inp_end})
rinp inp_source inp 100
vinn inn_source 0 pwl(0 {inn_start} 232n {inn_start} 233n {inn_end})
rinn inn_source inn 100

* clock buffer and loads on its outputs
xclk clk ph phb start vdd vss clkbuf
xclk_wires clk ph phb start vdd vss clkbuf_wires
xrst_n vss ph vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrst_p vdd ph vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xstart_n vss start vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_p vdd start vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switches; a dummy tied to its own plate instead of the other input is out of the circuit
xswp inp other_p topp ph phb vdd vss vref bootswitch
xswp_wires inp inn topp ph phb vdd vss bootswitch_wires
rother_p other_p inn {joined}
rself_p other_p topp {apart}
xswn inn other_n topn ph phb vdd vss vref bootswitch
rother_n other_n inp {joined}
rself_n other_n topn {apart}
xswn_wires inn inp topn ph phb vdd vss bootswitch_wires

* current into the plate for the on-resistance runs, open otherwise
vtest test_source 0 {test_level}
rtest test_source topp {test_r}

* arrays and preamplifier gates
xdacp topp vref vref vref vref vref vref vref vref vref vss dac
xdacp_wires topp vref vref vref vref vref vref vref vref vref vss dac_wires
xdacn topn vref vref vref vref vref vref vref vref vref vss dac
xdacn_wires topn vref vref vref vref vref vref vref vref vref vss dac_wires
xpreamp_p vdd topp vdd vdd sg13_lv_pmos w=14u l=1u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xpreamp_n vdd topn vdd vdd sg13_lv_pmos w=14u l=1u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

.control
save v(vdd) v(inp) v(inn) v(topp) v(topn) v(xswp.switch_gate) v(xswn.switch_gate)

* long track with the inputs at 1.0 and 0 V
alterparam high = 40u
alterparam period = 100u
reset
tran 10n 40.1u
meas tran supply find v(vdd) at=90n
let limit = supply - 0.2
let boost_p = v(xswp.switch_gate) - v(inp)
let boost_n = v(xswn.switch_gate) - v(inn)
* first time below the limit; points above it are pushed 1 s out
let end_p = vecmin(time + (boost_p ge limit) + (time lt 110e-9))
let end_n = vecmin(time + (boost_n ge limit) + (time lt 110e-9))
let track_end = end_p
if end_n lt end_p
  let track_end = end_n
end
let track_max = (track_end - 100.1e-9) * 1e6
if track_end gt 0.5
  let track_max = 40
  echo "boost_hold: boost held for the whole 40 us"
end
echo "track_max_us = $&track_max"

* shortest hold that refills the boost capacitor, by bisection on the low time
alterparam high = 29.8n
set short = 0.5
set long = 70
foreach step 0 1 2 3 4 5 6 7 8 9
  set low = 70
  if $step gt 0
    let middle = ($short + $long) / 2
    set low = "$&middle"
  end
  let period = ($low + 30) * 1e-9
  let stop = 100e-9 + 3 * period + 26e-9
  let instant = 100e-9 + 3 * period + 25e-9
  set period = "$&period"
  set stop = "$&stop"
  set instant = "$&instant"
  alterparam period = $period
  reset
  tran 1n $stop
  let gate_p = -1
  let gate_n = -1
  meas tran gate_p find v(xswp.switch_gate) at=$instant
  meas tran gate_n find v(xswn.switch_gate) at=$instant
  meas tran in_p find v(inp) at=$instant
  meas tran in_n find v(inn) at=$instant
  let boost_p = gate_p - in_p
  let boost_n = gate_n - in_n
  if $step eq 0
    set reference_p = "$&boost_p"
    set reference_n = "$&boost_n"
  else
    set refilled = 0
    if boost_p gt $reference_p - 0.01
      if boost_n gt $reference_n - 0.01
        set refilled = 1
      end
    end
    if $refilled eq 1
      set long = $low
    else
      set short = $low
    end
  end
end
echo "boost_v = $reference_p"
echo "hold_min_ns = $long"

* largest voltage across two terminals of any device, inputs at 1.0 and 0 V
* every terminal pair of both switches: the boost network, then from 67 the two devices that join
* the switch gate to it, then from 79 the underdrive
alterparam period = 100n
reset
save all
tran 1n 330n
set first = ( topp xswp.switch_gate topp topp xswp.under topp vdd xswp.gate vdd xswp.boost_bottom phb
+ xswp.boost_bottom xswp.boost_bottom ph xswp.boost_bottom xswp.boost_bottom xswp.track_b xswp.track_b ph
+ xswp.track_b ph xswp.track_b xswp.gate xswp.pass xswp.pass xswp.pass xswp.pass xswp.gate vdd xswp.gate
+ xswp.stack xswp.stack phb topn xswn.switch_gate topn topn xswn.under topn vdd xswn.gate vdd
+ xswn.boost_bottom phb xswn.boost_bottom xswn.boost_bottom ph xswn.boost_bottom xswn.boost_bottom
+ xswn.track_b xswn.track_b ph xswn.track_b ph xswn.track_b xswn.gate xswn.pass xswn.pass xswn.pass xswn.pass
+ xswn.gate vdd xswn.gate xswn.stack xswn.stack phb xswp.switch_gate xswp.boost_bottom xswp.switch_gate
+ xswp.stack xswp.link_on xswp.stack xswn.switch_gate xswn.boost_bottom xswn.switch_gate xswn.stack
+ xswn.link_on xswn.stack xswp.switch_gate vref xswp.switch_gate xswp.under_stack xswp.hold_ref xswp.hold_ref
+ xswp.under_stack vss xswp.link_on vss xswp.kick xswp.kick_off xswp.kick vref xswp.kick_on vref xswp.delay1
+ phb xswp.delay1 phb xswp.delay1 xswp.hold_ref xswp.delay3 xswp.delay3 xswp.hold_ref xswp.link_on
+ xswp.link_on xswp.kick_off xswp.delay3 xswp.kick_off xswp.kick_on xswp.kick_on xswp.kick_on xswp.delay2
+ xswp.delay2 xswp.delay2 xswp.delay3 xswn.switch_gate vref xswn.switch_gate xswn.under_stack xswn.hold_ref
+ xswn.hold_ref xswn.under_stack vss xswn.link_on vss xswn.kick xswn.kick_off xswn.kick vref xswn.kick_on vref
+ xswn.delay1 phb xswn.delay1 phb xswn.delay1 xswn.hold_ref xswn.delay3 xswn.delay3 xswn.hold_ref xswn.link_on
+ xswn.link_on xswn.kick_off xswn.delay3 xswn.kick_off xswn.kick_on xswn.kick_on xswn.kick_on xswn.delay2
+ xswn.delay2 xswn.delay2 xswn.delay3 )
set second = ( xswp.switch_gate inp inp xswp.under other_p other_p xswp.gate xswp.boost_top xswp.boost_top phb
+ vss vss ph inp inp xswp.track_b inp ph vss vss vdd vdd xswp.pass xswp.boost_top ph vdd xswp.boost_bottom
+ xswp.boost_bottom xswp.stack xswp.stack phb vss vdd xswn.switch_gate inn inn xswn.under other_n other_n
+ xswn.gate xswn.boost_top xswn.boost_top phb vss vss ph inn inn xswn.track_b inn ph vss vss vdd vdd xswn.pass
+ xswn.boost_top ph vdd xswn.boost_bottom xswn.boost_bottom xswn.stack xswn.stack phb vss vdd
+ xswp.boost_bottom xswp.gate xswp.gate xswp.link_on xswp.switch_gate xswp.switch_gate xswn.boost_bottom
+ xswn.gate xswn.gate xswn.link_on xswn.switch_gate xswn.switch_gate vref xswp.under_stack xswp.under_stack
+ xswp.hold_ref vref xswp.under xswp.under xswp.link_on xswp.under xswp.under xswp.kick_off vdd vdd
+ xswp.kick_on xswp.kick xswp.kick phb vdd vdd vss vss xswp.delay3 vref vss vss xswp.hold_ref vref xswp.delay3
+ vdd vss xswp.kick_off vdd vss xswp.delay1 vdd vss xswp.delay2 vref xswn.under_stack xswn.under_stack
+ xswn.hold_ref vref xswn.under xswn.under xswn.link_on xswn.under xswn.under xswn.kick_off vdd vdd
+ xswn.kick_on xswn.kick xswn.kick phb vdd vdd vss vss xswn.delay3 vref vss vss xswn.hold_ref vref xswn.delay3
+ vdd vss xswn.kick_off vdd vss xswn.delay1 vdd vss xswn.delay2 )
let stress = 0
let stress_link = 0
let stress_underdrive = 0
let index = 1
while index <= 152
  let pair = vecmax(abs(v($first[$&index]) - v($second[$&index])))
  let stress = stress + (pair gt stress) * (pair - stress)
  if index gt 78
    let stress_underdrive = stress_underdrive + (pair gt stress_underdrive) * (pair - stress_underdrive)
  else
    if index gt 66
      let stress_link = stress_link + (pair gt stress_link) * (pair - stress_link)
    end
  end
  let index = index + 1
end
let stress_over = stress - v(vdd)[length(v(vdd)) - 1]
echo "stress_v = $&stress"
echo "stress_over_vdd_v = $&stress_over"
echo "stress_link_v = $&stress_link"
echo "stress_underdrive_v = $&stress_underdrive"
meas tran hold_gate_v find v(xswp.switch_gate) at=298n

* on-resistance late in track, 20 mV across the switch and 1 kohm
save v(inp) v(topp)
alterparam inn_start = 0.5
alterparam inn_end = 0.5
alterparam test_r = 1k
set ron_low = 1e9
set ron_high = 0
foreach level 0 0.25 0.5 0.75 1.0
  alterparam inp_start = $level
  alterparam inp_end = $level
  let test_level = $level + 0.02
  set test_level = "$&test_level"
  alterparam test_level = $test_level
  reset
  tran 1n 229n
  meas tran input find v(inp) at=228n
  meas tran plate find v(topp) at=228n
  let ron = (plate - input) / (($test_level - plate) / 1000)
  if ron lt $ron_low
    set ron_low = "$&ron"
  end
  if ron gt $ron_high
    set ron_high = "$&ron"
  end
end
let ron_ratio = $ron_high / $ron_low
echo "ron_max_ohm = $ron_high"
echo "ron_ratio = $&ron_ratio"
alterparam test_r = 1T

* droop of one plate over 60 ns, sampled at 0.02 V, its input then at 0.5 or 1.0 V
* and the other input at 0.5 V, with the dummy from the other input in and out
save v(topp)
alterparam inp_start = 0.02
alterparam inn_start = 0.02
alterparam inn_end = 0.5
set droop = 0
set droop_bare = 0
foreach level 0.5 1.0
  alterparam inp_end = $level
  foreach dummy 1 0
    if $dummy eq 1
      alterparam joined = 1m
      alterparam apart = 1T
    else
      alterparam joined = 1T
      alterparam apart = 1m
    end
    reset
    tran 1n 300n
    meas tran start_value find v(topp) at=238n
    meas tran end_value find v(topp) at=298n
    let change = abs(end_value - start_value) * 1e3
    if $dummy eq 1
      if change gt $droop
        set droop = "$&change"
      end
    else
      if change gt $droop_bare
        set droop_bare = "$&change"
      end
    end
  end
end
echo "droop_mv = $droop"
echo "droop_no_dummy_mv = $droop_bare"
.endc
.end
