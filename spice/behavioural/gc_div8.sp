* Behavioural stand-in for gc_div8 (same ports), analog behavioural (no XSPICE: digital events on every
* ring edge made the loop bench's settling run 2.7x slower, doc/failures.md). Logic levels are nodes in
* 0..1; a flop is two latches (state on 1 fF, 1 ps tracking time constant while transparent).
* Count on CK rising (3-bit synchronous counter); WIN = count 7 taken on CK falling (one period around
* the 8th rising edge); INJ_EN retimed on CK falling; SEL = WIN and INJ_EN taken on CKQ rising, gated by
* CKQ high (-Tr/4 to +Tr/4 around that edge); DIV = count bit 2. RSTB low clears every flop.
* Internal nodes start with l (ngspice names are case-blind: F2). SEL's edges are CKQ's (a few ps), not the transistor divider's slower ones on the mux gates (R11).
.subckt gc_div8 CK CKQ RSTB INJ_EN SEL SELB WIN DIV VDD VSS
Bck lck VSS V = 0.5*(1+tanh(40*(v(CK,VSS)/v(VDD,VSS)-0.5)))
Bckq lckq VSS V = 0.5*(1+tanh(40*(v(CKQ,VSS)/v(VDD,VSS)-0.5)))
Brb lrb VSS V = 0.5*(1+tanh(40*(v(RSTB,VSS)/v(VDD,VSS)-0.5)))
Binj linj VSS V = 0.5*(1+tanh(40*(v(INJ_EN,VSS)/v(VDD,VSS)-0.5)))
* counter: next state, master (transparent while CK low), slave (while CK high), restored outputs
Bn0 ln0 VSS V = 1-v(lq0)
Bn1 ln1 VSS V = v(lq1)+v(lq0)-2*v(lq1)*v(lq0)
Bc01 lc01 VSS V = v(lq0)*v(lq1)
Bn2 ln2 VSS V = v(lq2)+v(lc01)-2*v(lq2)*v(lc01)
Bm0 VSS lm0 I = ((1-v(lck))*(v(ln0)-v(lm0)) - (1-v(lrb))*v(lm0))*1e-3
Bm1 VSS lm1 I = ((1-v(lck))*(v(ln1)-v(lm1)) - (1-v(lrb))*v(lm1))*1e-3
Bm2 VSS lm2 I = ((1-v(lck))*(v(ln2)-v(lm2)) - (1-v(lrb))*v(lm2))*1e-3
Bs0 VSS ls0 I = (v(lck)*(v(lm0)-v(ls0)) - (1-v(lrb))*v(ls0))*1e-3
Bs1 VSS ls1 I = (v(lck)*(v(lm1)-v(ls1)) - (1-v(lrb))*v(ls1))*1e-3
Bs2 VSS ls2 I = (v(lck)*(v(lm2)-v(ls2)) - (1-v(lrb))*v(ls2))*1e-3
Bq0 lq0 VSS V = 0.5*(1+tanh(30*(v(ls0)-0.5)))
Bq1 lq1 VSS V = 0.5*(1+tanh(30*(v(ls1)-0.5)))
Bq2 lq2 VSS V = 0.5*(1+tanh(30*(v(ls2)-0.5)))
* WIN and the retimed INJ_EN: flops on CK falling (master while CK high, slave while CK low)
Bmw VSS lmw I = (v(lck)*(v(lq0)*v(lq1)*v(lq2)-v(lmw)) - (1-v(lrb))*v(lmw))*1e-3
Bsw VSS lsw I = ((1-v(lck))*(v(lmw)-v(lsw)) - (1-v(lrb))*v(lsw))*1e-3
Bw lw VSS V = 0.5*(1+tanh(30*(v(lsw)-0.5)))
Bmi VSS lmi I = (v(lck)*(v(linj)-v(lmi)) - (1-v(lrb))*v(lmi))*1e-3
Bsi VSS lsi I = ((1-v(lck))*(v(lmi)-v(lsi)) - (1-v(lrb))*v(lsi))*1e-3
Bi lir VSS V = 0.5*(1+tanh(30*(v(lsi)-0.5)))
* SEL: WIN and INJ taken on CKQ rising (master while CKQ low, slave while CKQ high), gated by CKQ
Bmq VSS lmq I = ((1-v(lckq))*(v(lw)*v(lir)-v(lmq)) - (1-v(lrb))*v(lmq))*1e-3
Bsq VSS lsq I = (v(lckq)*(v(lmq)-v(lsq)) - (1-v(lrb))*v(lsq))*1e-3
Bsel lsel VSS V = 0.5*(1+tanh(30*(v(lsq)-0.5)))*v(lckq)
Cm0 lm0 VSS 1f
Cm1 lm1 VSS 1f
Cm2 lm2 VSS 1f
Cs0 ls0 VSS 1f
Cs1 ls1 VSS 1f
Cs2 ls2 VSS 1f
Cmw lmw VSS 1f
Csw lsw VSS 1f
Cmi lmi VSS 1f
Csi lsi VSS 1f
Cmq lmq VSS 1f
Csq lsq VSS 1f
Bout_sel SEL VSS V = v(VDD,VSS)*v(lsel)
Bout_selb SELB VSS V = v(VDD,VSS)*(1-v(lsel))
Bout_win WIN VSS V = v(VDD,VSS)*v(lw)
Bout_div DIV VSS V = v(VDD,VSS)*v(lq2)
.ends gc_div8
