* Behavioural stand-in for gc_dcm_cmp (same ports): OUT = INP > INN, ideal, offset-free.
.subckt gc_dcm_cmp INP INN SWAP CK OUT VBC VDD VSS
Bo OUT VSS V = vdd*0.5*(1+tanh(200*(v(INP)-v(INN))))
.ends gc_dcm_cmp
