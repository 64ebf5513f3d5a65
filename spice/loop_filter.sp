* loop_filter: R-C1 in parallel with C2, a gear switch across part of R, and a preset divider onto vctrl and zero
.subckt loop_filter vdd vss preset1 preset0 gear vctrl

* filter
Rzero vctrl split {0.625*9.5k*res_factor}
Rgear split zero {0.375*9.5k*res_factor}
C1 zero vss {4.7p*cap_factor}
C2 vctrl vss {50f*cap_factor}

* gear switch, R/1.6 while gear is high
* The switch is on 68 to 190 ohm across the window at every corner, so with
* gear high the series resistance is R/1.56 at the bottom of the window and
* R/1.57 at mid-window. Off, it puts 1.2 to 1.3 fF on the zero node and the same
* on split. Its nmos half is small and slvt because that half's drain leakage
* to the substrate grows steeply toward the top of the window, and vctrl droops
* by it in standby (about 20 pA at mid-window, 85 pA at 0.485 V, tt). As gear
* falls the switch leaves 0.5 to 1.9 fC in the filter, from the pmos half; a
* dummy to take it back cost more leakage than it saved.
xgearb vss vdd gear gearb INVx1_ASAP7_75t_R
xgeari vss vdd gearb geari INVx1_ASAP7_75t_R
Ngearn split geari zero vss nmos_slvt l=20n nfin=4 nf=8          $ 32 fins, carries the bottom of the window
Ngearp split gearb zero vdd pmos_slvt l=20n nfin=4 nf=20         $ 80 fins, carries the middle and top

* preset code inputs
xp1b vss vdd preset1 p1b INVx1_ASAP7_75t_R
xp1 vss vdd p1b p1 INVx1_ASAP7_75t_R
xp0b vss vdd preset0 p0b INVx1_ASAP7_75t_R
xp0 vss vdd p0b p0 INVx1_ASAP7_75t_R

* decode: idle = 00, low = 01, middle = 10, high = 11
Nidlep1 idle_a p1 vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ minimum, static decode
Nidlep2 idle p0 idle_a vdd pmos_lvt l=20n nfin=2 nf=1            $ minimum, static decode
Nidlen1 idle p1 vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static decode
Nidlen2 idle p0 vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static decode
Nactivep active idle vdd vdd pmos_lvt l=20n nfin=2 nf=1          $ minimum, static decode
Nactiven active idle vss vss nmos_lvt l=20n nfin=1 nf=1          $ minimum, static decode
Nlowp1 low_a p1 vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ minimum, static decode
Nlowp2 low p0b low_a vdd pmos_lvt l=20n nfin=2 nf=1              $ minimum, static decode
Nlown1 low p1 vss vss nmos_lvt l=20n nfin=1 nf=1                 $ minimum, static decode
Nlown2 low p0b vss vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, static decode
Nmidp1 mid_a p1b vdd vdd pmos_lvt l=20n nfin=2 nf=1              $ minimum, static decode
Nmidp2 mid p0 mid_a vdd pmos_lvt l=20n nfin=2 nf=1               $ minimum, static decode
Nmidn1 mid p1b vss vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, static decode
Nmidn2 mid p0 vss vss nmos_lvt l=20n nfin=1 nf=1                 $ minimum, static decode
Nhighp1 high_a p1b vdd vdd pmos_lvt l=20n nfin=2 nf=1            $ minimum, static decode
Nhighp2 high p0b high_a vdd pmos_lvt l=20n nfin=2 nf=1           $ minimum, static decode
Nhighn1 high p1b vss vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, static decode
Nhighn2 high p0b vss vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, static decode
Nlowbp lowb low vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ minimum, static decode
Nlowbn lowb low vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static decode
Nmidbp midb mid vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ minimum, static decode
Nmidbn midb mid vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static decode
Nhighbp highb high vdd vdd pmos_lvt l=20n nfin=2 nf=1            $ minimum, static decode
Nhighbn highb high vss vss nmos_lvt l=20n nfin=1 nf=1            $ minimum, static decode

* divider, 0.31, 0.50 and 0.69 of vdd, powered only while a preset is selected
* The string is about 3.5 k, so it draws about 180 uA while on. A high-value
* string would leave C1 charging through tens of kilohms for hundreds of ns.
Nstringp top idle vdd vdd pmos_rvt l=20n nfin=4 nf=12            $ about 0.25 k, already taken off the end resistor
Rstring1 top tap69 {1.0k*res_factor}
Rstring2 tap69 tap50 {0.76k*res_factor}
Rstring3 tap50 tap31 {0.76k*res_factor}
Rstring4 tap31 bottom {1.0k*res_factor}
* Idle, the string is held near vdd/2 by two large resistors, so every switch
* between the taps and the filter is reverse biased on both halves.
Rkeeptop vdd tap50 {200k*res_factor}
Rkeepbottom tap50 vss {200k*res_factor}
Nstringn bottom active vss vss nmos_rvt l=20n nfin=4 nf=8        $ about 0.25 k, already taken off the end resistor

* tap select onto a bus, then the bus onto vctrl and zero
* The zero node is preset too, so C1 settles within about 30 ns of a preset
* from 0 V in place of charging through R with a 45 ns time constant.
Nslown tap31 low bus vss nmos_lvt l=20n nfin=4 nf=4              $ about 0.25 k, small against the string
Nslowp tap31 lowb bus vdd pmos_lvt l=20n nfin=4 nf=4             $ about 0.25 k, small against the string
Nsmidn tap50 mid bus vss nmos_lvt l=20n nfin=4 nf=4              $ about 0.25 k, small against the string
Nsmidp tap50 midb bus vdd pmos_lvt l=20n nfin=4 nf=4             $ about 0.25 k, small against the string
Nshighn tap69 high bus vss nmos_lvt l=20n nfin=4 nf=4            $ about 0.25 k, small against the string
Nshighp tap69 highb bus vdd pmos_lvt l=20n nfin=4 nf=4           $ about 0.25 k, small against the string
Nvn bus active vctrl vss nmos_lvt l=20n nfin=4 nf=2              $ about 0.5 k, small against R
Nvp bus idle vctrl vdd pmos_lvt l=20n nfin=4 nf=2                $ about 0.5 k, small against R
Nzn bus active zero vss nmos_lvt l=20n nfin=4 nf=6               $ about 0.2 k for C1
Nzp bus idle zero vdd pmos_lvt l=20n nfin=4 nf=6                 $ about 0.2 k for C1

* local wiring
Cw1 zero vss {wire_cap}
Cw2 p1b vss {wire_cap}
Cw3 p1 vss {wire_cap}
Cw4 p0b vss {wire_cap}
Cw5 p0 vss {wire_cap}
Cw6 idle_a vss {wire_cap}
Cw7 idle vss {wire_cap}
Cw8 active vss {wire_cap}
Cw9 low_a vss {wire_cap}
Cw10 low vss {wire_cap}
Cw11 mid_a vss {wire_cap}
Cw12 mid vss {wire_cap}
Cw13 high_a vss {wire_cap}
Cw14 high vss {wire_cap}
Cw15 lowb vss {wire_cap}
Cw16 midb vss {wire_cap}
Cw17 highb vss {wire_cap}
Cw18 top vss {wire_cap}
Cw19 tap69 vss {wire_cap}
Cw20 tap50 vss {wire_cap}
Cw21 tap31 vss {wire_cap}
Cw22 bottom vss {wire_cap}
Cw23 bus vss {wire_cap}
Cw24 split vss {wire_cap}
Cw25 gearb vss {wire_cap}
Cw26 geari vss {wire_cap}
.ends loop_filter
