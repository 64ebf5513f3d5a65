* bias: threshold-difference beta multiplier, 10 uA reference current
.subckt bias vdd vss en nbias pbias icp_ref

* enable
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R

* core
* The two n devices differ in threshold flavour, so I*R is the rvt-slvt step
* of about 130 mV less n*Vt*ln 2 from the slvt side's doubled current density.
* The two terms cancel each other's drift: I*R stays within 2 % from -40 to
* 125 C at each process, and the current follows 1/R like the loop filter's.
Npmirror nbias pbias vdd vdd pmos_lvt l=40n nfin=2 nf=4          $ equal to the diode
Npdiode pbias pbias vdd vdd pmos_lvt l=40n nfin=2 nf=4           $ 1.25 uA a fin for headroom at ss
Nnhigh nbias nbias vss vss nmos_rvt l=40n nfin=2 nf=4            $ 1.25 uA a fin, near weak inversion
Nnlow pbias nbias source vss nmos_slvt l=40n nfin=2 nf=2         $ half size, sets the temperature balance
Rcore source vss {10k*res_factor}

* output, 10 uA sunk from the charge pump's up diode
Nnout icp_ref nbias vss vss nmos_rvt l=40n nfin=2 nf=4           $ copy of the diode, 10 uA

* start-up
Nspen pullup enb vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, cuts the pull-up while disabled
Nspull sense nbias pullup vdd pmos_rvt l=80n nfin=1 nf=1          $ weak, so sense sits near vss once running
Nsdetect sense nbias vss vss nmos_rvt l=20n nfin=2 nf=1          $ strong, so sense falls once nbias is up
Nskick pbias sense vss vss nmos_lvt l=20n nfin=2 nf=1            $ minimum, any current starts the core
Nsoff sense enb vss vss nmos_lvt l=20n nfin=2 nf=1               $ static, holds the kick off while disabled

* power-down
Nnoff nbias enb vss vss nmos_lvt l=20n nfin=2 nf=1               $ static, parks nbias at vss
Npoff pbias eni vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ static, parks pbias at vdd

* local wiring
Cw1 enb vss {wire_cap}
Cw2 eni vss {wire_cap}
Cw3 source vss {wire_cap}
Cw4 sense vss {wire_cap}
Cw5 pullup vss {wire_cap}
.ends bias
