* Behavioural stand-in for gc_tap (same ports): a buffered 2 ps RC per side.
.subckt gc_tap INP INN OUTP OUTN VDD VSS
Bp p0 VSS V = v(INP)
Bn n0 VSS V = v(INN)
Rp p0 OUTP 1k
Rn n0 OUTN 1k
Cp OUTP VSS 3f
Cn OUTN VSS 3f
.ends gc_tap
