bias start-up from a supply ramp, loaded by the charge pump
.include ../spice/bias.sp
.include ../spice/charge_pump.sp

* supply ramp over 10 ns; enables and code follow the supply
vsupply vdd 0 pwl(0 0 10n {vdd})
xbias vdd 0 vdd nbias pbias icp_ref bias
xpump vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd pumpref vctrl charge_pump
vctrl vctrl 0 {vdd/2}

* The 0 V source only reads the reference current.
vsense icp_ref pumpref 0

* bench wiring
cw1 nbias 0 {wire_cap}
cw2 pbias 0 {wire_cap}
cw3 icp_ref 0 {wire_cap}
cw4 pumpref 0 {wire_cap}

.control
set num_threads=1
* Every node starts at 0 V with the supply, and the kit models' operating
* point at 0 V fails at ss and -40 C, so the run starts from that state.
tran 20p 200n uic
let current = -i(vsense)
let final = current[length(current) - 1]
let icp_ua = 1e6 * final

* last time outside 5 % of the final value, from the start and from the end of the ramp
let outside = abs(current - final) gt (0.05 * abs(final))
let last_outside = vecmax(outside * time)
if final lt 1e-6
  let last_outside = 200e-9
end
let settle_ns = 1e9 * last_outside
let start_ns = settle_ns - 10
if start_ns lt 0
  let start_ns = 0
end
echo "icp_ua = $&icp_ua"
echo "settle_ns = $&settle_ns"
echo "start_ns = $&start_ns"
.endc
.end
