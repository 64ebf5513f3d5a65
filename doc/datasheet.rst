quadclock datasheet
===================

quadclock makes four clock phases 90° apart from 3.75 to 5.0 GHz out of a
312.5 MHz reference, for the quarter-rate transmitter of a serial link on the
ASAP7 predictive kit. It is an integer-N charge-pump PLL with N from 12 to 16.
Every analog block is a transistor schematic, and the loop's dynamics, relock,
drift and jitter come from an edge-by-edge model whose parameters are measured
on those blocks at each corner. The control logic is SystemVerilog clocked
from the reference. It runs in Icarus around the model for cold lock,
calibration, trim and relock, and goes through the kit's OpenROAD flow, while
the transistor benches drive the codes as static levels. Every figure below
says whether it is from the schematic (SPICE netlists with 0.15 fF on each
local net), from the model or from the routed logic, and names the bench or
run that made it. Nothing analog is drawn on this kit, so doubling the wire
load on every local net stands in for the layout.

Operation
---------

The reference and the divided clock fb meet in a tri-state PFD whose reset
path is kept short (30 to 60 ps), so its valid range ±(2π − Δ) covers more than
98 % of the cycle. The PFD steers the up and down currents of a current-steering
charge pump between vctrl and a dump node held at vctrl, so the current
sources never turn off. The pump current is 10 µA × (icode + 1), mirrored from
a beta-multiplier bias whose resistor follows the loop filter's spread, so
I_cp·R holds over corners. The filter is R = 9.5 kΩ in series with C1 = 4.7 pF,
in parallel with C2, from vctrl to ground, with a preset switch that holds
vctrl at 0.31, 0.50 or 0.69 of vdd during calibration.

vctrl starves a four-stage pseudo-differential ring through a degenerated
V-to-I stage, so K_v stays nearly flat over the control window (0.18 V to
vdd − 0.18 V). A 5-bit switched-capacitor bank on every stage output sets the
band, and band 0 is the fastest. When disabled the ring is parked with p0 low
and p180 high, and it starts from there. p0 feeds, through a kit inverter, a
TSPC /2/3 prescaler and a static-CMOS /6 to /8 program divider, so that
N = 2P + S. The divider releases from one preload state that puts the first fb
edge within a small fraction of a ring period of the reference edge one period
after release, for every N.

Each quadrature phase passes through a delay cell and an output buffer. The
delay cells of out0 and out180, and of out90 and out270, form a pair whose
outputs are cross-coupled by a latch stronger than the inverters beside it. A
6-bit code trims each cell's rising edge alone: its first inverter's
pull-down runs through six resistors, each shorted while its bit is 0, so a
higher code delays the rise. Because the latch is stronger, each fall waits
for the partner's trimmed rise, and the pair's duty follows its rising edges.
Each output buffer is three inverters fed from the other cell of its pair, and
the first of them has the same kind of resistor trim in its pull-down, which
delays that output's fall alone (its 6-bit duty code). The buffers have no
latch, so each output's fall is trimmed on its own.

A phase-spacing detector compares two successive intervals chosen by a select
code, with a swap that exchanges the whole interval paths from the pins on.
Each pin drives only pass gates into the paths, the inverters sit behind the
switches, and dummy branches give every pin the same switched-on load in every
select and swap state, so nothing of a pin but a pass gate is left outside the
swap. Each pair also has a duty sensor (spice/duty_sensor.sp): two RC sections
average each output, a 400 kΩ divider gives mid-supply through the same two
sections, and a latch comparator strobed by the reference compares the
selected output's average with it, straight or swapped. The kit's resistors
and capacitors carry no mismatch and the swap cancels the comparator's
offset, so the mean of the straight and swapped searches sets the output's
mean level to mid-supply.
A 10-bit ripple counter on the prescaler output counts frequency for the band
search.

A band chosen at one supply and temperature does not cover the drift to the
other ends of their ranges (20 % at ss against a band span of 12 %), so the
ring has a second, slow tuning input. vcentre drives an NMOS that sinks from
the same starved branch as vctrl and carries most of its standing current at
vdd/2, with a PMOS gated by vcentre feeding that NMOS's source from vdd; both
stay in saturation over vcentre's range, so vctrl's gain holds with vcentre at
the monitor's thresholds, and the PMOS lowers the ring's supply sensitivity. An OTA-C integrator
(spice/centring.sp, 5 pF, about 0.5 µA) compares vctrl with vdd/2 from its
own string and moves vcentre until vctrl sits at mid-window again. Its output
mirrors are 8:1, so its crossover is 16 to 27 kHz, under a hundredth of the
main loop's bandwidth, and the main loop does not see it. A faster integrator
moves vcentre after a supply ramp has ended, and the main loop's error then
grows (design failures, "The centring integrator's own ramp took the drift
error past 5 ps"). During calibration vcentre is preset to vdd/2
and held, and it is released once the loop has locked. The preset switch is an
n device on vcentre's side in series with a p device, fed from a 2.5 kΩ
divider. At either end of vcentre's range one of the two is off by half the
supply, so when open it leaks only the n device's drain current, and when
closed it brings vcentre from a rail to within 5 mV of its level in 0.21,
0.31 and 0.14 µs at tt, ss and ff. In standby the OTA is
off and vcentre holds on its capacitor. The centring input moves the ring by
more than ±15 % at every corner (centring bench on commit d776a46: 16.7,
20.0 and 15.0 % at tt, ss and ff), and the band step that the logic makes near
the ends of the range is still needed for extreme drift.

Lock is judged on phase by a lock detector beside the PFD
(spice/lock_detector.sp). It forms up xor dn, so the reset overlap with both
high gives nothing, and clocks a toggle flop when the difference outlasts a
chain of four small inverters, about 25 ps at tt. The toggle lets the logic's
two-flop synchroniser catch a single short event. Only one kit inverter on
each of up and dn loads the PFD. While en is low the flop is cleared, so wide
can toggle once as the PFD is disabled, when the logic has already opened the
loop. The vcentre monitor (spice/vcentre_monitor.sp) holds two StrongARM
comparators, an n-input one for the high threshold and a p-input one for the
low. Each compares on the rise of the strobe and resets while the strobe is
low, and a latch behind it keeps the result until the next rise, so a strobe
held high gives one decision only. The logic raises the strobe on the
reference's falling edge in every cycle in which the loop is closed in lock,
and once in each refresh.
Its thresholds sit at 1/8 and 7/8 of vdd on a 400 kΩ string of its own (about
1.75 µA), which is 9 to 11 % of the centring range inside its ends at every
corner. The string stays on in standby because a higher-value or switched
string made the standby operating point fail.

Ports of the top
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 312.5 MHz reference
   * - en_bias, en_ring, en_cp, en_pfd, en_out, en_det, en_duty
     - in
     - block enables (ring and outputs park when low, the pump and PFD turn off)
   * - band4..band0
     - in
     - ring band, 0 fastest
   * - icode4..icode0
     - in
     - pump current, 10 µA × (icode + 1), up to 320 µA at code 31
   * - gear
     - in
     - fast gear of the loop filter, R divided by about 1.57 while high
   * - preset1, preset0
     - in
     - vctrl preset: 00 off, 01 0.31·vdd, 10 0.50·vdd, 11 0.69·vdd
   * - en_centre, centre_hold, centre_preset
     - in
     - centring integrator on, output held, vcentre preset to vdd/2
   * - rstb, preload, div_p1, div_p0, div_s
     - in
     - divider reset, preload, P = 6, 7, 8 (00, 01, 10) and swallow S
   * - count_gate, count_clear
     - in
     - frequency counter window and clear
   * - trim0_5..trim270_0
     - in
     - 6-bit rising-edge trims of out0, out180, out90 and out270 (higher is later)
   * - duty0_5..duty270_0
     - in
     - 6-bit falling-edge trims of out0, out180, out90 and out270 (higher is a longer high time)
   * - sel1, sel0, swap
     - in
     - detector interval select and swap
   * - duty_sel1, duty_swap
     - in
     - duty sensors' side (0 for out0 and out90, 1 for out180 and out270) and swap
   * - mon_strobe
     - in
     - vcentre monitor strobe, a pulse from a falling reference edge to the next rising edge; the monitor decides on each rise
   * - out0, out90, out180, out270
     - out
     - quadrature clocks, 20 fF load each
   * - vctrl, vcentre, fb, decision, count9..count0
     - out
     - control voltages, divided clock, detector decision, counter value
   * - duty_decision0, duty_decision90
     - out
     - duty sensors of the out0/out180 and out90/out270 pairs, high when the selected output's mean level is above mid-supply (straight) or below it (swapped)
   * - wide
     - out
     - lock detector, toggles once for each reference cycle whose up-dn difference is wider than its window
   * - vc_high, vc_low
     - out
     - vcentre above the monitor's high threshold, below its low threshold

Results
-------

The README's results table gives every row's worst figure over the corners
from the latest whole run, `bash .ci/run` on a clean clone of commit b6fad0f
(SIGNOFF PASS, 55 of 55 rows, four planted faults caught), which carries the
present phase path. The tables below name their own runs, and those of earlier
runs were not redrawn from it; where a worst figure moved, the README's is the
present one (lock_typical, for example, is 1.592 ps at tt there against
1.277 ps below, with the phase path's loads on the ring).

Tables marked "whole run" come from the whole run of `.ci/run` on a clean
clone of commit 646d25e with an empty HOME, one bench at each corner. The
block tables (ring and bands, loop core, divider and detector, centring path)
were written from the earlier whole run of 8ae0be7. The run of 646d25e
repeated each of those benches and gave the same figures to the digits shown,
except the PFD's reset pulse at ff (33.1 ps against 33.0 ps), which now
carries the lock detector's input load. After the phase detector's input
inverters and switches were widened, a whole run of commit a480a3b in the same
form repeated every bench; the loop figures below are from that run, and the
trim and detector tables name their own later runs. Its worst figure of every other row matched the earlier run to the
digits that signoff prints, apart from model agreement (16.03 %), spur
(−62.46 dBc) and active power (0.908 mW); the other tables were not redrawn
from it. Standby power is from the CI run of commit 3af8387, whose deck
starts from its initial state. The start times were taken again by `signoff sim` of the
ring_start bench at each corner on commit 6b06dc3, with the delay pairs and
output pairs of the present design and the bench's 1 ps step.

.. list-table:: Ring and bands (tuning and ring_start benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lowest frequency in the window (GHz)
     - 2.640
     - 1.902
     - 3.612
     - ≤ 3.75
   * - highest frequency in the window (GHz)
     - 6.976
     - 5.620
     - 8.335
     - ≥ 5.0
   * - worst adjacent overlap (%)
     - 72.0
     - 62.8
     - 80.1
     - ≥ 25
   * - largest step (%)
     - 3.99
     - 4.85
     - 3.13
     - ≤ 6
   * - narrowest span (%)
     - 13.1
     - 12.06
     - 14.4
     - ≥ 8
   * - K_v spread across the window (%)
     - 9.0
     - 13.95
     - 12.6
     - ≤ 15
   * - K_v, slowest to fastest band (GHz/V)
     - 1.13 to 2.53
     - 0.83 to 2.10
     - 1.54 to 2.98
     -
   * - start from parked, start after a supply ramp (ns)
     - 2.50, 2.43
     - 3.38, 3.44
     - 1.89, 1.88
     - ≤ 10

Every tuning figure is taken with vcentre at vdd/2. The centring stage's two
halves cancel to within 1 µA there, and it moved the K_v spread at ss from
12.9 to 13.95 % (a 0.9 µA imbalance at 125 °C). The ff to ss frequency ratio
at band 15 and mid-window is 1.78. With the wire loads doubled (`--at wire_cap=0.3e-15`, tuning bench at ss and ff, run while
the ring was designed) coverage still holds: the highest frequency at ss falls
from 5.673 to 5.211 GHz (margin 13.5 to 4.2 %), the lowest at ff moves from
3.590 to 3.570 GHz, and the largest step at ss grows from 4.83 to 5.59 %. The
doubled-wire run at tt was made only on an earlier sizing, and the doubled-wire
margins of the other blocks and of the centring stage are not measured yet.

.. list-table:: Loop core (bias, charge_pump and pfd benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - reference current (µA)
     - 10.00
     - 8.18
     - 12.87
     -
   * - pump current at code 9, mid-window (µA)
     - 99.9
     - 82.0
     - 128.5
     -
   * - worst up-down mismatch over the window (%)
     - 0.50
     - 0.91
     - 0.33
     - ≤ 10
   * - PFD reset pulse (ps)
     - 42.1
     - 55.7
     - 33.0
     - 30 to 60
   * - Δ (rad)
     - 0.083
     - 0.109
     - 0.065
     - ≤ 0.12
   * - valid range (rad)
     - 6.21
     - 6.20
     - 6.23
     - ≥ 6.163
   * - dead zone (ps)
     - 0
     - 0
     - 0
     - ≤ 1

I_cp·R stays within 2 % from −40 to 125 °C, because the pump current follows
the bias resistor. The dead zone is judged on the charge that each phase error
adds to the zero-error cycle's charge. The zero-error charge itself is a static
offset, which the loop runs show as the locked phase error.

.. list-table:: Divider chain and detector (divider and detector benches; the detector's rows from `signoff sim` of its bench at each corner on commit 533453d)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - count error, N = 12 to 16 at 5.0 GHz in
     - 0
     - 0
     - 0
     - 0
   * - first fb edge error after release (ring periods)
     - 0.0013
     - 0.0029
     - 0.0006
     - ≤ 0.5
   * - clk to fb delay (ps)
     - 57.2
     - 74.8
     - 45.3
     -
   * - ripple counter error
     - 0
     - 0
     - 0
     - 0
   * - detector wrong decisions (48 cases, 1 to 4 ps)
     - 0
     - 0
     - 0
     - 0
   * - detector offset (ps)
     - −0.060
     - −0.085
     - −0.039
     -

.. list-table:: Centring path (centring bench, `signoff sim` at each corner on the working tree of commit 00a5567 before its shunt on the integrator runs, which this bench does not use)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - range up, down from vdd/2, worst of bands 0, 15, 31 (%)
     - 21.9, 16.8
     - 21.6, 20.0
     - 21.3, 15.0
     - each ≥ 13 (own)
   * - K_c, K_v at vdd/2, band 15 (GHz/V)
     - 4.44, 2.03
     - 3.58, 1.63
     - 5.34, 2.57
     -
   * - vcentre range (V)
     - 0.022 to 0.679
     - 0.033 to 0.634
     - 0.018 to 0.717
     -
   * - OTA gm (µS), block current (µA)
     - 0.288, 0.46
     - 0.255, 0.49
     - 0.372, 0.56
     -
   * - crossover at band 15 (kHz)
     - 19.8
     - 16.0
     - 26.9
     - ≤ f_c/100
   * - frequency shift and K_v change half-way down (%)
     - −15.3, +9.1
     - −16.1, +9.9
     - −14.5, +8.3
     -
   * - frequency shift and K_v change half-way up (%)
     - +16.6, −19.1
     - +16.1, −25.0
     - +16.2, −15.0
     -
   * - preset from a rail to 5 mV (ns), leakage while held (nA)
     - 210, 0.014
     - 311, 0.017
     - 135, 0.019
     -

The vcentre range is where the OTA's output current, with vctrl at a window
edge, has fallen to half. The preset divider draws about 140 µA, only while
preset is asserted. The preset and the held leakage of the present switch
are in the table of loop margins below.

.. list-table:: Loop on transistors (loop bench, N = 16 at tt and ss, 12 at ff, whole run of a480a3b)
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss
     - ff
     - Limit
   * - lock band, pump code, vctrl at lock (V)
     - tuning of the lock band
     - 8, 8, 0.395
     - 1, 7, 0.321
     - 29, 6, 0.194
     - 
   * - phase error at start (ps)
     - settling
     - 245.4
     - 242.8
     - 242.4
     - ≥ 200
   * - phase error after settling (ps)
     - settling
     - 1.28
     - 1.01
     - 3.53
     - ≤ 5
   * - settling time to 5 ps (ns)
     - settling
     - 128.0
     - 131.2
     - 112.0
     - 
   * - first error (ps)
     - started early
     - -120.0
     - -120.0
     - -120.0
     - 
   * - count error per fb period, first correction the wrong way
     - started early
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - reference spur (dBc)
     - -78.0
     - -62.5
     - -64.0
     - -64.0
     - ≤ −30
   * - supply power (mW)
     - 0.908
     - 0.724
     - 0.998
     - 0.980
     - ≤ 20 (tt)
   * - agreement: settling sequence, time to 5 ps, early run (%)
     - 5.0, 10.0, 16.0
     - 9.1, 0.0, 6.9
     - 6.0, 2.9, 4.8
     - 6.0, 2.9, 4.8
     - each ≤ 20
   * - CPU, wall (min)
     - 53.3, 57.5
     - 51.6, 55.2
     - 85.2, 84.0
     - 94.5, 71.0
     - 

The run started early releases the divider so that the first fb edge comes
about 120 ps before the reference edge, so the first correction must pull
vctrl down against its recovery from the ring start. The run started in lock
puts the first edge at the PFD's measured static offset, and its last ten
reference cycles give the spur and the power. The locked error of the
settling run is almost all static offset, from the PFD and pump's residual
charge at zero error.

Standby power (standby bench, tt, CI run of commit 3af8387) is 0.0311 mW against 2 mW,
with the bias on, the ring and outputs parked, the pump, PFD, divider and
centring OTA off, and the vcentre monitor's string on. The refresh and the
logic are not in that figure, and are estimated beside it. With the droop
that the model bench measures, one 64-cycle refresh every 64 µs runs the loop
for 0.32 % of the time, which at the loop bench's 0.908 mW adds 0.003 mW. The
logic keeps running from the reference in standby. The flow bench puts it at
0.342 mW at the typical Liberty in lock, with fb at the reference rate and
0.1 transitions a cycle on every data input, which bounds its standby power
from above. Standby with the refresh and the logic is then at most 0.37 mW
at tt (estimate from the standby, loop and flow benches), against 2 mW.

Fast gear, vcentre hold and timing chains
-----------------------------------------

For relock and cold lock the loop runs in a fast gear for the first 64
reference cycles after it closes: the pump at 2·(icode + 1) − 1, which needs
the fifth pump bit at ff, and a switch across 0.375 R so that R falls to
about R/1.57. vctrl sits on C2 and does not jump when the gear changes, so the
return costs only the switch's charge. The fifth pump cell's switches are
driven through gates of its own bit, so while the bit is off they stand still
and the PFD's lines carry one small gate input more. The centring path holds
vcentre in standby with the OTA's mirrors off and keepers at vdd/2 on its
output and on the preset tap. The PFD's reset chain and the lock detector's
delay chain take their delay from gate loads, and both benches also run at
twice the wire load.

.. list-table:: Loop margin figures (transistors, bench runs at each corner on the working tree before commit 4d71a41, 0.15 fF unless stated)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - pump mismatch at code 31 (%)
     - 0.50
     - 1.06
     - 0.33
     - ≤ 10 (own)
   * - pump current at code 31, mid-window (µA)
     - 320
     - 262
     - 411
     -
   * - vctrl step as gear falls (mV)
     - 0.33
     - 0.27
     - 0.45
     - ≤ 0.5 (own)
   * - vcentre held leakage, worst of 1/8, 1/2 and 7/8 of vdd (nA), series preset switch
     - 0.014
     - 0.017
     - 0.019
     - ≤ 0.04 (own)
   * - vcentre preset from a rail to 5 mV (µs), series preset switch
     - 0.21
     - 0.31
     - 0.14
     -
   * - centring range (%)
     - 18.3
     - 16.6
     - 17.5
     - ≥ 13 (own)
   * - PFD reset pulse, 0.15 and 0.3 fF (ps)
     - 40.7, 43.4
     - 51.7, 55.6
     - 33.0, 35.0
     - 30 to 60
   * - PFD dead part, 0.15 and 0.3 fF (rad)
     - 0.080, 0.085
     - 0.102, 0.109
     - 0.065, 0.069
     - ≤ 0.12
   * - lock detector window, 0.15 and 0.3 fF (ps)
     - 24.6, 26.6
     - 31.6, 34.5
     - 18.5, 19.5
     - 10 to 40
   * - lock detector current (µA)
     - 0.99
     - 0.91
     - 1.49
     - ≤ 2 (own)

The vcentre limit keeps vcentre's effect on the ring, through the centring
gain, under vctrl's own droop at ss (5.55 pF × 0.0158 mV/µs × 1.363/2.793 =
43 pA). The two vcentre rows with the series preset switch are from the
centring bench at each corner on commit 405021e; with the keepers and the
parallel switches before it, the preset took 0.96, 1.30 and 0.59 µs and the
held leakage was 0.015, 0.025 and 0.023 nA.
With the gated fifth cell the PFD's static offset is +0.38 ps at tt and
−0.33 ps at ff (pfd bench), where the ungated cell had moved it to −4.58 and
−4.62 ps.

Lock detector, monitor and trim
-------------------------------

.. list-table:: Lock detector and vcentre monitor (monitors bench, schematic, whole run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock window (ps)
     - 24.6
     - 33.5
     - 17.5
     - 10 to 40 (own)
   * - flags for pulses of 0 to 10 ps and a 60 ps overlap
     - 0
     - 0
     - 0
     - 0 (own)
   * - missed flags for pulses of 40 ps to 1 ns
     - 0
     - 0
     - 0
     - 0 (own)
   * - high threshold error (mV)
     - 0.0
     - 0.0
     - 0.0
     - ±5 (own)
   * - low threshold error (mV)
     - 0.0
     - 0.0
     - 0.0
     - ±5 (own)
   * - monitor current with its string (µA)
     - 2.76
     - 2.42
     - 3.43
     - ≤ 5 (own)
   * - lock detector current (µA)
     - 0.80
     - 0.75
     - 0.98
     - ≤ 2 (own)
   * - vcentre steps past a threshold in lock left unflagged (monitors bench on the working tree before commit)
     - 0
     - 0
     - 0
     - 0 (own)

The crossing run drives the monitor with the strobe that the logic itself
gives through a cold lock at N = 14 (Icarus around the model), from the cycle
before the loop closes to nine cycles into lock, 31 reference cycles in all.
vcentre is held at vdd/2 and, while locked, stepped 10 mV above the high
threshold for two cycles and then 10 mV below the low threshold for two
cycles. Both crossings are flagged in their first cycle at every corner, with
no flag elsewhere.

The window is the up-dn difference at which the detector starts to flag, from
a sweep in 1 ps steps with up leading and with dn leading (both gave the same
value). The thresholds are swept at 1 mV a strobe, so an error of 0 means a
trip within ±0.5 mV of the design value, rising and falling.

Phase spacing and duty trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench (`trim`) drives the two delay pairs, the two output pairs with
20 fF on each output, both duty sensors and the phase detector with four 5 GHz
phases through 200 Ω and kit inverters, with the source edges 3.0, −2.0 and
1.5 ps off at 90, 180 and 270. One ngspice process, fed through a pipe, keeps
the circuit and changes codes by alterparam and reset, and it keeps only the
ten probes of each run. Its first run steps every bit of every spacing and
duty code (a spacing code moves its own rise, and through the latch its
partner's fall; a duty code moves its own fall), and takes the detector's
gain, path intercepts and comparator offset at every select and swap and each
output's duty at mid code, both at its mid-level crossings and as its mean
level, which is what the sensor sees. Four runs of one frame each then halve
the detector's comparator offset. These five runs read no sensor, so they end
1 ns after the reference edge that closes their last window, once the
detector's decision is read, where the runs at the codes found end 1.6 ns
after it for the sensors' decisions. The two sensors alone, with DC on their
inputs, give their flip points at every side and swap by bisection (eight
short runs). The logic's whole trim (rtl/trim_control.sv and
rtl/trim_engine.sv in Icarus through tb/trim_search.py) then runs on the
detector and duty models built from these figures. The codes found are taken
on the transistors (eight frames, every select straight and swapped, and from
the fifth frame on the sensors at every side and swap), the models' edge
offsets, detector and duty errors are fitted again there, and the logic's trim
runs again from reset. A last run takes the spacing and duty at the outputs,
and the detector's and sensors' decisions, at the final codes; where the refit
found the same codes, its frames serve.

.. list-table:: Trim at 5 GHz (trim bench, schematic, CI run of commit 3af8387)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - spacing error before trim (deg)
     - 7.21
     - 6.59
     - 7.93
     -
   * - worst spacing error after trim (deg)
     - 0.651
     - 0.213
     - 0.772
     - ≤ 2
   * - worst duty error before trim (%)
     - 0.99
     - 0.38
     - 1.38
     -
   * - worst duty error after trim (%)
     - 0.256
     - 0.153
     - 0.225
     - ≤ 1
   * - largest spacing step of one code (ps)
     - 0.77
     - 0.88
     - 0.50
     - plan ≤ 0.25 at ff
   * - smallest one-sided spacing range (ps)
     - 7.48
     - 3.91
     - 10.33
     - plan ≥ 8 at ss
   * - largest duty step of one code, smallest one-sided duty range (%)
     - 0.144, 2.41
     - 0.258, 2.18
     - 0.135, 2.29
     -
   * - spacing passes, trim cycles
     - 4, 1194
     - 4, 1194
     - 4, 1194
     - budget 2000 cycles
   * - final decisions against the search: detector, sensors (of 8 each)
     - 6, 1
     - 4, 2
     - 0, 4
     -
   * - CPU (min)
     - 23.6
     - 17.6
     - 25.3
     - budget 10

Each column is the trim bench at that corner in `bash .ci/run` on a clean
clone of commit 3af8387, with eight bench corners at a time on eight cores.
The final codes were [38, 25, 40, 27] and duty [25, 24, 18, 23] at tt,
[52, 29, 51, 26] and [27, 38, 23, 34] at ss, and [35, 23, 39, 25] and
[21, 22, 19, 21] at ff, and no code saturated. All three CPU figures are over
the plan's budget of 10. The same bench with the first detector (CI run of
commit b6fad0f) gave 0.565°, 0.220° and 0.378° and 0.364 %, 0.190 % and
0.188 % at tt, ss and ff, in 30.6, 29.6 and 42.5 CPU minutes at a load of 12
to 16.

The largest step of one code is taken from the bit steps as the bench
measures them around mid code, so it is the step at the code where the top
bit changes (31 to 32), where the resistors' nonlinearity gathers; elsewhere
the steps are 0.14 to 0.32 ps from ss to ff (scratch deck of one pair). The
plan asked for at most 0.25 ps at ff and a range of ±8 ps at ss, and neither
is met: 0.50 ps at ff and 3.91 ps at ss. The resistor trim's gain per ohm
falls from ff to ss (see the design failures), so with this cell one figure
is bought only with the other. The rows are met at every corner all the same,
as the codes found stay 11 or more from either end. The decisions against the search count the
final frames whose decision differs from the models' prediction. At the final
codes the trimmed edges sit at the flip points, so a model error of a small
fraction of an LSB is enough to turn one.

Mismatch
~~~~~~~~

The mismatch bench (`trim_mismatch`) repeats the trim bench at tt with a
DELVTRAND drawn for every device of the delay pairs, output pairs, duty
sensors, detector and kit inverters from σ = 30 mV / √(nfin·nf·L/20 nm),
written into the netlist and read back after every reset. The sensors'
flip-point runs take the same drawn devices. CI runs seeds 1 and 2 as two
parallel workers, and `make mismatch` runs seeds 1 to 10 in five workers
outside CI. The CI figures of the two rows are those of seeds 1 and 2.
`make mismatch` on commit 533453d took 219.2 CPU minutes for the ten seeds
(21.9 a seed, against an aim of 15) and 53.6 minutes of wall time, beside
the detector bench at three corners for its first 20 minutes.

.. list-table:: Trim over ten mismatch seeds at tt (`make mismatch`, schematic, commit 533453d)
   :header-rows: 1

   * - Seed
     - Spacing before, after (°)
     - Duty before, after (%)
     - Largest step, range (ps)
     - Duty step, range (%)
     - Comparator offset (mV)
     - Largest detector offset (ps of P − Q)
     - Search model's spacing (°)
     - Codes, duty codes
     - Against the search (detector, sensors)
   * - 1
     - 5.54, 0.66
     - 1.56, 0.21
     - 0.64, 6.49
     - 0.21, 2.31
     - +9.2
     - 2.2
     - 0.82
     - [33, 21, 33, 33], [35, 23, 31, 30]
     - 0, 0
   * - 2
     - 4.55, 1.28
     - 1.70, 0.20
     - 1.19, 7.16
     - 0.22, 2.29
     - -14.8
     - 4.3
     - 0.82
     - [39, 33, 32, 26], [39, 19, 22, 14]
     - 0, 0
   * - 3
     - 9.01, 1.02
     - 3.12, 0.22
     - 0.77, 6.55
     - 0.16, 2.36
     - +4.0
     - 2.9
     - 0.59
     - [26, 20, 39, 28], [21, 19, 14, 17]
     - 0, 0
   * - 4
     - 11.55, 1.08
     - 3.31, 0.16
     - 0.78, 5.82
     - 0.17, 2.35
     - +23.7
     - 8.9
     - 1.13
     - [37, 17, 44, 35], [28, 19, 21, 18]
     - 0, 0
   * - 5
     - 4.67, 1.13
     - 2.25, 0.34
     - 1.27, 6.74
     - 0.20, 2.26
     - +7.4
     - 2.2
     - 0.37
     - [41, 35, 39, 27], [29, 12, 22, 18]
     - 0, 3
   * - 6
     - 1.67, 0.57
     - 1.41, 0.34
     - 1.06, 6.92
     - 0.15, 2.44
     - +1.3
     - 0.7
     - 0.36
     - [26, 28, 29, 29], [25, 19, 29, 20]
     - 1, 0
   * - 7
     - 8.05, 0.78
     - 1.28, 0.20
     - 0.64, 6.75
     - 0.17, 2.46
     - +2.0
     - 3.4
     - 0.71
     - [36, 24, 44, 32], [24, 18, 23, 27]
     - 0, 0
   * - 8
     - 16.44, 1.26
     - 3.11, 0.15
     - 0.96, 5.03
     - 0.16, 2.24
     - -25.4
     - 5.3
     - 1.40
     - [50, 12, 34, 29], [23, 38, 10, 34]
     - 0, 0
   * - 9
     - 8.29, 1.33
     - 1.20, 0.29
     - 0.95, 5.30
     - 0.16, 2.29
     - +0.4
     - 1.7
     - 0.40
     - [52, 28, 39, 27], [27, 29, 17, 16]
     - 0, 1
   * - 10
     - 15.14, 1.88
     - 3.23, 0.55
     - 0.79, 6.14
     - 0.22, 2.31
     - -22.7
     - 4.1
     - 0.30
     - [42, 14, 50, 37], [17, 23, 25, 26]
     - 0, 0

Spacing and duty are met on every seed, 1.88° and 0.55 % worst (seed 10).
The comparator offset is the flip point of the detector's comparator, and
the detector offset column is the largest of the eight select and swap
states, both from the bench's fit to its offset frames. The search model's
spacing is what the bench's model of the detector and cells predicts at the
codes its search found, before they are measured on the transistors, and the
last column counts the final frames whose decision differs from that model.

The comparator's input pair has 128 fins a side, its latch a quarter of
that, and each integrator stack 8 fins on 300 fF. With the first detector
(8 fins in the pair, 2-fin latch and stacks on 75 fF), `make mismatch` on
commit 6b06dc3 met duty on every seed but missed spacing at seeds 4, 8 and
10 (6.40°, 3.08° and 2.56°): the comparator's flip point lay above +55.5 mV
at seed 4 and at −47.8 mV at seed 8, 19 and 11 ps of P − Q, more than the
straight and swapped searches can cancel inside a cell's trim range of 5 to
7 ps. The larger devices bring those seeds to +23.7 and −25.4 mV, 8.9 and
5.3 ps (design failures, "Spacing under mismatch missed at three of ten
seeds").

At seed 10 the search model still predicts much less than the transistors
give (0.30° against 1.88°), as it did with the first detector (0.47° against
2.56°). The bench's linear model of the detector, which guides the search in
place of the chip's own decisions, is what is off there, and a search that
takes its decisions on the transistors, or a refit on frames near the codes
found, would make the bench's figure follow the chip more closely.

The first cut missed both rows over ten seeds after three recorded attempts
(2.83° and 1.50 % worst, design failures, "The trim misses its rows under
mismatch"). Its detector front end and its capacitor trim were then replaced
as above.

Loop model
----------

The model (model/) is an edge-by-edge time-domain loop in Python. Between
events the ring phase integrates f(band, vctrl, vcentre) along the filter's
exact trajectory, and the pump's up and down currents are the measured
functions of vctrl and code, so a large error that drives vctrl out of the
pump's compliance slows relock as it does on the schematic. Events are
reference edges, fb edges and PFD resets after the measured t_rst, and an edge
that arrives during the reset is lost, so the PFD keeps its finite range. The
loop advances one reference period a call, with the codes, enables, presets
and divider release as inputs and the counts and monitor bits as outputs,
which is how the logic's bench will drive it. Supply and temperature are slow
inputs that move f by the held-band drift measured at the corner.

The model bench (`model`) measures everything the model needs at its corner,
on the schematic: the lock band's tuning for every N (12 to 16), the pump's
currents against vctrl at the codes used, t_rst and the PFD's static offset,
the filter (fitted to a current step), the divider's delay and first edge, the
centring gain and integrator, the drift of the lock band over the supply and
temperature ranges, and the leakage of vctrl and vcentre in standby. The
ring's tuning is a table of f(vctrl, vcentre) measured with the rest of the
chip loading the ring, so K_v's fall away from vcentre = vdd/2 is carried,
and C2 includes the pump's output and the OTA's input. The pump's currents are
swept from rail to rail at the lock code and at the fast gear's code. The pump
code for each N is the one the K_v calibration picks from the counts at the
0.31 and 0.69 presets. Bandwidth and phase margin come from the open-loop gain
with the sampling delay e^(−sT/2) and the divider delay, in both gears.
Bandwidth is the open-loop unity-gain frequency f_c, where the phase margin is
read. It is not the closed loop's −3 dB frequency, which is higher at these
phase margins. The refresh
period is the one in which the droop of vctrl and of vcentre, referred to the
ring, reaches 2 mV of vctrl, capped at 64 µs, and a refresh must restore more
charge to vcentre than a period loses. The lock detector's window and the
monitor's two trips are measured on those blocks at the corner (one short run
each). The ring start time and the logic's release delay are the model's
defaults (2 ns and 20 ps).

The drift cases calibrate at one end of the supply range (or the temperature
range) with vcentre preset to vdd/2, lock, release the centring path, ramp to
the other end (supply over 10 µs, temperature over 100 µs) and hold 20 µs,
in all four directions and for every N. The case beyond the centring range
calibrates at low supply and hot, ramps both to high supply and cold, and
steps the band one code toward the centre when vcentre crosses a monitor
threshold, as measured on the monitor at the corner. At ss the centring range held that drift, so no band step was
made and its figures cover the whole run after lock.

The model against the transistors (loop bench) is taken on the settling run
from a 250 ps error, with the model's oscillator exactly the behavioural
ring's fit: the largest difference of the two error sequences as a percentage
of the initial error, and the difference in time to 5 ps as a percentage of
the schematic's time. It is also taken on the whole top on transistors
started with fb 100 ps early, over its ten cycles, with the model's oscillator
from the top's own tuning about the lock point. The row's figure is the worst
of the three.

Jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The ring's impulse sensitivity comes from 24 small charge kicks in
one transient at N = 16's lock point (200 steps a cycle), with its dc part for
flicker up-conversion, and the ring's device noise from .noise at points along
the cycle with the stage's nodes frozen, plus the tuning stage's noise
referred to vctrl. The pump (scaled by t_rst/T, flicker included), the filter
resistor, the bias and the centring path come from .noise at the lock point,
the reference is a stated −150 dBc/Hz floor, and the delay cells and buffers
from their own .noise and edge slope. Each stage device's noise is summed in
power, and the starving pair, which feeds both sides of a stage, is summed
coherently over the two sides. pbias and nbias move all four stages at once,
so their noise (from .noise of the tuning stage and mirrors) enters through
their own gain, taken from the stages' conductance and the impulse
sensitivity. That gain gives the ring's K_v to within 16 % (row
jitter_kv_agreement). The divider's and the PFD's edges come from .noise at
their switching points over their slopes, sampled once a reference period.
Each source is shaped by its transfer from the same loop model and integrated
from 1 to 100 MHz.

.. list-table:: Loop gain for every N (model bench, model on measured blocks, runs of the working tree of commit d776a46)
   :header-rows: 1

   * - N
     - tt: band, code, f_c (MHz), PM (deg)
     - ss: band, code, f_c (MHz), PM (deg)
     - ff: band, code, f_c (MHz), PM (deg)
   * - 12
     - 18, 6, 16.2, 65.0
     - 8, 6, 17.2, 66.6
     - 31, 6, 18.2, 61.6
   * - 13
     - 15, 6, 16.1, 65.0
     - 6, 6, 17.2, 66.6
     - 29, 7, 18.2, 61.6
   * - 14
     - 12, 6, 16.4, 65.0
     - 4, 6, 17.0, 66.7
     - 25, 6, 15.8, 61.2
   * - 15
     - 10, 6, 16.0, 65.0
     - 3, 6, 16.9, 66.7
     - 21, 6, 16.1, 61.3
   * - 16
     - 7, 6, 16.8, 65.0
     - 1, 6, 16.8, 66.8
     - 18, 6, 15.9, 61.2

.. list-table:: Loop dynamics and drift (model bench, model on measured blocks, runs of the working tree of commit d776a46 at each corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bandwidth (open-loop unity-gain f_c), N nearest a limit (MHz)
     - 16.79
     - 17.18
     - 18.20
     - 8 to 24
   * - phase margin, normal gear, least (deg)
     - 65.0
     - 66.6
     - 61.2
     - ≥ 55
   * - phase margin, fast gear, least (deg)
     - 60.1
     - 62.5
     - 55.3
     - ≥ 55 (own)
   * - R in the fast gear over R
     - 0.636
     - 0.638
     - 0.634
     - 
   * - C2 with the pump and OTA (fF)
     - 53.9
     - 58.6
     - 49.1
     - 
   * - centring crossover over f_c, largest
     - 0.0025
     - 0.0019
     - 0.0036
     - ≤ 0.01 (own)
   * - vctrl droop in standby (mV/µs)
     - -0.0233
     - 0.0762
     - -0.0436
     - 
   * - vcentre held leakage, OTA off (nA)
     - 0.0001
     - 0.0023
     - 0.0017
     - 
   * - refresh period from both droops (µs)
     - 64.0
     - 26.0
     - 44.8
     - 
   * - relock, worst case with the gear (ns), whole run of 0aa1b34
     - 128.0
     - 144.0
     - 128.0
     - ≤ 150 (own), ≤ 200
   * - relock through the logic's exit, with the gear (ns), whole run of 0aa1b34
     - 121.6
     - 153.6
     - 99.2
     - ≤ 200
   * - cold lock through the logic, worst start and N (µs), whole run of 0aa1b34
     - 1.88
     - 1.89
     - 1.87
     - ≤ 3
   * - drift cases, largest error (ps), whole run of 0aa1b34
     - 4.15
     - 4.69
     - 4.75
     - ≤ 5 (own)
   * - drift cases, furthest vcentre from vdd/2 (V), whole run of 0aa1b34
     - 0.087
     - 0.094
     - 0.093
     - 
   * - drift cases, monitor trips
     - 0
     - 0
     - 0
     - 0 (own)
   * - beyond the centring range, excursion (ps), whole run of 0aa1b34
     - 2.88
     - 3.30
     - 358.49
     - 
   * - beyond the centring range, back under 5 ps (ns), whole run of 0aa1b34
     - 0.0
     - 0.0
     - 169.6
     - 
   * - beyond the centring range, cycle slips
     - 0
     - 0
     - 0
     - 0 (own)
   * - ngspice, and Icarus with the model under cocotb, CPU (min)
     - 15.3
     - 10.2
     - 18.6
     - 
   * - model CPU in Python (min)
     - 1.7
     - 1.7
     - 1.5
     - 


Relock is judged from 0.5 ns to under 5 ps in every case the model runs, and
the fast gear holds for 64 reference cycles after each closing, the length
past which no corner gained. With the ring's present centring stage (an NMOS
in saturation, see Operation) the case with vcentre at the monitor's low
threshold is met at ff (118.4 ns in the run before C2 fell to 50 fF, 339.2 ns
with the earlier PMOS half), and the fast gear's phase margin at ff is 55.3°
with C2 at 50 fF. The 100 ns stretch is met in no case (worst 128.0, 140.8 and
128.0 ns at tt, ss and ff in the table's runs). Over 1 ms of standby with
refreshes vcentre moved by at most 12.0, 14.3 and 29.3 mV at tt, ss and ff.

.. list-table:: Relock in each case with the gear, worst N, ns (model bench, runs of the working tree of commit d776a46)
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - vcentre at vdd/2
     - 108.8
     - 137.6
     - 86.4
   * - vcentre at a monitor threshold
     - 128.0
     - 140.8
     - 128.0
   * - the drift cases' end states
     - 108.8
     - 137.6
     - 86.4
   * - after 1 ms of standby with refreshes
     - 108.8
     - 134.4
     - 86.4
   * - worst case without the gear
     - 182.4
     - 217.6
     - 166.4
   * - worst case, gear of 0, 16, 32, 48, 64 cycles
     - 182.4, 188.8, 163.2, 128.0, 128.0
     - 214.4, 217.6, 182.4, 140.8, 140.8
     - 166.4, 160.0, 150.4, 128.0, 128.0

.. list-table:: Jitter from 1 to 100 MHz by source, worst N (model bench, estimate from .noise and the ISF, runs of the working tree of commit d776a46)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring stages (ps rms)
     - 1.36
     - 1.81
     - 0.94
   * - pbias and nbias (ps rms)
     - 1.68
     - 2.13
     - 1.23
   * - charge pump (ps rms)
     - 0.63
     - 0.81
     - 0.54
   * - filter resistor (ps rms)
     - 0.33
     - 0.44
     - 0.26
   * - pump bias (ps rms)
     - 0.0007
     - 0.0026
     - 0.0001
   * - centring path (ps rms)
     - 0.037
     - 0.042
     - 0.030
   * - divider (ps rms)
     - 0.26
     - 0.43
     - 0.16
   * - PFD (ps rms)
     - 0.18
     - 0.26
     - 0.14
   * - reference, −150 dBc/Hz floor (ps rms)
     - 0.13
     - 0.14
     - 0.14
   * - delay cells and buffers (ps rms)
     - 1.00
     - 1.10
     - 0.76
   * - total (ps rms)
     - 2.51
     - 3.19
     - 1.84

The limit is 5 ps rms (4 ps stretch at tt). Of the divider's ten edges, 1, 2
and 0 found an operating point at their switching point at tt, ss and ff, and
the others are counted at the largest measured edge (at ff the largest PFD
edge), which signoff/pending lists. Against the estimate before these sources
were added (2.01, 2.75 and 1.53 ps in the CI run of 3af8387), the delay cells'
and buffers' share rose from 0.05 to 0.99 ps at tt with the same edge decks.
The cause of that rise was not analysed.


Control logic
-------------

The control logic is synthesisable SystemVerilog clocked from the 312.5 MHz
reference (rtl/, top module quadclock_logic). It drives every code and enable
port of the top, counts the ring in the ripple counter to pick the band and the
pump code, closes the loop, watches lock, keeps vctrl centred through the
centring path, trims the phase spacing and the duty after lock and runs
standby. Every control
leaves through a flop on the rising edge. The PFD enable, the pump code and
gear and the ripple counter's gate and clear pass through one more flop on the
falling edge, so they act 1.6 ns away from the aligned edges. The vcentre
monitor strobe is a pulse from a falling edge to the next rising edge, in each
cycle that the sequencer asks for one. It is the XOR of a falling-edge flop
that toggles in those cycles and a rising-edge copy of that flop. Only one
input changes at each edge, so the pulse has no glitch, and the output is
timed as a flop output like the others. A pump code change disturbs the pump's currents for about a
nanosecond, which is why the code stays away from the PFD's pulses. The lock
detector's toggle, the detector's and the duty sensors' decisions and the two
monitor bits enter through two-flop synchronisers, and fb is counted by a Gray-coded counter clocked by fb
and sampled on the falling edge through two flops. The reset is asserted
asynchronously and released through a two-flop synchroniser.

The logic holds these modules, one a file: sequencer (states below),
calibration (band search, neighbour check, K_v counts, end-code rule and pump
code), pump_table (pump code by band), lock_monitor (phase-valid), slip_monitor
and fb_counter (loss of lock), registers (bus), trim_control and trim_engine
(the spacing and duty searches on one datapath), synchroniser and
reset_synchroniser. Synthesis with yosys (read_slang, synth)
leaves no latch and no net with several drivers.

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

After enable the bias starts at once and the ring 16 cycles later, with vctrl
preset to 0.50 vdd and vcentre preset to vdd/2 and held. vcentre may start
anywhere, because it floats in IDLE and FAILED, so START lasts 128 cycles
(0.41 µs), long enough for the preset to settle from either rail at every
corner before the first count. The band search then
counts prescaler edges (the divider is held, so the prescaler divides by 2) in
the ripple counter over 32 reference cycles after 8 settle cycles, and the
target count is 16 N. The search is a successive approximation on the 5-bit band
code with band 0 the fastest: a trial code whose count reaches the target keeps
its bit. The search can end on the band just faster than the target, so the
slower neighbour is counted too (unless the last trial already counted it) and
the band whose count lies nearer the target is kept, the faster on a tie.

Two counts over 64 cycles with vctrl preset to 0.31 and 0.69 vdd give K_v in
counts (the difference of the two). A difference that is not positive fails.
At an end code (0 or 31) the band fails only when the target 32 N lies outside
the two preset counts, so band 31 at ff and N = 12, which is 3.5 % fast at
mid-window, still locks. The pump code is

   icode = round(G N / (16 K_v)) − 1, limited to 0 to 15, with G = 467,

which is the model's rule (I_cp K_v / N held at 100 µA × 1.5 GHz/V / 14) with
the counts' span taken at the nominal 0.7 V. At 0.665 V the logic's K_v reads
5 % low and its pump current comes out up to 5 % high, inside the loop gain's
0.8 to 1.25 window. The code is written into the pump table for the chosen band
and both its neighbours, whose K_v differs by only a few percent, so a retry or
a band step starts from a measured code. Every other entry resets to 8.

Closing the loop and lock
~~~~~~~~~~~~~~~~~~~~~~~~~

Every lock, refresh and standby exit closes the loop in the same order. The
divider is released on a rising edge with its preload while the PFD is held in
reset, the pump is enabled and the vctrl preset released on that same edge, and
the PFD enable follows on the falling edge after it. The loop is opened the
other way round: the PFD is disabled on a falling edge and the pump and the
divider stop on the next rising edge.

Phase-valid rises after 16 reference cycles in a row without a toggle of the
synchronised lock detector output, counted once the loop has run for a few
cycles after the release, and falls on the first toggle. The first phase-valid after calibration releases the
centring integrator, enables the outputs and starts the trim. If phase-valid has
not come 200 cycles after the release, the loop is opened, the band moves one
code toward the count error (slower when the mid-window count reached the
target), never past an end code, and the loop closes once more before the lock
failure is flagged.

In lock, a fb count window (falling edge to falling edge) that does not hold
exactly one fb edge is a loss of lock. The slip flag is set, phase-valid falls,
and the loop is opened and closed again in order with every code kept.

When vcentre crosses a monitor threshold while locked, the band steps one code
toward the centre (a higher vcentre asks for a faster band), that band's pump
code is loaded, the integrator is left to unwind and phase-valid is cleared until
16 clean cycles have passed again. A step past an end code is the centring
failure. The monitor is strobed in every cycle of LOCK_WAIT, LOCKED and STEP,
so each cycle brings a fresh pair of monitor bits, which reach the sequencer
through the two-flop synchronisers 1.5 cycles after the strobe. A trip is the
rise of one bit while the other is low.

Trim
~~~~

The first phase-valid after a cold lock or a retry starts the trim, which
runs only while the sequencer stays locked with the loop closed. The spacing
codes start at mid code 32 on every run, so every trim searches from the same
place. For each delay cell in turn the detector is selected on that cell's
edge and a 6-bit successive approximation runs on its decisions, 4 cycles a
trial, once straight and once swapped, and the rounded mean of the two codes
is kept. The pass over the four cells repeats until no code changes, at most
four times. Then, for out0, out90, out180 and out270 in turn, the same search
runs on the duty code against the sensor of that output's pair, 8 cycles a
trial so that the RC averages settle, straight and then swapped, in one pass.
The duty codes are kept from one run to the next. en_det is high only during
the spacing searches and en_duty only during the duty searches. The whole trim
takes at most 1194 cycles (3.8 µs): 800 for four spacing passes, 392 for the
duty searches and 2 more.

A disable, a slip or a band step stops the trim at once. The code being
searched gets back its value from before that search, and the trim starts
again from its beginning after the next lock. Completion is a one-cycle event.
A trim that ends with any of the eight codes at 0 or 63 sets fail_trim and
parks the outputs. ready rises three cycles after the last duty trial once
both trims have completed without a code at an end, and then follows
phase-valid. phase-valid keeps its meaning: the loop is in lock.

Standby
~~~~~~~

Standby is entered from lock once the trim, duty included, has finished. The outputs are parked
and the PFD disabled on a falling edge, then the ring, pump, divider, bias and
centring OTA stop with the filter floating and every code kept. After each
refresh period of floating (the REFRESH register, in reference cycles) a refresh
of 64 cycles wakes bias, ring and centring path and closes the loop after two of
them, with the outputs still parked. The monitor is strobed once in a refresh,
in its first cycle with the loop closed. A monitor trip inside a refresh
steps the band there, and that refresh lasts until phase-valid returns (at most
1024 cycles). On exit the same wake-up is followed by a normal lock, and the
outputs return with phase-valid.

Failures
~~~~~~~~

Each failure sets its own status flag and the fail output, and leaves the logic
in a safe state until enable is cleared: loop open (PFD disabled, divider held,
pump off), outputs parked, ring and bias off, vctrl preset to 0.50 vdd.

.. list-table:: Sequencer states (STATUS[3:0])
   :header-rows: 1

   * - Code
     - State
     - What it does
     - Leaves when
   * - 0
     - IDLE
     - everything off
     - enable is set
   * - 1
     - START
     - bias on, ring on after 16 cycles, vctrl and vcentre preset
     - 128 cycles
   * - 2
     - CALIBRATE
     - band search, neighbour, K_v counts, pump code
     - calibration done or failed
   * - 3
     - CLOSE
     - band and pump code set, vctrl preset to mid-window (first lock and retry)
     - 4 cycles
   * - 4
     - LOCK_WAIT
     - divider released, PFD on the next falling edge
     - phase-valid, or 200 cycles (retry or failure)
   * - 5
     - LOCKED
     - outputs on, centring released, spacing and duty trim, slip and monitor watched
     - slip, monitor trip, failure or standby
   * - 6
     - STEP
     - band stepped, phase-valid cleared
     - phase-valid, or 1024 cycles (failure)
   * - 7
     - OPEN
     - PFD off, then pump and divider
     - 2 cycles
   * - 8
     - ENTER
     - outputs parked, PFD off
     - 1 cycle
   * - 9
     - STANDBY
     - ring, pump, divider, bias, centring off, filter floating
     - refresh period, or standby cleared
   * - 10
     - REFRESH
     - wake, close, 64 cycles with outputs parked
     - 64 cycles (longer after a band step)
   * - 11
     - EXIT
     - wake bias, ring and centring
     - 2 cycles
   * - 12
     - FAILED
     - safe state
     - enable cleared

Registers
~~~~~~~~~

The registers sit on a synchronous bus in the reference domain. A read returns
its data registered, in the cycle after bus_valid. A write is refused, with
nothing changed and the error flag set, when N lies outside 12 to 16, when it
changes N while the logic stays enabled, when the refresh period is under 256,
when it sets a bit above the gear length, or when it targets a read-only or
unused address.

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - CONTROL
     - read, write
     - [0] enable, [1] standby, [12:8] N (12 to 16)
     - N = 14
   * - 1
     - STATUS
     - read, write 1 to clear [11:10]
     - [3:0] state, [4] phase-valid, [5] no band, [6] K_v not positive, [7] no lock, [8] centring at an end band, [9] trim saturated, [10] refused write, [11] slip, [12] trim done (set when a trim completes, cleared at the next start), [13] in standby, [14] ready (phase-valid with both trims completed without saturation since the last lock from cold), [15] fast gear on
     - 0
   * - 2
     - CODES
     - read
     - [4:0] band, [12:8] icode (the table's code, or 2·(code + 1) − 1 while the fast gear is on)
     - 0
   * - 3
     - TRIM_A
     - read
     - [5:0] trim0, [13:8] trim90
     - 32, 32
   * - 4
     - TRIM_B
     - read
     - [5:0] trim180, [13:8] trim270
     - 32, 32
   * - 5, 6, 7
     - COUNT_MID, COUNT_LOW, COUNT_HIGH
     - read
     - [9:0] ripple count of the chosen band at 0.50 (32 cycles), 0.31 and 0.69 vdd (64 cycles)
     - 0
   * - 8
     - KV
     - read
     - [15:0] COUNT_HIGH − COUNT_LOW, two's complement
     - 0
   * - 9
     - REFRESH
     - read, write
     - [15:0] reference cycles of floating between refreshes (256 to 65535)
     - 1250 (4 µs)
   * - 10
     - LOCK_CYCLES
     - read
     - [11:0] cycles from enable to the first phase-valid
     - 0
   * - 11
     - TRIM_CYCLES
     - read
     - [11:0] cycles of the last trim, spacing and duty together
     - 0
   * - 12
     - DUTY_A
     - read
     - [5:0] duty0, [13:8] duty90
     - 32, 32
   * - 13
     - DUTY_B
     - read
     - [5:0] duty180, [13:8] duty270
     - 32, 32
   * - 14
     - GEAR
     - read, write
     - [7:0] reference cycles of the fast gear after each loop closing (0 turns it off); a write with any of [15:8] set is refused
     - 32

Calibration time
~~~~~~~~~~~~~~~~

The cycle counts below are measured in the logic bench at tt, from the write
that sets enable to the first cycle with phase-valid. Each count takes 8 settle
cycles, the gated cycles and 3 more to read the stopped counter and decide, so a
search step costs 43 cycles against the 40 of the budget. At N = 12 to 14 the
last trial had already counted the slower neighbour, so the search made only 5
counts. The lock takes far less than its budget because the loop starts at
mid-window in a band whose mid-window count is within half a band step of the
target.

.. list-table:: Calibration cycles at tt (logic bench, model at tt)
   :header-rows: 1

   * - Step
     - Budget
     - N = 12
     - 13
     - 14
     - 15
     - 16
   * - bias and ring start
     - 128
     - 131
     - 131
     - 131
     - 131
     - 131
   * - band search and neighbour
     - 240
     - 212
     - 212
     - 212
     - 256
     - 256
   * - K_v, two counts
     - 144
     - 153
     - 153
     - 153
     - 151
     - 151
   * - pump code and closing
     -
     - 16
     - 16
     - 17
     - 17
     - 17
   * - lock to phase-valid
     - ≤ 200
     - 27
     - 31
     - 21
     - 34
     - 35
   * - total (LOCK_CYCLES)
     - 712
     - 537
     - 541
     - 532
     - 587
     - 588
   * - cold lock (µs)
     - ≤ 2.0
     - 1.725
     - 1.738
     - 1.709
     - 1.885
     - 1.888

The trim took 1194 cycles in every trim case (800 for the spacing search's four
passes, 392 for the duty searches straight and swapped, and 2 to start and end),
against a budget of 2000 (logic bench on commit 416f669).

Testbench
~~~~~~~~~

The logic runs in Icarus under cocotb, and a plant in Python (tb/plant.py) steps
the loop model one reference period for each reference cycle of the logic. The
plant runs one period behind the logic: model period j takes the logic's
outputs of cycle j, and its ripple count, lock detector toggle, decision and
monitor bits reach the logic half a cycle after the period ends, while its fb
edges reach the logic exactly two periods late. The falling-edge controls act at
the model's falling edge and a rise of rstb at the rising edge plus the release
delay, as in the model. The plant takes new monitor bits only in a period in
which the strobe rose, as the comparators do. The testbench top counts the
strobe's rises, because a level read once a cycle cannot tell a strobe held
high from one that pulses every cycle, and every case checks that the strobe
rises in each cycle after one of LOCK_WAIT, LOCKED or STEP, and once a
refresh. The parameters are those the model bench measured at tt.
Each case counts its checks, and in every case the plant also checks that the
PFD never runs with the divider held and that every release comes with the
preload and the divider code of the case's N.

.. list-table:: Logic bench cases (tt parameters)
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - cold lock, N = 12 to 16
     - phase-valid within 3 µs, exactly 16 clean cycles before it with the error inside the 25 ps window, the band of the model's search, the K_v counts and pump code of the model's calibration, one closing, error under 5 ps, outputs on and centring released
     - 75 of 75 checks pass; 1.71 to 1.89 µs
   * - target at a band edge
     - target equal to band 12's mid-window count (N = 14): band 12, lock, vctrl inside the window
     - pass
   * - target between bands
     - target 70 % of the way from band 12 to band 13: the neighbour check keeps band 13
     - pass
   * - target inside band 31
     - band 31 3 % fast at mid-window (N = 12): locks on band 31
     - pass
   * - target beyond band 31
     - band 31 3 % fast at its 0.31 vdd preset: no-band flag alone, safe state, no phase-valid, no closing
     - pass
   * - K_v not positive
     - tuning reversed in every band: K_v flag alone, safe state
     - pass
   * - no lock
     - no pump current: one retry one band toward the count error, then the lock flag and safe state
     - pass
   * - trim saturated
     - one cell 20 ps late: trim flag alone, safe state
     - pass
   * - half pump current
     - target 45 % of the way between bands so the loop starts 2 % off (31 wide periods): phase-valid after exactly 16 clean cycles with the error inside the window
     - pass; phase-valid 170 ns after the release
   * - cycle slip
     - one fb edge removed in lock: slip flag, phase-valid cleared, relock in order
     - pass; phase-valid back 240 ns after the slip
   * - supply drift, both ways
     - 0.665 to 0.735 V and back over 10 µs, held 20 µs (N = 14): phase-valid held, no band step, no slip, error under 5 ps
     - pass; worst error 2.15 and 2.54 ps
   * - temperature drift, both ways
     - −40 to 125 °C and back over 100 µs, held 20 µs: as above
     - pass; worst error 0.72 and 0.83 ps
   * - band step
     - twice the measured drift, from 0.665 V and 125 °C to 0.735 V and −40 °C: one band step, no slip, phase-valid cleared and back
     - pass; band 5 to 6, excursion 261 ps, under 5 ps after 157 ns
   * - centring at an end band
     - band 31 at N = 12 with the same drift: centring flag alone, safe state, band held
     - pass; flagged 55.5 µs into the ramp
   * - standby with refresh
     - 2.5 refresh periods of 20000 cycles (the model bench's period from the tt droop): outputs parked, everything off between refreshes, one 64-cycle refresh every period, codes kept, exit
     - pass; relock 25.6 ns, phase-valid 80 ns after exit
   * - supply change in standby
     - locked at 0.665 V, supply to 0.700 V over 20 µs in standby with a 4 µs refresh: refreshes follow it, exit
     - pass; relock 28.8 ns, phase-valid 80 ns after exit
   * - trim, cells off
     - edges +3, −2.5, +4, −1 ps at N = 16: spacing and duty codes equal to the searches on the detector and sensor models, spacing within 2°, duty within 1 %, within budget, registers, ready
     - pass; 11.7° to 0.45°, 2.0 % to 0.075 %, 1194 cycles
   * - trim, detector offset
     - offsets ±1.5, ±1.0, ±1.2, ±0.8 ps, straight and swapped: as above, and the sensor offsets move the duty codes
     - pass; 4.5° to 0.0°, 1.7 % to 0.075 %, 1194 cycles
   * - duty sensor offset
     - straight and swapped sensor flip points that do not cancel: duty codes as the search on the sensor model, duty within 1 %
     - pass; 1.4 % to 0.55 %
   * - duty trim saturated
     - a duty error beyond the duty trim's range on out90: fail_trim alone, safe state, ready never rises
     - pass; out90's duty code at 0
   * - retry after a failed trim
     - a spacing trim that saturates, then disable and enable with a plant that can trim: no failure after the re-enable, the trim runs again, ready
     - pass; codes [20, 32, 22, 30], 1194 cycles
   * - disable and slip during the trim
     - disable during the spacing searches, slips during the spacing and the duty searches, disable during the duty searches: detector, sensors and searches off within two cycles, the searched code restored, the trim started again from the first cell, one completion of the last run, no saturation or trim_done from the cut runs; then two more cold locks whose trims end on the same spacing codes
     - pass; three runs on [14, 34, 16, 32]
   * - ready
     - cycle by cycle from lock: spacing then duty, the detector and sensors only with phase-valid, ready low through the trim, rising a fixed latency after the last duty trial, following phase-valid after it, through a relock with no new trim
     - pass
   * - registers
     - reset values, N = 12 to 16 accepted, N = 11 and 17 refused with the error flag and nothing changed, refresh under 256 refused, read-only and unused addresses refused, the error flag cleared by a write, N refused while enabled, disable parks everything
     - 21 of 21 checks pass

In all, 402 checks in 30 cases pass (failures = 0). The reset test holds the
reset for two cycles from time 0 and finds no output X or Z afterwards
(reset_unknown = 0). Run by `signoff sim` on commit 416f669, the bench took
1.66 CPU minutes and 0.66 minutes wall, with three simulations in parallel and
the trim bench running beside it. The figures of this section are from that
run.

Cold lock and relock at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs the logic's own sequences around the model with that
corner's measured parameters, for every N (tb/coldlock.py). Cold lock runs from
the write that sets enable to the first phase-valid, band search included, and
starts with vcentre at 0 V, at 7/8 vdd and at vdd, since vcentre floats in IDLE
and FAILED. The model's vcentre follows the preset path measured on the
schematic centring block with the parked ring on it, from the rail on its side.
Relock locks and trims, holds standby for one refresh period with no refresh
(the droop that the refresh period allows), and exits with the divider released
0.5 ns early and 0.5 ns late. Its time runs from the exit write to the
reference edge of the first of 10 fb errors in a row under 5 ps, so it includes
the two wake-up cycles before the release, and the worse of the two releases
is given.

.. list-table:: Cold lock and relock through the logic (model bench, model on measured blocks, whole run of 405021e)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - cold lock, N = 12, worst start (µs)
     - 1.850
     - 1.734
     - 1.760
     - ≤ 3
   * - cold lock, N = 13, worst start (µs)
     - 1.728
     - 1.728
     - 1.846
     - ≤ 3
   * - cold lock, N = 14, worst start (µs)
     - 1.702
     - 1.750
     - 1.731
     - ≤ 3
   * - cold lock, N = 15, worst start (µs)
     - 1.875
     - 1.747
     - 1.843
     - ≤ 3
   * - cold lock, N = 16, worst start (µs)
     - 1.882
     - 1.891
     - 1.862
     - ≤ 3
   * - vcentre from its preset level over the first count, worst start and N (mV)
     - 0.010
     - 0.52
     - 0.00
     - ≤ 5 (own)
   * - band against the search's pick, worst start and N (codes)
     - 1
     - 0
     - 0
     - ≤ 1 (own)
   * - relock, N = 12 (ns)
     - 121.6
     - 144.0
     - 92.8
     - ≤ 200 (stretch 100)
   * - relock, N = 13 (ns)
     - 121.6
     - 147.2
     - 99.2
     - ≤ 200 (stretch 100)
   * - relock, N = 14 (ns)
     - 121.6
     - 144.0
     - 99.2
     - ≤ 200 (stretch 100)
   * - relock, N = 15 (ns)
     - 124.8
     - 153.6
     - 99.2
     - ≤ 200 (stretch 100)
   * - relock, N = 16 (ns)
     - 121.6
     - 144.0
     - 99.2
     - ≤ 200 (stretch 100)

Cold lock took the same time from each start except at tt and N = 12, where it
took 1.715 µs from 0 V and 1.850 µs from 7/8 vdd and from vdd. At tt and N = 16
every start ended on band 8, one code from the search's pick of band 7 with
vcentre exactly at vdd/2, where the preset holds vcentre 1.7 mV below vdd/2.

Routed logic
~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow (ORFS, platform asap7)
by one script, flow/run.sh, with flow/config.mk and flow/constraint.sdc.
Synthesis maps to the slow Liberty (CORNER = WC), and the flow repairs at the
slow and fast corners together (CORNERS = slow fast, with the WC and BC NLDM
lists) with 20 ps of hold margin. The SDC is in ps and fF, as ASAP7's Liberty
is. clk is the reference at 3200 ps. fb is timed at 2000 ps, faster than the
fastest band over the smallest N (about 5.7 GHz / 12), because the band search
drives the ring far from lock, and the two clocks are asynchronous groups. The
parent's register bank and the ripple count get 40 % of the cycle at the bus
and count inputs, and the outputs give 40 % to the parent. The monitor inputs
and rst_n enter synchronisers and are the only false paths. Uncertainty is
50 ps for setup and 20 ps for hold, and every cell and net delay is derated by
5 % either way. The timing port budgets count from the built clock tree, so the
SDC is read again after the tree is built and the flow repairs timing there.

The flow bench (benches/flow.py, `make flow`) runs the flow into its run
folder and then times the routed design itself with the flow's extracted
parasitics (OpenRCX), one corner for each OpenROAD run, with the 5 %
derate. It takes power at the typical Liberty in lock, with fb at the reference
rate and 0.1 transitions a reference cycle on every data input.

.. list-table:: Routed logic (flow bench, routed logic, the release run of commit 9e3968f; `signoff sim` of the same sources gave the same figures)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - worst setup slack (ns)
     - 0.107
     - 0.197
     - ≥ 0
   * - worst hold slack (ns)
     - 0.065
     - 0.020
     - ≥ 0
   * - router's violations left
     - 0
     -
     - 0
   * - cells, area of cells (µm²)
     - 4040, 501
     -
     -
   * - power at typical in lock (µW, estimate from the timer's activity)
     - 342
     -
     -

The worst setup path in the table's run is the falling-edge flop of
mon_strobe to its output against the 1280 ps output budget. The die is 43.4 µm square at 30 %
utilisation, and the detailed router went from 864 violations to none in
four passes. The flow and timing took 41 CPU minutes in the release run on
two cores, most of it detailed routing, and 24 minutes of wall time in a run
beside other work. The flow now runs on four cores. `signoff sim` of the flow
bench on commit d008c25 gave the same slacks, cells, area and power in 23.8
CPU minutes and 13.9 minutes of wall time, beside other runs.
Since the table's run the logic gained the duty searches, the shared search
datapath and the ready status: `signoff sim` of the flow bench on commit
19cd849 gave a worst setup slack of 0.109 ns and a worst hold slack of
0.018 ns, no router violation, 4342 cells of 535.9 µm² and 369.7 µW in lock.
With the monitor strobe as a pulse, `signoff sim` of the flow bench on the
working tree before commit gave a worst setup slack of 0.044 ns at slow and a
worst hold slack of 0.018 ns at fast, no router violation, no unconstrained
endpoint, 4670 cells of 569 µm² and 375.4 µW in lock, in 34.5 CPU minutes. The
worst setup path is now the strobe's falling-edge flop through its XOR to
mon_strobe (43.9 ps of slack at slow), and the next is the pump code's
falling-edge flop to icode[2] (92.3 ps).
doc/logic_layout.png
shows the routed logic (doc/plot_layout.py from the run's 6_final.gds).

The planted layout fault (tests/faults/flow_period_ns.patch) writes the
clock period as 3.2, in ns, into the ps SDC. The flow then repairs toward a
3.2 ps clock and gives up, and the bench measured −1.198 ns of setup slack at
slow and −0.598 ns at fast, with the hold row missed too (−0.005 ns at fast).

Doubled wire loads
------------------

Nothing analog is drawn on this kit, so the layout of the analog blocks is
represented by the wire load. Every local net carries 0.15 fF in the corner
runs, and `make doubled` runs every bench of the corners again at tt, ss and ff
with 0.3 fF on every local net (`signoff sim ... --at wire_cap=0.3e-15`). The
table gives each row's worst figure and, in brackets, its margin to the nearer
limit in the row's unit, negative where the row is missed. The 0.15 fF columns
are the whole run of commit a480a3b, with standby power from `signoff sim` on
commit e9904dd. The 0.3 fF columns are the run that `make doubled` makes, on
commit 71bec78, whose circuits are those of a480a3b and whose benches differ
only in the trim bench's refit and the standby deck's options. The loop at tt
was run again on the loop bench of commit 9e3968f (below).
Where signoff left a row out of a run's values because the same row failed at
another corner, its figure was read from that finished run's log. All figures
are from the schematic, apart from the model rows (bandwidth to band_step_slips
and centring_crossover), which come from the model on blocks measured in the
same run. The table was made by doc/margin_table.py.

The rows phase_spacing and duty_cycle were run again with the present phase
path (delay pairs trimmed on the rising edge, output pairs trimmed on the
falling edge, duty sensors, and the detector's new front end): at 0.15 fF by
the trim bench at every corner (ss and ff on commit 416f669, tt on cfa4d72)
and at ss with 0.3 fF on commit cfa4d72, in the form `make doubled` runs it
(`signoff sim signoff/quadclock.toml trim --corner ss --at wire_cap=0.3e-15`,
23.3 CPU minutes). The cells marked * are of the earlier phase path (commit
71bec78) and were not run again. At ss with 0.3 fF the codes were
[51, 31, 48, 26] and duty [31, 39, 31, 38], duty before the trim was 0.43 %,
and the spacing code's largest one-code step, from the bit steps, was
2.12 ps with a smallest one-sided range of 2.75 ps (0.88 and 3.91 ps at
0.15 fF), so the bits' steps lose their binary ratio with the doubled load;
this was not analysed further. The duty code's largest step was 0.70 % with a
range of 1.92 %.

.. list-table:: Every row with the wire loads as estimated and doubled: figure (margin)
   :header-rows: 1

   * - Row
     - Limit
     - tt 0.15 fF
     - tt 0.3 fF
     - ss 0.15 fF
     - ss 0.3 fF
     - ff 0.15 fF
     - ff 0.3 fF
   * - coverage_low
     - ≤ 3.75 GHz
     - 2.64 (+1.11)
     - 2.625 (+1.13)
     - 1.902 (+1.85)
     - 1.89 (+1.86)
     - 3.612 (+0.138)
     - 3.592 (+0.158)
   * - coverage_high
     - ≥ 5 GHz
     - 6.976 (+1.98)
     - 6.478 (+1.48)
     - 5.62 (+0.62)
     - 5.163 (+0.163)
     - 8.335 (+3.34)
     - 7.842 (+2.84)
   * - band_overlap
     - ≥ 25 %
     - 71.97 (+47)
     - 65.95 (+41)
     - 62.82 (+37.8)
     - 58.16 (+33.2)
     - 80.14 (+55.1)
     - 73.07 (+48.1)
   * - lock_typical
     - ≤ 5 ps
     - 1.277 (+3.72)
     - 0.6208 (+4.38)
     - not run
     - not run
     - not run
     - not run
   * - lock_corners
     - ≤ 5 ps
     - 1.277 (+3.72)
     - 0.6208 (+4.38)
     - 1.006 (+3.99)
     - 0.9532 (+4.05)
     - 3.532 (+1.47)
     - 2.918 (+2.08)
   * - lock_start
     - ≥ 200 ps
     - 245.4 (+45.4)
     - 244.9 (+44.9)
     - 242.8 (+42.8)
     - 243.9 (+43.9)
     - 242.4 (+42.4)
     - 242.1 (+42.1)
   * - lock_count
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - lock_sign
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - model_agreement
     - ≤ 20 %
     - 16.03 (+3.97)
     - 21.35 (-1.35)
     - 9.114 (+10.9)
     - 11.39 (+8.61)
     - 5.972 (+14)
     - 7.574 (+12.4)
   * - reference_spur
     - ≤ -30 dBc
     - -77.99 (+48)
     - -65.19 (+35.2)
     - -62.46 (+32.5)
     - -60.71 (+30.7)
     - -64.05 (+34)
     - -74.62 (+44.6)
   * - power_active
     - ≤ 20 mW
     - 0.908 (+19.1)
     - 0.9199 (+19.1)
     - not run
     - not run
     - not run
     - not run
   * - power_standby
     - ≤ 2 mW
     - 0.02938 (+1.97)
     - not run
     - not run
     - not run
     - not run
     - not run
   * - bandwidth
     - 8 to 24 MHz
     - 17.45 (+6.55)
     - 17.74 (+6.26)
     - 16.32 (+7.68)
     - not run
     - 17.83 (+6.17)
     - 17.62 (+6.38)
   * - phase_margin
     - ≥ 55 deg
     - 61.35 (+6.35)
     - 61.16 (+6.16)
     - 62.53 (+7.53)
     - not run
     - 58.99 (+3.99)
     - 58.81 (+3.81)
   * - relock
     - ≤ 200 ns
     - 163.2 (+36.8)
     - 163.2 (+36.8)
     - 198.4 (+1.6)
     - not run
     - 128 (+72)
     - 124.8 (+75.2)
   * - relock_stretch (stretch)
     - ≤ 100 ns
     - 163.2 (-63.2)
     - 163.2 (-63.2)
     - 198.4 (-98.4)
     - not run
     - 128 (-28)
     - 124.8 (-24.8)
   * - cold_lock
     - ≤ 3 us
     - 1.616 (+1.38)
     - 1.584 (+1.42)
     - 1.603 (+1.4)
     - not run
     - 1.587 (+1.41)
     - 1.581 (+1.42)
   * - jitter
     - ≤ 5 ps
     - 2.007 (+2.99)
     - 2.032 (+2.97)
     - 2.748 (+2.25)
     - not run
     - 1.532 (+3.47)
     - 1.594 (+3.41)
   * - jitter_stretch (stretch)
     - ≤ 4 ps
     - 2.007 (+1.99)
     - 2.032 (+1.97)
     - not run
     - not run
     - not run
     - not run
   * - phase_spacing
     - ≤ 2 deg
     - 0.5651 (+1.43)
     - 1.151 (+0.849) *
     - 0.2204 (+1.78)
     - 0.3952 (+1.60)
     - 0.378 (+1.62)
     - 0.7559 (+1.24) *
   * - duty_cycle
     - ≤ 1 %
     - 0.3644 (+0.636)
     - 0.3553 (+0.645) *
     - 0.1897 (+0.810)
     - 0.2614 (+0.739)
     - 0.1877 (+0.812)
     - 0.136 (+0.864) *
   * - logic_bench
     - ≤ 0
     - 0 (+0)
     - not run
     - not run
     - not run
     - not run
     - not run
   * - logic_reset
     - ≤ 0
     - 0 (+0)
     - not run
     - not run
     - not run
     - not run
     - not run
   * - kv_flatness
     - ≤ 15 %
     - 8.982 (+6.02)
     - 9.182 (+5.82)
     - 13.95 (+1.05)
     - 13.9 (+1.1)
     - 12.61 (+2.39)
     - 12.97 (+2.03)
   * - band_step
     - ≤ 6 %
     - 3.995 (+2.01)
     - 4.937 (+1.06)
     - 4.847 (+1.15)
     - 5.578 (+0.422)
     - 3.132 (+2.87)
     - 4.309 (+1.69)
   * - band_span
     - ≥ 8 %
     - 13.12 (+5.12)
     - 13.08 (+5.08)
     - 12.06 (+4.06)
     - 12 (+4)
     - 14.38 (+6.38)
     - 14.36 (+6.36)
   * - ring_start_parked
     - ≤ 10 ns
     - 2.499 (+7.5)
     - 2.593 (+7.41)
     - 3.381 (+6.62)
     - 3.516 (+6.48)
     - 1.894 (+8.11)
     - 1.958 (+8.04)
   * - ring_start_ramp
     - ≤ 10 ns
     - 2.43 (+7.57)
     - 2.546 (+7.45)
     - 3.442 (+6.56)
     - 3.417 (+6.58)
     - 1.888 (+8.11)
     - 1.972 (+8.03)
   * - cp_mismatch
     - ≤ 10 %
     - 0.5017 (+9.5)
     - 0.5017 (+9.5)
     - 0.914 (+9.09)
     - 0.914 (+9.09)
     - 0.3343 (+9.67)
     - 0.3343 (+9.67)
   * - pfd_reset
     - 30 to 60 ps
     - 42.11 (+12.1)
     - 52.34 (+7.66)
     - 55.65 (+4.35)
     - 70.6 (-10.6)
     - 33.06 (+3.06)
     - 40.15 (+10.2)
   * - pfd_delta
     - ≤ 0.12 rad
     - 0.08269 (+0.0373)
     - 0.1028 (+0.0172)
     - 0.1093 (+0.0107)
     - 0.1386 (-0.0186)
     - 0.06492 (+0.0551)
     - 0.07884 (+0.0412)
   * - pfd_dead_zone
     - ≤ 1 ps
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
   * - pfd_range
     - ≥ 6.163 rad
     - 6.213 (+0.0504)
     - 6.206 (+0.0431)
     - 6.201 (+0.0382)
     - 6.179 (+0.0162)
     - 6.228 (+0.0654)
     - 6.217 (+0.0537)
   * - divider_count
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - divider_first_edge
     - ≤ 0.5 UI
     - 0.0013 (+0.499)
     - 0.0015 (+0.498)
     - 0.0029 (+0.497)
     - 0.003 (+0.497)
     - 0.0006 (+0.499)
     - 0.0006 (+0.499)
   * - counter_count
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - detector_decisions
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - bias_start
     - ≤ 100 ns
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
   * - centring_range
     - ≥ 13 %
     - 18.29 (+5.29)
     - 18.29 (+5.29)
     - 16.61 (+3.61)
     - 16.58 (+3.58)
     - 17.47 (+4.47)
     - 17.49 (+4.49)
   * - centring_crossover
     - ≤ 0.01
     - 0.002227 (+0.00777)
     - 0.002199 (+0.0078)
     - 0.001848 (+0.00815)
     - not run
     - 0.003206 (+0.00679)
     - 0.003382 (+0.00662)
   * - drift_error
     - ≤ 5 ps
     - 3.251 (+1.75)
     - 4.442 (+0.558)
     - 3.844 (+1.16)
     - not run
     - 4.032 (+0.968)
     - 3.761 (+1.24)
   * - drift_band_steps
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - not run
     - 0 (+0)
     - 0 (+0)
   * - band_step_slips
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - not run
     - 0 (+0)
     - 0 (+0)
   * - lock_window
     - 10 to 40 ps
     - 24.61 (+14.6)
     - 36.5 (+3.5)
     - 33.54 (+6.46)
     - not run
     - 17.52 (+7.52)
     - 25.5 (+14.5)
   * - lock_false_flags
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - lock_missed_flags
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 4 (-4)
     - 0 (+0)
     - 0 (+0)
   * - monitor_high_error
     - -5 to 5 mV
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
   * - monitor_low_error
     - -5 to 5 mV
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
   * - monitor_current
     - ≤ 5 uA
     - 2.76 (+2.24)
     - 3.147 (+1.85)
     - 2.423 (+2.58)
     - 2.801 (+2.2)
     - 3.434 (+1.57)
     - 3.842 (+1.16)
   * - lock_detector_current
     - ≤ 2 uA
     - 0.7967 (+1.2)
     - 0.9592 (+1.04)
     - 0.7506 (+1.25)
     - 0.9264 (+1.07)
     - 0.9781 (+1.02)
     - 1.183 (+0.817)
   * - logic_latches
     - ≤ 0
     - 0 (+0)
     - not run
     - not run
     - not run
     - not run
     - not run
   * - logic_multi_driven
     - ≤ 0
     - 0 (+0)
     - not run
     - not run
     - not run
     - not run
     - not run


A "not run" under 0.15 fF is a row that the specification sets at tt alone, or
a row with no analog corner (the logic). Under 0.3 fF it is also one of the
failed runs below. With the doubled load these rows fail or could not be
measured:

- The PFD's reset pulse at ss is 70.6 ps against 30 to 60 ps, and its dead
  part of the range 0.139 rad against 0.12. The reset path's inverters and
  the kit flip-flops' clear are small, so the wire is a large part of their
  load. Over both loads the pulse spans 33.1 ps (ff, 0.15 fF) to 70.6 ps (ss,
  0.3 fF), a ratio of 2.14 against the row's 2, so no plain scaling of the
  chain holds both ends. The fix is a reset chain of larger devices whose
  delay depends less on the wire, which is a redesign of the PFD.
- The lock detector's window at ss lies above the bench's 10 to 40 ps sweep,
  so window_ps is not printed and the detector misses 4 cycles of 40 ps
  pulses. At tt the window grew from 24.6 to 36.5 ps. Its chain of four small
  inverters is loaded mostly by wire. For the same reason the model bench at
  ss stopped: its lock-window sweep from 8 to 45 ps never toggled, so the
  model rows at ss have no figure with the doubled load.
- The standby deck found no operating point at tt and ff (ngspice: "Transient
  op failed, timestep too small"), as it had not at 0.15 fF before its
  options were changed. At ss it gave 0.0231 mW. The deck now starts from its
  initial state at a 2 ps step (design failures, "The standby deck found no
  operating point with the larger detector"). The deck that signoff wrote
  for commit 3fff31e, with the new start and 0.3 fF, run by hand, gave
  0.0335 mW at tt and 0.0426 mW at ff; `make doubled` has not been run again.
- The loop bench at tt first stopped before its lock runs, because band 8
  needed 0.524 V on the whole top, over the window (Design failures, "The
  loop bench's band left the window with the wire load doubled"). With the
  bench's band step it locked in band 7 (the row figures at tt above), and
  model agreement was then 21.35 % against 20 %: the transistor run's ten
  cycles differ from the model's by more than at 0.15 fF, with the PFD's
  reset at 52.1 ps against 41.8 ps. The settling run agreed within 7.7 %.

These cases are listed in signoff/pending under doubled_wire. Every other row
holds with the doubled load at every corner. The smallest margins left are
coverage_high at ss (0.163 GHz, from 0.62), band_step at ss (0.42 %, from 1.15)
and the PFD's range at ss (0.016 rad).

Crossings
---------

The corners pair slow devices with high resistance, high capacitance and heat,
and fast devices with the opposite. Before the corners count as closed, each
block's shortest bench ran once at the crossings that the ranges allow: slow
and cold (ss, 0.665 V, −40 °C), fast and hot at the low supply (ff, 0.665 V,
125 °C), and the passives against the transistors (ss devices at 125 °C with
R −20 % and C −10 %, ff devices at −40 °C with R +20 % and C +10 %, each at
its own corner's supply). The benches are ring_start (ring), bias,
charge_pump, pfd, monitors (lock detector and vcentre monitor), divider
(prescaler, program divider, ripple counter), detector (phase detector and
output pairs), centring, tuning (bands, delay pairs and output pairs) and the
model bench (loop filter, and the loop built from every block), with 0.15 fF
on every local net. `make crossings` runs them from the corners of
signoff/extra/crossings.toml. The two first crossings were run as `signoff sim
signoff/quadclock.toml ... --corner ss --at temp=-40` and `--corner ff --at
vdd=0.665 --at temp=125`, which are the same conditions, and the passives
crossings from those corners, all on commit 71bec78 with the monitors bench of
commit 9e3968f for the passives. The table gives each row's worst figure and
its margin (doc/margin_table.py). A "not run" is a run that failed, below.

.. list-table:: Every row at the crossings: figure (margin)
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - coverage_low
     - ≤ 3.75 GHz
     - 2.082 (+1.67)
     - 3.064 (+0.686)
     - 2.333 (+1.42)
     - 3.085 (+0.665)
   * - coverage_high
     - ≥ 5 GHz
     - 6.236 (+1.24)
     - 6.952 (+1.95)
     - 6.029 (+1.03)
     - 7.845 (+2.84)
   * - band_overlap
     - ≥ 25 %
     - 51.79 (+26.8)
     - 77.03 (+52)
     - 67.09 (+42.1)
     - 72.34 (+47.3)
   * - bandwidth
     - 8 to 24 MHz
     - not run
     - 17.89 (+6.11)
     - 15.62 (+7.62)
     - not run
   * - phase_margin
     - ≥ 55 deg
     - not run
     - 58.91 (+3.91)
     - 58.6 (+3.6)
     - not run
   * - relock
     - ≤ 200 ns
     - not run
     - 124.8 (+75.2)
     - 134.4 (+65.6)
     - not run
   * - relock_stretch (stretch)
     - ≤ 100 ns
     - not run
     - 124.8 (-24.8)
     - 134.4 (-34.4)
     - not run
   * - cold_lock
     - ≤ 3 us
     - not run
     - 1.584 (+1.42)
     - 1.6 (+1.4)
     - not run
   * - jitter
     - ≤ 5 ps
     - not run
     - 2.085 (+2.92)
     - 2.654 (+2.35)
     - not run
   * - jitter_stretch (stretch)
     - ≤ 4 ps
     - not run
     - 2.085 (+1.92)
     - 2.654 (+1.35)
     - not run
   * - kv_flatness
     - ≤ 15 %
     - 23.33 (-8.33)
     - 10.95 (+4.05)
     - 11.11 (+3.89)
     - 17.81 (-2.81)
   * - band_step
     - ≤ 6 %
     - 5.132 (+0.868)
     - 3.134 (+2.87)
     - 4.035 (+1.96)
     - 3.831 (+2.17)
   * - band_span
     - ≥ 8 %
     - 9.982 (+1.98)
     - 12.62 (+4.62)
     - 11.32 (+3.32)
     - 12.87 (+4.87)
   * - ring_start_parked
     - ≤ 10 ns
     - 3.077 (+6.92)
     - 2.274 (+7.73)
     - 2.881 (+7.12)
     - 2.149 (+7.85)
   * - ring_start_ramp
     - ≤ 10 ns
     - 3.107 (+6.89)
     - 2.249 (+7.75)
     - 2.822 (+7.18)
     - 2.125 (+7.88)
   * - cp_mismatch
     - ≤ 10 %
     - 0.1954 (+9.8)
     - 1.027 (+8.97)
     - 1.505 (+8.5)
     - 0.2587 (+9.74)
   * - pfd_reset
     - 30 to 60 ps
     - 48.51 (+11.5)
     - 41.43 (+11.4)
     - 55.66 (+4.34)
     - 33.03 (+3.03)
   * - pfd_delta
     - ≤ 0.12 rad
     - 0.09525 (+0.0247)
     - 0.08134 (+0.0387)
     - 0.1093 (+0.0107)
     - 0.06486 (+0.0551)
   * - pfd_dead_zone
     - ≤ 1 ps
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
     - 0 (+1)
   * - pfd_range
     - ≥ 6.163 rad
     - 6.203 (+0.0398)
     - 6.215 (+0.0515)
     - 6.273 (+0.11)
     - 6.228 (+0.0655)
   * - divider_count
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - divider_first_edge
     - ≤ 0.5 UI
     - 0.0018 (+0.498)
     - 0.0003 (+0.5)
     - 0.0029 (+0.497)
     - 0.0006 (+0.499)
   * - counter_count
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - detector_decisions
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - bias_start
     - ≤ 100 ns
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
     - 0 (+100)
   * - centring_range
     - ≥ 13 %
     - not run
     - 17.23 (+4.23)
     - 18.12 (+5.12)
     - 13.17 (+0.165)
   * - centring_crossover
     - ≤ 0.01
     - not run
     - 0.003266 (+0.00673)
     - 0.00328 (+0.00672)
     - not run
   * - drift_error
     - ≤ 5 ps
     - not run
     - 3.165 (+1.84)
     - 4.083 (+0.917)
     - not run
   * - drift_band_steps
     - ≤ 0
     - not run
     - 0 (+0)
     - 0 (+0)
     - not run
   * - band_step_slips
     - ≤ 0
     - not run
     - 0 (+0)
     - 0 (+0)
     - not run
   * - lock_window
     - 10 to 40 ps
     - 29.58 (+10.4)
     - 23.54 (+13.5)
     - 33.54 (+6.46)
     - 17.52 (+7.52)
   * - lock_false_flags
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - lock_missed_flags
     - ≤ 0
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
     - 0 (+0)
   * - monitor_high_error
     - -5 to 5 mV
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
   * - monitor_low_error
     - -5 to 5 mV
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
     - 0 (+5)
   * - monitor_current
     - ≤ 5 uA
     - 2.251 (+2.75)
     - 3.361 (+1.64)
     - 3.129 (+1.87)
     - 2.653 (+2.35)
   * - lock_detector_current
     - ≤ 2 uA
     - 0.651 (+1.35)
     - 0.9801 (+1.02)
     - 0.7506 (+1.25)
     - 0.9781 (+1.02)


Every block works at every crossing, and these cases fail or could not be
measured:

- K_v flatness is 23.3 % at ss cold and 17.8 % with ff devices and slow
  passives, against the 15 % of row kv_flatness (13.9 % worst at the
  corners). Coverage, overlap, band step and span hold at every crossing.
- At ss cold the model bench's PFD deck (pfd_zero) and the centring bench's
  integrator deck found no operating point, and with ff devices and slow
  passives neither did the model bench's pump noise deck at N = 13 (ngspice:
  "Transient op failed, timestep too small"). The model rows and
  centring_range have no figure there (Design failures, "The standby deck and
  two decks at ss cold find no operating point").
- The stretch row relock_stretch is missed at every crossing where it ran, as
  at the corners.

The centring range keeps 0.17 % of margin with ff devices and slow passives
(13.17 % against 13 %), its least anywhere. These cases are listed in
signoff/pending under crossing. The runs took 91, 104, 113 and 122 CPU
minutes for the four crossings in the order of the table.

Plots
-----

doc/tuning_tt.png shows the 32 bands across the control window at tt (tuning
bench, schematic), and doc/phase_noise_tt.png the phase noise by source at the
worst N at tt (model bench, estimate), both from the whole run of 8ae0be7.
doc/logic_layout.png shows the routed logic, metal 1 to 7, drawn by
doc/plot_layout.py from the 6_final.gds of the flow bench's run above.
doc/lock_tt.png shows the phase error of the settling run at tt with the
model's response to the same step drawn over it, and vctrl below (loop bench
at tt, on 8ae0be7 with the loop's cell list of fb5ce0a, the run whose figures
the loop table gives). Each is drawn by doc/plots.py (`make plots`) from a run
folder, and its footer names the bench, the corner and the commit.

Loop runs and CPU time
----------------------

The lock run of the whole transistor top takes over an hour at tt, so the loop
bench uses the two forms that the specification allows, as described above.
Its runs go in parallel, and each corner starts at the step it converges at
(4 ps at tt and ss, 2 ps at ff). `make single` runs the whole lock on
transistors in one run at tt, outside CI, and the README records what it gave.
The README also gives the CPU and wall time of every bench.

In the runs of the whole top (the two align runs, the run started early and
the run started in lock) the phase detector, both duty sensors, the band
counter and the vcentre monitor are held idle, with en_det, en_duty,
count_gate and mon_strobe low. They still load ref, pre_out, the four outputs
and vcentre, so the bench gives these runs a top whose idle instances are
stand-ins (benches/idle_top.sp, written by benches/idle_blocks.py from the
netlists in spice/, which stay as they are). A stand-in keeps every device
with a terminal on a net that moves in these runs, and ties every other net
of a kept device to the rail it rests at. We found the moving nets in a 20 ns
run at tt of the four blocks alone, held as in the loop runs, with ref at
312.5 MHz, the outputs at 5 GHz, pre_out at 1.25 GHz and vcentre at its
preset. A net counts as moving when it swings by more than 100 mV after the
first nanosecond or rests more than 50 mV from both rails. Every device on a
moving net is kept, so no gate load needs a capacitor in its place. The same
run at ss and ff found the same nets, apart from the detector's rt_x at ss
(102 mV), which is kept at every corner because it adds no device. The top
goes from 1767 devices to 1178.

.. list-table:: Stand-ins of the idle blocks in the loop bench's whole-top runs
   :header-rows: 1

   * - Block
     - Instances
     - Devices kept of
     - What is kept
   * - phase_detector
     - 1
     - 68 of 278
     - the 48 input switches (all off), the reference clock's inverters, the retiming flop and the gates it drives
   * - duty_sensor
     - 2
     - 18 of 61
     - the RC averages, the side and swap switches and the comparator's input pair and tail behind them, the clock inverter and the strobe gate's clock inputs
   * - ripple_counter
     - 1
     - 9 of 242
     - the clock gate's devices on clk and its inverse
   * - vcentre_monitor
     - 1
     - 6 of 66
     - the threshold string and both comparators' input pairs with their tails

A unit test checks that the file matches what the script writes, so a change
to a block's netlist fails the tests until the stand-ins are written again
(`python3 benches/idle_blocks.py`), and the script refuses a kept device that
reaches a net it does not know as moving or held.

The dropped devices still draw their leakage, and the duty sensors' reference
dividers draw their current. The bench therefore runs every idle block and its
stand-in side by side, each on its own supply, held as in the top's runs with
ref, the outputs and pre_out low, for 3 ns from the supply ramp at the
bench's corner. The difference in supply power over the last nanosecond is
printed as held_power_mw and added to power_mw, so that power_mw stays the
whole chip's.

At tt held_power_mw is 0.0089 mW, most of it the phase detector's leakage
(9.2 µA) and the two reference dividers (1.7 µA each). That is from a hand
run of the loop bench at tt on three cores (`signoff sim`, working tree of
commit 8f06514 with the stand-ins, schematic), made at the same time as one
of the same bench without them on the same cores. Every figure it prints was
the same or moved by at most 7 fs (landing, first error of the early run,
lock start error), 0.01 dB (spur) or 0.003 % (K_v), except power_mw, which
rose from 0.9626 to 0.9635 mW. Those 0.0010 mW are the held run's own error.
The detector's dropped devices leak 9.2 µA 3 ns after the ramp, but 7.9 µA
on average over the in-lock run's last ten cycles (8 to 40 ns), as a 40 ns
run of the blocks and their stand-ins with ref, the outputs and pre_out
switching showed. The bench took 36.5 CPU minutes against 46.5, and its four
runs of the whole top 27.8 against 37.9. In the whole CI run of b057b8c the
loop bench with the stand-ins met every loop row at tt, ss and ff, and its
held run gave 0.0089, 0.0151 and 0.0094 mW there.
