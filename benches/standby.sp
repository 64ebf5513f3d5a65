quadclock standby power
* Band, CP and trim codes held, ring and outputs parked, CP and divider off,
* filter floating, bias on, reference running.
.include ../spice/bias.sp
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include ../spice/centring.sp
.include ../spice/ring_stage.sp
.include ../spice/ring.sp
.include ../spice/delay_pair.sp
.include ../spice/output_pair.sp
.include ../spice/prescaler.sp
.include ../spice/program_divider.sp
.include ../spice/ripple_counter.sp
.include ../spice/phase_detector.sp
.include ../spice/duty_sensor.sp
.include ../spice/lock_detector.sp
.include ../spice/vcentre_monitor.sp
.include ../spice/quadclock.sp

* Supplies: the IP alone on vdd
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* Reference, 312.5 MHz through two kit inverters
Vref ref_source 0 pulse(0 {vdd} 1.59n 20p 20p 1.58n 3.2n)
Rref ref_source ref_in 200
xref_first 0 vddb ref_in ref_mid INVx2_ASAP7_75t_R
xref_second 0 vddb ref_mid ref INVx2_ASAP7_75t_R
Cw_ref_mid ref_mid 0 {wire_cap}

* Enables
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 0
Ven_cp en_cp 0 0
Ven_pfd en_pfd 0 0
Ven_out en_out 0 0
Ven_det en_det 0 0
Ven_duty en_duty 0 0
Vrstb rstb 0 0

* Held codes: band 4, CP code 9, mid trim, N = 16
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 {vdd}
Vband1 band1 0 0
Vband0 band0 0 0
Vicode4 icode4 0 0
Vicode3 icode3 0 {vdd}
Vicode2 icode2 0 0
Vicode1 icode1 0 0
Vicode0 icode0 0 {vdd}
Vgear gear 0 0
Vpreset1 preset1 0 0
Vpreset0 preset0 0 0
Ven_centre en_centre 0 0
Vcentre_hold centre_hold 0 {vdd}
Vcentre_preset centre_preset 0 0
Vpreload preload 0 {vdd}
Vdiv_p1 div_p1 0 {vdd}
Vdiv_p0 div_p0 0 0
Vdiv_s div_s 0 0
Vcount_gate count_gate 0 0
Vcount_clear count_clear 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vswap swap 0 0
Vmon_strobe mon_strobe 0 0
Vtrim0_5 trim0_5 0 {vdd}
Vtrim0_4 trim0_4 0 0
Vtrim0_3 trim0_3 0 0
Vtrim0_2 trim0_2 0 0
Vtrim0_1 trim0_1 0 0
Vtrim0_0 trim0_0 0 0
Vtrim180_5 trim180_5 0 {vdd}
Vtrim180_4 trim180_4 0 0
Vtrim180_3 trim180_3 0 0
Vtrim180_2 trim180_2 0 0
Vtrim180_1 trim180_1 0 0
Vtrim180_0 trim180_0 0 0
Vtrim90_5 trim90_5 0 {vdd}
Vtrim90_4 trim90_4 0 0
Vtrim90_3 trim90_3 0 0
Vtrim90_2 trim90_2 0 0
Vtrim90_1 trim90_1 0 0
Vtrim90_0 trim90_0 0 0
Vtrim270_5 trim270_5 0 {vdd}
Vtrim270_4 trim270_4 0 0
Vtrim270_3 trim270_3 0 0
Vtrim270_2 trim270_2 0 0
Vtrim270_1 trim270_1 0 0
Vtrim270_0 trim270_0 0 0
Vduty0_5 duty0_5 0 {vdd}
Vduty0_4 duty0_4 0 0
Vduty0_3 duty0_3 0 0
Vduty0_2 duty0_2 0 0
Vduty0_1 duty0_1 0 0
Vduty0_0 duty0_0 0 0
Vduty180_5 duty180_5 0 {vdd}
Vduty180_4 duty180_4 0 0
Vduty180_3 duty180_3 0 0
Vduty180_2 duty180_2 0 0
Vduty180_1 duty180_1 0 0
Vduty180_0 duty180_0 0 0
Vduty90_5 duty90_5 0 {vdd}
Vduty90_4 duty90_4 0 0
Vduty90_3 duty90_3 0 0
Vduty90_2 duty90_2 0 0
Vduty90_1 duty90_1 0 0
Vduty90_0 duty90_0 0 0
Vduty270_5 duty270_5 0 {vdd}
Vduty270_4 duty270_4 0 0
Vduty270_3 duty270_3 0 0
Vduty270_2 duty270_2 0 0
Vduty270_1 duty270_1 0 0
Vduty270_0 duty270_0 0 0
Vduty_sel1 duty_sel1 0 0
Vduty_swap duty_swap 0 0

* Chip top and its loads
xtop vdd 0 ref en_bias en_ring en_cp en_pfd en_out en_det en_duty
+ band4 band3 band2 band1 band0 icode4 icode3 icode2 icode1 icode0 gear preset1 preset0 en_centre
+ centre_hold centre_preset rstb preload div_p1 div_p0 div_s count_gate count_clear trim0_5 trim0_4 trim0_3
+ trim0_2 trim0_1 trim0_0 trim180_5 trim180_4 trim180_3 trim180_2 trim180_1 trim180_0 trim90_5 trim90_4 trim90_3
+ trim90_2 trim90_1 trim90_0 trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0 duty0_5 duty0_4 duty0_3
+ duty0_2 duty0_1 duty0_0 duty180_5 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty90_5 duty90_4 duty90_3
+ duty90_2 duty90_1 duty90_0 duty270_5 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 sel1 sel0 swap
+ duty_sel1 duty_swap mon_strobe out0 out90 out180 out270 vctrl vcentre fb decision duty_decision0
+ duty_decision90 wide vc_high vc_low count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0
+ quadclock
Cload0 out0 0 20f
Cload90 out90 0 20f
Cload180 out180 0 20f
Cload270 out270 0 20f
Cw_ref ref 0 {wire_cap}
Cw_ref_in ref_in 0 {wire_cap}
Cw_vctrl vctrl 0 {wire_cap}
Cw_vcentre vcentre 0 {wire_cap}
Cw_fb fb 0 {wire_cap}
Cw_decision decision 0 {wire_cap}
Cw_duty_decision0 duty_decision0 0 {wire_cap}
Cw_duty_decision90 duty_decision90 0 {wire_cap}
Cw_wide wide 0 {wire_cap}
Cw_vc_high vc_high 0 {wire_cap}
Cw_vc_low vc_low 0 {wire_cap}
* vcentre floats in standby (integrator off, its switch open), so every node
* gets a path to ground. With the larger phase detector no operating point was
* found, by gmin, source stepping or the transient fallback, so the run starts
* from its initial state, the parked blocks at zero and the filter at 0.35 V.
* The monitor's string is always on in the chip, so its taps start settled
* (about 5 ns of charging otherwise).
.options rshunt=1e12 klu
.ic v(vctrl)=0.35 v(vcentre)=0.35 v(xtop.xmonitor.ref_high)={0.875*vdd} v(xtop.xmonitor.ref_low)={0.125*vdd}

* A 5 ps largest step runs at tt, the row's only corner. At 10 ps the run
* stops at the reference edge 6.4 ns in, and at 20 ps 28 ps in (timestep too
* small, named at ref_in or at a kit inverter's drain, though neither more
* capacitance on ref_in nor gear, KLU off or looser tolerances moved the
* stop). Runs at ff with the wire doubled stopped at 5 ps before and need 2 ps.
* Parked nets still drift on leakage, so the current falls by about 3 % a
* reference cycle by the end. Power is read over the last cycle, and the one
* before it is printed beside it to show the drift.
.tran 10p 16n 0 5p uic
.meas tran supply_current avg i(Vdd) from=12.8n to=16n
.meas tran previous_current avg i(Vdd) from=9.6n to=12.8n
.meas tran power_mw param='-supply_current*vdd*1000'
.meas tran drift_pct param='100*(previous_current-supply_current)/supply_current'
.end
