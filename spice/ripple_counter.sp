* Ten-bit ripple counter of prescaler edges, with a glitch-free clock gate

* toggle flop, positive edge, cleared through both latches
.subckt ripple_counter_stage vdd vss ck ckb clear clearb q qb

* master takes qb while ck is low
Nm1 m ckb qb vss nmos_lvt l=20n nfin=1 nf=1               $ first stage toggles at 3 GHz at most, one fin is enough
Nm2 m ck qb vdd pmos_lvt l=20n nfin=1 nf=1                $ pmos half of the pass gate

* mb = not(m clearb)
Nm3 mb m m1 vss nmos_lvt l=20n nfin=2 nf=1                $ two-high stack
Nm4 m1 clearb vss vss nmos_lvt l=20n nfin=2 nf=1          $ two-high stack
Nm5 mb m vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ single pull-up
Nm6 mb clearb vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ clear pull-up, static

* master keeper, closed while ck is high
Nm7 mf mb vss vss nmos_lvt l=20n nfin=1 nf=1              $ keeper, minimum
Nm8 mf mb vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper, minimum
Nm9 m ck mf vss nmos_lvt l=20n nfin=1 nf=1                $ keeper pass gate, minimum
Nm10 m ckb mf vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper pass gate, minimum

* slave, open while ck is high
Ns1 s ck mb vss nmos_lvt l=20n nfin=1 nf=1                $ pass gate, minimum
Ns2 s ckb mb vdd pmos_lvt l=20n nfin=1 nf=1               $ pass gate, minimum

* q = not(s + clear)
Ns3 q s vss vss nmos_lvt l=20n nfin=1 nf=1                $ single pull-down
Ns4 q clear vss vss nmos_lvt l=20n nfin=1 nf=1            $ clear pull-down, static
Ns5 s1 clear vdd vdd pmos_lvt l=20n nfin=2 nf=1           $ two-high stack
Ns6 q s s1 vdd pmos_lvt l=20n nfin=2 nf=1                 $ two-high stack, q drives the output and the next stage

* slave keeper, closed while ck is low
Ns7 sf q vss vss nmos_lvt l=20n nfin=1 nf=1               $ keeper, minimum
Ns8 sf q vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ keeper, minimum
Ns9 s ckb sf vss nmos_lvt l=20n nfin=1 nf=1               $ keeper pass gate, minimum
Ns10 s ck sf vdd pmos_lvt l=20n nfin=1 nf=1               $ keeper pass gate, minimum

* complement, toggle data and the next stage's clock
Nq1 qb q vss vss nmos_lvt l=20n nfin=1 nf=1               $ drives own master and the next stage
Nq2 qb q vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ matched to the pull-down

Cm m vss {wire_cap}
Cm1 m1 vss {wire_cap}
Cmb mb vss {wire_cap}
Cmf mf vss {wire_cap}
Cs s vss {wire_cap}
Cs1 s1 vss {wire_cap}
Csf sf vss {wire_cap}
.ends ripple_counter_stage

.subckt ripple_counter vdd vss clk gate clear count9 count8 count7 count6 count5 count4 count3 count2 count1 count0

* control through kit inverters
xgate vss vdd gate gateb INVx1_ASAP7_75t_R
xclear vss vdd clear clearb INVx1_ASAP7_75t_R
Nc1 clr clearb vss vss nmos_lvt l=20n nfin=1 nf=1         $ static level, drives ten gates
Nc2 clr clearb vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ static level

* clock gate: the latch is open while clk is low, so gclk never carries a runt pulse
Ng1 clkb clk vss vss nmos_lvt l=20n nfin=1 nf=1           $ only drives the latch pass gates
Ng2 clkb clk vdd vdd pmos_lvt l=20n nfin=1 nf=1           $ matched to the pull-down
Ng3 latch clkb gateb vss nmos_lvt l=20n nfin=1 nf=1       $ latch pass gate, minimum
Ng4 latch clk gateb vdd pmos_lvt l=20n nfin=1 nf=1        $ latch pass gate, minimum
Ng5 enable latch vss vss nmos_lvt l=20n nfin=1 nf=1       $ latch output, minimum
Ng6 enable latch vdd vdd pmos_lvt l=20n nfin=1 nf=1       $ latch output, minimum
Ng7 latchf enable vss vss nmos_lvt l=20n nfin=1 nf=1      $ keeper, minimum
Ng8 latchf enable vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ keeper, minimum
Ng9 latch clk latchf vss nmos_lvt l=20n nfin=1 nf=1       $ keeper pass gate, minimum
Ng10 latch clkb latchf vdd pmos_lvt l=20n nfin=1 nf=1     $ keeper pass gate, minimum
Ng11 gclkb clk g1 vss nmos_lvt l=20n nfin=2 nf=1          $ gated clock nand, two-high stack
Ng12 g1 enable vss vss nmos_lvt l=20n nfin=2 nf=1         $ two-high stack
Ng13 gclkb clk vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ parallel pull-up
Ng14 gclkb enable vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ parallel pull-up
Ng15 gclk gclkb vss vss nmos_lvt l=20n nfin=1 nf=1        $ drives the first stage's clock
Ng16 gclk gclkb vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ matched to the pull-down

* stage i is clocked by the fall of stage i-1
x0 vdd vss gclk gclkb clr clearb count0 qb0 ripple_counter_stage
x1 vdd vss qb0 count0 clr clearb count1 qb1 ripple_counter_stage
x2 vdd vss qb1 count1 clr clearb count2 qb2 ripple_counter_stage
x3 vdd vss qb2 count2 clr clearb count3 qb3 ripple_counter_stage
x4 vdd vss qb3 count3 clr clearb count4 qb4 ripple_counter_stage
x5 vdd vss qb4 count4 clr clearb count5 qb5 ripple_counter_stage
x6 vdd vss qb5 count5 clr clearb count6 qb6 ripple_counter_stage
x7 vdd vss qb6 count6 clr clearb count7 qb7 ripple_counter_stage
x8 vdd vss qb7 count7 clr clearb count8 qb8 ripple_counter_stage
x9 vdd vss qb8 count8 clr clearb count9 qb9 ripple_counter_stage

* wire load
Cgateb gateb vss {wire_cap}
Cclearb clearb vss {wire_cap}
Cclr clr vss {wire_cap}
Cclkb clkb vss {wire_cap}
Clatch latch vss {wire_cap}
Clatchf latchf vss {wire_cap}
Cenable enable vss {wire_cap}
Cg1 g1 vss {wire_cap}
Cgclkb gclkb vss {wire_cap}
Cgclk gclk vss {wire_cap}
Cqb0 qb0 vss {wire_cap}
Cqb1 qb1 vss {wire_cap}
Cqb2 qb2 vss {wire_cap}
Cqb3 qb3 vss {wire_cap}
Cqb4 qb4 vss {wire_cap}
Cqb5 qb5 vss {wire_cap}
Cqb6 qb6 vss {wire_cap}
Cqb7 qb7 vss {wire_cap}
Cqb8 qb8 vss {wire_cap}
Cqb9 qb9 vss {wire_cap}
.ends ripple_counter
