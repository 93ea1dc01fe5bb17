* Behavioural stand-in for gc_outbuf (same ports): a buffered 3 ps RC, restored to the rails.
.subckt gc_outbuf A Y VDD VSS
Bx y0 VSS V = vdd/2*(1+tanh(10*(v(A)/vdd-0.5)))
Rx y0 Y 200
Cx Y VSS 15f
.ends gc_outbuf
