* Ideal replica bias, drain at a fixed voltage
* The drain (0.30, 0.40 V) and the current (15u, 20u) were edited in place for the other runs of F18.
.subckt gc_bias EN IBN VBP VBC VMID VDD VSS
MPR DR VBP VDD VDD pmos_lvt nfin=1 l=20n   $ replica of the heads
VS DR D 0
BVD D VSS V={0.40 + 0*(V(VDD)-vdd)}   $ the replica's drain, fixed against VSS
GINT VSS Q cur={2e-6*tanh(50*(i(VS)/(15u/rscale)-1))}   $ bounded integrator: a plain one found no operating point
CQ Q VSS 0.2p
RQ Q qc 200k
VQC qc VSS 0.3
EBUF VBPX VSS Q VSS 1
RBUF VBPX VBP 50
RIBN IBN VSS 1Meg
RVBC VBC VSS 1Meg
RVMID VMID VSS 1Meg
.ends
