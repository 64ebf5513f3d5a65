phase detector decisions for shifted middle edges
* Run by hand with the corner's header and the cell netlist included here.

* The middle edge is k = 2 sel1 + sel0, and swap exchanges the two intervals.
.param sel1=0 sel0=0 swap=0

* Middle-edge shifts, one a reference cycle. Each output follows its pair
* partner's input, so pins k and k + 2 move together.
.param shift0=0.5p shift1=-0.5p shift2=1p shift3=-1p shift4=2p shift5=-2p
.param move0={1 - sel0} move1={sel0}

* supply and codes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel1 sel1 0 {sel1 * vdd}
Vsel0 sel0 0 {sel0 * vdd}
Vswap swap 0 {swap * vdd}

* reference through a kit buffer, rising at 0.3 ns
Vref ref_source 0 pulse(0 {vdd} 290p 20p 20p 1.58n 3.2n)
Rref ref_source ref_in 100
xref_buffer 0 vdd ref_in ref BUFx2_ASAP7_75t_R

* four phases through kit buffers
* Each source is a pulse train a frame in series. A frame's shift takes
* effect a quarter reference cycle before its window, while the integrators
* are precharged.
Vphase0_f0 phase0_source phase0_f1 pulse(0 {vdd} {164e-12 + shift0 * move0} 20p 20p 80p 200p 21)
Vphase0_f1 phase0_f1 phase0_f2 pulse(0 {vdd} {4364e-12 + shift1 * move0} 20p 20p 80p 200p 16)
Vphase0_f2 phase0_f2 phase0_f3 pulse(0 {vdd} {7564e-12 + shift2 * move0} 20p 20p 80p 200p 16)
Vphase0_f3 phase0_f3 phase0_f4 pulse(0 {vdd} {10764e-12 + shift3 * move0} 20p 20p 80p 200p 16)
Vphase0_f4 phase0_f4 phase0_f5 pulse(0 {vdd} {13964e-12 + shift4 * move0} 20p 20p 80p 200p 16)
Vphase0_f5 phase0_f5 0 pulse(0 {vdd} {17164e-12 + shift5 * move0} 20p 20p 80p 200p 18)
Rphase0 phase0_source phase0_in 100
xphase0_buffer 0 vdd phase0_in phase0 BUFx2_ASAP7_75t_R

Vphase90_f0 phase90_source phase90_f1 pulse(0 {vdd} {214e-12 + shift0 * move1} 20p 20p 80p 200p 21)
Vphase90_f1 phase90_f1 phase90_f2 pulse(0 {vdd} {4414e-12 + shift1 * move1} 20p 20p 80p 200p 16)
Vphase90_f2 phase90_f2 phase90_f3 pulse(0 {vdd} {7614e-12 + shift2 * move1} 20p 20p 80p 200p 16)
Vphase90_f3 phase90_f3 phase90_f4 pulse(0 {vdd} {10814e-12 + shift3 * move1} 20p 20p 80p 200p 16)
Vphase90_f4 phase90_f4 phase90_f5 pulse(0 {vdd} {14014e-12 + shift4 * move1} 20p 20p 80p 200p 16)
Vphase90_f5 phase90_f5 0 pulse(0 {vdd} {17214e-12 + shift5 * move1} 20p 20p 80p 200p 18)
Rphase90 phase90_source phase90_in 100
xphase90_buffer 0 vdd phase90_in phase90 BUFx2_ASAP7_75t_R

Vphase180_f0 phase180_source phase180_f1 pulse(0 {vdd} {264e-12 + shift0 * move0} 20p 20p 80p 200p 21)
Vphase180_f1 phase180_f1 phase180_f2 pulse(0 {vdd} {4464e-12 + shift1 * move0} 20p 20p 80p 200p 16)
Vphase180_f2 phase180_f2 phase180_f3 pulse(0 {vdd} {7664e-12 + shift2 * move0} 20p 20p 80p 200p 16)
Vphase180_f3 phase180_f3 phase180_f4 pulse(0 {vdd} {10864e-12 + shift3 * move0} 20p 20p 80p 200p 16)
Vphase180_f4 phase180_f4 phase180_f5 pulse(0 {vdd} {14064e-12 + shift4 * move0} 20p 20p 80p 200p 16)
Vphase180_f5 phase180_f5 0 pulse(0 {vdd} {17264e-12 + shift5 * move0} 20p 20p 80p 200p 18)
Rphase180 phase180_source phase180_in 100
xphase180_buffer 0 vdd phase180_in phase180 BUFx2_ASAP7_75t_R

Vphase270_f0 phase270_source phase270_f1 pulse(0 {vdd} {314e-12 + shift0 * move1} 20p 20p 80p 200p 20)
Vphase270_f1 phase270_f1 phase270_f2 pulse(0 {vdd} {4314e-12 + shift1 * move1} 20p 20p 80p 200p 16)
Vphase270_f2 phase270_f2 phase270_f3 pulse(0 {vdd} {7514e-12 + shift2 * move1} 20p 20p 80p 200p 16)
Vphase270_f3 phase270_f3 phase270_f4 pulse(0 {vdd} {10714e-12 + shift3 * move1} 20p 20p 80p 200p 16)
Vphase270_f4 phase270_f4 phase270_f5 pulse(0 {vdd} {13914e-12 + shift4 * move1} 20p 20p 80p 200p 16)
Vphase270_f5 phase270_f5 0 pulse(0 {vdd} {17114e-12 + shift5 * move1} 20p 20p 80p 200p 18)
Rphase270 phase270_source phase270_in 100
xphase270_buffer 0 vdd phase270_in phase270 BUFx2_ASAP7_75t_R

* output pairs as in the chip, duty code 32
xpair0 vdd 0 vdd phase0 phase180 out0 out180 vdd 0 0 0 0 0 vdd 0 0 0 0 0 output_pair
xpair90 vdd 0 vdd phase90 phase270 out90 out270 vdd 0 0 0 0 0 vdd 0 0 0 0 0 output_pair
Cout0 out0 0 20f
Cout90 out90 0 20f
Cout180 out180 0 20f
Cout270 out270 0 20f

* wire
Cwire_ref_in ref_in 0 {wire_cap}
Cwire_ref ref 0 {wire_cap}
Cwire_phase0_in phase0_in 0 {wire_cap}
Cwire_phase0 phase0 0 {wire_cap}
Cwire_phase90_in phase90_in 0 {wire_cap}
Cwire_phase90 phase90 0 {wire_cap}
Cwire_phase180_in phase180_in 0 {wire_cap}
Cwire_phase180 phase180 0 {wire_cap}
Cwire_phase270_in phase270_in 0 {wire_cap}
Cwire_phase270 phase270 0 {wire_cap}
Cwire_out0 out0 0 {wire_cap}
Cwire_out90 out90 0 {wire_cap}
Cwire_out180 out180 0 {wire_cap}
Cwire_out270 out270 0 {wire_cap}

* detector, loaded by a flip-flop input
xdut vdd 0 en ref out0 out90 out180 out270 sel1 sel0 swap decision phase_detector
Cdecision decision 0 1f
Cwire_decision decision 0 {wire_cap}

* analysis
* The kit buffers' extracted nets hold micro-ohm resistors, which cost about
* fifteen Newton iterations a step at the default current tolerance, and
* three at 1 nA. No operating point converges with them, so the run starts
* from zero with the integrators full.
.options klu abstol=1e-9
.ic v(xdut.vp)={vdd} v(xdut.vq)={vdd}
.tran 1p 20.5n 0 3p uic

.end
