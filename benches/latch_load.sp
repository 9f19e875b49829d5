latch load on the preamplifier outputs when reset and after either decision

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvref vref_src 0 {vref}
rvref vref_src vref 50

* track phase and enable, 200 ps edges behind 50 ohm
vrst rst_src 0 pwl(0 0 1n {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 55n {vdd} 55.2n 0 72n 0)
rrst rst_src rst 50
ven en_src 0 pwl(0 0 21n 0 21.2n {vdd} 40n {vdd} 40.2n 0 56n 0 56.2n {vdd} 72n {vdd})
ren en_src en 50

* preamplifier outputs: the pulses that decide p at 21 ns and n at 56 ns, and a 0.4 V ramp on both
* at 28 ns (decided p), 45 ns (reset after a decision) and 63 ns (decided n)
vxp xp_src 0 pwl(0 0 28n 0 30n 0.4 32n 0.4 34n 0 45n 0 47n 0.4 49n 0.4 51n 0
+ 56.2n 0 57.2n 0.6 59n 0.6 60n 0 63n 0 65n 0.4 67n 0.4 69n 0 72n 0)
vxn xn_src 0 pwl(0 0 21.2n 0 22.2n 0.6 24n 0.6 25n 0 28n 0 30n 0.4 32n 0.4 34n 0
+ 45n 0 47n 0.4 49n 0.4 51n 0 63n 0 65n 0.4 67n 0.4 69n 0 72n 0)
rxp xp_src xp 100
rxn xn_src xn 100

xl xp xn en p n d rdy rdyb idle vdd 0 latch
xrd rdy rc 0 rppd w=0.5e-6 l=25e-6 m=1 b=0
xr rc rst rdyb enout enout idle vdd 0 ready
xdp p bp vref 0 driver
xdn n bn vref 0 driver
xbp bp 0 cap_cmim w=8e-6 l=8e-6 m=1
xbn bn 0 cap_cmim w=8e-6 l=8e-6 m=1
xld d 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

.control
save vdd xp xn p n vxp#branch vxn#branch
tran 0.05n 72n
meas tran supply find v(vdd) at=10n
let half = supply / 2

* decisions taken as intended
meas tran p_first find v(p) at=27n
meas tran n_first find v(n) at=27n
meas tran p_second find v(p) at=62n
meas tran n_second find v(n) at=62n
let states = 0
if p_first gt half and n_first lt half and n_second gt half and p_second lt half
  let states = 1
end
echo "states_ok = $&states"

* charge drawn by each output over a ramp, divided by the swing at the node
let qxp = -vxp#branch
let qxn = -vxn#branch
meas tran q1 integ qxp from=44.5n to=48.5n
meas tran q2 integ qxn from=44.5n to=48.5n
meas tran q3 integ qxp from=27.5n to=31.5n
meas tran q4 integ qxn from=27.5n to=31.5n
meas tran q5 integ qxp from=62.5n to=66.5n
meas tran q6 integ qxn from=62.5n to=66.5n
meas tran v1a find v(xp) at=44.5n
meas tran v1b find v(xp) at=48.5n
meas tran v2a find v(xn) at=44.5n
meas tran v2b find v(xn) at=48.5n
meas tran v3a find v(xp) at=27.5n
meas tran v3b find v(xp) at=31.5n
meas tran v4a find v(xn) at=27.5n
meas tran v4b find v(xn) at=31.5n
meas tran v5a find v(xp) at=62.5n
meas tran v5b find v(xp) at=66.5n
meas tran v6a find v(xn) at=62.5n
meas tran v6b find v(xn) at=66.5n
let c1 = q1 / (v1b - v1a) * 1e15
let c2 = q2 / (v2b - v2a) * 1e15
let c3 = q3 / (v3b - v3a) * 1e15
let c4 = q4 / (v4b - v4a) * 1e15
let c5 = q5 / (v5b - v5a) * 1e15
let c6 = q6 / (v6b - v6a) * 1e15
echo "c_xp_reset_ff = $&c1"
echo "c_xn_reset_ff = $&c2"
echo "c_xp_dec_p_ff = $&c3"
echo "c_xn_dec_p_ff = $&c4"
echo "c_xp_dec_n_ff = $&c5"
echo "c_xn_dec_n_ff = $&c6"

* largest difference between any two of the six
let largest = c1
let smallest = c1
if c2 gt largest
  let largest = c2
end
if c3 gt largest
  let largest = c3
end
if c4 gt largest
  let largest = c4
end
if c5 gt largest
  let largest = c5
end
if c6 gt largest
  let largest = c6
end
if c2 lt smallest
  let smallest = c2
end
if c3 lt smallest
  let smallest = c3
end
if c4 lt smallest
  let smallest = c4
end
if c5 lt smallest
  let smallest = c5
end
if c6 lt smallest
  let smallest = c6
end
let spread = largest - smallest
echo "c_imbalance_ff = $&spread"
.endc
.end
