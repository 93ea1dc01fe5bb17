* Behavioural stand-in for gc_bias (same ports): fixed bias voltages, VMID = VDD/2.
.subckt gc_bias EN IBN VBP VBC VMID VDD VSS
Bibn IBN VSS V = 0.3*u(v(EN)-vdd/2)
Bvbc VBC VSS V = 0.3*u(v(EN)-vdd/2)
Bvbp VBP VSS V = 0
Bmid VMID VSS V = v(VDD)/2
.ends gc_bias
