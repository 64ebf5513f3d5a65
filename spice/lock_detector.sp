* lock_detector: toggles wide once for each up-dn difference pulse wider than its window
.subckt lock_detector vdd vss en up dn wide

* inputs
* One kit inverter is all that up and dn see, because the PFD's reset timing
* depends on the load of those nets.
xupk vss vdd up upk INVx1_ASAP7_75t_R
xdnk vss vdd dn dnk INVx1_ASAP7_75t_R
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R
Nuptp upt upk vdd vdd pmos_lvt l=20n nfin=1 nf=1                 $ smallest, drives two gates
Nuptn upt upk vss vss nmos_lvt l=20n nfin=1 nf=1                 $ smallest, drives two gates
Ndntp dnt dnk vdd vdd pmos_lvt l=20n nfin=1 nf=1                 $ same as up
Ndntn dnt dnk vss vss nmos_lvt l=20n nfin=1 nf=1                 $ same as up

* difference, up xor dn
* Both high (the PFD's reset) and both low give no difference.
Nxp1 xa upt vdd vdd pmos_lvt l=20n nfin=2 nf=1                   $ series pair, twice the n width
Nxp2 xa dnt vdd vdd pmos_lvt l=20n nfin=2 nf=1                   $ series pair, twice the n width
Nxp3 diff upk xa vdd pmos_lvt l=20n nfin=2 nf=1                  $ series pair, twice the n width
Nxp4 diff dnk xa vdd pmos_lvt l=20n nfin=2 nf=1                  $ series pair, twice the n width
* Each n stack has a mirrored twin, so up leading and dn leading switch alike.
Nxn1 diff upt xb vss nmos_lvt l=20n nfin=1 nf=1                  $ smallest
Nxn2 xb dnt vss vss nmos_lvt l=20n nfin=1 nf=1                   $ smallest
Nxn3 diff dnt xd vss nmos_lvt l=20n nfin=1 nf=1                  $ smallest
Nxn4 xd upt vss vss nmos_lvt l=20n nfin=1 nf=1                   $ smallest
Nxn5 diff upk xc vss nmos_lvt l=20n nfin=1 nf=1                  $ smallest
Nxn6 xc dnk vss vss nmos_lvt l=20n nfin=1 nf=1                   $ smallest
Nxn7 diff dnk xe vss nmos_lvt l=20n nfin=1 nf=1                  $ smallest
Nxn8 xe upk vss vss nmos_lvt l=20n nfin=1 nf=1                   $ smallest

* enable, low while a difference lasts
Ngp1 diffb diff vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ smallest
Ngp2 diffb eni vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ smallest
Ngn1 diffb diff ga vss nmos_lvt l=20n nfin=2 nf=2                $ series pair, fast fall into the chain's first driver
Ngn2 ga eni vss vss nmos_lvt l=20n nfin=2 nf=2                   $ series pair, fast fall into the chain's first driver

* window delay
* d1 and d3 carry gate loads of their own, so the window comes from device
* capacitance and doubling the wire moves it by about 2 ps at tt. d2 and late
* are driven hard, so their wire costs little.
Nd1p d1 diffb vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ sets the window with d1's load
Nd1n d1 diffb vss vss nmos_lvt l=20n nfin=2 nf=2                 $ sets the window with d1's load
Nc1p vdd d1 vdd vdd pmos_lvt l=20n nfin=3 nf=8                   $ gate load, keeps the wire a small part of d1
Nc1n vss d1 vss vss nmos_lvt l=20n nfin=3 nf=8                   $ gate load, keeps the wire a small part of d1
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=3 nf=4                    $ strong, so d2's wire adds little
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=3 nf=4                    $ strong, so d2's wire adds little
Nd3p d3 d2 vdd vdd pmos_lvt l=20n nfin=2 nf=2                    $ same as d1
Nd3n d3 d2 vss vss nmos_lvt l=20n nfin=2 nf=2                    $ same as d1
Nc3p vdd d3 vdd vdd pmos_lvt l=20n nfin=3 nf=8                   $ same as d1's load
Nc3n vss d3 vss vss nmos_lvt l=20n nfin=3 nf=8                   $ same as d1's load
Nd4p late d3 vdd vdd pmos_lvt l=20n nfin=3 nf=2                  $ sharp edge into the nor
Nd4n late d3 vss vss nmos_lvt l=20n nfin=3 nf=2                  $ sharp edge into the nor

* toggle clock, high while the difference outlasts the delay
Ncp1 ca diffb vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ series pair, twice the n width
Ncp2 tick late ca vdd pmos_lvt l=20n nfin=2 nf=2                 $ series pair, twice the n width
Ncn1 tick diffb vss vss nmos_lvt l=20n nfin=2 nf=1               $ drives five gates
Ncn2 tick late vss vss nmos_lvt l=20n nfin=2 nf=1                $ drives five gates
Ntbp tickb tick vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ drives four gates, two of them 2-fin
Ntbn tickb tick vss vss nmos_lvt l=20n nfin=2 nf=1               $ drives four gates, two of them 2-fin

* toggle flip-flop, static master and slave
* The master takes the inverted output while tick is low and the slave
* passes it on the rising edge, so one difference pulse toggles wide once.
* The slave is cleared while disabled, so every operating point and every
* enable starts from wide low. Disabling the PFD can therefore toggle wide
* once, as the loop opens.
Nmtn master tickb toggle vss nmos_lvt l=20n nfin=1 nf=1          $ pass gate, smallest
Nmtp master tick toggle vdd pmos_lvt l=20n nfin=1 nf=1           $ pass gate, smallest
Nmip masterb master vdd vdd pmos_lvt l=20n nfin=2 nf=1           $ drives the slave through its pass gate
Nmin masterb master vss vss nmos_lvt l=20n nfin=2 nf=1           $ drives the slave through its pass gate
Nmfp1 mfa masterb vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ keeper, smallest
Nmfp2 master tickb mfa vdd pmos_lvt l=20n nfin=1 nf=1            $ keeper, smallest
Nmfn1 master tick mfb vss nmos_lvt l=20n nfin=1 nf=1             $ keeper, smallest
Nmfn2 mfb masterb vss vss nmos_lvt l=20n nfin=1 nf=1             $ keeper, smallest
Nstn slave tick masterb vss nmos_lvt l=20n nfin=2 nf=1           $ pass gate, flips the slave in a short tick
Nstp slave tickb masterb vdd pmos_lvt l=20n nfin=2 nf=1          $ pass gate, flips the slave in a short tick
Nsip slaveb slave vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ drives three gates, latches in a short tick
Nsin slaveb slave vss vss nmos_lvt l=20n nfin=2 nf=1             $ drives three gates, latches in a short tick
Nsfp1 sfa slaveb vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper, smallest
Nsfp2 slave tick sfa vdd pmos_lvt l=20n nfin=1 nf=1              $ keeper, smallest
Nsfn1 slave tickb sfb vss nmos_lvt l=20n nfin=1 nf=1             $ keeper, smallest
Nsfn2 sfb slaveb vss vss nmos_lvt l=20n nfin=1 nf=1              $ keeper, smallest
Nsclear slave enb vss vss nmos_lvt l=20n nfin=1 nf=1             $ overcomes the keeper's series pair
Ntgp toggle slaveb vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ smallest
Ntgn toggle slaveb vss vss nmos_lvt l=20n nfin=1 nf=1            $ smallest

* output
Nwp wide slaveb vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ drives a synchroniser flop and wire
Nwn wide slaveb vss vss nmos_lvt l=20n nfin=2 nf=1               $ drives a synchroniser flop and wire

* local wiring
Cw1 upk vss {wire_cap}
Cw2 dnk vss {wire_cap}
Cw3 enb vss {wire_cap}
Cw4 eni vss {wire_cap}
Cw5 upt vss {wire_cap}
Cw6 dnt vss {wire_cap}
Cw7 xa vss {wire_cap}
Cw8 xb vss {wire_cap}
Cw9 xc vss {wire_cap}
Cw10 diff vss {wire_cap}
Cw11 diffb vss {wire_cap}
Cw12 ga vss {wire_cap}
Cw13 d1 vss {wire_cap}
Cw14 d2 vss {wire_cap}
Cw15 d3 vss {wire_cap}
Cw16 late vss {wire_cap}
Cw17 ca vss {wire_cap}
Cw18 tick vss {wire_cap}
Cw19 tickb vss {wire_cap}
Cw20 master vss {wire_cap}
Cw21 masterb vss {wire_cap}
Cw22 mfa vss {wire_cap}
Cw23 mfb vss {wire_cap}
Cw24 slave vss {wire_cap}
Cw25 slaveb vss {wire_cap}
Cw26 sfa vss {wire_cap}
Cw27 sfb vss {wire_cap}
Cw28 toggle vss {wire_cap}
Cw29 xd vss {wire_cap}
Cw30 xe vss {wire_cap}
.ends lock_detector
