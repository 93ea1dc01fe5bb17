* Behavioural stand-in for gc_delay_cell (same ports). Not a cell: used only to close the loop before
* the transistor cell, and to swap blocks one at a time. First-order stage: the state x relaxes toward
* sign(INP-INN) with time constant tau; tau grows 5.5 % a band step and falls exponentially with VCTL.
.subckt gc_delay_cell INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS
Bband band VSS V = u(v(B0)-vdd/2) + 2*u(v(B1)-vdd/2) + 4*u(v(B2)-vdd/2) + 8*u(v(B3)-vdd/2)
Btau tau VSS V = 30e-12*(1+0.055*v(band))*exp(-(v(VCTL)-0.35)/1.16)
Bx VSS x I = (tanh(8*(v(INP)-v(INN))/vdd) - v(x))*1e-15/v(tau)
Cx x VSS 1f
Bop OUTP VSS V = vdd/2*(1+tanh(4*v(x)))
Bon OUTN VSS V = vdd/2*(1-tanh(4*v(x)))
.ends gc_delay_cell
