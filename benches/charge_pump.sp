charge pump up and down currents across the control window
.include ../spice/bias.sp
.include ../spice/charge_pump.sp

* supply, bias and pump
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable nbias pbias icp_ref bias
xpump vdd 0 enable up upb dn dnb code3 code2 code1 code0 icp_ref vctrl charge_pump
vctrl vctrl 0 0.35

* steering inputs, static, through kit inverters
vupin upin 0 0
vdnin dnin 0 {vdd}
xupdrive 0 vdd upin up INVx2_ASAP7_75t_R
xupbdrive 0 vdd up upb INVx2_ASAP7_75t_R
xdndrive 0 vdd dnin dn INVx2_ASAP7_75t_R
xdnbdrive 0 vdd dn dnb INVx2_ASAP7_75t_R

* current code, nominal 9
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
.endc
.end
