* Behavioural stand-in for gc_dcm_ladder (same ports): VREF = (0.3 + 0.4 code/127) VDD.
.subckt gc_dcm_ladder D0 D1 D2 D3 D4 D5 D6 VREF VDD VSS
Bv VREF VSS V = v(VDD)*(0.3 + 0.4/127*(0.5*(1+tanh(20*(v(D0)/vdd-0.5))) + 2*0.5*(1+tanh(20*(v(D1)/vdd-0.5))) + 4*0.5*(1+tanh(20*(v(D2)/vdd-0.5))) + 8*0.5*(1+tanh(20*(v(D3)/vdd-0.5))) + 16*0.5*(1+tanh(20*(v(D4)/vdd-0.5))) + 32*0.5*(1+tanh(20*(v(D5)/vdd-0.5))) + 64*0.5*(1+tanh(20*(v(D6)/vdd-0.5)))))
.ends gc_dcm_ladder
