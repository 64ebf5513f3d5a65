return from the fast gear: the step on vctrl as gear falls
.include ../spice/bias.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp

* Four copies of the loop core, each with its own bias, pump and filter, the
* pump enabled with up and down off as between the reference edges. The
* filters are preset to the divider's low, middle and high taps and released,
* then gear falls. In the fourth copy the pump code returns from 19 to 9 on the
* same edge, as the logic does it.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}

* preset to the low (01), middle (10) and high (11) taps until 2 ns, gear and code at 10 ns
vrelease release 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vgear gear 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
vfast fast 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
vnormal normal 0 pwl(0 0 10n 0 10.02n {vdd})

* steering inputs, static, through kit inverters
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
xupdrive 0 vdd upin up INVx2_ASAP7_75t_R
xupbdrive 0 vdd up upb INVx2_ASAP7_75t_R
xdndrive 0 vdd dnin dn INVx2_ASAP7_75t_R
xdnbdrive 0 vdd dn dnb INVx2_ASAP7_75t_R

* gear alone, code 9
xbias_low vdd 0 enable nbias_low pbias_low ref_low bias
xpump_low vdd 0 enable up upb dn dnb 0 enable 0 0 enable ref_low vctrl_low charge_pump
xfilter_low vdd 0 0 release gear vctrl_low loop_filter
xbias_mid vdd 0 enable nbias_mid pbias_mid ref_mid bias
xpump_mid vdd 0 enable up upb dn dnb 0 enable 0 0 enable ref_mid vctrl_mid charge_pump
xfilter_mid vdd 0 release 0 gear vctrl_mid loop_filter
xbias_high vdd 0 enable nbias_high pbias_high ref_high bias
xpump_high vdd 0 enable up upb dn dnb 0 enable 0 0 enable ref_high vctrl_high charge_pump
xfilter_high vdd 0 release release gear vctrl_high loop_filter

* gear and code together, 19 to 9
xbias_back vdd 0 enable nbias_back pbias_back ref_back bias
xpump_back vdd 0 enable up upb dn dnb fast normal 0 fast enable ref_back vctrl_return charge_pump
xfilter_back vdd 0 release 0 gear vctrl_return loop_filter

* bench wiring
cw1 up 0 {wire_cap}
cw2 upb 0 {wire_cap}
cw3 dn 0 {wire_cap}
cw4 dnb 0 {wire_cap}
cw5 release 0 {wire_cap}
cw6 gear 0 {wire_cap}
cw7 fast 0 {wire_cap}
cw8 normal 0 {wire_cap}
cw9 nbias_low 0 {wire_cap}
cw10 pbias_low 0 {wire_cap}
cw11 ref_low 0 {wire_cap}
cw12 nbias_mid 0 {wire_cap}
cw13 pbias_mid 0 {wire_cap}
cw14 ref_mid 0 {wire_cap}
cw15 nbias_high 0 {wire_cap}
cw16 pbias_high 0 {wire_cap}
cw17 ref_high 0 {wire_cap}
cw18 nbias_back 0 {wire_cap}
cw19 pbias_back 0 {wire_cap}
cw20 ref_back 0 {wire_cap}
cw21 vctrl_low 0 {wire_cap}
cw22 vctrl_mid 0 {wire_cap}
cw23 vctrl_high 0 {wire_cap}
cw24 vctrl_return 0 {wire_cap}

.control
set num_threads=1
* vctrl's swing settles between C2 and C1 within a few R C2 (about 1 ns), so
* the step is read 7.5 ns after the fall and the peak within those 8 ns.
* The edges set the step near them, so a 10 ps largest step reads the same
* steps as 2 ps to within 0.1 uV at tt and ff, at a quarter of the CPU.
tran 1p 18n 0 10p
linearize vctrl_low vctrl_mid vctrl_high vctrl_return
let first = floor(9e-9 / 1e-12 + 0.5)
let fall = floor(10e-9 / 1e-12 + 0.5)
let settled = floor(17.5e-9 / 1e-12 + 0.5)
let last = length(time) - 1
let worst_mv = 0
foreach node vctrl_low vctrl_mid vctrl_high vctrl_return
  let wave = v($node)
  let before = mean(wave[first,fall])
  let after = mean(wave[settled,last])
  let highest = vecmax(wave[fall,last])
  let lowest = vecmin(wave[fall,last])
  let step_mv = 1e3 * (after - before)
  let peak_mv = 1e3 * (highest - before)
  if abs(lowest - before) gt abs(highest - before)
    let peak_mv = 1e3 * (lowest - before)
  end
  echo "{$node}_level_v = $&before"
  echo "{$node}_step_mv = $&step_mv"
  echo "{$node}_peak_mv = $&peak_mv"
  if abs(step_mv) gt worst_mv
    let worst_mv = abs(step_mv)
  end
end
echo "gear_step_mv = $&worst_mv"
.endc
.end
