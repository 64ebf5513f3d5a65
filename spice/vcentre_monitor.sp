* vcentre_monitor: clocked comparators on vcentre against 1/8 and 7/8 of vdd
.subckt vcentre_monitor vdd vss en strobe vcentre high low

* inputs
xenb vss vdd en enb INVx1_ASAP7_75t_R
xstrobek vss vdd strobe strobek INVx1_ASAP7_75t_R

* evaluate while strobe is high and enabled
Nevp1 eva strobek vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ series pair, twice the n width
Nevp2 evaluate enb eva vdd pmos_lvt l=20n nfin=2 nf=1            $ series pair, twice the n width
Nevn1 evaluate strobek vss vss nmos_lvt l=20n nfin=1 nf=1        $ drives one tail and four resets
Nevn2 evaluate enb vss vss nmos_lvt l=20n nfin=1 nf=1            $ drives one tail and four resets
Nevbp evaluateb evaluate vdd vdd pmos_lvt l=20n nfin=1 nf=1      $ drives one tail and four resets
Nevbn evaluateb evaluate vss vss nmos_lvt l=20n nfin=1 nf=1      $ drives one tail and four resets

* thresholds
* The taps sit at 1/8 and 7/8 of vdd, which is 10 % of the centring range
* inside its ends at tt and 9 to 11 % at ss and ff. There the ring is still
* 15 % or more from its mid-range frequency, beyond the 13 % of drift and half
* a band step that centring must follow, and the integrator still has drive.
* The string stays on in standby. It draws about 1.8 uA, and switching it
* would add a switch drop to each tap and a settling time after every wake-up.
* With ten times these values the chip's operating point in standby did not
* converge. The capacitors hold the taps against the comparators' kickback.
Rtop vdd ref_high {50k*res_factor}
Rmiddle ref_high ref_low {300k*res_factor}
Rbottom ref_low vss {50k*res_factor}
Cref_high ref_high vss {100f*cap_factor}
Cref_low ref_low vss {100f*cap_factor}

* high comparator, n input pair for a common mode near vdd
Nh_tail h_tail evaluate vss vss nmos_lvt l=20n nfin=2 nf=1       $ resolves a millivolt within the strobe
Nh_inp h_sp vcentre h_tail vss nmos_lvt l=20n nfin=2 nf=2        $ offset small against the 25 mV the range allows
Nh_inq h_sq ref_high h_tail vss nmos_lvt l=20n nfin=2 nf=2       $ matches the vcentre side
Nh_np h_op h_oq h_sp vss nmos_lvt l=20n nfin=1 nf=1              $ latch, smallest
Nh_nq h_oq h_op h_sq vss nmos_lvt l=20n nfin=1 nf=1              $ latch, smallest
Nh_pp h_op h_oq vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ latch, smallest
Nh_pq h_oq h_op vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ latch, smallest
Nh_rop h_op evaluate vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ reset, smallest
Nh_roq h_oq evaluate vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ reset, smallest
Nh_rsp h_sp evaluate vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ reset, smallest
Nh_rsq h_sq evaluate vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ reset, smallest

* high result, set and cleared by the comparator
* Inverters keep the latch off the comparator outputs, so both see equal loads.
Nh_sbp h_set h_op vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ light, equal load on each output
Nh_sbn h_set h_op vss vss nmos_lvt l=20n nfin=1 nf=1             $ light, equal load on each output
Nh_cbp h_clear h_oq vdd vdd pmos_lvt l=20n nfin=1 nf=1           $ light, equal load on each output
Nh_cbn h_clear h_oq vss vss nmos_lvt l=20n nfin=1 nf=1           $ light, equal load on each output
Nh_q1p h_qa h_clear vdd vdd pmos_lvt l=20n nfin=1 nf=1           $ static nor latch, smallest
Nh_q2p h_q h_qb h_qa vdd pmos_lvt l=20n nfin=1 nf=1              $ static nor latch, smallest
Nh_q1n h_q h_clear vss vss nmos_lvt l=20n nfin=1 nf=1            $ static nor latch, smallest
Nh_q2n h_q h_qb vss vss nmos_lvt l=20n nfin=1 nf=1               $ static nor latch, smallest
Nh_qclear h_q enb vss vss nmos_lvt l=20n nfin=1 nf=1             $ clear while disabled, beats the series pair
Nh_b1p h_qc h_set vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ wider, so a start from zero settles cleared
Nh_b2p h_qb h_q h_qc vdd pmos_lvt l=20n nfin=2 nf=1              $ wider, so a start from zero settles cleared
Nh_b1n h_qb h_set vss vss nmos_lvt l=20n nfin=1 nf=1             $ static nor latch, smallest
Nh_b2n h_qb h_q vss vss nmos_lvt l=20n nfin=1 nf=1               $ static nor latch, smallest

* low comparator, p input pair for a common mode near ground
Nl_tail l_tail evaluateb vdd vdd pmos_lvt l=20n nfin=2 nf=1      $ as the high comparator
Nl_inp l_sp vcentre l_tail vdd pmos_lvt l=20n nfin=2 nf=2        $ as the high comparator
Nl_inq l_sq ref_low l_tail vdd pmos_lvt l=20n nfin=2 nf=2        $ matches the vcentre side
Nl_pp l_op l_oq l_sp vdd pmos_lvt l=20n nfin=1 nf=1              $ latch, smallest
Nl_pq l_oq l_op l_sq vdd pmos_lvt l=20n nfin=1 nf=1              $ latch, smallest
Nl_np l_op l_oq vss vss nmos_lvt l=20n nfin=1 nf=1               $ latch, smallest
Nl_nq l_oq l_op vss vss nmos_lvt l=20n nfin=1 nf=1               $ latch, smallest
Nl_rop l_op evaluateb vss vss nmos_lvt l=20n nfin=1 nf=1         $ reset, smallest
Nl_roq l_oq evaluateb vss vss nmos_lvt l=20n nfin=1 nf=1         $ reset, smallest
Nl_rsp l_sp evaluateb vss vss nmos_lvt l=20n nfin=1 nf=1         $ reset, smallest
Nl_rsq l_sq evaluateb vss vss nmos_lvt l=20n nfin=1 nf=1         $ reset, smallest

* low result, outputs rest low, so the latch is a nand pair
Nl_sbp l_setb l_op vdd vdd pmos_lvt l=20n nfin=1 nf=1            $ light, equal load on each output
Nl_sbn l_setb l_op vss vss nmos_lvt l=20n nfin=1 nf=1            $ light, equal load on each output
Nl_cbp l_clearb l_oq vdd vdd pmos_lvt l=20n nfin=1 nf=1          $ light, equal load on each output
Nl_cbn l_clearb l_oq vss vss nmos_lvt l=20n nfin=1 nf=1          $ light, equal load on each output
Nl_q1p l_q l_setb vdd vdd pmos_lvt l=20n nfin=1 nf=1             $ static nand latch, smallest
Nl_q2p l_q l_qb vdd vdd pmos_lvt l=20n nfin=1 nf=1               $ static nand latch, smallest
Nl_q1n l_q l_setb l_qa vss nmos_lvt l=20n nfin=1 nf=1            $ static nand latch, smallest
Nl_q2n l_qa l_qb vss vss nmos_lvt l=20n nfin=1 nf=1              $ static nand latch, smallest
Nl_qclear l_q enb vss vss nmos_lvt l=20n nfin=2 nf=1             $ clear while disabled, beats one pull-up
Nl_b1p l_qb l_clearb vdd vdd pmos_lvt l=20n nfin=2 nf=1          $ wider, so a start from zero settles cleared
Nl_b2p l_qb l_q vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ wider, so a start from zero settles cleared
Nl_b1n l_qb l_clearb l_qc vss nmos_lvt l=20n nfin=1 nf=1         $ static nand latch, smallest
Nl_b2n l_qc l_q vss vss nmos_lvt l=20n nfin=1 nf=1               $ static nand latch, smallest

* outputs, held low while disabled
* The latches are cleared as well, so that no operating point rests on
* their balanced state.
Nho_p1 h_oa enb vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ series pair, twice the n width
Nho_p2 high h_qb h_oa vdd pmos_lvt l=20n nfin=2 nf=1             $ series pair, twice the n width
Nho_n1 high enb vss vss nmos_lvt l=20n nfin=1 nf=1               $ drives a synchroniser flop and wire
Nho_n2 high h_qb vss vss nmos_lvt l=20n nfin=1 nf=1              $ drives a synchroniser flop and wire
Nlo_p1 l_oa enb vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ series pair, twice the n width
Nlo_p2 low l_qb l_oa vdd pmos_lvt l=20n nfin=2 nf=1              $ series pair, twice the n width
Nlo_n1 low enb vss vss nmos_lvt l=20n nfin=1 nf=1                $ drives a synchroniser flop and wire
Nlo_n2 low l_qb vss vss nmos_lvt l=20n nfin=1 nf=1               $ drives a synchroniser flop and wire

* local wiring
Cw1 enb vss {wire_cap}
Cw2 strobek vss {wire_cap}
Cw3 eva vss {wire_cap}
Cw4 evaluate vss {wire_cap}
Cw5 evaluateb vss {wire_cap}
Cw6 ref_high vss {wire_cap}
Cw7 ref_low vss {wire_cap}
Cw8 h_tail vss {wire_cap}
Cw9 h_sp vss {wire_cap}
Cw10 h_sq vss {wire_cap}
Cw11 h_op vss {wire_cap}
Cw12 h_oq vss {wire_cap}
Cw13 h_set vss {wire_cap}
Cw14 h_clear vss {wire_cap}
Cw15 h_qa vss {wire_cap}
Cw16 h_q vss {wire_cap}
Cw17 h_qb vss {wire_cap}
Cw18 h_qc vss {wire_cap}
Cw19 l_tail vss {wire_cap}
Cw20 l_sp vss {wire_cap}
Cw21 l_sq vss {wire_cap}
Cw22 l_op vss {wire_cap}
Cw23 l_oq vss {wire_cap}
Cw24 l_setb vss {wire_cap}
Cw25 l_clearb vss {wire_cap}
Cw26 l_q vss {wire_cap}
Cw27 l_qa vss {wire_cap}
Cw28 l_qb vss {wire_cap}
Cw29 l_qc vss {wire_cap}
Cw30 h_oa vss {wire_cap}
Cw31 l_oa vss {wire_cap}
.ends vcentre_monitor
