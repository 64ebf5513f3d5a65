* phase_detector: interval comparator for the phase-spacing trim
.subckt phase_detector vdd vss en clk in0 in90 in180 in270 sel1 sel0 swap decision

* code and enable inputs
Xen_inv vss vdd en en_b INVx1_ASAP7_75t_R $ kit inverter on every code input
Xsel1_inv vss vdd sel1 sel1_b INVx1_ASAP7_75t_R $ kit inverter on every code input
Xsel0_inv vss vdd sel0 sel0_b INVx1_ASAP7_75t_R $ kit inverter on every code input
Xswap_inv vss vdd swap swap_b INVx1_ASAP7_75t_R $ kit inverter on every code input
Nen_n en_on en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nen_p en_on en_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nsel1_n sel1_on sel1_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nsel1_p sel1_on sel1_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nsel0_n sel0_on sel0_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nsel0_p sel0_on sel0_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nswap_n swap_on swap_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nswap_p swap_on swap_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest

* one-hot k, forced to zero while disabled
Nk0_n1 k0 sel1_on vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_n2 k0 sel0_on vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_n3 k0 en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_p1 k0_a sel1_on vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_p2 k0_b sel0_on k0_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_p3 k0 en_b k0_b vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_n1 k1 sel1_on vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_n2 k1 sel0_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_n3 k1 en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_p1 k1_a sel1_on vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_p2 k1_b sel0_b k1_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk1_p3 k1 en_b k1_b vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_n1 k2 sel1_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_n2 k2 sel0_on vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_n3 k2 en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_p1 k2_a sel1_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_p2 k2_b sel0_on k2_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk2_p3 k2 en_b k2_b vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_n1 k3 sel1_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_n2 k3 sel0_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_n3 k3 en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_p1 k3_a sel1_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_p2 k3_b sel0_b k3_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk3_p3 k3 en_b k3_b vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk0_bn k0_n k0 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk0_bp k0_n k0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk1_bn k1_n k1 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk1_bp k1_n k1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk2_bn k2_n k2 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk2_bp k2_n k2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk3_bn k3_n k3 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk3_bp k3_n k3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest

* path selects
* P starts at edge u and ends at u+1, Q starts at v and ends at v+1. Straight,
* u = k-1 and v = k; swapped, u = k and v = k-1.
Nu0_sn u0 swap_on k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_sp u0 swap_b k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_tn u0 swap_b k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_tp u0 swap_on k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_sn u1 swap_on k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_sp u1 swap_b k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_tn u1 swap_b k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_tp u1 swap_on k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_sn u2 swap_on k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_sp u2 swap_b k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_tn u2 swap_b k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_tp u2 swap_on k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_sn u3 swap_on k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_sp u3 swap_b k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_tn u3 swap_b k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_tp u3 swap_on k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_sn v0 swap_on k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_sp v0 swap_b k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_tn v0 swap_b k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_tp v0 swap_on k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_sn v1 swap_on k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_sp v1 swap_b k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_tn v1 swap_b k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_tp v1 swap_on k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_sn v2 swap_on k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_sp v2 swap_b k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_tn v2 swap_b k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_tp v2 swap_on k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_sn v3 swap_on k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_sp v3 swap_b k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_tn v3 swap_b k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_tp v3 swap_on k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_bn u0_n u0 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu0_bp u0_n u0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu1_bn u1_n u1 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu1_bp u1_n u1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu2_bn u2_n u2 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu2_bp u2_n u2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu3_bn u3_n u3 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nu3_bp u3_n u3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv0_bn v0_n v0 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv0_bp v0_n v0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv1_bn v1_n v1 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv1_bp v1_n v1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv2_bn v2_n v2 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv2_bp v2_n v2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv3_bn v3_n v3 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nv3_bp v3_n v3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest

* select line decoupling
* Every select line carries 2 fF. Gate-to-channel coupling from the 5 GHz
* edges otherwise crosses between the P and Q selects through the shared k
* nodes, which shifted the trip point by 0.13 ps of edge at ss.
Cd_k0 k0 vss {2f*cap_factor}
Cd_k0_n k0_n vss {2f*cap_factor}
Cd_k1 k1 vss {2f*cap_factor}
Cd_k1_n k1_n vss {2f*cap_factor}
Cd_k2 k2 vss {2f*cap_factor}
Cd_k2_n k2_n vss {2f*cap_factor}
Cd_k3 k3 vss {2f*cap_factor}
Cd_k3_n k3_n vss {2f*cap_factor}
Cd_u0 u0 vss {2f*cap_factor}
Cd_u0_n u0_n vss {2f*cap_factor}
Cd_u1 u1 vss {2f*cap_factor}
Cd_u1_n u1_n vss {2f*cap_factor}
Cd_u2 u2 vss {2f*cap_factor}
Cd_u2_n u2_n vss {2f*cap_factor}
Cd_u3 u3 vss {2f*cap_factor}
Cd_u3_n u3_n vss {2f*cap_factor}
Cd_v0 v0 vss {2f*cap_factor}
Cd_v0_n v0_n vss {2f*cap_factor}
Cd_v1 v1 vss {2f*cap_factor}
Cd_v1_n v1_n vss {2f*cap_factor}
Cd_v2 v2 vss {2f*cap_factor}
Cd_v2_n v2_n vss {2f*cap_factor}
Cd_v3 v3 vss {2f*cap_factor}
Cd_v3_n v3_n vss {2f*cap_factor}

* input inverters
* Each input gets one inverter for the starting edges and one for the ending
* edges, so that every edge in use sees exactly one selected branch, whatever
* k and swap are. A shared inverter would be loaded twice for the middle edge.
Nis0_n lead0 in0 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis0_p lead0 in0 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie0_n trail0 in0 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie0_p trail0 in0 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis1_n lead1 in90 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis1_p lead1 in90 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie1_n trail1 in90 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie1_p trail1 in90 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis2_n lead2 in180 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis2_p lead2 in180 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie2_n trail2 in180 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie2_p trail2 in180 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis3_n lead3 in270 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nis3_p lead3 in270 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie3_n trail3 in270 vss vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel
Nie3_p trail3 in270 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ four fingers halve the threshold spread: its delay is an edge error that the swap cannot cancel

* P start mux, pin j on u(j)
Nps0_n p_start_mux u0 lead0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps0_p p_start_mux u0_n lead0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps1_n p_start_mux u1 lead1 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps1_p p_start_mux u1_n lead1 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps2_n p_start_mux u2 lead2 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps2_p p_start_mux u2_n lead2 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps3_n p_start_mux u3 lead3 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps3_p p_start_mux u3_n lead3 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nps_off p_start_mux en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ holds the node while disabled

* P end mux, pin j on u(j-1)
Npe0_n p_end_b u3 trail0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe0_p p_end_b u3_n trail0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe1_n p_end_b u0 trail1 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe1_p p_end_b u0_n trail1 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe2_n p_end_b u1 trail2 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe2_p p_end_b u1_n trail2 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe3_n p_end_b u2 trail3 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe3_p p_end_b u2_n trail3 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Npe_off p_end_b en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ holds the node while disabled

* Q start mux, pin j on v(j)
Nqs0_n q_start_mux v0 lead0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs0_p q_start_mux v0_n lead0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs1_n q_start_mux v1 lead1 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs1_p q_start_mux v1_n lead1 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs2_n q_start_mux v2 lead2 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs2_p q_start_mux v2_n lead2 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs3_n q_start_mux v3 lead3 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs3_p q_start_mux v3_n lead3 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqs_off q_start_mux en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ holds the node while disabled

* Q end mux, pin j on v(j-1)
Nqe0_n q_end_b v3 trail0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe0_p q_end_b v3_n trail0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe1_n q_end_b v0 trail1 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe1_p q_end_b v0_n trail1 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe2_n q_end_b v1 trail2 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe2_p q_end_b v1_n trail2 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe3_n q_end_b v2 trail3 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe3_p q_end_b v2_n trail3 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers: its on-resistance spread is an edge error that the swap cannot cancel
Nqe_off q_end_b en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ holds the node while disabled

* retiming clock mux, pin j on k(j-1), so it takes edge k+1
Nck0_n tick_mux k3 lead0 vss nmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck0_p tick_mux k3_n lead0 vdd pmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck1_n tick_mux k0 lead1 vss nmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck1_p tick_mux k0_n lead1 vdd pmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck2_n tick_mux k1 lead2 vss nmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck2_p tick_mux k1_n lead2 vdd pmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck3_n tick_mux k2 lead3 vss nmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck3_p tick_mux k2_n lead3 vdd pmos_lvt l=20n nfin=1 nf=1 $ clock only, timing not matched
Nck_off tick_mux en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ holds the node while disabled
Ntick_n tick tick_mux vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives the four retiming clock gates
Ntick_p tick tick_mux vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ drives the four retiming clock gates

* start edges to true polarity
Nps_n p_start p_start_mux vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives one switch gate
Nps_p p_start p_start_mux vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ drives one switch gate
Nqs_n q_start q_start_mux vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives one switch gate
Nqs_p q_start q_start_mux vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ drives one switch gate

* integrators
* Each stack conducts from its start edge to its end edge. The integrate
* switch only moves in the quiet part of the cycle, so no interval is clipped.
Np_start vp p_start p_mid vss nmos_lvt l=20n nfin=2 nf=1 $ sets the discharge current with the stack
Np_end p_mid p_end_b p_low vss nmos_lvt l=20n nfin=2 nf=1 $ equal to the start switch
Np_gate p_low integrate vss vss nmos_lvt l=20n nfin=2 nf=1 $ equal to the start switch
Nq_start vq q_start q_mid vss nmos_lvt l=20n nfin=2 nf=1 $ matched to the P stack
Nq_end q_mid q_end_b q_low vss nmos_lvt l=20n nfin=2 nf=1 $ matched to the P stack
Nq_gate q_low integrate vss vss nmos_lvt l=20n nfin=2 nf=1 $ matched to the P stack
Cp vp vss {75f*cap_factor} $ 170 mV of droop in a window at tt, 270 mV at ff
Cq vq vss {75f*cap_factor} $ matched to Cp
Np_pre vp precharge_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ restores 0.3 V on 75 fF well inside 1.5 ns
Nq_pre vq precharge_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ restores 0.3 V on 75 fF well inside 1.5 ns

* latch comparator
Nsa_tail sa_tail strobe vss vss nmos_lvt l=20n nfin=4 nf=1 $ fast regeneration from a few mV
Nsa_inp sa_p vp sa_tail vss nmos_lvt l=20n nfin=4 nf=2 $ wide input pair for low offset
Nsa_inq sa_q vq sa_tail vss nmos_lvt l=20n nfin=4 nf=2 $ wide input pair for low offset
Nsa_np out_p out_q sa_p vss nmos_lvt l=20n nfin=2 nf=1 $ latch, a quarter of the input pair
Nsa_nq out_q out_p sa_q vss nmos_lvt l=20n nfin=2 nf=1 $ latch, a quarter of the input pair
Nsa_pp out_p out_q vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ latch, same as its nmos
Nsa_pq out_q out_p vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ latch, same as its nmos
Nsa_rp out_p strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ reset, smallest
Nsa_rq out_q strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ reset, smallest
Nsa_rsp sa_p strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ reset, smallest
Nsa_rsq sa_q strobe vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ reset, smallest

* decision latch
* Inverters keep the latch's state off the comparator outputs. Loaded
* directly, the comparator favoured its previous decision by several mV.
Nbuf_pn set_p out_p vss vss nmos_lvt l=20n nfin=1 nf=1 $ light, equal load on each output
Nbuf_pp set_p out_p vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ light, equal load on each output
Nbuf_qn set_q out_q vss vss nmos_lvt l=20n nfin=1 nf=1 $ light, equal load on each output
Nbuf_qp set_q out_q vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ light, equal load on each output
Nlh_n1 held set_p vss vss nmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlh_n2 held held_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlh_p1 held_a set_p vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlh_p2 held held_b held_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlb_n1 held_b set_q vss vss nmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlb_n2 held_b held vss vss nmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlb_p1 held_c set_q vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nlb_p2 held_b held held_c vdd pmos_lvt l=20n nfin=1 nf=1 $ static latch, smallest
Nout_n1 decision held_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives a flip-flop input and wire
Nout_n2 decision en_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives a flip-flop input and wire
Nout_p1 out_a en_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ two in series
Nout_p2 decision held_b out_a vdd pmos_lvt l=20n nfin=2 nf=1 $ two in series

* reference clock
* The integrators run while the clock is low. The comparator fires when the
* retimed window has closed, and its decision starts the precharge.
Nck_in_n clk_b clk vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives the retiming flip-flop input
Nck_in_p clk_b clk vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ drives the retiming flip-flop input
Nck_buf_n clk_on clk_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ one gate input
Nck_buf_p clk_on clk_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ one gate input

* window retiming
* True single-phase flip-flop clocked by edge k+1, so both window edges fall
* in the half cycle where neither interval runs. Its output is inverted.
Nrt_p1 rt_a clk_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_p2 rt_x tick rt_a vdd pmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_n1 rt_x clk_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_p3 rt_y tick vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_n2 rt_y rt_x rt_b vss nmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_n3 rt_b tick vss vss nmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_p4 window_b rt_y vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_n4 window_b tick rt_c vss nmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes
Nrt_n5 rt_c rt_y vss vss nmos_lvt l=20n nfin=2 nf=1 $ 5 GHz clock, dynamic nodes

* integrate, strobe and precharge
Nig_n1 integrate window_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ drives two switch gates
Nig_n2 integrate en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ drives two switch gates
Nig_p1 ig_a en_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ two in series
Nig_p2 integrate window_b ig_a vdd pmos_lvt l=20n nfin=2 nf=1 $ two in series
Nsb_n1 strobe_b clk_on sb_a vss nmos_lvt l=20n nfin=2 nf=1 $ three in series
Nsb_n2 sb_a window_b sb_b vss nmos_lvt l=20n nfin=2 nf=1 $ three in series
Nsb_n3 sb_b en_on vss vss nmos_lvt l=20n nfin=2 nf=1 $ three in series
Nsb_p1 strobe_b clk_on vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ smallest
Nsb_p2 strobe_b window_b vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ smallest
Nsb_p3 strobe_b en_on vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ smallest
Nst_n strobe strobe_b vss vss nmos_lvt l=20n nfin=3 nf=1 $ drives the comparator tail and resets
Nst_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=3 nf=1 $ drives the comparator tail and resets
Npc_n1 precharge_b en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ drives two precharge gates
Npc_n2 precharge_b strobe pc_a vss nmos_lvt l=20n nfin=2 nf=1 $ in series with the pair
Npc_n3 pc_a set_p vss vss nmos_lvt l=20n nfin=2 nf=1 $ either decision
Npc_n4 pc_a set_q vss vss nmos_lvt l=20n nfin=2 nf=1 $ either decision
Npc_p1 pc_b en_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ three deep at most
Npc_p2 precharge_b strobe pc_b vdd pmos_lvt l=20n nfin=2 nf=1 $ three deep at most
Npc_p3 pc_c set_p pc_b vdd pmos_lvt l=20n nfin=2 nf=1 $ three deep at most
Npc_p4 precharge_b set_q pc_c vdd pmos_lvt l=20n nfin=2 nf=1 $ three deep at most

* wire loads
Cw_en_b en_b vss {wire_cap}
Cw_sel1_b sel1_b vss {wire_cap}
Cw_sel0_b sel0_b vss {wire_cap}
Cw_swap_b swap_b vss {wire_cap}
Cw_en_on en_on vss {wire_cap}
Cw_sel1_on sel1_on vss {wire_cap}
Cw_sel0_on sel0_on vss {wire_cap}
Cw_swap_on swap_on vss {wire_cap}
Cw_k0 k0 vss {wire_cap}
Cw_k1 k1 vss {wire_cap}
Cw_k2 k2 vss {wire_cap}
Cw_k3 k3 vss {wire_cap}
Cw_k0_a k0_a vss {wire_cap}
Cw_k1_a k1_a vss {wire_cap}
Cw_k2_a k2_a vss {wire_cap}
Cw_k3_a k3_a vss {wire_cap}
Cw_k0_b k0_b vss {wire_cap}
Cw_k1_b k1_b vss {wire_cap}
Cw_k2_b k2_b vss {wire_cap}
Cw_k3_b k3_b vss {wire_cap}
Cw_k0_n k0_n vss {wire_cap}
Cw_k1_n k1_n vss {wire_cap}
Cw_k2_n k2_n vss {wire_cap}
Cw_k3_n k3_n vss {wire_cap}
Cw_u0 u0 vss {wire_cap}
Cw_u1 u1 vss {wire_cap}
Cw_u2 u2 vss {wire_cap}
Cw_u3 u3 vss {wire_cap}
Cw_v0 v0 vss {wire_cap}
Cw_v1 v1 vss {wire_cap}
Cw_v2 v2 vss {wire_cap}
Cw_v3 v3 vss {wire_cap}
Cw_u0_n u0_n vss {wire_cap}
Cw_u1_n u1_n vss {wire_cap}
Cw_u2_n u2_n vss {wire_cap}
Cw_u3_n u3_n vss {wire_cap}
Cw_v0_n v0_n vss {wire_cap}
Cw_v1_n v1_n vss {wire_cap}
Cw_v2_n v2_n vss {wire_cap}
Cw_v3_n v3_n vss {wire_cap}
Cw_lead0 lead0 vss {wire_cap}
Cw_lead1 lead1 vss {wire_cap}
Cw_lead2 lead2 vss {wire_cap}
Cw_lead3 lead3 vss {wire_cap}
Cw_trail0 trail0 vss {wire_cap}
Cw_trail1 trail1 vss {wire_cap}
Cw_trail2 trail2 vss {wire_cap}
Cw_trail3 trail3 vss {wire_cap}
Cw_p_start_mux p_start_mux vss {wire_cap}
Cw_p_end_b p_end_b vss {wire_cap}
Cw_q_start_mux q_start_mux vss {wire_cap}
Cw_q_end_b q_end_b vss {wire_cap}
Cw_tick_mux tick_mux vss {wire_cap}
Cw_tick tick vss {wire_cap}
Cw_p_start p_start vss {wire_cap}
Cw_q_start q_start vss {wire_cap}
Cw_vp vp vss {wire_cap}
Cw_vq vq vss {wire_cap}
Cw_p_mid p_mid vss {wire_cap}
Cw_q_mid q_mid vss {wire_cap}
Cw_p_low p_low vss {wire_cap}
Cw_q_low q_low vss {wire_cap}
Cw_sa_tail sa_tail vss {wire_cap}
Cw_sa_p sa_p vss {wire_cap}
Cw_sa_q sa_q vss {wire_cap}
Cw_out_p out_p vss {wire_cap}
Cw_out_q out_q vss {wire_cap}
Cw_set_p set_p vss {wire_cap}
Cw_set_q set_q vss {wire_cap}
Cw_held held vss {wire_cap}
Cw_held_b held_b vss {wire_cap}
Cw_held_a held_a vss {wire_cap}
Cw_held_c held_c vss {wire_cap}
Cw_out_a out_a vss {wire_cap}
Cw_clk_b clk_b vss {wire_cap}
Cw_clk_on clk_on vss {wire_cap}
Cw_rt_a rt_a vss {wire_cap}
Cw_rt_b rt_b vss {wire_cap}
Cw_rt_c rt_c vss {wire_cap}
Cw_rt_x rt_x vss {wire_cap}
Cw_rt_y rt_y vss {wire_cap}
Cw_window_b window_b vss {wire_cap}
Cw_integrate integrate vss {wire_cap}
Cw_ig_a ig_a vss {wire_cap}
Cw_precharge_b precharge_b vss {wire_cap}
Cw_pc_a pc_a vss {wire_cap}
Cw_pc_b pc_b vss {wire_cap}
Cw_pc_c pc_c vss {wire_cap}
Cw_strobe_b strobe_b vss {wire_cap}
Cw_sb_a sb_a vss {wire_cap}
Cw_sb_b sb_b vss {wire_cap}
Cw_strobe strobe vss {wire_cap}
.ends phase_detector
