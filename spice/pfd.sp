* pfd: tri-state phase-frequency detector with a short reset path
.subckt pfd vdd vss en ref fb up upb dn dnb

* enable
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R

* clock gating, both inputs alike
Nrgp1 refb ref vdd vdd pmos_lvt l=20n nfin=2 nf=1                $ nand, light load on the reference
Nrgp2 refb eni vdd vdd pmos_lvt l=20n nfin=2 nf=1                $ nand, light load on the reference
Nrgn1 refb ref rga vss nmos_lvt l=20n nfin=2 nf=1                $ nand, light load on the reference
Nrgn2 rga eni vss vss nmos_lvt l=20n nfin=2 nf=1                 $ nand, light load on the reference
Nrcp refclk refb vdd vdd pmos_lvt l=20n nfin=2 nf=1              $ drives four gates
Nrcn refclk refb vss vss nmos_lvt l=20n nfin=2 nf=1              $ drives four gates
Nfgp1 fbb fb vdd vdd pmos_lvt l=20n nfin=2 nf=1                  $ same as the reference side
Nfgp2 fbb eni vdd vdd pmos_lvt l=20n nfin=2 nf=1                 $ same as the reference side
Nfgn1 fbb fb fga vss nmos_lvt l=20n nfin=2 nf=1                  $ same as the reference side
Nfgn2 fga eni vss vss nmos_lvt l=20n nfin=2 nf=1                 $ same as the reference side
Nfcp fbclk fbb vdd vdd pmos_lvt l=20n nfin=2 nf=1                $ same as the reference side
Nfcn fbclk fbb vss vss nmos_lvt l=20n nfin=2 nf=1                $ same as the reference side

* up flip-flop: armed node ux, state node uy (low = up)
* ux charges while the clock is low and up is low, and drops once up rises,
* so one rising edge fires uy once. It also charges as soon as both sides have
* fired while the clock is low, and is then no longer discharged, so a clock
* edge that lands inside the reset fires uy again when the reset ends in place
* of being lost. This keeps the blind part of the range shorter than the reset.
Nuxp1 uxa refclk vdd vdd pmos_lvt l=20n nfin=2 nf=2              $ shared by both arming paths
Nuxp2 ux uq uxa vdd pmos_lvt l=20n nfin=2 nf=1                   $ arms within a few ps of the clear
Nuxp3 ux del1 uxa vdd pmos_lvt l=20n nfin=2 nf=1                 $ arms within a few ps of both firing
Nuxn1 ux uq uxn vss nmos_lvt l=20n nfin=2 nf=2                   $ disarms before del3 falls at zero error
Nuxn2 uxn del3 vss vss nmos_lvt l=20n nfin=2 nf=2                $ disarms before del3 falls at zero error
Nuyn1 uy refclk uya vss nmos_lvt l=20n nfin=2 nf=2               $ fires through the keeper in a few ps
Nuyn2 uya ux vss vss nmos_lvt l=20n nfin=2 nf=2                  $ fires through the keeper in a few ps
Nuyp uy rstb vdd vdd pmos_lvt l=20n nfin=2 nf=4                  $ clears through the keeper in a few ps, wire or not
Nukp uy uq vdd vdd pmos_lvt l=40n nfin=1 nf=1                    $ keeper, weak so the stack wins
Nukn uy uq vss vss nmos_lvt l=40n nfin=1 nf=1                    $ keeper, weak so the clear wins
Nuqp uq uy vdd vdd pmos_lvt l=20n nfin=2 nf=2                    $ drives the output stages
Nuqn uq uy vss vss nmos_lvt l=20n nfin=2 nf=2                    $ drives the output stages

* down flip-flop, same as up
Ndxp1 dxa fbclk vdd vdd pmos_lvt l=20n nfin=2 nf=2               $ same as up
Ndxp2 dx dq dxa vdd pmos_lvt l=20n nfin=2 nf=1                   $ same as up
Ndxp3 dx del1 dxa vdd pmos_lvt l=20n nfin=2 nf=1                 $ same as up
Ndxn1 dx dq dxn vss nmos_lvt l=20n nfin=2 nf=2                   $ same as up
Ndxn2 dxn del3 vss vss nmos_lvt l=20n nfin=2 nf=2                $ same as up
Ndyn1 dy fbclk dya vss nmos_lvt l=20n nfin=2 nf=2                $ same as up
Ndyn2 dya dx vss vss nmos_lvt l=20n nfin=2 nf=2                  $ same as up
Ndyp dy rstb vdd vdd pmos_lvt l=20n nfin=2 nf=4                  $ same as up
Ndkp dy dq vdd vdd pmos_lvt l=40n nfin=1 nf=1                    $ same as up
Ndkn dy dq vss vss nmos_lvt l=40n nfin=1 nf=1                    $ same as up
Ndqp dq dy vdd vdd pmos_lvt l=20n nfin=2 nf=2                    $ same as up
Ndqn dq dy vss vss nmos_lvt l=20n nfin=2 nf=2                    $ same as up

* both fired
Nbothp1 botha uy vdd vdd pmos_lvt l=20n nfin=2 nf=4              $ series pair, drives del1 and the nand
Nbothp2 both dy botha vdd pmos_lvt l=20n nfin=2 nf=4             $ series pair, drives del1 and the nand
Nbothn1 both uy vss vss nmos_lvt l=20n nfin=2 nf=2               $ half the series p width
Nbothn2 both dy vss vss nmos_lvt l=20n nfin=2 nf=2               $ half the series p width

* reset delay
* del2 and del4 carry gate loads of their own, so the reset width comes from
* device capacitance and doubling the wire adds about 4 ps at ss. Their drivers
* are slvt because its delay spreads less from ff to ss than lvt's, and the
* pulse must fit 30 to 60 ps at every corner with either wire load.
Ndel1p del1 both vdd vdd pmos_lvt l=20n nfin=3 nf=4              $ strong, drives four arming gates and del2's driver
Ndel1n del1 both vss vss nmos_lvt l=20n nfin=3 nf=4              $ strong, drives four arming gates and del2's driver
Ndel2p del2 del1 vdd vdd pmos_slvt l=20n nfin=2 nf=4             $ sets the reset width with del2's load
Ndel2n del2 del1 vss vss nmos_slvt l=20n nfin=2 nf=4             $ sets the reset width with del2's load
Ncdel2p vdd del2 vdd vdd pmos_lvt l=20n nfin=3 nf=20             $ gate load, keeps the wire a small part of del2
Ncdel2n vss del2 vss vss nmos_lvt l=20n nfin=3 nf=20             $ gate load, keeps the wire a small part of del2
Ndel3p del3 del2 vdd vdd pmos_lvt l=20n nfin=3 nf=4              $ strong, drives four disarming gates and del4's driver
Ndel3n del3 del2 vss vss nmos_lvt l=20n nfin=3 nf=4              $ strong, drives four disarming gates and del4's driver
Ndel4p del4 del3 vdd vdd pmos_slvt l=20n nfin=2 nf=4             $ same as del2
Ndel4n del4 del3 vss vss nmos_slvt l=20n nfin=2 nf=4             $ same as del2
Ncdel4p vdd del4 vdd vdd pmos_lvt l=20n nfin=3 nf=20             $ same as del2's load
Ncdel4n vss del4 vss vss nmos_lvt l=20n nfin=3 nf=20             $ same as del2's load

* reset, or disabled
* rstb falls once both have been fired for the delay, and rises as soon as
* either flip-flop is cleared, so the release does not wait for the delay.
Nrstp1 rsta both vdd vdd pmos_lvt l=20n nfin=2 nf=2              $ drives both clear devices
Nrstp2 rsta del4 vdd vdd pmos_lvt l=20n nfin=2 nf=2              $ drives both clear devices
Nrstp3 rstb enb rsta vdd pmos_lvt l=20n nfin=2 nf=2              $ drives both clear devices
Nrstn1 rstb both rstn vss nmos_lvt l=20n nfin=3 nf=4             $ series pair, drives both 8-fin clear devices
Nrstn2 rstn del4 vss vss nmos_lvt l=20n nfin=3 nf=4              $ series pair, drives both 8-fin clear devices
Nrstn3 rstb enb vss vss nmos_lvt l=20n nfin=2 nf=1               $ static enable only

* outputs to the charge pump's steering gates, 64 fins and about 1.8 fF each
* The inverted output goes through an always-on transmission gate in place of
* a second inverter, so up and upb cross within a picosecond or so.
Nua1p ua1 uq vdd vdd pmos_lvt l=20n nfin=2 nf=2                  $ about a third of the last stage
Nua1n ua1 uq vss vss nmos_lvt l=20n nfin=2 nf=2                  $ about a third of the last stage
Nuop up ua1 vdd vdd pmos_lvt l=20n nfin=3 nf=4                   $ 5 ps edges into the steering gates
Nuon up ua1 vss vss nmos_lvt l=20n nfin=3 nf=4                   $ 5 ps edges into the steering gates
Nutgn ub1 vdd uq vss nmos_lvt l=20n nfin=2 nf=2                  $ matches the first stage's delay
Nutgp ub1 vss uq vdd pmos_lvt l=20n nfin=2 nf=2                  $ matches the first stage's delay
Nubp upb ub1 vdd vdd pmos_lvt l=20n nfin=3 nf=4                  $ 5 ps edges into the steering gates
Nubn upb ub1 vss vss nmos_lvt l=20n nfin=3 nf=4                  $ 5 ps edges into the steering gates
Nda1p da1 dq vdd vdd pmos_lvt l=20n nfin=2 nf=2                  $ same as up
Nda1n da1 dq vss vss nmos_lvt l=20n nfin=2 nf=2                  $ same as up
Ndop dn da1 vdd vdd pmos_lvt l=20n nfin=3 nf=4                   $ same as up
Ndon dn da1 vss vss nmos_lvt l=20n nfin=3 nf=4                   $ same as up
Ndtgn db1 vdd dq vss nmos_lvt l=20n nfin=2 nf=2                  $ same as up
Ndtgp db1 vss dq vdd pmos_lvt l=20n nfin=2 nf=2                  $ same as up
Ndbp dnb db1 vdd vdd pmos_lvt l=20n nfin=3 nf=4                  $ same as up
Ndbn dnb db1 vss vss nmos_lvt l=20n nfin=3 nf=4                  $ same as up

* local wiring
Cw1 enb vss {wire_cap}
Cw2 eni vss {wire_cap}
Cw3 refb vss {wire_cap}
Cw4 rga vss {wire_cap}
Cw5 refclk vss {wire_cap}
Cw6 fbb vss {wire_cap}
Cw7 fga vss {wire_cap}
Cw8 fbclk vss {wire_cap}
Cw9 uxa vss {wire_cap}
Cw10 ux vss {wire_cap}
Cw11 uxn vss {wire_cap}
Cw12 uy vss {wire_cap}
Cw13 uya vss {wire_cap}
Cw14 uq vss {wire_cap}
Cw15 dxa vss {wire_cap}
Cw16 dx vss {wire_cap}
Cw17 dxn vss {wire_cap}
Cw18 dy vss {wire_cap}
Cw19 dya vss {wire_cap}
Cw20 dq vss {wire_cap}
Cw21 botha vss {wire_cap}
Cw22 both vss {wire_cap}
Cw23 del1 vss {wire_cap}
Cw24 del2 vss {wire_cap}
Cw25 del3 vss {wire_cap}
Cw26 del4 vss {wire_cap}
Cw27 rsta vss {wire_cap}
Cw28 rstb vss {wire_cap}
Cw29 rstn vss {wire_cap}
Cw30 ua1 vss {wire_cap}
Cw31 ub1 vss {wire_cap}
Cw32 da1 vss {wire_cap}
Cw33 db1 vss {wire_cap}
.ends pfd
