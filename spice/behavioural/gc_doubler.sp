* Behavioural stand-in for gc_doubler (same ports): XOR of I and Q, a 3 ps RC; TRIM ignored.
.subckt gc_doubler IP IN QP QN T0 T1 T2 T3 T4 OUT VDD VSS
Bx x0 VSS V = vdd/2*(1 - tanh(6*(v(IP)-v(IN))/vdd)*tanh(6*(v(QP)-v(QN))/vdd))
Rx x0 OUT 1k
Cx OUT VSS 3f
.ends gc_doubler
