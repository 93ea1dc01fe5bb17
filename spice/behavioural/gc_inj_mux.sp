* Behavioural stand-in for gc_inj_mux (same ports): a smooth 2:1 select and a 3 ps RC.
.subckt gc_inj_mux AP AN BP BN SEL SELB YP YN VDD VSS
Bs s VSS V = 0.5*(1+tanh(30*(v(SEL)-v(SELB))/vdd))
Byp yp0 VSS V = v(s)*v(AP) + (1-v(s))*v(BP)
Byn yn0 VSS V = v(s)*v(AN) + (1-v(s))*v(BN)
Rp yp0 YP 1k
Rn yn0 YN 1k
Cp YP VSS 4f
Cn YN VSS 4f
.ends gc_inj_mux
