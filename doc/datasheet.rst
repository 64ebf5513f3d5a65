quadclock datasheet
===================

quadclock makes four clock phases 90° apart from 3.75 to 5.0 GHz out of a
312.5 MHz reference, for the quarter-rate transmitter of a serial link on the
ASAP7 predictive kit. It is an integer-N charge-pump PLL with N from 12 to 16.
Every analog block is a transistor schematic, and the loop's dynamics, relock,
drift and jitter come from an edge-by-edge model whose parameters are measured
on those blocks at each corner. The control logic is not built yet, so the
codes are static levels in every bench. Every figure below says whether it is
from the schematic (SPICE netlists with 0.15 fF on each local net) or from the
model, and names the bench or run that made it. No layout is extracted.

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

Each quadrature phase passes through a delay cell with a 6-bit capacitor trim
and an inverter buffer. The cells and buffers of out0 and out180, and of out90
and out270, are cross-coupled pairs, so trimming the rising edges also sets
the duty cycle. A phase-spacing detector compares two successive intervals
chosen by a select code, with a swap that exchanges the whole interval paths.
A 10-bit ripple counter on the prescaler output counts frequency for the band
search.

A band chosen at one supply and temperature does not cover the drift to the
other ends of their ranges (20 % at ss against a band span of 12 %), so the
ring has a second, slow tuning input. vcentre drives a second degenerated
V-to-I stage into the same starved branch as vctrl. An OTA-C integrator
(spice/centring.sp, 5 pF, about 0.35 µA) compares vctrl with vdd/2 from its
own string and moves vcentre until vctrl sits at mid-window again. Its
crossover is 30 to 50 kHz, under a hundredth of the main loop's bandwidth, so
the main loop does not see it. During calibration vcentre is preset to vdd/2
and held, and it is released once the loop has locked. In standby the OTA is
off and vcentre holds on its capacitor. The centring input moves the ring by
more than ±16 % at every corner, but K_v falls as vcentre leaves vdd/2 (by 8
to 18 % half-way to either end, centring bench), so the band step that the
logic makes near the ends of the range is still needed for extreme drift.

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
   * - en_bias, en_ring, en_cp, en_pfd, en_out, en_det
     - in
     - block enables (ring and outputs park when low, the pump and PFD turn off)
   * - band4..band0
     - in
     - ring band, 0 fastest
   * - icode3..icode0
     - in
     - pump current, 10 µA × (icode + 1)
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
     - 6-bit delay trims of out0, out180, out90 and out270
   * - sel1, sel0, swap, en_det
     - in
     - detector interval select and swap
   * - out0, out90, out180, out270
     - out
     - quadrature clocks, 20 fF load each
   * - vctrl, vcentre, fb, decision, count9..count0
     - out
     - control voltages, divided clock, detector decision, counter value

Results
-------

The figures below come from the whole run of `.ci/run` on a clean clone of
commit 8ae0be7 (the whole run), one bench at each corner, unless a table names
another run. The blocks other than the ring and the centring path are the same
as in the earlier whole run of commit bc8d4bd, and their figures came out the
same.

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
     - 1.89, 1.89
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

.. list-table:: Divider chain and detector (divider and detector benches)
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
     - 0.020
     - 0.047
     - 0.034
     -

.. list-table:: Centring path (centring bench, `signoff sim` at each corner on the final circuit; ss repeated in the whole run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - range up, down from vdd/2, worst of bands 0, 15, 31 (%)
     - 22.6, 18.3
     - 21.7, 16.6
     - 23.1, 17.5
     - each ≥ 13 (own)
   * - K_c, K_v at vdd/2, band 15 (GHz/V)
     - 3.57, 1.74
     - 2.79, 1.36
     - 4.57, 2.22
     -
   * - vcentre range (V)
     - 0.022 to 0.679
     - 0.031 to 0.635
     - 0.018 to 0.717
     -
   * - OTA gm (µS), current (µA)
     - 0.564, 0.31
     - 0.495, 0.36
     - 0.729, 0.35
     -
   * - crossover at band 15 (kHz)
     - 36.4
     - 29.1
     - 52.1
     - ≤ f_c/100
   * - frequency shift and K_v change half-way down (%)
     - −13.4, −11.7
     - −11.7, −11.4
     - −14.7, −17.8
     -
   * - frequency shift and K_v change half-way up (%)
     - +12.9, −9.8
     - +13.1, −13.2
     - +12.8, −8.3
     -
   * - preset from a rail to 5 mV (ns), leakage while held (nA)
     - 251, 0.006
     - 349, 0.81
     - 164, 0.007
     -

The vcentre range is where the OTA's output current, with vctrl at a window
edge, has fallen to half. The preset divider draws about 35 µA, only while
preset is asserted.

.. list-table:: Loop on transistors (loop bench, N = 16 at tt and ss, 12 at ff; tt and ff from single-bench runs of the final bench code with the kit buffer listed, ss likewise, see the README)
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
     - 128
     - 131.2
     - 112
     -
   * - first error (ps)
     - started early
     - −120.0
     - −119.9
     - −120.0
     -
   * - count error per fb period, first correction the wrong way
     - started early
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - reference spur (dBc)
     - started in lock
     - −75.0
     - −62.7
     - −68.0
     - ≤ −30
   * - supply power (mW)
     - started in lock
     - 0.886
     - 0.697
     - 0.977
     - ≤ 20 (tt)
   * - agreement: settling sequence, time to 5 ps, early run (%)
     - model against each run
     - 5.0, 10.0, 16.0
     - 9.1, 0.0, 7.1
     - 6.1, 5.7, 4.8
     - each ≤ 20
   * - CPU, wall (min)
     - whole bench
     - 51.4, 33.5
     - 50.0, 33.0
     - 91.0, 58.6
     -

The run started early releases the divider so that the first fb edge comes
about 120 ps before the reference edge, so the first correction must pull
vctrl down against its recovery from the ring start. The run started in lock
puts the first edge at the PFD's measured static offset, and its last ten
reference cycles give the spur and the power. The locked error of the
settling run is almost all static offset, from the PFD and pump's residual
charge at zero error.

Standby power (standby bench, tt) is 0.028 mW against 2 mW, with the bias on,
the ring and outputs parked and the pump, PFD, divider and centring path off.
The refresh that the standby logic will add is not in that figure yet. With
the droop that the model bench measures, one 64-cycle refresh every 64 µs
adds about 0.3 % of the active power.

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
temperature ranges, and vctrl's leakage in standby. The pump code for each N
is the one the K_v calibration picks from the counts at the 0.31 and 0.69
presets. Bandwidth and phase margin come from the loop gain with the sampling
delay e^(−sT/2) and the divider delay. The refresh period is the one in which
the measured droop reaches 2 mV, capped at 64 µs. The model carries each
band's tuning scaled by the centring table, and not the fall of K_v away from
vcentre = vdd/2 (see the design failures). The ring start time, the logic's
release delay and the lock detector's window are the model's defaults until
their blocks exist.

The drift cases calibrate at one end of the supply range (or the temperature
range) with vcentre preset to vdd/2, lock, release the centring path, ramp to
the other end (supply over 10 µs, temperature over 100 µs) and hold 20 µs,
in all four directions and for every N. The case beyond the centring range
calibrates at low supply and hot, ramps both to high supply and cold, and
steps the band one code toward the centre when vcentre crosses a monitor
threshold (10 % of the vcentre range inside its ends, until the monitor
block exists). At ss the centring range held that drift, so no band step was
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
from their own .noise and edge slope. Each source is shaped by its transfer
from the same loop model and integrated from 1 to 100 MHz. The divider and
the PFD (0.5 ps in the budget) are not estimated.

.. list-table:: Loop gain for every N (model bench, model on measured blocks)
   :header-rows: 1

   * - N
     - tt: band, code, f_c, PM
     - ss: band, code, f_c, PM
     - ff: band, code, f_c, PM
   * - 12
     - 18, 8, 17.4 MHz, 61.4°
     - 8, 7, 16.3 MHz, 62.5°
     - 31, 7, 17.8 MHz, 59.0°
   * - 13
     - 15, 8, 17.3 MHz, 61.4°
     - 6, 7, 16.3 MHz, 62.5°
     - 29, 8, 17.4 MHz, 59.0°
   * - 14
     - 12, 8, 17.5 MHz, 61.4°
     - 4, 7, 16.2 MHz, 62.6°
     - 25, 8, 17.1 MHz, 59.0°
   * - 15
     - 9, 7, 16.1 MHz, 61.7°
     - 3, 7, 15.8 MHz, 62.8°
     - 21, 8, 17.4 MHz, 59.0°
   * - 16
     - 7, 7, 16.1 MHz, 61.7°
     - 1, 7, 15.9 MHz, 62.7°
     - 18, 8, 17.1 MHz, 59.0°

.. list-table:: Loop dynamics and drift (model bench, model on measured blocks)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bandwidth, N nearest a limit (MHz)
     - 17.45
     - 16.32
     - 17.83
     - 8 to 24
   * - phase margin, least (deg)
     - 61.4
     - 62.5
     - 59.0
     - ≥ 55
   * - centring crossover over f_c, largest
     - 0.0022
     - 0.0018
     - 0.0032
     - ≤ 0.01 (own)
   * - vctrl droop in standby (mV/µs)
     - -0.0107
     - 0.0211
     - -0.0209
     - 
   * - temperature the droop was solved at (°C)
     - 25
     - 125
     - 0
     - 
   * - refresh period (µs)
     - 64
     - 64
     - 64
     - 
   * - relock, 0.5 ns plus one period of droop, worst N (ns)
     - 147.2
     - 192.0
     - 115.2
     - ≤ 200 (100 stretch)
   * - drift cases, largest error (ps)
     - 3.22
     - 3.87
     - 3.90
     - ≤ 5 (own)
   * - drift cases, furthest vcentre from vdd/2 (V)
     - 0.144
     - 0.164
     - 0.141
     - 
   * - drift cases, monitor trips
     - 0
     - 0
     - 0
     - 0 (own)
   * - beyond the centring range, band steps made
     - 1
     - 0
     - 5
     - 
   * - beyond the centring range, excursion (ps)
     - 303.9
     - 2.5
     - 174.2
     - 
   * - beyond the centring range, back under 5 ps (ns)
     - 147.2
     - 0.0
     - 92.8
     - 
   * - beyond the centring range, cycle slips
     - 0
     - 0
     - 0
     - 0 (own)
   * - ngspice CPU (min)
     - 13.0
     - 12.8
     - 15.2
     - 
   * - model CPU (min)
     - 4.0
     - 3.8
     - 3.5
     - 

.. list-table:: Jitter from 1 to 100 MHz by source, worst N (model bench, estimate from .noise and the ISF)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ring (ps rms)
     - 1.80
     - 2.60
     - 1.42
     - 
   * - charge pump (ps rms)
     - 0.82
     - 0.79
     - 0.51
     - 
   * - filter resistor (ps rms)
     - 0.27
     - 0.38
     - 0.23
     - 
   * - bias (ps rms)
     - 0.0011
     - 0.0029
     - 0.0002
     - 
   * - centring path (ps rms)
     - 0.028
     - 0.035
     - 0.026
     - 
   * - reference, −150 dBc/Hz floor (ps rms)
     - 0.14
     - 0.14
     - 0.15
     - 
   * - delay cells and buffers (ps rms)
     - 0.049
     - 0.073
     - 0.033
     - 
   * - total (ps rms)
     - 2.01
     - 2.75
     - 1.53
     - ≤ 5 (4 stretch at tt)


Plots
-----

doc/tuning_tt.png shows the 32 bands across the control window at tt (tuning
bench, schematic), and doc/phase_noise_tt.png the phase noise by source at the
worst N at tt (model bench, estimate), both from the whole run of 8ae0be7.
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
