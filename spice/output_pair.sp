* output buffers for one complementary pair, with a duty trim on each output's fall, parked while en is low
.subckt output_pair vdd vss en in inb out outb duty5 duty4 duty3 duty2 duty1 duty0 dutyb5 dutyb4 dutyb3 dutyb2 dutyb1 dutyb0

* Enable and code inputs
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R
xduty5 vss vdd duty5 ua5 INVx1_ASAP7_75t_R
xduty4 vss vdd duty4 ua4 INVx1_ASAP7_75t_R
xduty3 vss vdd duty3 ua3 INVx1_ASAP7_75t_R
xduty2 vss vdd duty2 ua2 INVx1_ASAP7_75t_R
xduty1 vss vdd duty1 ua1 INVx1_ASAP7_75t_R
xduty0 vss vdd duty0 ua0 INVx1_ASAP7_75t_R
xdutyb5 vss vdd dutyb5 ub5 INVx1_ASAP7_75t_R
xdutyb4 vss vdd dutyb4 ub4 INVx1_ASAP7_75t_R
xdutyb3 vss vdd dutyb3 ub3 INVx1_ASAP7_75t_R
xdutyb2 vss vdd dutyb2 ub2 INVx1_ASAP7_75t_R
xdutyb1 vss vdd dutyb1 ub1 INVx1_ASAP7_75t_R
xdutyb0 vss vdd dutyb0 ub0 INVx1_ASAP7_75t_R

* Each side is three inverters fed from the other input, so out follows in. The
* first inverter's pull-down runs through the trim resistors, which delay
* the output's fall alone; there is no latch, so each fall is trimmed on its own.

* inb to out
Nap1 sa inb vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ light input load on the delay pair
Nan1 sa inb ar5 vss nmos_lvt l=20n nfin=2 nf=2      $ twice the pull-up; the resistors below it set the fall
Ra5 ar5 ar4 {5060*res_factor}
Ra4 ar4 ar3 {3310*res_factor}
Ra3 ar3 ar2 {2780*res_factor}
Ra2 ar2 ar1 {1840*res_factor}
Ra1 ar1 ar0 {1240*res_factor}
Ra0 ar0 vss {850*res_factor}
Nak5 ar5 ua5 ar4 vss nmos_lvt l=20n nfin=2 nf=2          $ two fingers for the larger steps
Nak4 ar4 ua4 ar3 vss nmos_lvt l=20n nfin=2 nf=2          $ two fingers for the larger steps
Nak3 ar3 ua3 ar2 vss nmos_lvt l=20n nfin=2 nf=1          $ as bit 0
Nak2 ar2 ua2 ar1 vss nmos_lvt l=20n nfin=2 nf=1          $ as bit 0
Nak1 ar1 ua1 ar0 vss nmos_lvt l=20n nfin=2 nf=1          $ as bit 0
Nak0 ar0 ua0 vss vss nmos_lvt l=20n nfin=2 nf=1          $ bypass; its on-resistance is in each tuned value
Nap2s xa1 vss vdd vdd pmos_lvt l=20n nfin=2 nf=10      $ series device tied on, as the other side's enable
Nap2 ya sa xa1 vdd pmos_lvt l=20n nfin=2 nf=5          $ fan-out of three into the output inverter
Nan2 ya sa xa2 vss nmos_lvt l=20n nfin=2 nf=2          $ slower than the pull-up by the trim's mid-code delay, so duty sits at 50 % at mid code
Nan2s xa2 eni vss vss nmos_lvt l=20n nfin=2 nf=2       $ series enable, as the input device
Napk ya eni vdd vdd pmos_lvt l=20n nfin=2 nf=1         $ park pull-up: out parks low
Nap3 out ya vdd vdd pmos_lvt l=20n nfin=2 nf=17        $ 20 fF with edges under 25 ps at the slow corner
Nan3 out ya vss vss nmos_lvt l=20n nfin=2 nf=12        $ rise and fall alike, so the sensor's average reads the crossing duty

* in to outb
Nbp1 sb in vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ as the other side
Nbn1 sb in br5 vss nmos_lvt l=20n nfin=2 nf=2      $ as the other side
Rb5 br5 br4 {5060*res_factor}
Rb4 br4 br3 {3310*res_factor}
Rb3 br3 br2 {2780*res_factor}
Rb2 br2 br1 {1840*res_factor}
Rb1 br1 br0 {1240*res_factor}
Rb0 br0 vss {850*res_factor}
Nbk5 br5 ub5 br4 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other side
Nbk4 br4 ub4 br3 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other side
Nbk3 br3 ub3 br2 vss nmos_lvt l=20n nfin=2 nf=1          $ as the other side
Nbk2 br2 ub2 br1 vss nmos_lvt l=20n nfin=2 nf=1          $ as the other side
Nbk1 br1 ub1 br0 vss nmos_lvt l=20n nfin=2 nf=1          $ as the other side
Nbk0 br0 ub0 vss vss nmos_lvt l=20n nfin=2 nf=1          $ as the other side
Nbp2s xb1 enb vdd vdd pmos_lvt l=20n nfin=2 nf=10      $ series enable, twice the device it feeds
Nbp2 yb sb xb1 vdd pmos_lvt l=20n nfin=2 nf=5          $ as the other side
Nbn2 yb sb xb2 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other side
Nbn2s xb2 vdd vss vss nmos_lvt l=20n nfin=2 nf=2       $ series device tied on, as the other side's enable
Nbnk yb enb vss vss nmos_lvt l=20n nfin=2 nf=1         $ park pull-down: outb parks high
Nbp3 outb yb vdd vdd pmos_lvt l=20n nfin=2 nf=17        $ as the other side
Nbn3 outb yb vss vss nmos_lvt l=20n nfin=2 nf=12        $ as the other side

* Wire loads
Cw_enb enb vss {wire_cap}
Cw_eni eni vss {wire_cap}
Cw_ua5 ua5 vss {wire_cap}
Cw_ua4 ua4 vss {wire_cap}
Cw_ua3 ua3 vss {wire_cap}
Cw_ua2 ua2 vss {wire_cap}
Cw_ua1 ua1 vss {wire_cap}
Cw_ua0 ua0 vss {wire_cap}
Cw_ub5 ub5 vss {wire_cap}
Cw_ub4 ub4 vss {wire_cap}
Cw_ub3 ub3 vss {wire_cap}
Cw_ub2 ub2 vss {wire_cap}
Cw_ub1 ub1 vss {wire_cap}
Cw_ub0 ub0 vss {wire_cap}
Cw_sa sa vss {wire_cap}
Cw_sb sb vss {wire_cap}
Cw_ya ya vss {wire_cap}
Cw_yb yb vss {wire_cap}
Cw_xa1 xa1 vss {wire_cap}
Cw_xa2 xa2 vss {wire_cap}
Cw_xb1 xb1 vss {wire_cap}
Cw_xb2 xb2 vss {wire_cap}
Cw_ar5 ar5 vss {wire_cap}
Cw_ar4 ar4 vss {wire_cap}
Cw_ar3 ar3 vss {wire_cap}
Cw_ar2 ar2 vss {wire_cap}
Cw_ar1 ar1 vss {wire_cap}
Cw_ar0 ar0 vss {wire_cap}
Cw_br5 br5 vss {wire_cap}
Cw_br4 br4 vss {wire_cap}
Cw_br3 br3 vss {wire_cap}
Cw_br2 br2 vss {wire_cap}
Cw_br1 br1 vss {wire_cap}
Cw_br0 br0 vss {wire_cap}
.ends output_pair
