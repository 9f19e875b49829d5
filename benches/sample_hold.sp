sample and hold of both bootstrapped switches into the arrays
.include spice/wires/clkbuf.spice
.include spice/wires/bootswitch.spice
.include spice/wires/dac.spice
.option reltol=1e-5
.param amp=0.5

* supplies and reference
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0
vref vref_source 0 {vref}
rref vref_source vref 50

* clock, 30 ns track in every 100 ns
vclk clk_source 0 pulse(0 {vdd} 100n 200p 200p 29.8n 100n)
rclk clk_source clk 50

* input at 63/128 of the sample rate
vinp inp_source 0 sin(0.5 {amp} 4.921875meg)
rinp inp_source inp 100
vinn inn_source 0 sin(0.5 {-amp} 4.921875meg)
rinn inn_source inn 100

* clock buffer
xclk clk ph phb start vdd vss clkbuf
xclk_wires clk ph phb start vdd vss clkbuf_wires

* switches, each with the dummy from the other input
xswp inp inn topp ph phb vdd vss vref bootswitch
xswp_wires inp inn topp ph phb vdd vss bootswitch_wires
xswn inn inp topn ph phb vdd vss vref bootswitch
xswn_wires inn inp topn ph phb vdd vss bootswitch_wires

* arrays, every bottom plate on the reference
xdacp topp vref vref vref vref vref vref vref vref vref vss dac
xdacp_wires topp vref vref vref vref vref vref vref vref vref vss dac_wires
xdacn topn vref vref vref vref vref vref vref vref vref vss dac
xdacn_wires topn vref vref vref vref vref vref vref vref vref vss dac_wires

* preamplifier input gates, about 150 fF each
xpreamp_p vdd topp vdd vdd sg13_lv_pmos w=14u l=1u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xpreamp_n vdd topn vdd vdd sg13_lv_pmos w=14u l=1u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* quantizer reset and start inputs
xrst_n vss ph vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrst_p vdd ph vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xstart_n vss start vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_p vdd start vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(topp) v(topn) v(start) v(xswp.switch_gate) v(xswn.switch_gate)

* full amplitude; the half-amplitude record that shows the spur is distortion runs outside CI
foreach amplitude 0.5
  alterparam amp = $amplitude
  reset
  set scale = full
  if $amplitude lt 0.3
    set scale = half
  end
  tran 1n 13.04u

  * held values 3 and 5 ns after the sampling edges of periods 2 to 129
  let difference = v(topp) - v(topn)
  let held = vector(128)
  let held_late = vector(128)
  let k = 0
  while k < 128
    let instant = 333.1e-9 + k * 100e-9
    let after = floor(mean(time lt instant) * length(time) + 0.5)
    let before = after - 1
    let fraction = (instant - time[before]) / (time[after] - time[before])
    let held[k] = difference[before] + fraction * (difference[after] - difference[before])
    let instant = instant + 2e-9
    let after = floor(mean(time lt instant) * length(time) + 0.5)
    let before = after - 1
    let fraction = (instant - time[before]) / (time[after] - time[before])
    let held_late[k] = difference[before] + fraction * (difference[after] - difference[before])
    let k = k + 1
  end
  let points = length(time)
  echo "tran_points_$scale = $&points"

  set transient = $curplot
  setplot new
  let sample = vector(128)
  let held = {$transient}.held
  wrdata held_{$scale}.txt held
  let held = {$transient}.held_late
  wrdata held_late_{$scale}.txt held
  setplot $transient
end

* start edge against the switch gates, last sampling edge
meas tran gate_p_fall when v(xswp.switch_gate)=0.1 fall=last
meas tran gate_n_fall when v(xswn.switch_gate)=0.1 fall=last
meas tran start_rise when v(start)=0.6 rise=last
let gate_fall = gate_p_fall
if gate_n_fall gt gate_p_fall
  let gate_fall = gate_n_fall
end
let start_margin = (start_rise - gate_fall) * 1e9
echo "start_margin_ns = $&start_margin"
.endc
.end
