* Static CMOS program counter for P = 6, 7 or 8, with swallow control

* master-slave flop, positive edge, asynchronous set and reset in both latches
.subckt program_divider_flop vdd vss d ck ckb set setb rst rstb q qb

* master, open while ck is low
Nm1 m ckb d vss nmos_lvt l=20n nfin=1 nf=1                $ period is two ring cycles or more, one fin is enough
Nm2 m ck d vdd pmos_lvt l=20n nfin=1 nf=1                 $ pmos half of the pass gate

* master output mb = not(m rstb + set)
Nm3 mb m m1 vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, drives the slave pass gate
Nm4 m1 rstb vss vss nmos_lvt l=20n nfin=1 nf=1            $ series with the data device
Nm5 mb set vss vss nmos_lvt l=20n nfin=1 nf=1             $ set pull-down
Nm6 m2 m vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ parallel pull-up
Nm7 m2 rstb vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ parallel pull-up
Nm8 mb set m2 vdd pmos_lvt l=20n nfin=2 nf=1              $ in series with the pair, so wider

* master keeper, closed while ck is high
Nm9 mf mb vss vss nmos_lvt l=20n nfin=1 nf=1              $ keeper, minimum
Nm10 mf mb vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ keeper, minimum
Nm11 m ck mf vss nmos_lvt l=20n nfin=1 nf=1               $ keeper pass gate, minimum
Nm12 m ckb mf vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper pass gate, minimum

* slave, open while ck is high
Ns1 s ck mb vss nmos_lvt l=20n nfin=1 nf=1                $ rising ck opens the nmos first and starts q
Ns2 s ckb mb vdd pmos_lvt l=20n nfin=1 nf=1               $ pmos half of the pass gate

* slave output q = not(s setb + rst)
Ns3 q s s1 vss nmos_lvt l=20n nfin=2 nf=1                 $ q drives logic and the fb gate
Ns4 s1 setb vss vss nmos_lvt l=20n nfin=2 nf=1            $ series with the data device
Ns5 q rst vss vss nmos_lvt l=20n nfin=1 nf=1              $ reset pull-down, static
Ns6 s2 s vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ rising q sets the fb edge
Ns7 s2 setb vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ set path, static
Ns8 q rst s2 vdd pmos_lvt l=20n nfin=3 nf=1               $ in series with the pair on the fb edge, so wider

* slave keeper, closed while ck is low
Ns9 sf q vss vss nmos_lvt l=20n nfin=1 nf=1               $ keeper, minimum
Ns10 sf q vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper, minimum
Ns11 s ckb sf vss nmos_lvt l=20n nfin=1 nf=1              $ keeper pass gate, minimum
Ns12 s ck sf vdd pmos_lvt l=20n nfin=1 nf=1               $ keeper pass gate, minimum

* complement
Nq1 qb q vss vss nmos_lvt l=20n nfin=1 nf=1               $ drives two or three logic gates
Nq2 qb q vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ matched to the pull-down

Cm m vss {wire_cap}
Cm1 m1 vss {wire_cap}
Cm2 m2 vss {wire_cap}
Cmb mb vss {wire_cap}
Cmf mf vss {wire_cap}
Cs s vss {wire_cap}
Cs1 s1 vss {wire_cap}
Cs2 s2 vss {wire_cap}
Csf sf vss {wire_cap}
.ends program_divider_flop

.subckt program_divider_nand2 vdd vss a b y
Nn1 y a n1 vss nmos_lvt l=20n nfin=1 nf=1                 $ logic has a period or more, minimum
Nn2 n1 b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np2 y b vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Cn1 n1 vss {wire_cap}
.ends program_divider_nand2

.subckt program_divider_nand3 vdd vss a b c y
Nn1 y a n1 vss nmos_lvt l=20n nfin=2 nf=1                 $ three-high stack
Nn2 n1 b n2 vss nmos_lvt l=20n nfin=2 nf=1                $ three-high stack
Nn3 n2 c vss vss nmos_lvt l=20n nfin=2 nf=1               $ three-high stack
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np2 y b vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np3 y c vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
.ends program_divider_nand3

.subckt program_divider_nand4 vdd vss a b c d y
Nn1 y a n1 vss nmos_lvt l=20n nfin=2 nf=1                 $ four-high stack, off the timing path
Nn2 n1 b n2 vss nmos_lvt l=20n nfin=2 nf=1                $ four-high stack
Nn3 n2 c n3 vss nmos_lvt l=20n nfin=2 nf=1                $ four-high stack
Nn4 n3 d vss vss nmos_lvt l=20n nfin=2 nf=1               $ four-high stack
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np2 y b vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np3 y c vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Np4 y d vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
Cn3 n3 vss {wire_cap}
.ends program_divider_nand4

.subckt program_divider_nor2 vdd vss a b y
Nn1 y a vss vss nmos_lvt l=20n nfin=1 nf=1                $ minimum
Nn2 y b vss vss nmos_lvt l=20n nfin=1 nf=1                $ minimum
Np1 p1 a vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ two-high stack
Np2 y b p1 vdd pmos_lvt l=20n nfin=2 nf=1                 $ two-high stack
Cp1 p1 vss {wire_cap}
.ends program_divider_nor2

* y = not(a b + c d)
.subckt program_divider_aoi22 vdd vss a b c d y
Nn1 y a n1 vss nmos_lvt l=20n nfin=1 nf=1                 $ minimum
Nn2 n1 b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum
Nn3 y c n2 vss nmos_lvt l=20n nfin=1 nf=1                 $ minimum
Nn4 n2 d vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum
Np1 p1 a vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ two-high stack
Np2 p1 b vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ two-high stack
Np3 y c p1 vdd pmos_lvt l=20n nfin=2 nf=1                 $ two-high stack
Np4 y d p1 vdd pmos_lvt l=20n nfin=2 nf=1                 $ two-high stack
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
Cp1 p1 vss {wire_cap}
.ends program_divider_aoi22

* The state counts up to 7 and reloads 8 - P, so fb (states 4 to 7) rises on
* the step from 3 to 4. While held the count sits at 4 (preload) or 0. In the
* first period after a preloaded release mc is high, so the prescaler starts a
* ring cycle late and fb first rises N - 1 ring cycles after the clk edge that
* takes the release. fb stays low until the first reload to avoid a false edge.
.subckt program_divider vdd vss rstb clk p1 p0 s preload mc fb

* codes and hold through kit inverters
xhold vss vdd rstb hold INVx1_ASAP7_75t_R
xp1 vss vdd p1 p1b INVx1_ASAP7_75t_R
xp0 vss vdd p0 p0b INVx1_ASAP7_75t_R
xs vss vdd s sb INVx1_ASAP7_75t_R
xpreload vss vdd preload preloadb INVx1_ASAP7_75t_R

* true levels
Nh1 holdb hold vss vss nmos_lvt l=20n nfin=1 nf=1         $ static level, minimum
Nh2 holdb hold vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ static level, minimum
Nh3 preloadt preloadb vss vss nmos_lvt l=20n nfin=1 nf=1  $ static level, minimum
Nh4 preloadt preloadb vdd vdd pmos_lvt l=20n nfin=1 nf=1  $ static level, minimum
Nh5 p0t p0b vss vss nmos_lvt l=20n nfin=1 nf=1            $ static level, minimum
Nh6 p0t p0b vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ static level, minimum
Nh7 st sb vss vss nmos_lvt l=20n nfin=1 nf=1              $ static level, minimum
Nh8 st sb vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ static level, minimum

* clock complement
Nk1 ckb clk vss vss nmos_lvt l=20n nfin=2 nf=1            $ drives eight pass-gate devices
Nk2 ckb clk vdd vdd pmos_lvt l=20n nfin=2 nf=1            $ matched to the pull-down

* hold: q2 is set when preloading, every other flop is reset
xset2 vdd vss holdb preloadb set2 program_divider_nor2
xrst2 vdd vss holdb preloadt rst2 program_divider_nor2
Nh9 setb2 set2 vss vss nmos_lvt l=20n nfin=1 nf=1         $ static level, minimum
Nh10 setb2 set2 vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ static level, minimum
Nh11 rstb2 rst2 vss vss nmos_lvt l=20n nfin=1 nf=1        $ static level, minimum
Nh12 rstb2 rst2 vdd vdd pmos_lvt l=20n nfin=1 nf=1        $ static level, minimum

* state
xq2 vdd vss d2 clk ckb set2 setb2 rst2 rstb2 q2 q2b program_divider_flop
xq1 vdd vss d1 clk ckb vss vdd hold holdb q1 q1b program_divider_flop
xq0 vdd vss d0 clk ckb vss vdd hold holdb q0 q0b program_divider_flop
xarmed vdd vss darmed clk ckb vss vdd hold holdb armed armedb program_divider_flop

* terminal count
xc1 vdd vss q1 q0 c1b program_divider_nand2
Nt1 c1 c1b vss vss nmos_lvt l=20n nfin=1 nf=1             $ minimum
Nt2 c1 c1b vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum
xt7 vdd vss q2 c1 t7b program_divider_nand2
Nt3 t7 t7b vss vss nmos_lvt l=20n nfin=1 nf=1             $ minimum
Nt4 t7 t7b vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum

* next state, reload 8 - P after 7
xd2 vdd vss q2 c1 q2b c1b d2 program_divider_aoi22
xxn10 vdd vss q1 q0b q1b q0 xnor10 program_divider_aoi22
xload1 vdd vss t7 p1b p0b load1b program_divider_nand3
xd1 vdd vss xnor10 load1b d1 program_divider_nand2
xload0 vdd vss t7 p0t load0b program_divider_nand2
xd0 vdd vss q0 load0b d0 program_divider_nand2

* armed after the first reload, so the first fb edge is the aligned one
xdarmed vdd vss armedb t7b darmed program_divider_nand2

* swallow: at 7 when s is high, and in the first period after a preload
xmc7 vdd vss st t7 mc7b program_divider_nand2
xmcfirst vdd vss armedb q2 q1b q0b mcfirstb program_divider_nand4
Nmc1 mc mc7b mc1 vss nmos_lvt l=20n nfin=2 nf=1           $ drives the prescaler's swallow gate
Nmc2 mc1 mcfirstb vss vss nmos_lvt l=20n nfin=2 nf=1      $ two-high stack
Nmc3 mc mc7b vdd vdd pmos_lvt l=20n nfin=2 nf=1           $ drives the prescaler's swallow gate
Nmc4 mc mcfirstb vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ parallel pull-up

* output
Nfb1 fbb q2 fb1 vss nmos_lvt l=20n nfin=2 nf=1            $ on the fb edge, two-high stack
Nfb2 fb1 armed vss vss nmos_lvt l=20n nfin=2 nf=1         $ two-high stack
Nfb3 fbb q2 vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ falling fb is not timed
Nfb4 fbb armed vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ falling fb is not timed
Nfb5 fb fbb vss vss nmos_lvt l=20n nfin=2 nf=1            $ falling fb is not timed
Nfb6 fb fbb vdd vdd pmos_lvt l=20n nfin=4 nf=1            $ rising fb edge into the PFD

* wire load
Chold hold vss {wire_cap}
Choldb holdb vss {wire_cap}
Cp1b p1b vss {wire_cap}
Cp0b p0b vss {wire_cap}
Cp0t p0t vss {wire_cap}
Csb sb vss {wire_cap}
Cst st vss {wire_cap}
Cpreloadb preloadb vss {wire_cap}
Cpreloadt preloadt vss {wire_cap}
Cckb ckb vss {wire_cap}
Cset2 set2 vss {wire_cap}
Csetb2 setb2 vss {wire_cap}
Crst2 rst2 vss {wire_cap}
Crstb2 rstb2 vss {wire_cap}
Cd2 d2 vss {wire_cap}
Cd1 d1 vss {wire_cap}
Cd0 d0 vss {wire_cap}
Cdarmed darmed vss {wire_cap}
Cq2 q2 vss {wire_cap}
Cq2b q2b vss {wire_cap}
Cq1 q1 vss {wire_cap}
Cq1b q1b vss {wire_cap}
Cq0 q0 vss {wire_cap}
Cq0b q0b vss {wire_cap}
Carmed armed vss {wire_cap}
Carmedb armedb vss {wire_cap}
Cc1b c1b vss {wire_cap}
Cc1 c1 vss {wire_cap}
Ct7b t7b vss {wire_cap}
Ct7 t7 vss {wire_cap}
Cxnor10 xnor10 vss {wire_cap}
Cload1b load1b vss {wire_cap}
Cload0b load0b vss {wire_cap}
Cmc7b mc7b vss {wire_cap}
Cmcfirstb mcfirstb vss {wire_cap}
Cmc1 mc1 vss {wire_cap}
Cfbb fbb vss {wire_cap}
Cfb1 fb1 vss {wire_cap}
.ends program_divider
