* gc_div8: TSPC divide-by-8 of the ring, with the injection window SEL/SELB and the FB window WIN.
* Ports: CK CKQ RSTB INJ_EN SEL SELB WIN DIV VDD VSS.
*  CK  = T4N (stage-4 tap), CKQ = T2N (its rising edge leads CK's by Tr/4).
*  DIV = CK/8, 50 % duty (to the logic's counter).
*  WIN = one ring period, CK fall to CK fall around every 8th CK rise (the replaced edge): gates FB.
*  SEL/SELB = the window around the replaced edge, half-supply points near -Tr/4 and +Tr/4, only while
*  INJ_EN, driven for their real load: eight 64-fin gates of each polarity in the stage-1 gc_inj_mux
*  (its A and B gates and their dummies: 512 fins, about 40-50 fF), through matched three-stage
*  tapers (SEL and SELB cross within 4 ps).
*  The window is CK's low phase (-Tr/2 .. 0) delayed by about Tr/4 at 4 GHz, tt (window-phase inverter
*  with a gate load, the NAND with G, the taper): CKQ's own phase (-Tr/4 .. +Tr/4) through any matched
*  path that drives this load put SEL 30-38 ps late, which left the opening within a few ps of the
*  replaced edge at 4.5 GHz. The half-supply points move with the corner (the path's delay) and with
*  Tr (the delay is fixed, the phase is -Tr/2). char_div8 (real mux load, ideal ring clocks) at 3.5 / 4 /
*  4.5 GHz: tt -80/+55, -62/+55, -48/+55 ps; ss -60/+70, -42/+70, -28/+69 ps; ff -93/+46, -75/+46,
*  -61/+45 ps, against -/+Tr/4 = 71.4, 62.5, 55.6 ps: not on -/+Tr/4; the least room is the opening at
*  ss 4.5 GHz, 28 ps before the replaced edge with a 13.5 ps 10-90 % rise (a blend of CK's and CKQ's
*  phases, tried to halve the delay, switched as one or the other: doc/failures.md, I2).
*  G is a flop clocked on CKQ's fall, high for one period around the window, so SEL's edges are the
*  window phase's edges (where the mux's inputs agree) and never a runt; INJ_EN is latched only while the
*  counter is far from the window, so its rise or fall never cuts a window.
*  RSTB low: the counter goes to state 0000 within 4 CK periods (synchronous, CK running);
*  G, hence SEL, is held low at once.
* Budget: 0.4 mW at tt, 4 GHz; works to 6 GHz at ss.
* Counter: 4-stage Johnson counter of TSPC flops on CK's fall (CKB rise). Each flop inverts, so the
* ring holds one extra inverter; bits x0 = Q0, x1 = /Q1, x2 = Q2, x3 = /Q3.
* States Q0..Q3: 0000 1000 1100 1110 1111 0111 0011 0001. WIN = 1100 = NOR(x1, x2);
* G samples 1000 = x0 AND x1 at CKQ's fall, one half period before WIN opens.
* Self-correcting (design review R17): flop 1 takes Q1+ = Q0 AND (Q2 OR /Q3) in place of Q1+ = Q0. On
* the eight legal states this is the same; each of the eight illegal states (a plain twisted ring's second
* cycle, which opens WIN three times in eight) reaches the legal cycle within 5 CK periods.
.subckt gc_div8 CK CKQ RSTB INJ_EN SEL SELB WIN DIV VDD VSS
* clock inputs. T4N (CK) and T2N (CKQ) carry equal loads: each drives a 3-fin inverter, the window-phase
* inverter (or its twin), and a 2-fin NAND pin (on CK: gc_pfd's FB gate; on CKQ: its dummy twin below)
MPc1 ckb CK VDD VDD pmos_lvt nfin=3 l=20n $ CKB to 4 flops (about 20 fins)
MNc1 ckb CK VSS VSS nmos_lvt nfin=3 l=20n $ CKB driver
MPq1 ckqb CKQ VDD VDD pmos_lvt nfin=3 l=20n $ same as the CK inverter (equal tap loads); G clock
MNq1 ckqb CKQ VSS VSS nmos_lvt nfin=3 l=20n $ same as the CK inverter
MPqd1 qd1 CKQ VDD VDD pmos_lvt nfin=2 l=20n $ dummy twin of gc_pfd's FB-gate pin A (load on CKQ only)
MNqd1 qd1 CKQ qd2 VSS nmos_lvt nfin=2 l=20n $ dummy twin: NAND2 top NMOS
MNqd2 qd2 VDD VSS VSS nmos_lvt nfin=2 l=20n $ dummy twin: pin B on
MPqd3 qd3 CKQ VDD VDD pmos_lvt nfin=1 l=20n $ dummy twin of the window-phase inverter (load on CKQ only)
MNqd3 qd3 CKQ VSS VSS nmos_lvt nfin=2 l=20n $ dummy twin of the window-phase inverter
MNqd4 VSS qd3 VSS VSS nmos_lvt nfin=40 l=20n $ dummy twin of its gate load (equal Miller load on CKQ)
* window phase: bw = CK's low phase (-Tr/2 .. 0 around the replaced edge), delayed by this inverter and
* its gate load, the NAND and the three-stage taper by about Tr/4 at 4 GHz, so that SEL's half-supply points
* fall near -Tr/4 and +Tr/4 (CKQ's own edges are too late: from CKQ, the path put SEL 30-38 ps late)
MPb2 bw CK VDD VDD pmos_lvt nfin=1 l=20n $ window phase inverter: pull-up sets SEL's opening delay
MNb2 bw CK VSS VSS nmos_lvt nfin=2 l=20n $ pull-down sets SEL's closing delay
MNcb VSS bw VSS VSS nmos_lvt nfin=40 l=20n $ gate load: delay of the window phase (with the devices above: about Tr/4 from CK to SEL, tt); a device, so it tracks the path, not the passives
* reset
MPr1 rst RSTB VDD VDD pmos_lvt nfin=1 l=20n $ static, slow path
MNr1 rst RSTB VSS VSS nmos_lvt nfin=1 l=20n $ static, slow path
* Johnson counter (flops 0, 2 reset to 0 through R; flops 1, 3 reset to 1 through RSTB)
MPi1 x3b x3 VDD VDD pmos_lvt nfin=1 l=20n $ the ring's extra inverter (Johnson twist)
MNi1 x3b x3 VSS VSS nmos_lvt nfin=1 l=20n $ the ring's extra inverter
XF0 x3b rst ckb x0 VDD VSS gc_div8_tspcr $ x0 = Q0
XF1 x0 RSTB x2 x3 ckb x1 VDD VSS gc_div8_tspcc $ x1 = /Q1 = NOT(Q0 AND (Q2 OR /Q3) AND RSTB): self-correcting
XF2 x1 rst ckb x2 VDD VSS gc_div8_tspcr $ x2 = Q2
XF3 x2 RSTB ckb x3 VDD VSS gc_div8_tspcn $ x3 = /Q3
* DIV = Q3
MPv1 DIV x3 VDD VDD pmos_lvt nfin=2 l=20n $ buffer to the logic's counter
MNv1 DIV x3 VSS VSS nmos_lvt nfin=2 l=20n $ buffer
* WIN = NOR(x1, x2), buffered
MPw1 nw1 x1 VDD VDD pmos_lvt nfin=2 l=20n $ NOR2 stack
MPw2 wn x2 nw1 VDD pmos_lvt nfin=2 l=20n $ NOR2 stack
MNw1 wn x1 VSS VSS nmos_lvt nfin=1 l=20n $ NOR2 pull-down
MNw2 wn x2 VSS VSS nmos_lvt nfin=1 l=20n $ NOR2 pull-down
MPw3 wb wn VDD VDD pmos_lvt nfin=1 l=20n $ buffer
MNw3 wb wn VSS VSS nmos_lvt nfin=1 l=20n $ buffer
MPw4 WIN wb VDD VDD pmos_lvt nfin=2 l=20n $ drives gc_pfd's FB-gate pin B (2+2 fins)
MNw4 WIN wb VSS VSS nmos_lvt nfin=2 l=20n $ drives gc_pfd's FB-gate pin B
* INJ_EN latch: transparent while Q2 = 1 (states 1110 .. 0011), closed from 0001 through 1100
MPe1 ia INJ_EN VDD VDD pmos_lvt nfin=1 l=20n $ input inverter
MNe1 ia INJ_EN VSS VSS nmos_lvt nfin=1 l=20n $ input inverter
MPe2 x2b x2 VDD VDD pmos_lvt nfin=1 l=20n $ latch enable complement
MNe2 x2b x2 VSS VSS nmos_lvt nfin=1 l=20n $ latch enable complement
MNe3 ia x2 m VSS nmos_lvt nfin=1 l=20n $ pass gate, open while Q2
MPe3 ia x2b m VDD pmos_lvt nfin=1 l=20n $ pass gate
MPe4 enr m VDD VDD pmos_lvt nfin=1 l=20n $ latch forward inverter: enr = latched INJ_EN
MNe4 enr m VSS VSS nmos_lvt nfin=1 l=20n $ latch forward inverter
MPe5 ne1 enr VDD VDD pmos_lvt nfin=1 l=20n $ clocked feedback, on while the pass gate is off
MPe6 m x2 ne1 VDD pmos_lvt nfin=1 l=20n $ clocked feedback
MNe6 m x2b ne2 VSS nmos_lvt nfin=1 l=20n $ clocked feedback
MNe5 ne2 enr VSS VSS nmos_lvt nfin=1 l=20n $ clocked feedback
* G: D = NAND4(x0, x1, enr, RSTB) -> G = x0 x1 enr RSTB sampled at CKQ's fall (flop inverts)
MPg1 dg x0 VDD VDD pmos_lvt nfin=1 l=20n $ NAND4 pull-up
MPg2 dg x1 VDD VDD pmos_lvt nfin=1 l=20n $ NAND4 pull-up
MPg3 dg enr VDD VDD pmos_lvt nfin=1 l=20n $ NAND4 pull-up
MPg4 dg RSTB VDD VDD pmos_lvt nfin=1 l=20n $ NAND4 pull-up
MNg1 dg x1 ng1 VSS nmos_lvt nfin=2 l=20n $ NAND4 stack (3/4 period to settle)
MNg2 ng1 x0 ng2 VSS nmos_lvt nfin=2 l=20n $ NAND4 stack
MNg3 ng2 enr ng3 VSS nmos_lvt nfin=2 l=20n $ NAND4 stack
MNg4 ng3 RSTB VSS VSS nmos_lvt nfin=2 l=20n $ NAND4 stack
XG dg ckqb g VDD VSS gc_div8_tspc $ G flop on CKQ's fall: changes at -3Tr/4 and +Tr/4 (+ its delay), outside the window (bw high -Tr/2+d .. d)
MNgr g rst VSS VSS nmos_lvt nfin=1 l=20n $ RSTB low holds G (and so SEL) low at once, also at power-up
* sn = NAND(bw, G): the window, active low; G is static while bw moves (G changes at -3Tr/4 and +Tr/4 plus its delay)
MPs1 sn bw VDD VDD pmos_lvt nfin=2 l=20n $ pin A (bw)
MPs2 sn g VDD VDD pmos_lvt nfin=2 l=20n $ pin B (G), static around bw's edges
MNs1 sn bw ns1 VSS nmos_lvt nfin=4 l=20n $ pin A at the output
MNs2 ns1 g VSS VSS nmos_lvt nfin=4 l=20n $ pin B
* split and taper, three stages each, matched: SEL = inv(inv(inv(sn))), SELB = inv(inv(passgate(sn)));
* the always-on pass gate stands in for the inverter in delay (as in gc_refbuf's split)
MPa1 sa sn VDD VDD pmos_lvt nfin=4 l=20n $ SEL path stage 1
MNa1 sa sn VSS VSS nmos_lvt nfin=4 l=20n $ SEL path stage 1
MNt1 sn VDD sp VSS nmos_lvt nfin=2 l=20n $ SELB path stage 1: always-on pass gate, in step with MPa1/MNa1
MPt1 sn VSS sp VDD pmos_lvt nfin=2 l=20n $ pass gate
MPa2 sa2 sa VDD VDD pmos_lvt nfin=16 l=20n $ SEL path stage 2 (taper x4)
MNa2 sa2 sa VSS VSS nmos_lvt nfin=16 l=20n $ SEL path stage 2
MPb2b sp2 sp VDD VDD pmos_lvt nfin=16 l=20n $ SELB path stage 2 (taper x4)
MNb2b sp2 sp VSS VSS nmos_lvt nfin=16 l=20n $ SELB path stage 2
MPa3 SEL sa2 VDD VDD pmos_lvt nfin=56 l=20n $ SEL driver: 512 fins of mux gates, 10-90 % edges 8-14 ps
MNa3 SEL sa2 VSS VSS nmos_lvt nfin=56 l=20n $ SEL driver
MPb3 SELB sp2 VDD VDD pmos_lvt nfin=56 l=20n $ SELB driver, same load
MNb3 SELB sp2 VSS VSS nmos_lvt nfin=56 l=20n $ SELB driver
Cw_ckb ckb VSS {cwire}
Cw_ckqb ckqb VSS {cwire}
Cw_qd1 qd1 VSS {cwire}
Cw_qd2 qd2 VSS {cwire}
Cw_qd3 qd3 VSS {cwire}
Cw_bw bw VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_x3b x3b VSS {cwire}
Cw_x0 x0 VSS {cwire}
Cw_x1 x1 VSS {cwire}
Cw_x2 x2 VSS {cwire}
Cw_x3 x3 VSS {cwire}
Cw_DIV DIV VSS {cwire}
Cw_nw1 nw1 VSS {cwire}
Cw_wn wn VSS {cwire}
Cw_wb wb VSS {cwire}
Cw_WIN WIN VSS {cwire}
Cw_ia ia VSS {cwire}
Cw_x2b x2b VSS {cwire}
Cw_m m VSS {cwire}
Cw_enr enr VSS {cwire}
Cw_ne1 ne1 VSS {cwire}
Cw_ne2 ne2 VSS {cwire}
Cw_dg dg VSS {cwire}
Cw_ng1 ng1 VSS {cwire}
Cw_ng2 ng2 VSS {cwire}
Cw_ng3 ng3 VSS {cwire}
Cw_g g VSS {cwire}
Cw_sn sn VSS {cwire}
Cw_ns1 ns1 VSS {cwire}
Cw_sa sa VSS {cwire}
Cw_sp sp VSS {cwire}
Cw_sa2 sa2 VSS {cwire}
Cw_sp2 sp2 VSS {cwire}
Cw_SEL SEL VSS {cwire}
Cw_SELB SELB VSS {cwire}
.ends gc_div8


* ---- helpers (used by gc_div8 only): TSPC flops, positive edge, output = NOT(D) sampled ----
* stage 1 (X = /D while CK low), stage 2 (Y precharged on CK low, = D after CK rises),
* stage 3 (Q = /Y while CK high, held while CK low by a weak keeper). X and Y are dynamic, refreshed
* each CK period; the keeper makes Q static (no floating output: ngspice's operating point at ff failed
* with NaN on every node without it, and Q holds at 125 C however slow the clock).
.subckt gc_div8_tspc D CK Q VDD VSS
MP1 x1 D VDD VDD pmos_lvt nfin=1 l=20n $ stage 1: half a period to settle
MP2 X CK x1 VDD pmos_lvt nfin=1 l=20n $ stage 1 clock
MN3 X D VSS VSS nmos_lvt nfin=1 l=20n $ stage 1
MP4 Y CK VDD VDD pmos_lvt nfin=1 l=20n $ stage 2 precharge
MN5 Y X n2 VSS nmos_lvt nfin=2 l=20n $ stage 2 evaluate: strong, Y falls before stage 3 dips Q
MN6 n2 CK VSS VSS nmos_lvt nfin=2 l=20n $ stage 2 clock
MP7 Q Y VDD VDD pmos_lvt nfin=2 l=20n $ stage 3 pull-up: Q rise
MN8 Q CK n3 VSS nmos_lvt nfin=2 l=20n $ stage 3 clock: 2 fins overpower the keeper
MN9 n3 Y VSS VSS nmos_lvt nfin=2 l=20n $ stage 3
Cw_x1 x1 VSS {cwire}
Cw_X X VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
MPk1 qk Q VDD VDD pmos_lvt nfin=1 l=20n $ keeper sense inverter
MNk1 qk Q VSS VSS nmos_lvt nfin=1 l=20n $ keeper sense inverter
MPk2 Q qk VDD VDD pmos_rvt nfin=1 l=40n $ weak keeper: holds Q while CK is low (leakage at 125 C, defined DC state)
MNk2 Q qk VSS VSS nmos_rvt nfin=1 l=40n $ weak keeper
Cw_Q Q VSS {cwire}
Cw_qk qk VSS {cwire}
.ends gc_div8_tspc
* output = NOT(D AND RB): RB low sets the output high
.subckt gc_div8_tspcn D RB CK Q VDD VSS
MP1a x1 D VDD VDD pmos_lvt nfin=1 l=20n $ stage 1 NAND pull-up
MP1b x1 RB VDD VDD pmos_lvt nfin=1 l=20n $ stage 1 NAND pull-up
MP2 X CK x1 VDD pmos_lvt nfin=1 l=20n $ stage 1 clock
MN3a X D n1 VSS nmos_lvt nfin=2 l=20n $ stage 1 NAND stack
MN3b n1 RB VSS VSS nmos_lvt nfin=2 l=20n $ stage 1 NAND stack
MP4 Y CK VDD VDD pmos_lvt nfin=1 l=20n $ stage 2 precharge
MN5 Y X n2 VSS nmos_lvt nfin=2 l=20n $ stage 2 evaluate
MN6 n2 CK VSS VSS nmos_lvt nfin=2 l=20n $ stage 2 clock
MP7 Q Y VDD VDD pmos_lvt nfin=2 l=20n $ stage 3 pull-up
MN8 Q CK n3 VSS nmos_lvt nfin=2 l=20n $ stage 3 clock: 2 fins overpower the keeper
MN9 n3 Y VSS VSS nmos_lvt nfin=2 l=20n $ stage 3
Cw_x1 x1 VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_X X VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
MPk1 qk Q VDD VDD pmos_lvt nfin=1 l=20n $ keeper sense inverter
MNk1 qk Q VSS VSS nmos_lvt nfin=1 l=20n $ keeper sense inverter
MPk2 Q qk VDD VDD pmos_rvt nfin=1 l=40n $ weak keeper: holds Q while CK is low (leakage at 125 C, defined DC state)
MNk2 Q qk VSS VSS nmos_rvt nfin=1 l=40n $ weak keeper
Cw_Q Q VSS {cwire}
Cw_qk qk VSS {cwire}
.ends gc_div8_tspcn
* output = NOT(D OR R): R high sets the output low
.subckt gc_div8_tspcr D R CK Q VDD VSS
MP1a x1 D VDD VDD pmos_lvt nfin=2 l=20n $ stage 1 NOR stack (3 PMOS in series: 2 fins)
MP1b x1b R x1 VDD pmos_lvt nfin=2 l=20n $ stage 1 NOR stack
MP2 X CK x1b VDD pmos_lvt nfin=2 l=20n $ stage 1 clock
MN3a X D VSS VSS nmos_lvt nfin=1 l=20n $ stage 1 NOR pull-down
MN3b X R VSS VSS nmos_lvt nfin=1 l=20n $ stage 1 NOR pull-down
MP4 Y CK VDD VDD pmos_lvt nfin=1 l=20n $ stage 2 precharge
MN5 Y X n2 VSS nmos_lvt nfin=2 l=20n $ stage 2 evaluate
MN6 n2 CK VSS VSS nmos_lvt nfin=2 l=20n $ stage 2 clock
MP7 Q Y VDD VDD pmos_lvt nfin=2 l=20n $ stage 3 pull-up
MN8 Q CK n3 VSS nmos_lvt nfin=2 l=20n $ stage 3 clock: 2 fins overpower the keeper
MN9 n3 Y VSS VSS nmos_lvt nfin=2 l=20n $ stage 3
Cw_x1 x1 VSS {cwire}
Cw_x1b x1b VSS {cwire}
Cw_X X VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
MPk1 qk Q VDD VDD pmos_lvt nfin=1 l=20n $ keeper sense inverter
MNk1 qk Q VSS VSS nmos_lvt nfin=1 l=20n $ keeper sense inverter
MPk2 Q qk VDD VDD pmos_rvt nfin=1 l=40n $ weak keeper: holds Q while CK is low (leakage at 125 C, defined DC state)
MNk2 Q qk VSS VSS nmos_rvt nfin=1 l=40n $ weak keeper
Cw_Q Q VSS {cwire}
Cw_qk qk VSS {cwire}
.ends gc_div8_tspcr
* output = NOT(D AND RB AND (A OR B)): the self-correcting flop (flop 1); RB low sets the output high
.subckt gc_div8_tspcc D RB A B CK Q VDD VSS
MP1a x1 D VDD VDD pmos_lvt nfin=1 l=20n $ stage 1 pull-up: D low
MP1b x1 RB VDD VDD pmos_lvt nfin=1 l=20n $ stage 1 pull-up: RB low
MP1c x1c A VDD VDD pmos_lvt nfin=2 l=20n $ stage 1 pull-up: A and B both low (series)
MP1d x1 B x1c VDD pmos_lvt nfin=2 l=20n $ stage 1 pull-up, series with MP1c
MP2 X CK x1 VDD pmos_lvt nfin=2 l=20n $ stage 1 clock
MN3a X D n1 VSS nmos_lvt nfin=2 l=20n $ stage 1 stack: D, then RB, then A or B (three deep: 2 fins)
MN3b n1 RB n1b VSS nmos_lvt nfin=2 l=20n $ stage 1 stack
MN3c n1b A VSS VSS nmos_lvt nfin=2 l=20n $ stage 1 stack, A
MN3d n1b B VSS VSS nmos_lvt nfin=2 l=20n $ stage 1 stack, B in parallel with A
MP4 Y CK VDD VDD pmos_lvt nfin=1 l=20n $ stage 2 precharge
MN5 Y X n2 VSS nmos_lvt nfin=2 l=20n $ stage 2 evaluate
MN6 n2 CK VSS VSS nmos_lvt nfin=2 l=20n $ stage 2 clock
MP7 Q Y VDD VDD pmos_lvt nfin=2 l=20n $ stage 3 pull-up
MN8 Q CK n3 VSS nmos_lvt nfin=2 l=20n $ stage 3 clock: 2 fins overpower the keeper
MN9 n3 Y VSS VSS nmos_lvt nfin=2 l=20n $ stage 3
Cw_x1 x1 VSS {cwire}
Cw_x1c x1c VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_n1b n1b VSS {cwire}
Cw_X X VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
MPk1 qk Q VDD VDD pmos_lvt nfin=1 l=20n $ keeper sense inverter
MNk1 qk Q VSS VSS nmos_lvt nfin=1 l=20n $ keeper sense inverter
MPk2 Q qk VDD VDD pmos_rvt nfin=1 l=40n $ weak keeper: holds Q while CK is low
MNk2 Q qk VSS VSS nmos_rvt nfin=1 l=40n $ weak keeper
Cw_Q Q VSS {cwire}
Cw_qk qk VSS {cwire}
.ends gc_div8_tspcc
