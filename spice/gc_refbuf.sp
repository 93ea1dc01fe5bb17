* gc_refbuf: reference buffer. REF (full swing, single-ended) -> REFP/REFN, a differential pair with
* ring-tap edges for the stage-1 injection mux A inputs; and REFG for the PFD and lock window, taken
* from REFP through a replica of the FB path (ring node -> gc_tap -> gc_pfd's FB gate), so the loop,
* aligning REFG with FBG at the PFD, aligns REFP with the ring node at the mux (D2).
* REFP/REFN come out of a replica of the ring's delay cell (same VCTL, VBP and band), so the edge
* that the mux passes during SEL has the ring's own slew: with a tap's sharper edges the mux passed
* REF 5.9 ps earlier than it passes the ring's edge, so MDLL mode held the ring's own edge 5.9 ps
* off REF although PLL mode had aligned it (doc/failures.md, F8).
* Ports: REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS. Budget: REFG-vs-mux-A skew matched to the
* FB path within 1 ps.
* Mapping: REFP stands for o4n (mux B input BP), REFN for o4p. The ring's FB is T4N = gc_tap OUTN
* with INP = o4p, INN = o4n; the replica is gc_tap with INP = REFN, INN = REFP, output OUTN (rtn).
* rtn carries T4N's loads: gc_div8's CK inverter and gc_pfd's FB-gate pin A (copies below);
* rtp carries the same (T4P carries a dummy of T4N's load). REFG = NAND(rtn, VDD) + inverter,
* device for device gc_pfd's FB gate with WIN tied high.
* gc_tap and gc_delay_cell are instantiated by name (listed leaves): the replicas follow any change.
* The loop aligns REFN's fall (through the replica) with o4p's fall, so the mux-side error is this
* cell's REFP/REFN crossing offset minus the ring's o4n/o4p offset; the split below holds its own
* offset to -0.3..-0.9 ps over the corners (inverter and pass gate, sized for a small corner spread).
.subckt gc_refbuf REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS
* single-ended to differential
MPi1 r1 REF VDD VDD pmos_lvt nfin=4 l=20n $ input buffer: drives the split (inverter + pass gate)
MNi1 r1 REF VSS VSS nmos_lvt nfin=4 l=20n $ input buffer
MPa1 pa r1 VDD VDD pmos_lvt nfin=4 l=20n $ pa = REF: one inverter; 4 fins: REFP/REFN crossing offset -0.3..-0.9 ps over corners
MNa1 pa r1 VSS VSS nmos_lvt nfin=4 l=20n $ pa = REF, same as the pull-up
MNt1 r1 VDD pn VSS nmos_lvt nfin=2 l=20n $ pn = /REF through an always-on pass gate, in step with the inverter
MPt1 r1 VSS pn VDD pmos_lvt nfin=2 l=20n $ pass gate
* a ring tap (tp = inv(pn) follows REF, tn = inv(pa)), then a replica of the ring's delay cell
XO pa pn tp tn VDD VSS gc_tap
XC tp tn REFP REFN VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell $ REFP/REFN with the ring's own edges (band and VCTL follow the ring)
* replica of the FB path
XR REFN REFP rtp rtn VDD VSS gc_tap $ replica of the stage-4 tap (INP = REFN, INN = REFP)
MPd1 rdk rtn VDD VDD pmos_lvt nfin=3 l=20n $ copy of gc_div8's CK inverter (load on T4N)
MNd1 rdk rtn VSS VSS nmos_lvt nfin=3 l=20n $ copy of gc_div8's CK inverter
MPd2 rdkp rtp VDD VDD pmos_lvt nfin=3 l=20n $ same load on rtp (T4P's dummy)
MNd2 rdkp rtp VSS VSS nmos_lvt nfin=3 l=20n $ same load on rtp
MPd3 rdg rtp VDD VDD pmos_lvt nfin=2 l=20n $ FB-gate pin A copy on rtp (T4P's dummy)
MNd3 rdg rtp rdn VSS nmos_lvt nfin=2 l=20n $ FB-gate pin A copy on rtp
MNd4 rdn VDD VSS VSS nmos_lvt nfin=2 l=20n $ its pin B, on
* replica FB gate: as gc_pfd MPg1..MNg3, pin B (WIN) tied high
MPg1 fgb rtn VDD VDD pmos_lvt nfin=2 l=20n $ = gc_pfd MPg1 (pin A)
MPg2 fgb VDD VDD VDD pmos_lvt nfin=2 l=20n $ = gc_pfd MPg2 (pin B = WIN, high)
MNg1 fgb rtn ng VSS nmos_lvt nfin=2 l=20n $ = gc_pfd MNg1
MNg2 ng VDD VSS VSS nmos_lvt nfin=2 l=20n $ = gc_pfd MNg2
MPg3 REFG fgb VDD VDD pmos_lvt nfin=3 l=20n $ = gc_pfd MPg3: drives the UP flop clock + gc_lockwin
MNg3 REFG fgb VSS VSS nmos_lvt nfin=3 l=20n $ = gc_pfd MNg3
Cw_r1 r1 VSS {cwire}
Cw_pa pa VSS {cwire}
Cw_pn pn VSS {cwire}
Cw_tp tp VSS {cwire}
Cw_tn tn VSS {cwire}
Cw_REFP REFP VSS {cwire}
Cw_REFN REFN VSS {cwire}
Cw_rtp rtp VSS {cwire}
Cw_rtn rtn VSS {cwire}
Cw_rdk rdk VSS {cwire}
Cw_rdkp rdkp VSS {cwire}
Cw_rdg rdg VSS {cwire}
Cw_rdn rdn VSS {cwire}
Cw_fgb fgb VSS {cwire}
Cw_ng ng VSS {cwire}
Cw_REFG REFG VSS {cwire}
.ends gc_refbuf
