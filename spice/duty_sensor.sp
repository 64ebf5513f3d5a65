* duty sensor: RC averages of a pair's outputs against mid-supply into a clocked comparator with swapped inputs
.subckt duty_sensor vdd vss en clk out outb side swap decision

* Control and clock inputs
xen_inv vss vdd en en_b INVx1_ASAP7_75t_R
xside_inv vss vdd side side_b INVx1_ASAP7_75t_R
xswap_inv vss vdd swap swap_b INVx1_ASAP7_75t_R
xclk_inv vss vdd clk clk_b INVx1_ASAP7_75t_R
Nside_n side_on side_b vss vss nmos_lvt l=20n nfin=1 nf=1     $ static, smallest
Nside_p side_on side_b vdd vdd pmos_lvt l=20n nfin=1 nf=1     $ static, smallest
Nswap_n swap_on swap_b vss vss nmos_lvt l=20n nfin=1 nf=1     $ static, smallest
Nswap_p swap_on swap_b vdd vdd pmos_lvt l=20n nfin=1 nf=1     $ static, smallest

* Averages, two RC sections on each output
* The kit's resistors and capacitors carry no mismatch, so each average is
* exactly the output's duty times vdd. Two 1 ns sections leave under 0.5 mV
* of 5 GHz ripple and settle to a tenth of an LSB within two reference cycles.
Rout1 out avg_a1 {10k*res_factor}
Cout1 avg_a1 vss {100f*cap_factor}
Rout2 avg_a1 avg_a {10k*res_factor}
Cout2 avg_a vss {100f*cap_factor}
Routb1 outb avg_b1 {10k*res_factor}
Coutb1 avg_b1 vss {100f*cap_factor}
Routb2 avg_b1 avg_b {10k*res_factor}
Coutb2 avg_b vss {100f*cap_factor}

* Mid-supply reference
* The divider's 2 pF stands for a low source, so the reference sees the same
* two sections as an output and the strobe's kick moves both inputs alike.
Rtop vdd mid {400k*res_factor}
Rbottom mid vss {400k*res_factor}
Cmid mid vss {2p*cap_factor}
Rref1 mid ref1 {10k*res_factor}
Cref1 ref1 vss {100f*cap_factor}
Rref2 ref1 ref {10k*res_factor}
Cref2 ref vss {100f*cap_factor}

* Side select, and a gate always on in the reference's path to match it
Nsa_n sig side_b avg_a vss nmos_lvt l=20n nfin=1 nf=1         $ carries no current once settled
Nsa_p sig side_on avg_a vdd pmos_lvt l=20n nfin=1 nf=1        $ carries no current once settled
Nsb_n sig side_on avg_b vss nmos_lvt l=20n nfin=1 nf=1        $ carries no current once settled
Nsb_p sig side_b avg_b vdd pmos_lvt l=20n nfin=1 nf=1         $ carries no current once settled
Nrs_n refs vdd ref vss nmos_lvt l=20n nfin=1 nf=1             $ as the side select
Nrs_p refs vss ref vdd pmos_lvt l=20n nfin=1 nf=1             $ as the side select

* Swap
Npa_n inp swap_b sig vss nmos_lvt l=20n nfin=1 nf=1           $ carries no current once settled
Npa_p inp swap_on sig vdd pmos_lvt l=20n nfin=1 nf=1          $ carries no current once settled
Npb_n inp swap_on refs vss nmos_lvt l=20n nfin=1 nf=1         $ carries no current once settled
Npb_p inp swap_b refs vdd pmos_lvt l=20n nfin=1 nf=1          $ carries no current once settled
Nqa_n inn swap_b refs vss nmos_lvt l=20n nfin=1 nf=1          $ carries no current once settled
Nqa_p inn swap_on refs vdd pmos_lvt l=20n nfin=1 nf=1         $ carries no current once settled
Nqb_n inn swap_on sig vss nmos_lvt l=20n nfin=1 nf=1          $ carries no current once settled
Nqb_p inn swap_b sig vdd pmos_lvt l=20n nfin=1 nf=1           $ carries no current once settled

* Comparator inputs
* Without these the strobe's kick landed on the switches' own nodes and
* came out 24 mV apart on the two inputs.
Cinp inp vss {100f*cap_factor}
Cinn inn vss {100f*cap_factor}

* Strobe on the rising clock while enabled
Ngate_p1 gate_a clk_b vdd vdd pmos_lvt l=20n nfin=2 nf=1     $ NOR of clk_b and en_b
Ngate_p2 gated en_b gate_a vdd pmos_lvt l=20n nfin=2 nf=1    $ NOR of clk_b and en_b
Ngate_n1 gated clk_b vss vss nmos_lvt l=20n nfin=1 nf=1      $ NOR of clk_b and en_b
Ngate_n2 gated en_b vss vss nmos_lvt l=20n nfin=1 nf=1       $ NOR of clk_b and en_b
Nst_bp strobe_b gated vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ one gate load
Nst_bn strobe_b gated vss vss nmos_lvt l=20n nfin=1 nf=1      $ one gate load
Nst_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ drives the tail and the resets
Nst_n strobe strobe_b vss vss nmos_lvt l=20n nfin=2 nf=1      $ drives the tail and the resets

* Latch comparator
* The input pair is long so that its offset is a fraction of the trim's range;
* the swap cancels what is left, and speed is no concern at the reference rate.
Ntail tail strobe vss vss nmos_lvt l=20n nfin=2 nf=2          $ regenerates within a few hundred ps
Ninp dp inp tail vss nmos_lvt l=400n nfin=2 nf=4              $ 2.4 mV threshold spread
Ninn dn inn tail vss nmos_lvt l=400n nfin=2 nf=4              $ 2.4 mV threshold spread
Nlnp op on dp vss nmos_lvt l=20n nfin=2 nf=1                  $ latch
Nlnn on op dn vss nmos_lvt l=20n nfin=2 nf=1                  $ latch
Nlpp op on vdd vdd pmos_lvt l=20n nfin=2 nf=1                 $ latch
Nlpn on op vdd vdd pmos_lvt l=20n nfin=2 nf=1                 $ latch
Nrop op strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ reset, smallest
Nron on strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ reset, smallest
Nrdp dp strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ reset, smallest
Nrdn dn strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ reset, smallest

* Decision latch, high when inp was above inn at the last strobe
Nbp_n setp op vss vss nmos_lvt l=20n nfin=1 nf=1              $ light, equal load on each output
Nbp_p setp op vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ light, equal load on each output
Nbn_n setn on vss vss nmos_lvt l=20n nfin=1 nf=1              $ light, equal load on each output
Nbn_p setn on vdd vdd pmos_lvt l=20n nfin=1 nf=1              $ light, equal load on each output
Nlh_n1 held setn vss vss nmos_lvt l=20n nfin=1 nf=1           $ static latch, smallest
Nlh_n2 held held_b vss vss nmos_lvt l=20n nfin=1 nf=1         $ static latch, smallest
Nlh_p1 held_a setn vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ static latch, smallest
Nlh_p2 held held_b held_a vdd pmos_lvt l=20n nfin=1 nf=1      $ static latch, smallest
Nlb_n1 held_b setp vss vss nmos_lvt l=20n nfin=1 nf=1         $ static latch, smallest
Nlb_n2 held_b held vss vss nmos_lvt l=20n nfin=1 nf=1         $ static latch, smallest
Nlb_p1 held_c setp vdd vdd pmos_lvt l=20n nfin=1 nf=1         $ static latch, smallest
Nlb_p2 held_b held held_c vdd pmos_lvt l=20n nfin=1 nf=1      $ static latch, smallest
Nout_n1 decision held_b vss vss nmos_lvt l=20n nfin=2 nf=1    $ drives a flip-flop input and wire
Nout_n2 decision en_b vss vss nmos_lvt l=20n nfin=2 nf=1      $ low while disabled
Nout_p1 out_a en_b vdd vdd pmos_lvt l=20n nfin=2 nf=1         $ two in series
Nout_p2 decision held_b out_a vdd pmos_lvt l=20n nfin=2 nf=1  $ two in series

* Wire loads
Cw_en_b en_b vss {wire_cap}
Cw_side_b side_b vss {wire_cap}
Cw_swap_b swap_b vss {wire_cap}
Cw_clk_b clk_b vss {wire_cap}
Cw_side_on side_on vss {wire_cap}
Cw_swap_on swap_on vss {wire_cap}
Cw_sig sig vss {wire_cap}
Cw_refs refs vss {wire_cap}
Cw_gate_a gate_a vss {wire_cap}
Cw_gated gated vss {wire_cap}
Cw_strobe_b strobe_b vss {wire_cap}
Cw_strobe strobe vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_dp dp vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_op op vss {wire_cap}
Cw_on on vss {wire_cap}
Cw_setp setp vss {wire_cap}
Cw_setn setn vss {wire_cap}
Cw_held held vss {wire_cap}
Cw_held_b held_b vss {wire_cap}
Cw_held_a held_a vss {wire_cap}
Cw_held_c held_c vss {wire_cap}
Cw_out_a out_a vss {wire_cap}
.ends duty_sensor
