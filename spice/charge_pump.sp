* charge_pump: current-steering charge pump, 10 uA x (icode + 1)
.subckt charge_pump vdd vss en up upb dn dnb icode4 icode3 icode2 icode1 icode0 icp_ref vctrl

* enable and code inputs
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R
xc4b vss vdd icode4 c4b INVx1_ASAP7_75t_R
xc4 vss vdd c4b c4 INVx1_ASAP7_75t_R
xc3b vss vdd icode3 c3b INVx1_ASAP7_75t_R
xc3 vss vdd c3b c3 INVx1_ASAP7_75t_R
xc2b vss vdd icode2 c2b INVx1_ASAP7_75t_R
xc2 vss vdd c2b c2 INVx1_ASAP7_75t_R
xc1b vss vdd icode1 c1b INVx1_ASAP7_75t_R
xc1 vss vdd c1b c1 INVx1_ASAP7_75t_R
xc0b vss vdd icode0 c0b INVx1_ASAP7_75t_R
xc0 vss vdd c0b c0 INVx1_ASAP7_75t_R

* up reference, 10 uA sunk by the bias from icp_ref
Npdiode icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=4       $ one unit, 1.25 uA a fin for headroom
Npoff icp_ref eni vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ parks the up gates at vdd, static

* down reference, a diode that the replica amplifier trims
Npmirror nbase icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=4        $ one unit into the down diode
Nndiode nbase nbase vss vss nmos_lvt l=40n nfin=2 nf=4           $ one unit, 1.25 uA a fin for headroom
Nnoff nbase enb vss vss nmos_lvt l=20n nfin=2 nf=1               $ parks the down gates at vss, static

* replica of one up and one down cell, held at vctrl
Npreplica pr icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=4          $ one up unit
Nprsw pr vss rep vdd pmos_lvt l=20n nfin=4 nf=1                  $ one unit's steering switch, always on
Nnrsw nr vdd rep vss nmos_lvt l=20n nfin=4 nf=1                  $ one unit's steering switch, always on
Nnreplica nr nbase vss vss nmos_lvt l=40n nfin=2 nf=4            $ one down unit
Crep rep vss {60f*cap_factor}

* amplifier tail bias
Nptbias tbias icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=2         $ half unit, 5 uA
Nntbias tbias tbias vss vss nmos_lvt l=40n nfin=2 nf=2           $ half unit, 5 uA
Nntoff tbias enb vss vss nmos_lvt l=20n nfin=1 nf=1              $ static, turns the n tail off

* replica amplifier, rep against vctrl, complementary inputs
* Both pairs feed diode loads and reach nbase only through mirrors, because
* nbase sits near 0.3 V, too low for a pair's own drain at either end of the
* window. The n pair works from about 0.25 V up and the p pair up to about
* vdd - 0.2 V, so one of them covers each end of the window.
Nantail atn tbias vss vss nmos_lvt l=40n nfin=2 nf=2             $ half unit, 5 uA
Nanplus hp rep atn vss nmos_slvt l=20n nfin=2 nf=1               $ slvt, works with inputs down to 0.25 V
Nanminus db vctrl atn vss nmos_slvt l=20n nfin=2 nf=1            $ slvt, works with inputs down to 0.25 V
Naptail atp icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=2           $ half unit, 5 uA
Napplus hn rep atp vdd pmos_slvt l=20n nfin=2 nf=1               $ slvt, works with inputs up to vdd - 0.2 V
Napminus eb vctrl atp vdd pmos_slvt l=20n nfin=2 nf=1            $ slvt, works with inputs up to vdd - 0.2 V
Nahp hp hp vdd vdd pmos_slvt l=40n nfin=2 nf=1                   $ slvt diode, keeps the n pair saturated
Nadb db db vdd vdd pmos_slvt l=40n nfin=2 nf=1                   $ slvt diode, keeps the n pair saturated
Nahn hn hn vss vss nmos_slvt l=40n nfin=2 nf=1                   $ slvt diode, keeps the p pair saturated
Naeb eb eb vss vss nmos_slvt l=40n nfin=2 nf=1                   $ slvt diode, keeps the p pair saturated
Nadbm hn db vdd vdd pmos_slvt l=40n nfin=2 nf=1                  $ unit mirror, folds the n pair's minus side
Naebm hp eb vss vss nmos_slvt l=40n nfin=2 nf=1                  $ unit mirror, folds the p pair's minus side
Napush nbase hp vdd vdd pmos_slvt l=40n nfin=2 nf=3              $ gain of 3 keeps the mismatch under 1 %
Napull nbase hn vss vss nmos_slvt l=40n nfin=2 nf=3              $ gain of 3 keeps the mismatch under 1 %

* code select, each cell's gate to its reference or parked off
* A code change shares the parked gates' charge with icp_ref and nbase, and
* both currents are off by up to 80 % for about 1 ns (9 to 19 and back, tt).
* Codes should therefore change away from the reference's rising edge.
Ngp0n gp0 c0 icp_ref vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, carries no dc current
Ngp0p gp0 c0b icp_ref vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum, carries no dc current
Ngp0off gp0 c0 vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum, static
Ngn0n gn0 c0 nbase vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, carries no dc current
Ngn0p gn0 c0b nbase vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, carries no dc current
Ngn0off gn0 c0b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static
Ngp1n gp1 c1 icp_ref vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, carries no dc current
Ngp1p gp1 c1b icp_ref vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum, carries no dc current
Ngp1off gp1 c1 vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum, static
Ngn1n gn1 c1 nbase vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, carries no dc current
Ngn1p gn1 c1b nbase vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, carries no dc current
Ngn1off gn1 c1b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static
Ngp2n gp2 c2 icp_ref vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, carries no dc current
Ngp2p gp2 c2b icp_ref vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum, carries no dc current
Ngp2off gp2 c2 vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum, static
Ngn2n gn2 c2 nbase vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, carries no dc current
Ngn2p gn2 c2b nbase vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, carries no dc current
Ngn2off gn2 c2b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static
Ngp3n gp3 c3 icp_ref vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, carries no dc current
Ngp3p gp3 c3b icp_ref vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum, carries no dc current
Ngp3off gp3 c3 vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum, static
Ngn3n gn3 c3 nbase vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, carries no dc current
Ngn3p gn3 c3b nbase vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, carries no dc current
Ngn3off gn3 c3b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static
Ngp4n gp4 c4 icp_ref vss nmos_lvt l=20n nfin=1 nf=1              $ minimum, carries no dc current
Ngp4p gp4 c4b icp_ref vdd pmos_lvt l=20n nfin=1 nf=1             $ minimum, carries no dc current
Ngp4off gp4 c4 vdd vdd pmos_lvt l=20n nfin=1 nf=1                $ minimum, static
Ngn4n gn4 c4 nbase vss nmos_lvt l=20n nfin=1 nf=1                $ minimum, carries no dc current
Ngn4p gn4 c4b nbase vdd pmos_lvt l=20n nfin=1 nf=1               $ minimum, carries no dc current
Ngn4off gn4 c4b vss vss nmos_lvt l=20n nfin=1 nf=1               $ minimum, static

* cells, each with its own steering switches, so every code sees the replica's drop
* Each cell is steered by a pair of one type, so its switching instant is the
* crossing of the pair's gates and a skew between up and upb does not change
* the pulse width. Transmission gates here gave about 0.5 fC a cycle for each
* picosecond of skew. The p pair is weak at the bottom of the window and the n
* pair at the top, which is where their cells have headroom to spare.
Npu0 pu0 icp_ref vdd vdd pmos_lvt l=40n nfin=2 nf=4              $ one unit, always on, 8 fins a unit
Nnd0 nd0 nbase vss vss nmos_lvt l=40n nfin=2 nf=4                $ one unit, always on, 8 fins a unit
Nsu0v pu0 upb vctrl vdd pmos_lvt l=20n nfin=4 nf=1               $ 4 fins a unit, about 50 mV at mid-window
Nsu0d pu0 up dump vdd pmos_lvt l=20n nfin=4 nf=1                 $ same as the vctrl side
Nsd0v nd0 dn vctrl vss nmos_lvt l=20n nfin=4 nf=1                $ 4 fins a unit, about 50 mV at mid-window
Nsd0d nd0 dnb dump vss nmos_lvt l=20n nfin=4 nf=1                $ same as the vctrl side
Npu1 pu1 gp0 vdd vdd pmos_lvt l=40n nfin=2 nf=4                  $ one unit, 8 fins a unit
Nnd1 nd1 gn0 vss vss nmos_lvt l=40n nfin=2 nf=4                  $ one unit, 8 fins a unit
Nsu1v pu1 upb vctrl vdd pmos_lvt l=20n nfin=4 nf=1               $ 4 fins a unit, about 50 mV at mid-window
Nsu1d pu1 up dump vdd pmos_lvt l=20n nfin=4 nf=1                 $ same as the vctrl side
Nsd1v nd1 dn vctrl vss nmos_lvt l=20n nfin=4 nf=1                $ 4 fins a unit, about 50 mV at mid-window
Nsd1d nd1 dnb dump vss nmos_lvt l=20n nfin=4 nf=1                $ same as the vctrl side
Npu2 pu2 gp1 vdd vdd pmos_lvt l=40n nfin=2 nf=8                  $ two units, 8 fins a unit
Nnd2 nd2 gn1 vss vss nmos_lvt l=40n nfin=2 nf=8                  $ two units, 8 fins a unit
Nsu2v pu2 upb vctrl vdd pmos_lvt l=20n nfin=4 nf=2               $ 4 fins a unit, about 50 mV at mid-window
Nsu2d pu2 up dump vdd pmos_lvt l=20n nfin=4 nf=2                 $ same as the vctrl side
Nsd2v nd2 dn vctrl vss nmos_lvt l=20n nfin=4 nf=2                $ 4 fins a unit, about 50 mV at mid-window
Nsd2d nd2 dnb dump vss nmos_lvt l=20n nfin=4 nf=2                $ same as the vctrl side
Npu3 pu3 gp2 vdd vdd pmos_lvt l=40n nfin=2 nf=16                 $ four units, 8 fins a unit
Nnd3 nd3 gn2 vss vss nmos_lvt l=40n nfin=2 nf=16                 $ four units, 8 fins a unit
Nsu3v pu3 upb vctrl vdd pmos_lvt l=20n nfin=4 nf=4               $ 4 fins a unit, about 50 mV at mid-window
Nsu3d pu3 up dump vdd pmos_lvt l=20n nfin=4 nf=4                 $ same as the vctrl side
Nsd3v nd3 dn vctrl vss nmos_lvt l=20n nfin=4 nf=4                $ 4 fins a unit, about 50 mV at mid-window
Nsd3d nd3 dnb dump vss nmos_lvt l=20n nfin=4 nf=4                $ same as the vctrl side
Npu4 pu4 gp3 vdd vdd pmos_lvt l=40n nfin=2 nf=32                 $ eight units, 8 fins a unit
Nnd4 nd4 gn3 vss vss nmos_lvt l=40n nfin=2 nf=32                 $ eight units, 8 fins a unit
Nsu4v pu4 upb vctrl vdd pmos_lvt l=20n nfin=4 nf=8               $ 4 fins a unit, about 50 mV at mid-window
Nsu4d pu4 up dump vdd pmos_lvt l=20n nfin=4 nf=8                 $ same as the vctrl side
Nsd4v nd4 dn vctrl vss nmos_lvt l=20n nfin=4 nf=8                $ 4 fins a unit, about 50 mV at mid-window
Nsd4d nd4 dnb dump vss nmos_lvt l=20n nfin=4 nf=8                $ same as the vctrl side
* The fifth cell is sixteen units of the same devices, so at code 31 (320 uA
* at tt, 412 uA at ff) each unit keeps the current density and switch drop
* it has at code 9, and the current falls toward the window's top as it does there.
Npu5 pu5 gp4 vdd vdd pmos_lvt l=40n nfin=2 nf=64                 $ sixteen units, 8 fins a unit
Nnd5 nd5 gn4 vss vss nmos_lvt l=40n nfin=2 nf=64                 $ sixteen units, 8 fins a unit
Nsu5v pu5 upb5 vctrl vdd pmos_lvt l=20n nfin=4 nf=16             $ 4 fins a unit, about 50 mV at mid-window
Nsu5d pu5 up5 dump vdd pmos_lvt l=20n nfin=4 nf=16               $ same as the vctrl side
Nsd5v nd5 dn5 vctrl vss nmos_lvt l=20n nfin=4 nf=16              $ 4 fins a unit, about 50 mV at mid-window
Nsd5d nd5 dnb5 dump vss nmos_lvt l=20n nfin=4 nf=16              $ same as the vctrl side

* fifth cell's steering, gated by its bit
* Driven straight from the PFD, its switches doubled the load on up, upb, dn
* and dnb, and the static offset went from about +1 ps to -5 ps (pfd bench).
* Gated, they stand still while the bit is off, and each line sees one small
* pass gate. Pass gates with a clamp, not nand and nor stacks, leave no node
* floating while the bit is off; with the stacks the pfd and gear benches
* found no operating point at ff. In the fast gear the cell switches about
* 20 ps after the others, with the same pulse width.
Nu5tn u5n c4 upb vss nmos_lvt l=20n nfin=2 nf=1               $ pass gate, small against the line's 64 switch fins
Nu5tp u5n c4b upb vdd pmos_lvt l=20n nfin=2 nf=1               $ pass gate
Nu5cl u5n c4 vdd vdd pmos_lvt l=20n nfin=2 nf=1                  $ clamp high while the bit is off
Nu5ap u5a u5n vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nu5an u5a u5n vss vss nmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nu5bp upb5 u5a vdd vdd pmos_lvt l=20n nfin=2 nf=8                $ drives 64 switch fins
Nu5bn upb5 u5a vss vss nmos_lvt l=20n nfin=2 nf=6                $ drives 64 switch fins
Nv5tn v5n c4 up vss nmos_lvt l=20n nfin=2 nf=1                 $ pass gate, as on upb
Nv5tp v5n c4b up vdd pmos_lvt l=20n nfin=2 nf=1                $ pass gate
Nv5cl v5n c4b vss vss nmos_lvt l=20n nfin=2 nf=1                 $ clamp low while the bit is off
Nv5ap v5a v5n vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nv5an v5a v5n vss vss nmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nv5bp up5 v5a vdd vdd pmos_lvt l=20n nfin=2 nf=8                 $ drives 64 switch fins
Nv5bn up5 v5a vss vss nmos_lvt l=20n nfin=2 nf=6                 $ drives 64 switch fins
Nd5tn d5n c4 dnb vss nmos_lvt l=20n nfin=2 nf=1               $ pass gate, as on upb
Nd5tp d5n c4b dnb vdd pmos_lvt l=20n nfin=2 nf=1               $ pass gate
Nd5cl d5n c4 vdd vdd pmos_lvt l=20n nfin=2 nf=1                  $ clamp high while the bit is off
Nd5ap d5a d5n vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nd5an d5a d5n vss vss nmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Nd5bp dnb5 d5a vdd vdd pmos_lvt l=20n nfin=2 nf=8                $ drives 64 switch fins
Nd5bn dnb5 d5a vss vss nmos_lvt l=20n nfin=2 nf=6                $ drives 64 switch fins
Ne5tn e5n c4 dn vss nmos_lvt l=20n nfin=2 nf=1                 $ pass gate, as on upb
Ne5tp e5n c4b dn vdd pmos_lvt l=20n nfin=2 nf=1                $ pass gate
Ne5cl e5n c4b vss vss nmos_lvt l=20n nfin=2 nf=1                 $ clamp low while the bit is off
Ne5ap e5a e5n vdd vdd pmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Ne5an e5a e5n vss vss nmos_lvt l=20n nfin=2 nf=2                 $ fan-out of about 2
Ne5bp dn5 e5a vdd vdd pmos_lvt l=20n nfin=2 nf=8                 $ drives 64 switch fins
Ne5bn dn5 e5a vss vss nmos_lvt l=20n nfin=2 nf=6                 $ drives 64 switch fins

* dump node
* Cdump holds the dump node through each switching event, so the injection of
* the dump-side switches does not come back to vctrl through the cell outputs.
* Without it the charge at zero phase error moved by about 0.5 fC across the
* window. Its dc level is set by the up and down cells themselves, which the
* replica matches at vctrl, so no buffer is needed.
Cdump dump vss {200f*cap_factor}

* standby clamp
* While disabled, the dump node, and through the dump-side switches every cell
* output, is held near vdd/2, so both halves of each vctrl-side switch are
* reverse biased. Left floating, these nodes rise to about 0.6 V at ss and
* 125 C and leak about 100 nA onto vctrl.
Nclampp clamp_top eni vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ minimum, against 200 k
Rclamptop clamp_top dump {200k*res_factor}
Rclampbottom dump clamp_bottom {200k*res_factor}
Nclampn clamp_bottom enb vss vss nmos_lvt l=20n nfin=1 nf=1      $ minimum, against 200 k

* local wiring
Cw1 enb vss {wire_cap}
Cw2 eni vss {wire_cap}
Cw3 c3b vss {wire_cap}
Cw4 c3 vss {wire_cap}
Cw5 c2b vss {wire_cap}
Cw6 c2 vss {wire_cap}
Cw7 c1b vss {wire_cap}
Cw8 c1 vss {wire_cap}
Cw9 c0b vss {wire_cap}
Cw10 c0 vss {wire_cap}
Cw11 nbase vss {wire_cap}
Cw12 pr vss {wire_cap}
Cw13 rep vss {wire_cap}
Cw14 nr vss {wire_cap}
Cw15 tbias vss {wire_cap}
Cw16 atn vss {wire_cap}
Cw17 atp vss {wire_cap}
Cw18 hp vss {wire_cap}
Cw19 hn vss {wire_cap}
Cw20 db vss {wire_cap}
Cw21 eb vss {wire_cap}
Cw22 gp0 vss {wire_cap}
Cw23 gn0 vss {wire_cap}
Cw24 gp1 vss {wire_cap}
Cw25 gn1 vss {wire_cap}
Cw26 gp2 vss {wire_cap}
Cw27 gn2 vss {wire_cap}
Cw28 gp3 vss {wire_cap}
Cw29 gn3 vss {wire_cap}
Cw30 pu0 vss {wire_cap}
Cw31 nd0 vss {wire_cap}
Cw32 pu1 vss {wire_cap}
Cw33 nd1 vss {wire_cap}
Cw34 pu2 vss {wire_cap}
Cw35 nd2 vss {wire_cap}
Cw36 pu3 vss {wire_cap}
Cw37 nd3 vss {wire_cap}
Cw38 pu4 vss {wire_cap}
Cw39 nd4 vss {wire_cap}
Cw40 dump vss {wire_cap}
Cw41 clamp_top vss {wire_cap}
Cw42 clamp_bottom vss {wire_cap}
Cw43 c4b vss {wire_cap}
Cw44 c4 vss {wire_cap}
Cw45 gp4 vss {wire_cap}
Cw46 gn4 vss {wire_cap}
Cw47 pu5 vss {wire_cap}
Cw48 nd5 vss {wire_cap}
Cw49 u5n vss {wire_cap}
Cw51 u5a vss {wire_cap}
Cw52 upb5 vss {wire_cap}
Cw53 v5n vss {wire_cap}
Cw55 v5a vss {wire_cap}
Cw56 up5 vss {wire_cap}
Cw57 d5n vss {wire_cap}
Cw59 d5a vss {wire_cap}
Cw60 dnb5 vss {wire_cap}
Cw61 e5n vss {wire_cap}
Cw63 e5a vss {wire_cap}
Cw64 dn5 vss {wire_cap}
.ends charge_pump
