* ring stage: pseudo-differential inverter pair with latch, starved branch and band bank
.subckt ring_stage vdd vss ip in op on enpa enna enpb ennb parkp parkn pbias nbias b4 b3 b2 b1 b0

* Main inverters with series enables
Nmpea vpa enpa vdd vdd pmos_lvt l=20n nfin=2 nf=8     $ series enable, twice the main width
Nmpa on ip vpa vdd pmos_lvt l=20n nfin=2 nf=4         $ fixed drive, most of the stage current
Nmna on ip vna vss nmos_lvt l=20n nfin=2 nf=4         $ matches the pull-up
Nmnea vna enna vss vss nmos_lvt l=20n nfin=2 nf=8     $ series enable
Nmpeb vpb enpb vdd vdd pmos_lvt l=20n nfin=2 nf=8     $ series enable
Nmpb op in vpb vdd pmos_lvt l=20n nfin=2 nf=4         $ as the other side
Nmnb op in vnb vss nmos_lvt l=20n nfin=2 nf=4         $ as the other side
Nmneb vnb ennb vss vss nmos_lvt l=20n nfin=2 nf=8     $ series enable

* Starved branch
* The two halves share their control devices, so one switch of each pair is
* always on and the shared nodes never float.
Nspc sp pbias vdd vdd pmos_lvt l=40n nfin=2 nf=16     $ long control device, mirror of the tuning current
Nspa on ip sp vdd pmos_lvt l=20n nfin=2 nf=4          $ switch, wide enough that the control device sets the current
Nspb op in sp vdd pmos_lvt l=20n nfin=2 nf=4          $ switch
Nsna on ip sn vss nmos_lvt l=20n nfin=2 nf=4          $ switch
Nsnb op in sn vss nmos_lvt l=20n nfin=2 nf=4          $ switch
Nsnc sn nbias vss vss nmos_lvt l=40n nfin=2 nf=16     $ long control device

* Latch
Nlpa on op vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ half the main width, holds the pair apart
Nlna on op vss vss nmos_lvt l=20n nfin=2 nf=2         $ half the main width
Nlpb op on vdd vdd pmos_lvt l=20n nfin=2 nf=2         $ half the main width
Nlnb op on vss vss nmos_lvt l=20n nfin=2 nf=2         $ half the main width

* Park devices, live only in the first stage
Npkn op parkn vss vss nmos_lvt l=20n nfin=2 nf=4      $ twice the latch, which it overpowers when parking a running ring
Npkp on parkp vdd vdd pmos_lvt l=20n nfin=2 nf=4      $ twice the latch
Ndmp op vdd vdd vdd pmos_lvt l=20n nfin=2 nf=4        $ dummy, matches the park load on the other side
Ndmn on vss vss vss nmos_lvt l=20n nfin=2 nf=4        $ dummy, matches the park load on the other side

* Load
* Gate capacitance tracks the devices' speed over the corners better than a
* fixed capacitor, which keeps the ff to ss frequency ratio down.
Nlpn vss op vss vss nmos_lvt l=40n nfin=2 nf=12        $ sets band 0 near 6.5 GHz at typical
Nlpp vdd op vdd vdd pmos_lvt l=40n nfin=2 nf=12        $ pairs with the NMOS for a flatter C(V)
Nlnn vss on vss vss nmos_lvt l=40n nfin=2 nf=12        $ as the other side
Nlnp vdd on vdd vdd pmos_lvt l=40n nfin=2 nf=12        $ as the other side

* Band bank, op side
* The low bits sit a little above binary so that each bit's switched step
* stays binary with the wire load on its plate.
Cpb4 op kp4 {6.08f*cap_factor}
Cpb3 op kp3 {3.11f*cap_factor}
Cpb2 op kp2 {1.61f*cap_factor}
Cpb1 op kp1 {0.86f*cap_factor}
Cpb0 op kp0 {0.48f*cap_factor}
Nkp4 kp4 b4 vss vss nmos_lvt l=20n nfin=2 nf=8        $ bit weight
Nkp3 kp3 b3 vss vss nmos_lvt l=20n nfin=2 nf=4        $ bit weight
Nkp2 kp2 b2 vss vss nmos_lvt l=20n nfin=2 nf=2        $ bit weight
Nkp1 kp1 b1 vss vss nmos_lvt l=20n nfin=2 nf=1        $ bit weight
Nkp0 kp0 b0 vss vss nmos_lvt l=20n nfin=1 nf=1        $ bit weight

* Band bank, on side
Cnb4 on kn4 {6.08f*cap_factor}
Cnb3 on kn3 {3.11f*cap_factor}
Cnb2 on kn2 {1.61f*cap_factor}
Cnb1 on kn1 {0.86f*cap_factor}
Cnb0 on kn0 {0.48f*cap_factor}
Nkn4 kn4 b4 vss vss nmos_lvt l=20n nfin=2 nf=8        $ bit weight
Nkn3 kn3 b3 vss vss nmos_lvt l=20n nfin=2 nf=4        $ bit weight
Nkn2 kn2 b2 vss vss nmos_lvt l=20n nfin=2 nf=2        $ bit weight
Nkn1 kn1 b1 vss vss nmos_lvt l=20n nfin=2 nf=1        $ bit weight
Nkn0 kn0 b0 vss vss nmos_lvt l=20n nfin=1 nf=1        $ bit weight

* Wire loads
Cw_vpa vpa vss {wire_cap}
Cw_vna vna vss {wire_cap}
Cw_vpb vpb vss {wire_cap}
Cw_vnb vnb vss {wire_cap}
Cw_sp sp vss {wire_cap}
Cw_sn sn vss {wire_cap}
Cw_kp4 kp4 vss {wire_cap}
Cw_kp3 kp3 vss {wire_cap}
Cw_kp2 kp2 vss {wire_cap}
Cw_kp1 kp1 vss {wire_cap}
Cw_kp0 kp0 vss {wire_cap}
Cw_kn4 kn4 vss {wire_cap}
Cw_kn3 kn3 vss {wire_cap}
Cw_kn2 kn2 vss {wire_cap}
Cw_kn1 kn1 vss {wire_cap}
Cw_kn0 kn0 vss {wire_cap}
.ends ring_stage
