* trimmed delay cells for one complementary pair of ring phases
.subckt delay_pair vdd vss in inb out outb trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0

* Code inputs, each kit inverter driving its bit's PMOS switches (active low)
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
Nap1 ma in vdd vdd pmos_lvt l=20n nfin=2 nf=2          $ drive sets the trim step together with the unit load
Nan1 ma in vss vss nmos_lvt l=20n nfin=2 nf=2          $ matches the pull-up
Nap2 out ma vdd vdd pmos_lvt l=20n nfin=2 nf=3         $ restores the slow trimmed edge
Nan2 out ma vss vss nmos_lvt l=20n nfin=2 nf=3         $ matches the pull-up

* inb to outb
Nbp1 mb inb vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ as the other cell
Nbn1 mb inb vss vss nmos_lvt l=20n nfin=2 nf=2         $ as the other cell
Nbp2 outb mb vdd vdd pmos_lvt l=20n nfin=2 nf=3        $ as the other cell
Nbn2 outb mb vss vss nmos_lvt l=20n nfin=2 nf=3        $ as the other cell

* Output latch
Nlap out outb vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ a third of the output inverter
Nlan out outb vss vss nmos_lvt l=20n nfin=2 nf=1       $ a third of the output inverter
Nlbp outb out vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ a third of the output inverter
Nlbn outb out vss vss nmos_lvt l=20n nfin=2 nf=1       $ a third of the output inverter

* Trim load, out cell
* Each value is set so that its switched step stays binary despite the wire
* load on its plate.
Ca5 ma ka5 {3.74f*cap_factor}
Ca4 ma ka4 {1.91f*cap_factor}
Ca3 ma ka3 {1.00f*cap_factor}
Ca2 ma ka2 {0.54f*cap_factor}
Ca1 ma ka1 {0.30f*cap_factor}
Ca0 ma ka0 {0.18f*cap_factor}
Nka5 ka5 ta5 vdd vdd pmos_lvt l=20n nfin=2 nf=16       $ switch width follows the bit weight
Nka4 ka4 ta4 vdd vdd pmos_lvt l=20n nfin=2 nf=8        $ bit weight
Nka3 ka3 ta3 vdd vdd pmos_lvt l=20n nfin=2 nf=4        $ bit weight
Nka2 ka2 ta2 vdd vdd pmos_lvt l=20n nfin=2 nf=2        $ bit weight
Nka1 ka1 ta1 vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ bit weight
Nka0 ka0 ta0 vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ bit weight

* Trim load, outb cell
Cb5 mb kb5 {3.74f*cap_factor}
Cb4 mb kb4 {1.91f*cap_factor}
Cb3 mb kb3 {1.00f*cap_factor}
Cb2 mb kb2 {0.54f*cap_factor}
Cb1 mb kb1 {0.30f*cap_factor}
Cb0 mb kb0 {0.18f*cap_factor}
Nkb5 kb5 tb5 vdd vdd pmos_lvt l=20n nfin=2 nf=16       $ bit weight
Nkb4 kb4 tb4 vdd vdd pmos_lvt l=20n nfin=2 nf=8        $ bit weight
Nkb3 kb3 tb3 vdd vdd pmos_lvt l=20n nfin=2 nf=4        $ bit weight
Nkb2 kb2 tb2 vdd vdd pmos_lvt l=20n nfin=2 nf=2        $ bit weight
Nkb1 kb1 tb1 vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ bit weight
Nkb0 kb0 tb0 vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ bit weight

* Wire loads
Cw_ma ma vss {wire_cap}
Cw_mb mb vss {wire_cap}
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
Cw_ka5 ka5 vss {wire_cap}
Cw_ka4 ka4 vss {wire_cap}
Cw_ka3 ka3 vss {wire_cap}
Cw_ka2 ka2 vss {wire_cap}
Cw_ka1 ka1 vss {wire_cap}
Cw_ka0 ka0 vss {wire_cap}
Cw_kb5 kb5 vss {wire_cap}
Cw_kb4 kb4 vss {wire_cap}
Cw_kb3 kb3 vss {wire_cap}
Cw_kb2 kb2 vss {wire_cap}
Cw_kb1 kb1 vss {wire_cap}
Cw_kb0 kb0 vss {wire_cap}
.ends delay_pair
