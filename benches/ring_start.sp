ring start-up from the parked state and from a supply ramp
* Nothing sets an initial condition or adds noise, so each copy has to leave
* its start state by itself. Every source starts at zero, which keeps the
* operating point trivial.

.include "spice/ring.sp"

.param ramp_a=100p enable_a=1.5n ramp_b=2n
.param vctrl_mid={vdd/2}

* Copy a, parked while its supply comes up and enabled at 1.5 ns (band 16, mid-window vctrl)
vsup_a vdd_a 0 pwl(0 0 {ramp_a} {vdd})
ven_a en_a 0 pwl(0 0 {enable_a} 0 {enable_a+20p} {vdd})
vctrl_a vctrl_a 0 pwl(0 0 {ramp_a} {vctrl_mid})
vcentre_a vcentre_a 0 pwl(0 0 {ramp_a} {vctrl_mid})
xring_a vdd_a 0 en_a vctrl_a vcentre_a vdd_a 0 0 0 0 p0_a p45_a p90_a p135_a p180_a p225_a p270_a p315_a ring
xdelay0_a vdd_a 0 p0_a p180_a d0_a d180_a vdd_a 0 0 0 0 0 vdd_a 0 0 0 0 0 delay_pair
xdelay90_a vdd_a 0 p90_a p270_a d90_a d270_a vdd_a 0 0 0 0 0 vdd_a 0 0 0 0 0 delay_pair
xout0_a vdd_a 0 vdd_a d0_a d180_a out0_a out180_a vdd_a 0 0 0 0 0 vdd_a 0 0 0 0 0 output_pair
xout90_a vdd_a 0 vdd_a d90_a d270_a out90_a out270_a vdd_a 0 0 0 0 0 vdd_a 0 0 0 0 0 output_pair
Cout0_a out0_a 0 20f
Cout90_a out90_a 0 20f
Cout180_a out180_a 0 20f
Cout270_a out270_a 0 20f
xtap0_a 0 vdd_a p0_a clk_pre_a INVx2_ASAP7_75t_R
xtap90_a 0 vdd_a p90_a tap90_a INVx2_ASAP7_75t_R
xtap180_a 0 vdd_a p180_a tap180_a INVx2_ASAP7_75t_R
xtap270_a 0 vdd_a p270_a tap270_a INVx2_ASAP7_75t_R
Ctap90_a tap90_a 0 0.4f
Ctap180_a tap180_a 0 0.4f
Ctap270_a tap270_a 0 0.4f
xprescaler_a vdd_a 0 vdd_a clk_pre_a 0 pre_out_a prescaler
Cpre_out_a pre_out_a 0 1f

* Copy b, en tied to a supply that ramps up over 2 ns
vsup_b vdd_b 0 pwl(0 0 {ramp_b} {vdd})
vctrl_b vctrl_b 0 pwl(0 0 {ramp_b} {vctrl_mid})
vcentre_b vcentre_b 0 pwl(0 0 {ramp_b} {vctrl_mid})
xring_b vdd_b 0 vdd_b vctrl_b vcentre_b vdd_b 0 0 0 0 p0_b p45_b p90_b p135_b p180_b p225_b p270_b p315_b ring
xdelay0_b vdd_b 0 p0_b p180_b d0_b d180_b vdd_b 0 0 0 0 0 vdd_b 0 0 0 0 0 delay_pair
xdelay90_b vdd_b 0 p90_b p270_b d90_b d270_b vdd_b 0 0 0 0 0 vdd_b 0 0 0 0 0 delay_pair
xout0_b vdd_b 0 vdd_b d0_b d180_b out0_b out180_b vdd_b 0 0 0 0 0 vdd_b 0 0 0 0 0 output_pair
xout90_b vdd_b 0 vdd_b d90_b d270_b out90_b out270_b vdd_b 0 0 0 0 0 vdd_b 0 0 0 0 0 output_pair
Cout0_b out0_b 0 20f
Cout90_b out90_b 0 20f
Cout180_b out180_b 0 20f
Cout270_b out270_b 0 20f
xtap0_b 0 vdd_b p0_b clk_pre_b INVx2_ASAP7_75t_R
xtap90_b 0 vdd_b p90_b tap90_b INVx2_ASAP7_75t_R
xtap180_b 0 vdd_b p180_b tap180_b INVx2_ASAP7_75t_R
xtap270_b 0 vdd_b p270_b tap270_b INVx2_ASAP7_75t_R
Ctap90_b tap90_b 0 0.4f
Ctap180_b tap180_b 0 0.4f
Ctap270_b tap270_b 0 0.4f
xprescaler_b vdd_b 0 vdd_b clk_pre_b 0 pre_out_b prescaler
Cpre_out_b pre_out_b 0 1f

* Wire loads
Cw_p0_a p0_a 0 {wire_cap}
Cw_p45_a p45_a 0 {wire_cap}
Cw_p90_a p90_a 0 {wire_cap}
Cw_p135_a p135_a 0 {wire_cap}
Cw_p180_a p180_a 0 {wire_cap}
Cw_p225_a p225_a 0 {wire_cap}
Cw_p270_a p270_a 0 {wire_cap}
Cw_p315_a p315_a 0 {wire_cap}
Cw_d0_a d0_a 0 {wire_cap}
Cw_d90_a d90_a 0 {wire_cap}
Cw_d180_a d180_a 0 {wire_cap}
Cw_d270_a d270_a 0 {wire_cap}
Cw_clk_pre_a clk_pre_a 0 {wire_cap}
Cw_tap90_a tap90_a 0 {wire_cap}
Cw_tap180_a tap180_a 0 {wire_cap}
Cw_tap270_a tap270_a 0 {wire_cap}
Cw_pre_out_a pre_out_a 0 {wire_cap}
Cw_p0_b p0_b 0 {wire_cap}
Cw_p45_b p45_b 0 {wire_cap}
Cw_p90_b p90_b 0 {wire_cap}
Cw_p135_b p135_b 0 {wire_cap}
Cw_p180_b p180_b 0 {wire_cap}
Cw_p225_b p225_b 0 {wire_cap}
Cw_p270_b p270_b 0 {wire_cap}
Cw_p315_b p315_b 0 {wire_cap}
Cw_d0_b d0_b 0 {wire_cap}
Cw_d90_b d90_b 0 {wire_cap}
Cw_d180_b d180_b 0 {wire_cap}
Cw_d270_b d270_b 0 {wire_cap}
Cw_clk_pre_b clk_pre_b 0 {wire_cap}
Cw_tap90_b tap90_b 0 {wire_cap}
Cw_tap180_b tap180_b 0 {wire_cap}
Cw_tap270_b tap270_b 0 {wire_cap}
Cw_pre_out_b pre_out_b 0 {wire_cap}

.options klu
.csparam high_level={0.9*vdd}
.csparam low_level={0.1*vdd}
.csparam enabled={enable_a+20p}
.csparam ramp_end={ramp_b}

* Steady oscillation is reached once p0 has risen through 90 % of the supply
* and fallen through 10 % ten times each after the event, so a ring that stalls
* or swings short fails its measurement.
.control
set num_threads=1

* A 2 ps largest step. At ff a 3 ps step stalls about 1.2 ns after the enable
* (timestep too small, with the enable inverter's output in the ring named as
* the trouble node).
* Both copies are steady by 5.3 ns at every corner, so we run 7 ns first and
* count the crossings there. Only when a copy is short of eleven each is the
* whole 12.2 ns run, which reads a ring that starts within the rows' 10 ns.
* The crossings are counted without meas, because a failed meas voids the run.
tran 1p 7n 0 2p
let points = length(time)
let high_a = (v(p0_a) gt high_level) * (time gt enabled)
let low_a = (v(p0_a) lt low_level) * (time gt enabled)
let high_b = (v(p0_b) gt high_level) * (time gt ramp_end)
let low_b = (v(p0_b) lt low_level) * (time gt ramp_end)
let rises_a = mean(high_a[1,points-1] gt high_a[0,points-2]) * (points - 1)
let falls_a = mean(low_a[1,points-1] gt low_a[0,points-2]) * (points - 1)
let rises_b = mean(high_b[1,points-1] gt high_b[0,points-2]) * (points - 1)
let falls_b = mean(low_b[1,points-1] gt low_b[0,points-2]) * (points - 1)
let ready = (rises_a ge 11) * (falls_a ge 11) * (rises_b ge 11) * (falls_b ge 11)
if ready eq 0
  tran 1p 12.2n 0 2p
end

meas tran a_high when v(p0_a)=$&high_level rise=10 td=$&enabled
meas tran a_low when v(p0_a)=$&low_level fall=10 td=$&enabled
meas tran b_high when v(p0_b)=$&high_level rise=10 td=$&ramp_end
meas tran b_low when v(p0_b)=$&low_level fall=10 td=$&ramp_end
let a_done = a_high
if a_low > a_high
  let a_done = a_low
end
let b_done = b_high
if b_low > b_high
  let b_done = b_low
end
let parked_ns = (a_done - enabled) / 1e-9
let ramp_ns = (b_done - ramp_end) / 1e-9
print parked_ns
print ramp_ns
.endc
.end
