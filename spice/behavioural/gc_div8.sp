* Phase-domain stand-in for gc_div8 (same ports), with the phase-domain gc_ring stand-in
*
* That ring moves its taps once a reference period: CK (T4N) is high for half a ring cycle from the
* fed-back edge, CKQ (T2N) over the injection's gate around the replaced edge. WIN spans
* both, so it brackets the FB edge; SEL is that window while INJ_EN is high. INJ_EN changes only at
* REF's fall, half a reference period from the window, so it needs no retiming here. DIV is not a
* divided clock: it repeats WIN. RSTB low holds every output low.
.subckt gc_div8 CK CKQ RSTB INJ_EN SEL SELB WIN DIV VDD VSS
Bck lck VSS V = 0.5*(1+tanh(40*(v(CK,VSS)/v(VDD,VSS)-0.5)))
Bckq lckq VSS V = 0.5*(1+tanh(40*(v(CKQ,VSS)/v(VDD,VSS)-0.5)))
Brb lrb VSS V = 0.5*(1+tanh(40*(v(RSTB,VSS)/v(VDD,VSS)-0.5)))
Binj linj VSS V = 0.5*(1+tanh(40*(v(INJ_EN,VSS)/v(VDD,VSS)-0.5)))
Bw lw VSS V = v(lrb)*(1-(1-v(lck))*(1-v(lckq)))
Bs ls VSS V = v(lrb)*v(linj)*v(lckq)
Bout_sel SEL VSS V = v(VDD,VSS)*v(ls)
Bout_selb SELB VSS V = v(VDD,VSS)*(1-v(ls))
* WIN through 2 k and 2 fF: it drives the transistor PFD's gate
Bout_win lwo VSS V = v(VDD,VSS)*v(lw)
Rwin lwo WIN 2k
Cwin WIN VSS 2f
Bout_div DIV VSS V = v(VDD,VSS)*v(lw)
.ends gc_div8
