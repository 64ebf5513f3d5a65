quadclock datasheet
===================

quadclock makes four clock phases 90° apart from 3.75 to 5.0 GHz out of a
312.5 MHz reference, for the quarter-rate transmitter of a serial link on the
ASAP7 predictive kit. It is an integer-N charge-pump PLL with N from 12 to 16.
This sheet describes the first cut, in which every analog block is a
transistor schematic and the codes are static levels. Every figure below is
from the schematic (SPICE netlists with 0.15 fF on each local net), not from an
extracted layout, and names the bench or run that made it.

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
   * - vctrl, fb, decision, count9..count0
     - out
     - control voltage, divided clock, detector decision, counter value

Results
-------

RESULTS

Loop runs and CPU time
----------------------

CPUTIME
