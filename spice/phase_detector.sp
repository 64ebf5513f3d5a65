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

* path selects
* P starts at edge u and ends at u+1, Q starts at v and ends at v+1. Straight,
* u = k-1 and v = k; swapped, u = k and v = k-1.
Nu0_sn u0_mux swap_on k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_sp u0_mux swap_b k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_tn u0_mux swap_b k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_tp u0_mux swap_on k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_sn u1_mux swap_on k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_sp u1_mux swap_b k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_tn u1_mux swap_b k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu1_tp u1_mux swap_on k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_sn u2_mux swap_on k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_sp u2_mux swap_b k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_tn u2_mux swap_b k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu2_tp u2_mux swap_on k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_sn u3_mux swap_on k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_sp u3_mux swap_b k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_tn u3_mux swap_b k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu3_tp u3_mux swap_on k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_sn v0_mux swap_on k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_sp v0_mux swap_b k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_tn v0_mux swap_b k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv0_tp v0_mux swap_on k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_sn v1_mux swap_on k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_sp v1_mux swap_b k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_tn v1_mux swap_b k1 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv1_tp v1_mux swap_on k1 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_sn v2_mux swap_on k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_sp v2_mux swap_b k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_tn v2_mux swap_b k2 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv2_tp v2_mux swap_on k2 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_sn v3_mux swap_on k0 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_sp v3_mux swap_b k0 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_tn v3_mux swap_b k3 vss nmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nv3_tp v3_mux swap_on k3 vdd pmos_lvt l=20n nfin=1 nf=1 $ static select, smallest
Nu0_bn u0_n u0_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu0_bp u0_n u0_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu0_cn u0 u0_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu0_cp u0 u0_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu1_bn u1_n u1_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu1_bp u1_n u1_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu1_cn u1 u1_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu1_cp u1 u1_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu2_bn u2_n u2_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu2_bp u2_n u2_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu2_cn u2 u2_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu2_cp u2 u2_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu3_bn u3_n u3_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu3_bp u3_n u3_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu3_cn u3 u3_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nu3_cp u3 u3_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv0_bn v0_n v0_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv0_bp v0_n v0_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv0_cn v0 v0_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv0_cp v0 v0_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv1_bn v1_n v1_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv1_bp v1_n v1_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv1_cn v1 v1_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv1_cp v1 v1_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv2_bn v2_n v2_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv2_bp v2_n v2_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv2_cn v2 v2_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv2_cp v2 v2_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv3_bn v3_n v3_mux vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv3_bp v3_n v3_mux vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv3_cn v3 v3_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes
Nv3_cp v3 v3_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ own driver, keeps pass gate kickback off the k nodes

* dummy selects
* kab is high at k = a or b. Pin j takes the start dummy at k(j+2)(j+3) and
* the end dummy at k(j+1)(j+2), the selects at which it carries no start or
* no end edge.
Nk01_n1 k01_n k0 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk01_n2 k01_n k1 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk01_p1 k01_a k0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk01_p2 k01_n k1 k01_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk01_bn k01 k01_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk01_bp k01 k01_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk12_n1 k12_n k1 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk12_n2 k12_n k2 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk12_p1 k12_a k1 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk12_p2 k12_n k2 k12_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk12_bn k12 k12_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk12_bp k12 k12_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk23_n1 k23_n k2 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk23_n2 k23_n k3 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk23_p1 k23_a k2 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk23_p2 k23_n k3 k23_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk23_bn k23 k23_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk23_bp k23 k23_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk30_n1 k30_n k3 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk30_n2 k30_n k0 vss vss nmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk30_p1 k30_a k3 vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk30_p2 k30_n k0 k30_a vdd pmos_lvt l=20n nfin=1 nf=1 $ static decode, smallest
Nk30_bn k30 k30_n vss vss nmos_lvt l=20n nfin=1 nf=1 $ static, smallest
Nk30_bp k30 k30_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 $ static, smallest

* select line decoupling
* Every select line carries 2 fF and has its own inverter driver. The pass
* gates couple the pin edges into their select lines. Driven through the
* muxes from k nodes that a P line shares with a Q line, each passed this on
* to the other, which moved the flip point by 0.1 ps of P - Q at tt.
Cd_k0 k0 vss {2f*cap_factor}
Cd_k1 k1 vss {2f*cap_factor}
Cd_k2 k2 vss {2f*cap_factor}
Cd_k3 k3 vss {2f*cap_factor}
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
Cd_k01 k01 vss {2f*cap_factor}
Cd_k01_n k01_n vss {2f*cap_factor}
Cd_k12 k12 vss {2f*cap_factor}
Cd_k12_n k12_n vss {2f*cap_factor}
Cd_k23 k23 vss {2f*cap_factor}
Cd_k23_n k23_n vss {2f*cap_factor}
Cd_k30 k30 vss {2f*cap_factor}
Cd_k30_n k30_n vss {2f*cap_factor}

* pass gates
* Every pin drives six pass gates and nothing else, three on the start side
* (P, Q and a dummy) and three on the end side. In every select and swap
* state exactly one of each three is on, and it leads into a node like every
* other pass node, with four pass gate drains, an inverter, a hold device
* and wire, so the pin's load never changes. Each dummy node is shared by
* pins 0 and 2 or by pins 1 and 3, which never take it together, so no two
* pins are ever joined. A capacitor stands in for its other two drains.

* P start, pin j on u(j)
Nps0_n p_start_pass u0 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps0_p p_start_pass u0_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps1_n p_start_pass u1 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps1_p p_start_pass u1_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps2_n p_start_pass u2 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps2_p p_start_pass u2_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps3_n p_start_pass u3 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nps3_p p_start_pass u3_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* Q start, pin j on v(j)
Nqs0_n q_start_pass v0 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs0_p q_start_pass v0_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs1_n q_start_pass v1 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs1_p q_start_pass v1_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs2_n q_start_pass v2 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs2_p q_start_pass v2_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs3_n q_start_pass v3 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqs3_p q_start_pass v3_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* start dummy a, pin 0 on k23 and pin 2 on k01
Nsda0_n start_dummy_a k23 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nsda0_p start_dummy_a k23_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nsda2_n start_dummy_a k01 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nsda2_p start_dummy_a k01_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Coff_sda start_dummy_a vss 0.18f $ two off pass gate drains, 0.09 fF each at tt

* start dummy b, pin 1 on k30 and pin 3 on k12
Nsdb1_n start_dummy_b k30 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nsdb1_p start_dummy_b k30_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Coff_sdb start_dummy_b vss 0.18f $ two off pass gate drains, 0.09 fF each at tt
Nsdb3_n start_dummy_b k12 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nsdb3_p start_dummy_b k12_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* P end, pin j on u(j-1)
Npe0_n p_end_pass u3 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe0_p p_end_pass u3_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe1_n p_end_pass u0 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe1_p p_end_pass u0_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe2_n p_end_pass u1 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe2_p p_end_pass u1_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe3_n p_end_pass u2 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Npe3_p p_end_pass u2_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* Q end, pin j on v(j-1)
Nqe0_n q_end_pass v3 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe0_p q_end_pass v3_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe1_n q_end_pass v0 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe1_p q_end_pass v0_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe2_n q_end_pass v1 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe2_p q_end_pass v1_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe3_n q_end_pass v2 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nqe3_p q_end_pass v2_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* end dummy a, pin 0 on k12 and pin 2 on k30
Neda0_n end_dummy_a k12 in0 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Neda0_p end_dummy_a k12_n in0 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Neda2_n end_dummy_a k30 in180 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Neda2_p end_dummy_a k30_n in180 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Coff_eda end_dummy_a vss 0.18f $ two off pass gate drains, 0.09 fF each at tt

* end dummy b, pin 1 on k23 and pin 3 on k01
Nedb1_n end_dummy_b k23 in90 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nedb1_p end_dummy_b k23_n in90 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Coff_edb end_dummy_b vss 0.18f $ two off pass gate drains, 0.09 fF each at tt
Nedb3_n end_dummy_b k01 in270 vss nmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap
Nedb3_p end_dummy_b k01_n in270 vdd pmos_lvt l=20n nfin=2 nf=2 $ two fingers, the widest that keeps the outputs' edges within 25 ps at ss: its RC is the only edge error outside the swap

* pass nodes held low while disabled
Nhold_p_start p_start_pass en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_q_start q_start_pass en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_sda start_dummy_a en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_sdb start_dummy_b en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_p_end p_end_pass en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_q_end q_end_pass en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_eda end_dummy_a en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike
Nhold_edb end_dummy_b en_b vss vss nmos_lvt l=20n nfin=1 nf=1 $ smallest, on every pass node alike

* start and end inverters
* They sit behind the switches, one to each path, so the swap cancels their
* mismatch with the rest of the path. The dummy nodes get the same inverter.
* The end dummies' inverters drive the retiming clock, and the start dummies'
* drive a capacitor in place of the start inverter.
Nplead_n p_start_b p_start_pass vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nplead_p p_start_b p_start_pass vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nqlead_n q_start_b q_start_pass vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nqlead_p q_start_b q_start_pass vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nptrail_n p_end_b p_end_pass vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nptrail_p p_end_b p_end_pass vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nqtrail_n q_end_b q_end_pass vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nqtrail_p q_end_b q_end_pass vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nsdalead_n start_dummy_a_b start_dummy_a vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nsdalead_p start_dummy_a_b start_dummy_a vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nsdblead_n start_dummy_b_b start_dummy_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nsdblead_p start_dummy_b_b start_dummy_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nedatrail_n end_dummy_a_b end_dummy_a vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nedatrail_p end_dummy_a_b end_dummy_a vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nedbtrail_n end_dummy_b_b end_dummy_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Nedbtrail_p end_dummy_b_b end_dummy_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ small gate on the pass node
Cg_start_dummy_a start_dummy_a_b vss 0.23f $ gate of the start inverter
Cg_start_dummy_b start_dummy_b_b vss 0.23f $ gate of the start inverter

* start edges to true polarity
Nps_n p_start p_start_b vss vss nmos_lvt l=20n nfin=2 nf=3 $ drives one 4-finger switch gate
Nps_p p_start p_start_b vdd vdd pmos_lvt l=20n nfin=2 nf=3 $ drives one 4-finger switch gate
Nqs_n q_start q_start_b vss vss nmos_lvt l=20n nfin=2 nf=3 $ drives one 4-finger switch gate
Nqs_p q_start q_start_b vdd vdd pmos_lvt l=20n nfin=2 nf=3 $ drives one 4-finger switch gate

* retiming clock
* The end dummies carry pins k-1 and k+2, which are both low from edge k+1
* to edge k+2 (50 ps at 5 GHz) whatever the swap. The AND of their
* inverters' outputs clocks the window flip-flop, so the clock needs no pass
* gates of its own and its loads and kickback stay off the P and Q paths. A
* clock taken from the two end paths loads the end of the later interval
* alone, which the swap cannot cancel (0.03 ps of P - Q at tt).
Ntk_n1 tick_b end_dummy_a_b tick_a vss nmos_lvt l=20n nfin=2 nf=1 $ a 50 ps pulse, fast enough at ss
Ntk_n2 tick_a end_dummy_b_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ a 50 ps pulse, fast enough at ss
Ntk_p1 tick_b end_dummy_a_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ a 50 ps pulse, fast enough at ss
Ntk_p2 tick_b end_dummy_b_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ a 50 ps pulse, fast enough at ss
Ntick_n tick tick_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ drives the four retiming clock gates
Ntick_p tick tick_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ drives the four retiming clock gates

* integrators
* Each stack conducts from its start edge to its end edge. The integrate
* switch only moves in the quiet part of the cycle, so no interval is clipped.
Np_start vp p_start p_mid vss nmos_lvt l=20n nfin=2 nf=4 $ four fingers: half the threshold spread of one, the 1-finger stacks' P - Q mismatch took much of a cell's trim range
Np_end p_mid p_end_b p_low vss nmos_lvt l=20n nfin=2 nf=4 $ equal to the start switch
Np_gate p_low integrate vss vss nmos_lvt l=20n nfin=2 nf=4 $ equal to the start switch
Nq_start vq q_start q_mid vss nmos_lvt l=20n nfin=2 nf=4 $ matched to the P stack
Nq_end q_mid q_end_b q_low vss nmos_lvt l=20n nfin=2 nf=4 $ matched to the P stack
Nq_gate q_low integrate vss vss nmos_lvt l=20n nfin=2 nf=4 $ matched to the P stack
Cp vp vss {300f*cap_factor} $ four times the stack's current on four times the capacitance keeps the droop of a 1-finger stack on 75 fF
Cq vq vss {300f*cap_factor} $ matched to Cp
Np_pre vp precharge_b vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ scaled with Cp, restores its droop well inside 1.5 ns
Nq_pre vq precharge_b vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ scaled with Cq, restores its droop well inside 1.5 ns

* latch comparator
Nsa_tail sa_tail strobe vss vss nmos_lvt l=20n nfin=4 nf=16 $ a quarter of the input pair's fins, fast regeneration from a few mV
Nsa_inp sa_p vp sa_tail vss nmos_lvt l=20n nfin=4 nf=32 $ 16 times the 8 fins that left 45 mV of offset at one mismatch seed: a quarter of the spread
Nsa_inq sa_q vq sa_tail vss nmos_lvt l=20n nfin=4 nf=32 $ matched to Nsa_inp
Nsa_np out_p out_q sa_p vss nmos_lvt l=20n nfin=2 nf=16 $ latch, a quarter of the input pair; 2 fins alone left 58 mV at another seed
Nsa_nq out_q out_p sa_q vss nmos_lvt l=20n nfin=2 nf=16 $ latch, a quarter of the input pair
Nsa_pp out_p out_q vdd vdd pmos_lvt l=20n nfin=2 nf=16 $ latch, same as its nmos
Nsa_pq out_q out_p vdd vdd pmos_lvt l=20n nfin=2 nf=16 $ latch, same as its nmos
Nsa_rp out_p strobe vdd vdd pmos_lvt l=20n nfin=2 nf=2 $ resets the 16-finger latch's nodes while the strobe is low
Nsa_rq out_q strobe vdd vdd pmos_lvt l=20n nfin=2 nf=2 $ resets the 16-finger latch's nodes while the strobe is low
Nsa_rsp sa_p strobe vdd vdd pmos_lvt l=20n nfin=2 nf=2 $ resets the 16-finger latch's nodes while the strobe is low
Nsa_rsq sa_q strobe vdd vdd pmos_lvt l=20n nfin=2 nf=2 $ resets the 16-finger latch's nodes while the strobe is low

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
Nck_buf_n clk_on clk_b vss vss nmos_lvt l=20n nfin=2 nf=1 $ one 3-finger gate input
Nck_buf_p clk_on clk_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ one 3-finger gate input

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
Nig_n1 integrate window_b vss vss nmos_lvt l=20n nfin=2 nf=2 $ drives two 4-finger switch gates
Nig_n2 integrate en_b vss vss nmos_lvt l=20n nfin=2 nf=2 $ drives two 4-finger switch gates
Nig_p1 ig_a en_b vdd vdd pmos_lvt l=20n nfin=2 nf=3 $ two in series, three fingers to pull two 4-finger switch gates up
Nig_p2 integrate window_b ig_a vdd pmos_lvt l=20n nfin=2 nf=3 $ two in series, three fingers to pull two 4-finger switch gates up
Nsb_n1 strobe_b clk_on sb_a vss nmos_lvt l=20n nfin=2 nf=3 $ three in series, three fingers each to drive the 6-finger strobe inverter
Nsb_n2 sb_a window_b sb_b vss nmos_lvt l=20n nfin=2 nf=3 $ three in series, three fingers each to drive the 6-finger strobe inverter
Nsb_n3 sb_b en_on vss vss nmos_lvt l=20n nfin=2 nf=3 $ three in series, three fingers each to drive the 6-finger strobe inverter
Nsb_p1 strobe_b clk_on vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ pulls strobe_b up alone, one of three
Nsb_p2 strobe_b window_b vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ pulls strobe_b up alone, one of three
Nsb_p3 strobe_b en_on vdd vdd pmos_lvt l=20n nfin=2 nf=1 $ pulls strobe_b up alone, one of three
Nst_n strobe strobe_b vss vss nmos_lvt l=20n nfin=3 nf=6 $ drives the 16-finger tail and the four resets
Nst_p strobe strobe_b vdd vdd pmos_lvt l=20n nfin=3 nf=6 $ drives the 16-finger tail and the four resets
Npc_n1 precharge_b en_b vss vss nmos_lvt l=20n nfin=2 nf=2 $ drives two 4-finger precharge gates
Npc_n2 precharge_b strobe pc_a vss nmos_lvt l=20n nfin=2 nf=3 $ in series with the pair, sized to pull two 4-finger precharge gates down
Npc_n3 pc_a set_p vss vss nmos_lvt l=20n nfin=2 nf=3 $ either decision, as wide as Npc_n2
Npc_n4 pc_a set_q vss vss nmos_lvt l=20n nfin=2 nf=3 $ either decision, as wide as Npc_n2
Npc_p1 pc_b en_b vdd vdd pmos_lvt l=20n nfin=2 nf=3 $ three deep at most, three fingers to pull two 4-finger precharge gates up
Npc_p2 precharge_b strobe pc_b vdd pmos_lvt l=20n nfin=2 nf=3 $ three deep at most, three fingers to pull two 4-finger precharge gates up
Npc_p3 pc_c set_p pc_b vdd pmos_lvt l=20n nfin=2 nf=3 $ three deep at most, three fingers to pull two 4-finger precharge gates up
Npc_p4 precharge_b set_q pc_c vdd pmos_lvt l=20n nfin=2 nf=3 $ three deep at most, three fingers to pull two 4-finger precharge gates up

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
Cw_k01 k01 vss {wire_cap}
Cw_k01_n k01_n vss {wire_cap}
Cw_k01_a k01_a vss {wire_cap}
Cw_k12 k12 vss {wire_cap}
Cw_k12_n k12_n vss {wire_cap}
Cw_k12_a k12_a vss {wire_cap}
Cw_k23 k23 vss {wire_cap}
Cw_k23_n k23_n vss {wire_cap}
Cw_k23_a k23_a vss {wire_cap}
Cw_k30 k30 vss {wire_cap}
Cw_k30_n k30_n vss {wire_cap}
Cw_k30_a k30_a vss {wire_cap}
Cw_u0_mux u0_mux vss {wire_cap}
Cw_u1_mux u1_mux vss {wire_cap}
Cw_u2_mux u2_mux vss {wire_cap}
Cw_u3_mux u3_mux vss {wire_cap}
Cw_v0_mux v0_mux vss {wire_cap}
Cw_v1_mux v1_mux vss {wire_cap}
Cw_v2_mux v2_mux vss {wire_cap}
Cw_v3_mux v3_mux vss {wire_cap}
Cw_p_start_pass p_start_pass vss {wire_cap}
Cw_q_start_pass q_start_pass vss {wire_cap}
Cw_start_dummy_a start_dummy_a vss {wire_cap}
Cw_start_dummy_b start_dummy_b vss {wire_cap}
Cw_p_end_pass p_end_pass vss {wire_cap}
Cw_q_end_pass q_end_pass vss {wire_cap}
Cw_end_dummy_a end_dummy_a vss {wire_cap}
Cw_end_dummy_b end_dummy_b vss {wire_cap}
Cw_p_start_b p_start_b vss {wire_cap}
Cw_q_start_b q_start_b vss {wire_cap}
Cw_start_dummy_a_b start_dummy_a_b vss {wire_cap}
Cw_start_dummy_b_b start_dummy_b_b vss {wire_cap}
Cw_p_end_b p_end_b vss {wire_cap}
Cw_q_end_b q_end_b vss {wire_cap}
Cw_end_dummy_a_b end_dummy_a_b vss {wire_cap}
Cw_end_dummy_b_b end_dummy_b_b vss {wire_cap}
Cw_tick tick vss {wire_cap}
Cw_tick_a tick_a vss {wire_cap}
Cw_tick_b tick_b vss {wire_cap}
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
