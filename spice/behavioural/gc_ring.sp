* Phase-domain stand-in for gc_ring (same ports), loop bench settling run
*
* The ring is one phase, held as a unit vector (x, y) that turns once a reference period (eight ring
* cycles) at 2 pi gc_ring_freq(VCTL) / 8, so no node moves at the ring's rate and the solver's steps
* are set by the reference period. The deck defines .func gc_ring_freq(v) (Hz, the fitted curve) and
* the parameters gc_tap_delay (o4n to T4N, s), gc_sel_open and
* gc_sel_close (SEL's half-supply points against the replaced edge, s).
*
* pu is the own phase in ring cycles, -4..4 around the replaced edge: it crosses 0 rising when the own
* edge reaches mux B. T4N (CK and FB) is high for half a ring cycle from the tap's edge; T2N (CKQ)
* carries the injection's gate for the divider stand-in, 0.45 ring cycles either side of the own
* edge, wider than SEL so that a REF edge outside SEL's points still meets the clip. The other taps
* are held low.
*
* Injection: in the first gc_inj_gate seconds after REFP rises, with SEL high, the phase turns so that
* the replaced edge moves to REF's edge, clipped to SEL's opening and closing (an early REF waits for
* SEL to open, a late one is cut off by its close). jmp holds the turn made at this edge; pu leaves it
* out until REF falls, so the FB edge of the same period stays the own one.
.subckt gc_ring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS
.param gc_inj_gate=50e-12 gc_inj_tau=5e-12 gc_timer_reset=100e-12 gc_edge=3e-12 gc_amp_rate=2e8
.param gc_out_lead={gc_tap_delay-4e-12}
Bfr fr VSS V = gc_ring_freq(v(VCTL))
* REF at mux A, and a timer (ps) that runs while REF is high, up to 100 ps
Bqa qa VSS V = 0.5*(1+tanh(50*(v(REFP)-v(REFN))/v(VDD,VSS)))
Btm VSS tm I = 1e-15*(v(qa)*1e12*0.5*(1+tanh((100-v(tm))/5)) - (1-v(qa))*v(tm)/gc_timer_reset)
Ctm tm VSS 1f
Bsl sl VSS V = 0.5*(1+tanh(30*(v(SEL)-v(SELB))/v(VDD,VSS)))
Bgt gt VSS V = v(qa)*v(sl)*0.5*(1+tanh((gc_inj_gate*1e12-v(tm))/5))
* phase: own phase at REF's edge, the clipped pull, and its rate (cycles/s)
Bpp pp VSS V = 2.5464790894703255*atan(v(y)/(sqrt(v(x)*v(x)+v(y)*v(y))+v(x)+1e-9))
Bpu pu VSS V = v(pp)-v(jmp)
Bjt jt VSS V = -max(v(fr)*gc_sel_open, min(v(fr)*gc_sel_close, v(pu)-v(fr)*v(tm)*1e-12))
Bpl pl VSS V = v(gt)*(v(jt)-v(jmp))/gc_inj_tau
Bjm VSS jmp I = 1e-15*(v(pl) - (1-v(qa))*v(jmp)/gc_timer_reset)
Cjm jmp VSS 1f
* the phase vector, radius held at 1
Bx VSS x I = 1e-15*(-0.7853981633974483*(v(fr)+v(pl))*v(y) + gc_amp_rate*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By VSS y I = 1e-15*(0.7853981633974483*(v(fr)+v(pl))*v(x) + gc_amp_rate*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x VSS 1f
Cy y VSS 1f
* outputs, each through 2 k and 2 fF (4 ps): an ideal source's edge on the transistor PFD's gates left
* the solver without a solution at any step; the FB edge leads by that 4 ps so that it meets the tap's delay
Bt4n lt4n VSS V = v(VDD,VSS)*0.25*(1+tanh((v(pu)-v(fr)*gc_out_lead)/(v(fr)*gc_edge)))*(1+tanh((v(fr)*gc_out_lead+0.5-v(pu))/(v(fr)*gc_edge)))
Rt4n lt4n T4N 2k
Ct4n T4N VSS 2f
Bt2n lt2n VSS V = v(VDD,VSS)*0.25*(1+tanh((v(pu)+0.45)/(v(fr)*gc_edge)))*(1+tanh((0.45-v(pu))/(v(fr)*gc_edge)))
Rt2n lt2n T2N 2k
Ct2n T2N VSS 2f
Bt4p T4P VSS V = v(VDD,VSS)-v(T4N,VSS)
Bt2p T2P VSS V = v(VDD,VSS)-v(T2N,VSS)
Bt1p T1P VSS V = 0
Bt1n T1N VSS V = 0
Bt3p T3P VSS V = 0
Bt3n T3N VSS V = 0
.ends gc_ring
