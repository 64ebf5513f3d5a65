charge pump up and down currents across the control window
.include ../spice/bias.sp
.include ../spice/charge_pump.sp

* supply, bias and pump
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable nbias pbias icp_ref bias
xpump vdd 0 enable up upb dn dnb code4 code3 code2 code1 code0 icp_ref vctrl charge_pump
vctrl vctrl 0 0.35

* steering inputs, static, through kit inverters
vupin upin 0 0
vdnin dnin 0 {vdd}
xupdrive 0 vdd upin up INVx2_ASAP7_75t_R
xupbdrive 0 vdd up upb INVx2_ASAP7_75t_R
xdndrive 0 vdd dnin dn INVx2_ASAP7_75t_R
xdnbdrive 0 vdd dn dnb INVx2_ASAP7_75t_R

* current code, nominal 9
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 {vdd}

* bench wiring
cw1 nbias 0 {wire_cap}
cw2 pbias 0 {wire_cap}
cw3 icp_ref 0 {wire_cap}
cw4 up 0 {wire_cap}
cw5 upb 0 {wire_cap}
cw6 dn 0 {wire_cap}
cw7 dnb 0 {wire_cap}

.control
set num_threads=1
* The sweep covers the widest window (ff) and the figures keep only the part
* inside this corner's window, because a dc sweep cannot take its end from vdd.

* up on, down off
dc vctrl 0.18 0.555 0.0025
let supply = v(vdd)[0]
let high = supply - 0.18
let sweep = v(vctrl)
let inside = sweep le (high + 1e-6)
let last = floor((high - 0.18) / 0.0025 + 0.5)
let centre = floor((supply / 2 - 0.18) / 0.0025 + 0.5)
let iup = i(vctrl)

* down on, up off
alter vupin dc = $&supply
alter vdnin dc = 0
dc vctrl 0.18 0.555 0.0025
let idn = -i(vctrl)

* worst mismatch inside the window, and the currents at its ends and middle
let mismatch = 100 * abs(dc1.iup - idn) / ((dc1.iup + idn) / 2)
let mismatch_pct = vecmax(dc1.inside * mismatch)
let mismatch_mid_pct = mismatch[dc1.centre]
let up_ua = 1e6 * dc1.iup[dc1.centre]
let dn_ua = 1e6 * idn[dc1.centre]
let up_low_ua = 1e6 * dc1.iup[0]
let dn_low_ua = 1e6 * idn[0]
let up_high_ua = 1e6 * dc1.iup[dc1.last]
let dn_high_ua = 1e6 * idn[dc1.last]
let window_low_v = dc1.sweep[0]
let window_mid_v = dc1.sweep[dc1.centre]
let window_high_v = dc1.sweep[dc1.last]
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "up_low_ua = $&up_low_ua"
echo "dn_low_ua = $&dn_low_ua"
echo "up_high_ua = $&up_high_ua"
echo "dn_high_ua = $&dn_high_ua"
echo "window_low_v = $&window_low_v"
echo "window_mid_v = $&window_mid_v"
echo "window_high_v = $&window_high_v"

* codes 3 and 15 at the middle of the window
let supply = dc1.supply
alter vctrl dc = $&window_mid_v
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
op
let code3_dn_ua = -1e6 * i(vctrl)
echo "code3_dn_ua = $&code3_dn_ua"
let supply = dc1.supply
alter vupin dc = 0
alter vdnin dc = $&supply
op
let code3_up_ua = 1e6 * i(vctrl)
echo "code3_up_ua = $&code3_up_ua"
let supply = dc1.supply
alter vcode3 dc = $&supply
alter vcode2 dc = $&supply
op
let code15_up_ua = 1e6 * i(vctrl)
echo "code15_up_ua = $&code15_up_ua"
let supply = dc1.supply
alter vupin dc = $&supply
alter vdnin dc = 0
op
let code15_dn_ua = -1e6 * i(vctrl)
echo "code15_dn_ua = $&code15_dn_ua"

* codes 17 and 31 across the window, the fast gear's codes for lock codes 8 and 15
let supply = dc1.supply
alter vcode4 dc = $&supply
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vupin dc = 0
alter vdnin dc = $&supply
dc vctrl 0.18 0.555 0.0025
let iup = i(vctrl)
set code17_up = $curplot
let supply = dc1.supply
alter vupin dc = $&supply
alter vdnin dc = 0
dc vctrl 0.18 0.555 0.0025
let idn = -i(vctrl)
set code17_dn = $curplot
let supply = dc1.supply
alter vcode3 dc = $&supply
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
dc vctrl 0.18 0.555 0.0025
let idn = -i(vctrl)
set code31_dn = $curplot
let supply = dc1.supply
alter vupin dc = 0
alter vdnin dc = $&supply
dc vctrl 0.18 0.555 0.0025
let iup = i(vctrl)
set code31_up = $curplot

let mismatch = 100 * abs({$code17_up}.iup - {$code17_dn}.idn) / (({$code17_up}.iup + {$code17_dn}.idn) / 2)
let code17_mismatch_pct = vecmax(dc1.inside * mismatch)
let code17_up_low_ua = 1e6 * {$code17_up}.iup[0]
let code17_up_mid_ua = 1e6 * {$code17_up}.iup[dc1.centre]
let code17_up_high_ua = 1e6 * {$code17_up}.iup[dc1.last]
let code17_dn_low_ua = 1e6 * {$code17_dn}.idn[0]
let code17_dn_mid_ua = 1e6 * {$code17_dn}.idn[dc1.centre]
let code17_dn_high_ua = 1e6 * {$code17_dn}.idn[dc1.last]
let mismatch = 100 * abs({$code31_up}.iup - {$code31_dn}.idn) / (({$code31_up}.iup + {$code31_dn}.idn) / 2)
let code31_mismatch_pct = vecmax(dc1.inside * mismatch)
let code31_up_low_ua = 1e6 * {$code31_up}.iup[0]
let code31_up_mid_ua = 1e6 * {$code31_up}.iup[dc1.centre]
let code31_up_high_ua = 1e6 * {$code31_up}.iup[dc1.last]
let code31_dn_low_ua = 1e6 * {$code31_dn}.idn[0]
let code31_dn_mid_ua = 1e6 * {$code31_dn}.idn[dc1.centre]
let code31_dn_high_ua = 1e6 * {$code31_dn}.idn[dc1.last]
echo "code17_mismatch_pct = $&code17_mismatch_pct"
echo "code17_up_low_ua = $&code17_up_low_ua"
echo "code17_up_mid_ua = $&code17_up_mid_ua"
echo "code17_up_high_ua = $&code17_up_high_ua"
echo "code17_dn_low_ua = $&code17_dn_low_ua"
echo "code17_dn_mid_ua = $&code17_dn_mid_ua"
echo "code17_dn_high_ua = $&code17_dn_high_ua"
echo "code31_mismatch_pct = $&code31_mismatch_pct"
echo "code31_up_low_ua = $&code31_up_low_ua"
echo "code31_up_mid_ua = $&code31_up_mid_ua"
echo "code31_up_high_ua = $&code31_up_high_ua"
echo "code31_dn_low_ua = $&code31_dn_low_ua"
echo "code31_dn_mid_ua = $&code31_dn_mid_ua"
echo "code31_dn_high_ua = $&code31_dn_high_ua"

* code 9 from rail to rail, printed at every tenth of vdd (up_rail50_ua at vdd/2)
let supply = dc1.supply
let rail_step = supply / 20
alter vcode4 dc = 0
alter vcode3 dc = $&supply
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = $&supply
dc vctrl 0 $&supply $&rail_step
let iup = i(vctrl)
set rail_up = $curplot
let sweep = v(vctrl)
let supply = dc1.supply
let rail_step = supply / 20
alter vupin dc = $&supply
alter vdnin dc = 0
dc vctrl 0 $&supply $&rail_step
let idn = -i(vctrl)
set rail_dn = $curplot
let tenth = 0
while tenth le 10
  let at = 2 * tenth
  let percent = 10 * tenth
  let rail_up = 1e6 * {$rail_up}.iup[at]
  let rail_dn = 1e6 * idn[at]
  echo "up_rail{$&percent}_ua = $&rail_up"
  echo "dn_rail{$&percent}_ua = $&rail_dn"
  let tenth = tenth + 1
end
let rail_points = length(idn)
let rail_end_v = {$rail_up}.sweep[rail_points - 1]
echo "rail_points = $&rail_points"
echo "rail_end_v = $&rail_end_v"
.endc
.end
