* trimmed delay cells for one complementary pair of ring phases
.subckt delay_pair vdd vss in inb out outb trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0

* Code inputs, each kit inverter driving its bit's bypass (on while the bit is 0)
xtrim5 vss vdd trim5 ta5 INVx1_ASAP7_75t_R
xtrim4 vss vdd trim4 ta4 INVx1_ASAP7_75t_R
xtrim3 vss vdd trim3 ta3 INVx1_ASAP7_75t_R
xtrim2 vss vdd trim2 ta2 INVx1_ASAP7_75t_R
xtrim1 vss vdd trim1 ta1 INVx1_ASAP7_75t_R
xtrim0 vss vdd trim0 ta0 INVx1_ASAP7_75t_R
xtrimb5 vss vdd trimb5 tb5 INVx1_ASAP7_75t_R
xtrimb4 vss vdd trimb4 tb4 INVx1_ASAP7_75t_R
xtrimb3 vss vdd trimb3 tb3 INVx1_ASAP7_75t_R
xtrimb2 vss vdd trimb2 tb2 INVx1_ASAP7_75t_R
xtrimb1 vss vdd trimb1 tb1 INVx1_ASAP7_75t_R
xtrimb0 vss vdd trimb0 tb0 INVx1_ASAP7_75t_R

* in to out
Nap1 ma in vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ input load as the ring expects; sets the untrimmed rise of ma
Nan1 ma in sa5 vss nmos_lvt l=20n nfin=2 nf=2         $ matches the pull-up; the resistors below it set the fall
Nap2 out ma vdd vdd pmos_lvt l=20n nfin=2 nf=3         $ drives the output pair and the latch
Nan2 out ma vss vss nmos_lvt l=20n nfin=2 nf=3         $ matches the pull-up

* Trim resistors in the first pull-down, out's rise only
* A bit shorts its resistor while it is 0, so a higher code delays the rise.
* Each value is set so that its step stays binary with its bypass's
* on-resistance across it. The other edge never carries their current.
Ra5 sa5 sa4 {11710*res_factor}
Ra4 sa4 sa3 {8730*res_factor}
Ra3 sa3 sa2 {5800*res_factor}
Ra2 sa2 sa1 {3680*res_factor}
Ra1 sa1 sa0 {2350*res_factor}
Ra0 sa0 vss {1500*res_factor}
Nak5 sa5 ta5 sa4 vss nmos_lvt l=20n nfin=2 nf=2          $ as bit 0
Nak4 sa4 ta4 sa3 vss nmos_lvt l=20n nfin=2 nf=2          $ as bit 0
Nak3 sa3 ta3 sa2 vss nmos_lvt l=20n nfin=2 nf=2          $ as bit 0
Nak2 sa2 ta2 sa1 vss nmos_lvt l=20n nfin=2 nf=2          $ as bit 0
Nak1 sa1 ta1 sa0 vss nmos_lvt l=20n nfin=2 nf=2          $ as bit 0
Nak0 sa0 ta0 vss vss nmos_lvt l=20n nfin=2 nf=2          $ bypass; its on-resistance is in each tuned value

* inb to outb
Nbp1 mb inb vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ as the other cell
Nbn1 mb inb sb5 vss nmos_lvt l=20n nfin=2 nf=2         $ as the other cell
Nbp2 outb mb vdd vdd pmos_lvt l=20n nfin=2 nf=3         $ as the other cell
Nbn2 outb mb vss vss nmos_lvt l=20n nfin=2 nf=3         $ as the other cell

* Trim resistors, outb's rise only
Rb5 sb5 sb4 {11710*res_factor}
Rb4 sb4 sb3 {8730*res_factor}
Rb3 sb3 sb2 {5800*res_factor}
Rb2 sb2 sb1 {3680*res_factor}
Rb1 sb1 sb0 {2350*res_factor}
Rb0 sb0 vss {1500*res_factor}
Nbk5 sb5 tb5 sb4 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell
Nbk4 sb4 tb4 sb3 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell
Nbk3 sb3 tb3 sb2 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell
Nbk2 sb2 tb2 sb1 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell
Nbk1 sb1 tb1 sb0 vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell
Nbk0 sb0 tb0 vss vss nmos_lvt l=20n nfin=2 nf=2          $ as the other cell

* Output latch
* Stronger than the second inverters, so each fall waits for the partner's
* trimmed rise and the pair's duty follows the rising edges.
Nlap out outb vdd vdd pmos_lvt l=20n nfin=2 nf=4       $ a third stronger than the inverter
Nlan out outb vss vss nmos_lvt l=20n nfin=2 nf=4       $ a third stronger than the inverter
Nlbp outb out vdd vdd pmos_lvt l=20n nfin=2 nf=4       $ a third stronger than the inverter
Nlbn outb out vss vss nmos_lvt l=20n nfin=2 nf=4       $ a third stronger than the inverter

* Wire loads
Cw_ma ma vss {wire_cap}
Cw_mb mb vss {wire_cap}
Cw_sa5 sa5 vss {wire_cap}
Cw_sa4 sa4 vss {wire_cap}
Cw_sa3 sa3 vss {wire_cap}
Cw_sa2 sa2 vss {wire_cap}
Cw_sa1 sa1 vss {wire_cap}
Cw_sa0 sa0 vss {wire_cap}
Cw_sb5 sb5 vss {wire_cap}
Cw_sb4 sb4 vss {wire_cap}
Cw_sb3 sb3 vss {wire_cap}
Cw_sb2 sb2 vss {wire_cap}
Cw_sb1 sb1 vss {wire_cap}
Cw_sb0 sb0 vss {wire_cap}
Cw_ta5 ta5 vss {wire_cap}
Cw_ta4 ta4 vss {wire_cap}
Cw_ta3 ta3 vss {wire_cap}
Cw_ta2 ta2 vss {wire_cap}
Cw_ta1 ta1 vss {wire_cap}
Cw_ta0 ta0 vss {wire_cap}
Cw_tb5 tb5 vss {wire_cap}
Cw_tb4 tb4 vss {wire_cap}
Cw_tb3 tb3 vss {wire_cap}
Cw_tb2 tb2 vss {wire_cap}
Cw_tb1 tb1 vss {wire_cap}
Cw_tb0 tb0 vss {wire_cap}
.ends delay_pair
