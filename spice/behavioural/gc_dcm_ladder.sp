* Behavioural stand-in for gc_dcm_ladder (same ports): VREF = (0.3 + 0.4 code/127) VDD.
.subckt gc_dcm_ladder D0 D1 D2 D3 D4 D5 D6 VREF VDD VSS
Bv VREF VSS V = v(VDD)*(0.3 + 0.4/127*(u(v(D0)-vdd/2) + 2*u(v(D1)-vdd/2) + 4*u(v(D2)-vdd/2) + 8*u(v(D3)-vdd/2) + 16*u(v(D4)-vdd/2) + 32*u(v(D5)-vdd/2) + 64*u(v(D6)-vdd/2)))
.ends gc_dcm_ladder
