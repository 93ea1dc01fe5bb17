* Behavioural stand-in for gc_delay_cell (same ports). Not a cell: used only to close the loop before
* the transistor cell, and to swap blocks one at a time. First-order stage: the state x relaxes toward
* sign(INP-INN) with time constant tau; tau grows 5.5 % a band step and falls exponentially with VCTL.
.subckt gc_delay_cell INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS
Bband band VSS V = 0.5*(1+tanh(20*(v(B0)/vdd-0.5))) + 2*0.5*(1+tanh(20*(v(B1)/vdd-0.5))) + 4*0.5*(1+tanh(20*(v(B2)/vdd-0.5))) + 8*0.5*(1+tanh(20*(v(B3)/vdd-0.5)))
Btau tau VSS V = 30e-12*(1+0.055*v(band))*exp(-(v(VCTL)-0.35)/1.16)
Bx VSS x I = (tanh(8*(v(INP)-v(INN))/vdd) - v(x))*1e-15/v(tau)
Cx x VSS 1f
Bop op VSS V = vdd/2*(1+tanh(4*v(x)))
Bon on VSS V = vdd/2*(1-tanh(4*v(x)))
* outputs through 200 ohm so that a bench's .ic on them takes (it starts the ring)
Rop op OUTP 200
Ron on OUTN 200
.ends gc_delay_cell
