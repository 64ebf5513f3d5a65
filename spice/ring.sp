* four-stage pseudo-differential ring with band bank and tuning stage
.subckt ring vdd vss en vctrl vcentre band4 band3 band2 band1 band0 p0 p45 p90 p135 p180 p225 p270 p315

* Enable and band inputs
* Our own inverters behind the kit cells drive the wide gates, so each kit
* cell sees a light load.
xenk vss vdd en enk INVx1_ASAP7_75t_R
Neip eni enk vdd vdd pmos_lvt l=20n nfin=2 nf=2        $ drives the first stage's enables and the tuning stage
Nein eni enk vss vss nmos_lvt l=20n nfin=2 nf=2        $ matches the pull-up
Nebp enb eni vdd vdd pmos_lvt l=20n nfin=2 nf=2        $ as above, opposite sense
Nebn enb eni vss vss nmos_lvt l=20n nfin=2 nf=2        $ as above
xbandk4 vss vdd band4 bandk4 INVx1_ASAP7_75t_R
xbandk3 vss vdd band3 bandk3 INVx1_ASAP7_75t_R
xbandk2 vss vdd band2 bandk2 INVx1_ASAP7_75t_R
xbandk1 vss vdd band1 bandk1 INVx1_ASAP7_75t_R
xbandk0 vss vdd band0 bandk0 INVx1_ASAP7_75t_R
Nb4p b4 bandk4 vdd vdd pmos_lvt l=20n nfin=2 nf=2       $ static level into 256 switch fins
Nb4n b4 bandk4 vss vss nmos_lvt l=20n nfin=2 nf=2       $ holds the switches off against plate kickback
Nb3p b3 bandk3 vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ static level
Nb3n b3 bandk3 vss vss nmos_lvt l=20n nfin=2 nf=1       $ static level
Nb2p b2 bandk2 vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ static level
Nb2n b2 bandk2 vss vss nmos_lvt l=20n nfin=2 nf=1       $ static level
Nb1p b1 bandk1 vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ static level
Nb1n b1 bandk1 vss vss nmos_lvt l=20n nfin=2 nf=1       $ static level
Nb0p b0 bandk0 vdd vdd pmos_lvt l=20n nfin=2 nf=1       $ static level
Nb0n b0 bandk0 vss vss nmos_lvt l=20n nfin=2 nf=1       $ static level

* Tuning stage
* The NMOS adds and the PMOS takes away current as vctrl rises.
* Neither device alone is linear across a window that reaches within 0.18 V of
* either rail, but the hand-over between them keeps K_v within about 13 %
* of its band's mean.
* vctrl sees only the two gates.
Nvn pbias vctrl vsn vss nmos_rvt l=40n nfin=2 nf=1     $ rising half of the tuning current
Rvn vsn vrn {11k*res_factor}                            $ degeneration, sets the rising slope
Nvne vrn eni vss vss nmos_lvt l=20n nfin=2 nf=2        $ enable, small drop against the resistor
Nvp pbias vctrl vsp vdd pmos_rvt l=40n nfin=2 nf=1     $ falling half of the tuning current
Rvp vsp vrp {6k*res_factor}                             $ degeneration, sets the falling slope
Nvpe vrp enb vdd vdd pmos_lvt l=20n nfin=2 nf=2        $ enable
Rv0 pbias vr0 {250k*res_factor}                         $ the standing current's rest once the centring stage carries most of it
Nv0e vr0 eni vss vss nmos_lvt l=20n nfin=2 nf=2        $ enable
Npd pbias pbias vdd vdd pmos_lvt l=40n nfin=2 nf=8     $ diode, half of each stage's control device
Npm nbias pbias vdd vdd pmos_lvt l=40n nfin=2 nf=8     $ copy for the NMOS side
Nnd nbias nbias vss vss nmos_lvt l=40n nfin=2 nf=8     $ diode, same ratio as on the PMOS side
Npoff pbias eni vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ shuts the starved branches when parked
Nnoff nbias enb vss vss nmos_lvt l=20n nfin=2 nf=1     $ shuts the starved branches when parked

* Centring stage
* vcentre gets a V-to-I stage into pbias rather than load devices tied to it,
* so vcentre sees two gates on a quiet node and the ring's edges never reach
* the integrator's capacitor. An NMOS that sinks from pbias carries most of the
* standing current at vdd/2 (about 15 uA at tt), so it takes at most that
* current away as vcentre falls: 87 to 88 % of pbias's current at mid-window
* at every corner, and the ring's K_v on vctrl stays within 4 to 16 % of its
* value at vdd/2 with vcentre at the monitor's low threshold. It stays in
* saturation below vdd/2, with its drain on pbias well above its source.
* A PMOS gated by vcentre feeds that NMOS's source from vdd: it steepens the
* stage as vcentre falls, and its current rises with vdd at a held vcentre, so
* pbias's current falls by 20 to 37 uA/V as vdd rises with vctrl and vcentre
* held (12 to 23 uA/V without it), and the ring's supply sensitivity with it.
* Its drain sits near ground, so it never leaves saturation. A PMOS that took current from pbias itself instead ran into
* triode with its gate near ground, stole the tuning stage's current through
* pbias and pinned the diode at ff, where K_v fell to a few percent.
Ncn pbias vcentre vcsn vss nmos_slvt l=40n nfin=2 nf=8    $ low threshold and 16 fins leave 15 uA at vdd/2 across 7 k
Rcn vcsn vcrn {7k*res_factor}                             $ degeneration, gm R about 3, sets the slope near vdd/2
Ncne vcrn eni vss vss nmos_lvt l=20n nfin=2 nf=4          $ enable, small drop against the resistor
Ncq vcsn vcentre vcsq vdd pmos_lvt l=40n nfin=2 nf=2      $ about 2 uA at vdd/2; its source resistor sets its slope
Rcq vcsq vcrq {50k*res_factor}                            $ degeneration, holds the supply term at about 1/(R + 1/gm)
Ncqe vcrq enb vdd vdd pmos_lvt l=20n nfin=2 nf=2          $ enable, small drop against 50 k

* Stages
* The first stage parks the ring, and the others carry the same devices tied off.
xs0 vdd vss p315 p135 p0 p180 vss eni enb vdd eni enb pbias nbias b4 b3 b2 b1 b0 ring_stage
xs1 vdd vss p0 p180 p45 p225 vss vdd vss vdd vdd vss pbias nbias b4 b3 b2 b1 b0 ring_stage
xs2 vdd vss p45 p225 p90 p270 vss vdd vss vdd vdd vss pbias nbias b4 b3 b2 b1 b0 ring_stage
xs3 vdd vss p90 p270 p135 p315 vss vdd vss vdd vdd vss pbias nbias b4 b3 b2 b1 b0 ring_stage

* Wire loads
Cw_enk enk vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_eni eni vss {wire_cap}
Cw_bandk4 bandk4 vss {wire_cap}
Cw_bandk3 bandk3 vss {wire_cap}
Cw_bandk2 bandk2 vss {wire_cap}
Cw_bandk1 bandk1 vss {wire_cap}
Cw_bandk0 bandk0 vss {wire_cap}
Cw_b4 b4 vss {wire_cap}
Cw_b3 b3 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b0 b0 vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_vsn vsn vss {wire_cap}
Cw_vrn vrn vss {wire_cap}
Cw_vsp vsp vss {wire_cap}
Cw_vrp vrp vss {wire_cap}
Cw_vr0 vr0 vss {wire_cap}
Cw_vcsn vcsn vss {wire_cap}
Cw_vcrn vcrn vss {wire_cap}
Cw_vcsq vcsq vss {wire_cap}
Cw_vcrq vcrq vss {wire_cap}
.ends ring
