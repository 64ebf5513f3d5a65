* TSPC dual-modulus prescaler, divides by 2, or by 3 once when mc is high
.subckt prescaler vdd vss rstb clk mc out

* release path
* Hold forces b and the swallow input high, so a settles low only after two
* clk edges. The ring must run for a few cycles while rstb is low.
xreset vss vdd rstb hold INVx1_ASAP7_75t_R
Nrunp run hold vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ drives the two release gates of flop b
Nrunn run hold vss vss nmos_lvt l=20n nfin=2 nf=1        $ matched to the pull-up

* swallow request, forced high while held
Nmcp1 mcor1 mc vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ series pair of the nor, not timing critical
Nmcp2 mcn hold mcor1 vdd pmos_lvt l=20n nfin=2 nf=1      $ series pair of the nor
Nmcn1 mcn mc vss vss nmos_lvt l=20n nfin=1 nf=1          $ parallel pull-down, one fin is enough
Nmcn2 mcn hold vss vss nmos_lvt l=20n nfin=1 nf=1        $ parallel pull-down
Nmxp mcx mcn vdd vdd pmos_lvt l=20n nfin=2 nf=1          $ drives two gates of flop a
Nmxn mcx mcn vss vss nmos_lvt l=20n nfin=2 nf=1          $ matched to the pull-up

* flop a, first stage computes not(a + b mc)
Nap1 a1 a vdd vdd pmos_lvt l=20n nfin=3 nf=1             $ three-high pmos stack must charge first within half a period at ss
Nap2 a2 b a1 vdd pmos_lvt l=20n nfin=3 nf=1              $ stack, as above
Nap3 a2 mcx a1 vdd pmos_lvt l=20n nfin=3 nf=1            $ stack, as above
Nap4 first clk a2 vdd pmos_lvt l=20n nfin=3 nf=1         $ clock device at the output node of the stack
Nan1 first a vss vss nmos_lvt l=20n nfin=2 nf=1          $ single pull-down
Nan2 first mcx a3 vss nmos_lvt l=20n nfin=2 nf=1         $ mostly off, so on top to keep the stack's charge off first
Nan3 a3 b vss vss nmos_lvt l=20n nfin=2 nf=1             $ two-high stack, a full period to settle

* flop a, second stage
Nbp1 second clk vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ precharge, half a period available
Nbn1 second first a4 vss nmos_lvt l=20n nfin=3 nf=1      $ evaluation stack sets the rising delay of a
Nbn2 a4 clk vss vss nmos_lvt l=20n nfin=3 nf=1           $ evaluation stack, as above

* flop a, output stage
Ncp1 a second vdd vdd pmos_lvt l=20n nfin=3 nf=1         $ rising edge of a is the timing edge of the chain
Ncn1 a second a5 vss nmos_lvt l=20n nfin=3 nf=1          $ falling edge of a, clock below to keep its kick off a
Ncn2 a5 clk vss vss nmos_lvt l=20n nfin=3 nf=1           $ two-high stack

* output buffer
Nop1 ab a vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ light load on a, drives flop b and the last inverter
Non1 ab a vss vss nmos_lvt l=20n nfin=2 nf=1             $ matched to the pull-up
Nop2 out ab vdd vdd pmos_lvt l=20n nfin=4 nf=1           $ drives the program divider and the ripple counter
Non2 out ab vss vss nmos_lvt l=20n nfin=3 nf=1           $ fall is less critical than rise

* flop b, first stage computes not(ab), forced high while held
Ndp1 b1 ab vdd vdd pmos_lvt l=20n nfin=2 nf=1            $ flop b has a full period, so smaller than flop a
Ndp2 bfirst clk b1 vdd pmos_lvt l=20n nfin=2 nf=1        $ clock device at the output node
Ndp3 bfirst run vdd vdd pmos_lvt l=20n nfin=1 nf=1       $ holds b high while held
Ndn1 bfirst ab b2 vss nmos_lvt l=20n nfin=2 nf=1         $ release edge discharges through this stack
Ndn2 b2 run vss vss nmos_lvt l=20n nfin=2 nf=1           $ release device

* flop b, second stage
Nep1 bsecond clk vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ precharge
Nen1 bsecond bfirst b3 vss nmos_lvt l=20n nfin=2 nf=1    $ evaluation stack
Nen2 b3 clk vss vss nmos_lvt l=20n nfin=2 nf=1           $ evaluation stack

* flop b, output stage
Nfp1 b bsecond vdd vdd pmos_lvt l=20n nfin=2 nf=1        $ drives two gates of flop a
Nfn1 b bsecond b4 vss nmos_lvt l=20n nfin=2 nf=1         $ two-high stack, clock below
Nfn2 b4 clk vss vss nmos_lvt l=20n nfin=2 nf=1           $ two-high stack

* wire load
Chold hold vss {wire_cap}
Crun run vss {wire_cap}
Cmcor1 mcor1 vss {wire_cap}
Cmcn mcn vss {wire_cap}
Cmcx mcx vss {wire_cap}
Ca1 a1 vss {wire_cap}
Ca2 a2 vss {wire_cap}
Ca3 a3 vss {wire_cap}
Ca4 a4 vss {wire_cap}
Ca5 a5 vss {wire_cap}
Cfirst first vss {wire_cap}
Csecond second vss {wire_cap}
Ca a vss {wire_cap}
Cab ab vss {wire_cap}
Cb1 b1 vss {wire_cap}
Cb2 b2 vss {wire_cap}
Cb3 b3 vss {wire_cap}
Cb4 b4 vss {wire_cap}
Cbfirst bfirst vss {wire_cap}
Cbsecond bsecond vss {wire_cap}
Cb b vss {wire_cap}
.ends prescaler
