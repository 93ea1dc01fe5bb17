* Ideal replica bias, drain held near H
* The drop (0.05 V), the tracking (0.8) and the current (4u) were edited in place for the other runs of F17.
.subckt gc_bias EN IBN VBP VBC VMID VDD VSS
MPR DR VBP VDD VDD pmos_lvt nfin=1 l=20n   $ replica of the heads
VS DR D 0
BVD D VSS V={(vdd-0.05) + 0.8*(V(VDD)-vdd)}   $ the replica's drain: VDD - drop, moving with VDD by the tracking factor
GINT VSS Q cur={20*(i(VS)-(4u/rscale))}   $ ideal integrator: holds the replica current at the reference
CQ Q VSS 1p
RQ Q VSS 1Meg
EBUF VBPX VSS Q VSS 1
RBUF VBPX VBP 50
RIBN IBN VSS 1Meg
RVBC VBC VSS 1Meg
RVMID VMID VSS 1Meg
.ends
