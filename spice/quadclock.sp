* quadclock top: loop core, ring, phase path, divider chain, counter, detector, duty sensors and monitors
.subckt quadclock vdd vss ref en_bias en_ring en_cp en_pfd en_out en_det en_duty
+ band4 band3 band2 band1 band0
+ icode4 icode3 icode2 icode1 icode0 gear
+ preset1 preset0 en_centre centre_hold centre_preset
+ rstb preload div_p1 div_p0 div_s count_gate count_clear
+ trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim180_5 trim180_4 trim180_3 trim180_2 trim180_1 trim180_0
+ trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0
+ trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0
+ duty0_5 duty0_4 duty0_3 duty0_2 duty0_1 duty0_0
+ duty180_5 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0
+ duty90_5 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0
+ duty270_5 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0
+ sel1 sel0 swap duty_sel1 duty_swap mon_strobe
+ out0 out90 out180 out270 vctrl vcentre fb decision duty_decision0 duty_decision90 wide vc_high vc_low
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ clk_pre_cap=0.9f

* Loop core
xbias vdd vss en_bias nbias pbias icp_ref bias
xpfd vdd vss en_pfd ref fb up upb dn dnb pfd
xcp vdd vss en_cp up upb dn dnb icode4 icode3 icode2 icode1 icode0 icp_ref vctrl charge_pump
xfilter vdd vss preset1 preset0 gear vctrl loop_filter
xcentring vdd vss en_centre centre_hold centre_preset vctrl vcentre centring

* Ring
xring vdd vss en_ring vctrl vcentre band4 band3 band2 band1 band0 p0 p45 p90 p135 p180 p225 p270 p315 ring

* Phase path
xdelay0 vdd vss p0 p180 d0 d180 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim180_5 trim180_4 trim180_3 trim180_2 trim180_1 trim180_0 delay_pair
xdelay90 vdd vss p90 p270 d90 d270 trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0 trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0 delay_pair
xout0 vdd vss en_out d0 d180 out0 out180 duty0_5 duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty180_5 duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 output_pair
xout90 vdd vss en_out d90 d270 out90 out270 duty90_5 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 duty270_5 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 output_pair

* Prescaler tap on p0 and equal dummy taps on the other quadrature phases
xtap0 vss vdd p0 clk_pre INVx2_ASAP7_75t_R
xtap90 vss vdd p90 tap90 INVx2_ASAP7_75t_R
xtap180 vss vdd p180 tap180 INVx2_ASAP7_75t_R
xtap270 vss vdd p270 tap270 INVx2_ASAP7_75t_R
Ctap90 tap90 vss {clk_pre_cap}
Ctap180 tap180 vss {clk_pre_cap}
Ctap270 tap270 vss {clk_pre_cap}

* Divider chain and frequency counter
xprescaler vdd vss rstb clk_pre mc pre_out prescaler
xdivider vdd vss rstb pre_out div_p1 div_p0 div_s preload mc fb program_divider
xcounter vdd vss pre_out count_gate count_clear count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ripple_counter

* Phase spacing detector and duty sensors
xdetector vdd vss en_det ref out0 out90 out180 out270 sel1 sel0 swap decision phase_detector
xduty0 vdd vss en_duty ref out0 out180 duty_sel1 duty_swap duty_decision0 duty_sensor
xduty90 vdd vss en_duty ref out90 out270 duty_sel1 duty_swap duty_decision90 duty_sensor

* Lock detector and vcentre monitor
xlock vdd vss en_pfd up dn wide lock_detector
xmonitor vdd vss en_centre mon_strobe vcentre vc_high vc_low vcentre_monitor

* Wire loads
Cw_nbias nbias vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_icp_ref icp_ref vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_p0 p0 vss {wire_cap}
Cw_p45 p45 vss {wire_cap}
Cw_p90 p90 vss {wire_cap}
Cw_p135 p135 vss {wire_cap}
Cw_p180 p180 vss {wire_cap}
Cw_p225 p225 vss {wire_cap}
Cw_p270 p270 vss {wire_cap}
Cw_p315 p315 vss {wire_cap}
Cw_d0 d0 vss {wire_cap}
Cw_d90 d90 vss {wire_cap}
Cw_d180 d180 vss {wire_cap}
Cw_d270 d270 vss {wire_cap}
Cw_clk_pre clk_pre vss {wire_cap}
Cw_tap90 tap90 vss {wire_cap}
Cw_tap180 tap180 vss {wire_cap}
Cw_tap270 tap270 vss {wire_cap}
Cw_mc mc vss {wire_cap}
Cw_pre_out pre_out vss {wire_cap}
.ends quadclock
