* output buffers for one complementary pair, parked while en is low
.subckt output_pair vdd vss en in inb out outb

* Enable input
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R

* First inverters
* The out side parks high and the outb side low. Each side also carries the
* other's series device, tied on, so the two stay alike.
Nap1s xa1 vss vdd vdd pmos_lvt l=20n nfin=2 nf=8       $ series device tied on, twice the input device
Nap1 ya in xa1 vdd pmos_lvt l=20n nfin=2 nf=4          $ fan-out of three into the output inverter
Nan1 ya in xa2 vss nmos_lvt l=20n nfin=2 nf=4          $ matches the pull-up
Nan1s xa2 eni vss vss nmos_lvt l=20n nfin=2 nf=8       $ series enable, twice the input device
Napk ya eni vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ park pull-up, after which the output inverter beats the latch
Nbp1s xb1 enb vdd vdd pmos_lvt l=20n nfin=2 nf=8       $ series enable
Nbp1 yb inb xb1 vdd pmos_lvt l=20n nfin=2 nf=4         $ as the other side
Nbn1 yb inb xb2 vss nmos_lvt l=20n nfin=2 nf=4         $ as the other side
Nbn1s xb2 vdd vss vss nmos_lvt l=20n nfin=2 nf=8       $ series device tied on
Nbnk yb enb vss vss nmos_lvt l=20n nfin=2 nf=2         $ park pull-down

* Output inverters
Nap2 out ya vdd vdd pmos_lvt l=20n nfin=2 nf=12        $ 20 fF with 25 ps edges at the slow corner
Nan2 out ya vss vss nmos_lvt l=20n nfin=2 nf=12        $ equal to the pull-up, so the threshold sits near mid-supply
Nbp2 outb yb vdd vdd pmos_lvt l=20n nfin=2 nf=12       $ as the other side
Nbn2 outb yb vss vss nmos_lvt l=20n nfin=2 nf=12       $ as the other side

* Output latch
Nlap out outb vdd vdd pmos_lvt l=20n nfin=2 nf=4       $ a third of the output inverter
Nlan out outb vss vss nmos_lvt l=20n nfin=2 nf=4       $ a third of the output inverter
Nlbp outb out vdd vdd pmos_lvt l=20n nfin=2 nf=4       $ a third of the output inverter
Nlbn outb out vss vss nmos_lvt l=20n nfin=2 nf=4       $ a third of the output inverter

* Wire loads
Cw_enb enb vss {wire_cap}
Cw_eni eni vss {wire_cap}
Cw_xa1 xa1 vss {wire_cap}
Cw_xa2 xa2 vss {wire_cap}
Cw_xb1 xb1 vss {wire_cap}
Cw_xb2 xb2 vss {wire_cap}
Cw_ya ya vss {wire_cap}
Cw_yb yb vss {wire_cap}
.ends output_pair
