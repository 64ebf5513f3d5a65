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

All figures below come from the whole sign-off run of commit bc8d4bd
(`.ci/run` on a clean clone), one bench at each corner, on the schematic.

.. list-table:: Ring and bands (tuning and ring_start benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lowest frequency in the window (GHz)
     - 2.643
     - 1.922
     - 3.590
     - ≤ 3.75
   * - highest frequency in the window (GHz)
     - 6.985
     - 5.673
     - 8.296
     - ≥ 5.0
   * - worst adjacent overlap (%)
     - 71.8
     - 62.5
     - 80.4
     - ≥ 25
   * - largest step (%)
     - 4.01
     - 4.83
     - 3.12
     - ≤ 6
   * - narrowest span (%)
     - 13.1
     - 11.95
     - 14.5
     - ≥ 8
   * - K_v spread across the window (%)
     - 9.1
     - 12.9
     - 12.6
     - ≤ 15
   * - K_v, slowest to fastest band (GHz/V)
     - 1.13 to 2.53
     - 0.84 to 2.10
     - 1.55 to 2.99
     -
   * - start from parked, start after a supply ramp (ns)
     - 2.49, 2.54
     - 3.34, 3.39
     - 1.90, 1.90
     - ≤ 10

The ff to ss frequency ratio at band 15 and mid-window is 1.75. With the wire
loads doubled (`--at wire_cap=0.3e-15`, tuning bench at ss and ff, run while
the ring was designed) coverage still holds: the highest frequency at ss falls
from 5.673 to 5.211 GHz (margin 13.5 to 4.2 %), the lowest at ff moves from
3.590 to 3.570 GHz, and the largest step at ss grows from 4.83 to 5.59 %. The
doubled-wire run at tt was made only on an earlier sizing, and the doubled-wire
margins of the other blocks are not measured yet.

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

.. list-table:: Loop (loop bench, N = 16 at tt and ss, 12 at ff)
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss
     - ff
     - Limit
   * - lock band, pump code, vctrl at lock (V)
     - tuning of the lock band
     - 8, 7, 0.380
     - 1, 7, 0.279
     - 29, 6, 0.200
     -
   * - phase error at start (ps)
     - settling
     - 244.6
     - 242.6
     - 242.4
     - ≥ 200
   * - phase error after settling (ps)
     - settling
     - 1.67
     - 1.51
     - 3.42
     - ≤ 5
   * - settling time to 5 ps (ns)
     - settling
     - 134
     - 134
     - 112
     -
   * - count error over ten cycles
     - transistor
     - 0
     - 0
     - 0
     - 0
   * - first correction the wrong way
     - transistor
     - 0
     - 0
     - 0
     - 0
   * - reference spur (dBc)
     - transistor
     - −41.7
     - −42.5
     - −51.2
     - ≤ −30
   * - supply power (mW)
     - transistor
     - 0.855
     - 0.678
     - 0.943
     - ≤ 20 (tt)

Standby power (standby bench, tt) is 0.028 mW against 2 mW, with the bias on,
the ring and outputs parked and the pump, PFD and divider off. The refresh that
the standby logic will add is not in that figure yet.

The ff column of the loop comes from `signoff sim signoff/quadclock.toml loop
--corner ff`, run after the whole run named above because the loop core's
operating point had failed there. At ff both loop runs stalled at 4 ps steps
in the kit inverters' nets and were repeated at 2 ps, so they took 9.1 and
21.3 CPU minutes. The locked phase error is almost all static offset (−1.6 ps
at tt, −1.4 ps at ss, −3.4 ps at ff), from the PFD and pump's residual charge
at zero error.

Plots
-----

doc/tuning_tt.png shows the 32 bands across the control window at tt, and
doc/lock_tt.png the phase error and vctrl of the settling run at tt. Both are
made by doc/plots.py (`make plots`) from the run folders of the whole run named
above.

Loop runs and CPU time
----------------------

The lock run of the whole transistor top would take about 80 CPU minutes
at tt (75 ms a time point, measured on the whole top, times 65,000 points of a
260 ns run at 4 ps), so the loop bench uses two runs, as described in the
README. The settling run takes about 5 CPU minutes and the transistor run
(a short run that finds where the first fb edge lands, then the ten cycles)
about 8 CPU minutes at tt and ss. `make single` runs the whole lock on
transistors in one run, outside CI, and has not been run to the end yet.
