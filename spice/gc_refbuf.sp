* gc_refbuf: reference buffer. REF (full swing, single-ended) -> REFP/REFN, a differential pair with
* the ring's own stage-4 edge for the stage-1 injection mux A inputs; and REFG for the PFD and lock
* window, taken from REFP/REFN through a replica of the FB path (ring node -> gc_tap -> gc_pfd's FB
* gate), so the loop, aligning REFG with FBG at the PFD, aligns REFP/REFN with the ring's stage-4
* output at the mux (D2).
* Ports: REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS. Budget: aligned at the PFD means no period
* disturbance at stage 1 (injection pattern <= 2.5 ps, the inject bench).
* REFP/REFN are a replica of the ring's stage 4 (design review R4): a delay cell (XC0, which gives the
* edge the ring's slew) with stage 3's tap load, the stage-4 mux on its B path (XMA), and a delay cell
* (XC), biased by the same VCTL, VBP and band, so the edge that the mux passes during SEL has the ring's
* own slew, swing and common mode. The first landing drove the last replica cell from a tap (sharp
* edges); earlier still, REFP/REFN came from a tap and MDLL mode held the ring's edge 5.9 ps off REF
* (doc/failures.md, F8). At the injection REFP/REFN drive the stage-1 cell through mux A, as o4n/o4p
* drive it in PLL mode; gc_inj_mux holds o4n/o4p's load then with its B-side dummy.
* Mapping: REFP stands for o4n (mux B input BP), REFN for o4p. The ring's FB is T4N = gc_tap OUTN
* with INP = o4p, INN = o4n; the replica is gc_tap with INP = REFN, INN = REFP, output OUTN (rtn).
* rtn carries T4N's loads: gc_div8's CK inverter and window-phase inverter and gc_pfd's FB-gate pin A
* (copies below); rtp carries the same. REFG = NAND(rtn, VDD) + inverter, device for device gc_pfd's
* FB gate with WIN tied high.
* gc_tap, gc_inj_mux and gc_delay_cell are instantiated by name (listed leaves): the replicas follow any change.
.subckt gc_refbuf REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS
* single-ended to differential
MPi1 r1 REF VDD VDD pmos_lvt nfin=4 l=20n $ input buffer: drives the split (inverter + pass gate)
MNi1 r1 REF VSS VSS nmos_lvt nfin=4 l=20n $ input buffer
MPa1 pa r1 VDD VDD pmos_lvt nfin=4 l=20n $ pa = REF: one inverter, in step with the pass gate below
MNa1 pa r1 VSS VSS nmos_lvt nfin=4 l=20n $ pa = REF, same as the pull-up
MNt1 r1 VDD pn VSS nmos_lvt nfin=2 l=20n $ pn = /REF through an always-on pass gate, in step with the inverter
MPt1 r1 VSS pn VDD pmos_lvt nfin=2 l=20n $ pass gate
* a ring tap (tp = inv(pn) follows REF, tn = inv(pa)), then the replica of stage 3's cell with its tap
XO pa pn tp tn VDD VSS gc_tap
XC0 tp tn c0p c0n VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell $ gives the edge the ring's slew
XT0 c0p c0n t0p t0n VDD VSS gc_tap $ stage 3's tap load
* replica of stage 4: mux (B path on) and cell -> REFP/REFN
XMA VSS VDD c0p c0n VSS VDD a4p a4n VDD VSS gc_inj_mux $ as the ring's stage-4 mux (SEL low)
XC a4p a4n REFP REFN VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell $ REFP/REFN: the ring's stage-4 edge
* replica of the FB path
XR REFN REFP rtp rtn VDD VSS gc_tap $ replica of the stage-4 tap (INP = REFN, INN = REFP), also REFP/REFN's tap load
MPd1 rdk rtn VDD VDD pmos_lvt nfin=3 l=20n $ copy of gc_div8's CK inverter (load on T4N)
MNd1 rdk rtn VSS VSS nmos_lvt nfin=3 l=20n $ copy of gc_div8's CK inverter
MPd5 rdw rtn VDD VDD pmos_lvt nfin=1 l=20n $ copy of gc_div8's window-phase inverter (load on T4N)
MNd5 rdw rtn VSS VSS nmos_lvt nfin=2 l=20n $ copy of gc_div8's window-phase inverter
MNd6 VSS rdw VSS VSS nmos_lvt nfin=40 l=20n $ copy of its gate load (its Miller load on T4N)
MPd7 rdwp rtp VDD VDD pmos_lvt nfin=1 l=20n $ same on rtp
MNd7 rdwp rtp VSS VSS nmos_lvt nfin=2 l=20n $ same on rtp
MNd8 VSS rdwp VSS VSS nmos_lvt nfin=40 l=20n $ same on rtp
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
Cw_c0p c0p VSS {cwire}
Cw_c0n c0n VSS {cwire}
Cw_t0p t0p VSS {cwire}
Cw_t0n t0n VSS {cwire}
Cw_a4p a4p VSS {cwire}
Cw_a4n a4n VSS {cwire}
Cw_REFP REFP VSS {cwire}
Cw_REFN REFN VSS {cwire}
Cw_rtp rtp VSS {cwire}
Cw_rtn rtn VSS {cwire}
Cw_rdk rdk VSS {cwire}
Cw_rdkp rdkp VSS {cwire}
Cw_rdw rdw VSS {cwire}
Cw_rdwp rdwp VSS {cwire}
Cw_rdg rdg VSS {cwire}
Cw_rdn rdn VSS {cwire}
Cw_fgb fgb VSS {cwire}
Cw_ng ng VSS {cwire}
Cw_REFG REFG VSS {cwire}
.ends gc_refbuf
