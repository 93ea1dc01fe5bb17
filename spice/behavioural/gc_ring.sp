* Behavioural stand-in for gc_ring (same ports), for the loop bench's settling run; never a cell.
* Not the ring: a fitted model of it, so that a run of a few hundred reference periods fits the
* run-time cap while the other blocks stay transistors (design review R14).
* Four first-order stages in a ring: stage k's state x<k> relaxes toward the sign of its input with
* the time constant tau = gc_ring_tau(VCTL) in seconds, a .func that the deck defines from the
* transistor ring's tuning curve in its band (a settling run keeps its band, so B0..B3 and VBP are
* not read). By time scaling the period is proportional to tau; the bench fits the table on this
* model itself. Stage k drives o<k>p/o<k>n (the transistor ring's node names, for the benches' probes).
* Stage 1's input is the mux: REFP-REFN while SEL, else o4n-o4p, both through the same crossing
* detector, so the injected edge leaves stage 1 as the own edge would (no A/B offset).
* Taps: one more first-order stage on every output, time constant gc_tap_tau (a .param of the deck),
* fitted so that o4n -> T4N takes the transistor tap's delay; T<k>N follows o<k>n as in gc_tap.
.subckt gc_ring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS
Btau tau VSS V = gc_ring_tau(v(VCTL))
Bs s VSS V = 0.5*(1+tanh(30*(v(SEL)-v(SELB))/v(VDD,VSS)))
Bx1 VSS x1 I = (tanh(8*(v(s)*(v(REFP)-v(REFN)) + (1-v(s))*(v(o4n)-v(o4p)))/v(VDD,VSS)) - v(x1))*1e-15/v(tau)
Bx2 VSS x2 I = (tanh(8*(v(o1p)-v(o1n))/v(VDD,VSS)) - v(x2))*1e-15/v(tau)
Bx3 VSS x3 I = (tanh(8*(v(o2p)-v(o2n))/v(VDD,VSS)) - v(x3))*1e-15/v(tau)
Bx4 VSS x4 I = (tanh(8*(v(o3p)-v(o3n))/v(VDD,VSS)) - v(x4))*1e-15/v(tau)
Cx1 x1 VSS 1f
Cx2 x2 VSS 1f
Cx3 x3 VSS 1f
Cx4 x4 VSS 1f
Bo1p o1p VSS V = v(VDD,VSS)/2*(1+tanh(4*v(x1)))
Bo1n o1n VSS V = v(VDD,VSS)/2*(1-tanh(4*v(x1)))
Bo2p o2p VSS V = v(VDD,VSS)/2*(1+tanh(4*v(x2)))
Bo2n o2n VSS V = v(VDD,VSS)/2*(1-tanh(4*v(x2)))
Bo3p o3p VSS V = v(VDD,VSS)/2*(1+tanh(4*v(x3)))
Bo3n o3n VSS V = v(VDD,VSS)/2*(1-tanh(4*v(x3)))
Bo4p o4p VSS V = v(VDD,VSS)/2*(1+tanh(4*v(x4)))
Bo4n o4n VSS V = v(VDD,VSS)/2*(1-tanh(4*v(x4)))
* taps
By1 VSS y1 I = (tanh(8*(v(o1p)-v(o1n))/v(VDD,VSS)) - v(y1))*1e-15/gc_tap_tau
By2 VSS y2 I = (tanh(8*(v(o2p)-v(o2n))/v(VDD,VSS)) - v(y2))*1e-15/gc_tap_tau
By3 VSS y3 I = (tanh(8*(v(o3p)-v(o3n))/v(VDD,VSS)) - v(y3))*1e-15/gc_tap_tau
By4 VSS y4 I = (tanh(8*(v(o4p)-v(o4n))/v(VDD,VSS)) - v(y4))*1e-15/gc_tap_tau
Cy1 y1 VSS 1f
Cy2 y2 VSS 1f
Cy3 y3 VSS 1f
Cy4 y4 VSS 1f
Bt1p T1P VSS V = v(VDD,VSS)/2*(1+tanh(4*v(y1)))
Bt1n T1N VSS V = v(VDD,VSS)/2*(1-tanh(4*v(y1)))
Bt2p T2P VSS V = v(VDD,VSS)/2*(1+tanh(4*v(y2)))
Bt2n T2N VSS V = v(VDD,VSS)/2*(1-tanh(4*v(y2)))
Bt3p T3P VSS V = v(VDD,VSS)/2*(1+tanh(4*v(y3)))
Bt3n T3N VSS V = v(VDD,VSS)/2*(1-tanh(4*v(y3)))
Bt4p T4P VSS V = v(VDD,VSS)/2*(1+tanh(4*v(y4)))
Bt4n T4N VSS V = v(VDD,VSS)/2*(1-tanh(4*v(y4)))
.ends gc_ring
