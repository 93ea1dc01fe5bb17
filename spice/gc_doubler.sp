* gc_doubler: quadrature-mixing frequency doubler: OUT at twice the ring frequency.
* Ports: IP IN QP QN (I = ring stage 1, Q = stage 3, from gc_tap), T0..T4 (TRIM, T0 = LSB,
* full-swing levels), OUT (single-ended, to gc_outbuf), VDD, VSS. OUT = XNOR(I, Q).
* Four swap-connected pass-transistor NAND branches (two-high NMOS stacks), one per I/Q quadrant,
* each conducting a quarter ring period: I!=Q pulls XA low, I==Q pulls XB low. Every input
* drives one top and one bottom gate, XA and XB carry equal loads: the four inputs see one load.
* Resistive pull-ups stand in for the bonding-wire inductors of the reference design.
* Each edge of XA/XB is a turn-on on one side and a turn-off on the other; inverters on XA and XB
* with cross-coupled keepers switch together at the average, so OUT's duty does not hang on the
* turn-on/turn-off balance (R against the stack).
* Each input reaches its gates through 4 kOhm (GIP GIN GQP GQN).
* TRIM: binary switched capacitors on GQP and GQN delay Q; code 16 is mid; a higher code makes Q
* later and Y = not OUT (after gc_outbuf) longer high. The I pins carry a copy of the bank fixed
* at code 16, so I and Q see equal loads at mid code. The step is Ri*C: it follows the R, C
* corner spread and does not scale with the ring period.
* Budget 1.2 mW at tt.
.subckt gc_doubler IP IN QP QN T0 T1 T2 T3 T4 OUT VDD VSS
* XA pull-down: (IP, QN) and (IN, QP)
M1 XA GIP x1 VSS nmos_slvt nfin=6 l=20n $ slvt, 6 fins: the stack beats R1 near VDD/2 at the gate: XA/XB near 50 % unaveraged
M2 x1 GQN VSS VSS nmos_slvt nfin=6 l=20n $ same as M1: balanced pin loads
M3 XA GIN x2 VSS nmos_slvt nfin=6 l=20n $ as M1
M4 x2 GQP VSS VSS nmos_slvt nfin=6 l=20n $ as M1
* XB pull-down: (IP, QP) and (IN, QN), swapped so each pin is top once and bottom once
M5 XB GQP x3 VSS nmos_slvt nfin=6 l=20n $ as M1
M6 x3 GIP VSS VSS nmos_slvt nfin=6 l=20n $ as M1
M7 XB GQN x4 VSS nmos_slvt nfin=6 l=20n $ as M1
M8 x4 GIN VSS VSS nmos_slvt nfin=6 l=20n $ as M1
* series resistors: the trim delay is R*C of this cell alone, not the tap's drive
Ri1 IP GIP {4k*rscale} $ ~0.3 ps per 0.1 fF; RC ~14 ps at mid code, edges stay << Tr/4
Ri2 IN GIN {4k*rscale} $ as Ri1
Rq1 QP GQP {4k*rscale} $ as Ri1
Rq2 QN GQN {4k*rscale} $ as Ri1
R1 VDD XA {8k*rscale} $ rise tau ~10 ps on ~1.2 fF; low level ~0.13 V against the stack
R2 VDD XB {8k*rscale} $ as R1
* sense inverters with cross-coupled keepers: OUT = not XB, ZA = not XA
M11 OUT XB VSS VSS nmos_lvt nfin=2 l=20n $ drives gc_outbuf stage 1
M12 OUT XB VDD VDD pmos_lvt nfin=2 l=20n $ as M11
M13 ZA XA VSS VSS nmos_lvt nfin=2 l=20n $ = M11
M14 ZA XA VDD VDD pmos_lvt nfin=2 l=20n $ = M12
M15 OUT ZA VSS VSS nmos_lvt nfin=2 l=20n $ keeper = M11: averages XA/XB edges; nfin=4 latched (tt)
M16 OUT ZA VDD VDD pmos_lvt nfin=2 l=20n $ as M15
M17 ZA OUT VSS VSS nmos_lvt nfin=2 l=20n $ as M15
M18 ZA OUT VDD VDD pmos_lvt nfin=2 l=20n $ as M15
* ZA carries a copy of gc_outbuf's input stage, so OUT and ZA see equal loads
M9 db ZA VSS VSS nmos_lvt nfin=2 l=20n $ = gc_outbuf stage 1
M10 db ZA VDD VDD pmos_lvt nfin=2 l=20n $ = gc_outbuf stage 1
* TRIM bank on GQP and GQN (behind Rq1, Rq2). Bit k adds 2^k x 0.103 fF of effective load:
* C_k^2/(C_k + Cpar) = 2^k x 0.103 fF, Cpar = wire load + switch drain (0.011 fF/fin) of the
* floating off node. Unit sized so the largest step is <= 0.5 % of duty at 4.5 GHz, tt (0.20 fF
* gave 0.87 %, 0.106 fF 0.501 %). Switch fins ~ C: every bit has R*C <= 2 ps.
Cq0p GQP s0p {0.190f*cscale} $ bit 0: 0.103 fF effective
Mq0p s0p T0 VSS VSS nmos_rvt nfin=1 l=20n $ rvt: low leak on the floating off node
Cq1p GQP s1p {0.312f*cscale} $ bit 1: 2 x 0.103 fF effective
Mq1p s1p T1 VSS VSS nmos_rvt nfin=1 l=20n $ bit 1 switch, fins ~ C
Cq2p GQP s2p {0.543f*cscale} $ bit 2: 4 x 0.103 fF effective
Mq2p s2p T2 VSS VSS nmos_rvt nfin=2 l=20n $ bit 2 switch, fins ~ C
Cq3p GQP s3p {0.986f*cscale} $ bit 3: 8 x 0.103 fF effective
Mq3p s3p T3 VSS VSS nmos_rvt nfin=4 l=20n $ bit 3 switch, fins ~ C
Cq4p GQP s4p {1.859f*cscale} $ bit 4: 16 x 0.103 fF effective
Mq4p s4p T4 VSS VSS nmos_rvt nfin=8 l=20n $ bit 4 switch, fins ~ C
Cq0n GQN s0n {0.190f*cscale} $ as Cq0p
Mq0n s0n T0 VSS VSS nmos_rvt nfin=1 l=20n $ as Mq0p
Cq1n GQN s1n {0.312f*cscale} $ bit 1: 2 x 0.103 fF effective
Mq1n s1n T1 VSS VSS nmos_rvt nfin=1 l=20n $ bit 1 switch, fins ~ C
Cq2n GQN s2n {0.543f*cscale} $ bit 2: 4 x 0.103 fF effective
Mq2n s2n T2 VSS VSS nmos_rvt nfin=2 l=20n $ bit 2 switch, fins ~ C
Cq3n GQN s3n {0.986f*cscale} $ bit 3: 8 x 0.103 fF effective
Mq3n s3n T3 VSS VSS nmos_rvt nfin=4 l=20n $ bit 3 switch, fins ~ C
Cq4n GQN s4n {1.859f*cscale} $ bit 4: 16 x 0.103 fF effective
Mq4n s4n T4 VSS VSS nmos_rvt nfin=8 l=20n $ bit 4 switch, fins ~ C
* I-side replica: the same bank on IP and IN, fixed at code 16 (bit 4 on, bits 0-3 off)
Ci0p GIP r0p {0.190f*cscale} $ = Cq0p
Mi0p r0p VSS VSS VSS nmos_rvt nfin=1 l=20n $ = Mq0p, held off
Ci1p GIP r1p {0.312f*cscale} $ = Cq1p
Mi1p r1p VSS VSS VSS nmos_rvt nfin=1 l=20n $ = Mq1p, held off
Ci2p GIP r2p {0.543f*cscale} $ = Cq2p
Mi2p r2p VSS VSS VSS nmos_rvt nfin=2 l=20n $ = Mq2p, held off
Ci3p GIP r3p {0.986f*cscale} $ = Cq3p
Mi3p r3p VSS VSS VSS nmos_rvt nfin=4 l=20n $ = Mq3p, held off
Ci4p GIP r4p {1.859f*cscale} $ = Cq4p
Mi4p r4p VDD VSS VSS nmos_rvt nfin=8 l=20n $ = Mq4p, held on
Ci0n GIN r0n {0.190f*cscale} $ = Cq0n
Mi0n r0n VSS VSS VSS nmos_rvt nfin=1 l=20n $ as Mi0p
Ci1n GIN r1n {0.312f*cscale} $ = Cq1n
Mi1n r1n VSS VSS VSS nmos_rvt nfin=1 l=20n $ as Mi1p
Ci2n GIN r2n {0.543f*cscale} $ = Cq2n
Mi2n r2n VSS VSS VSS nmos_rvt nfin=2 l=20n $ as Mi2p
Ci3n GIN r3n {0.986f*cscale} $ = Cq3n
Mi3n r3n VSS VSS VSS nmos_rvt nfin=4 l=20n $ as Mi3p
Ci4n GIN r4n {1.859f*cscale} $ = Cq4n
Mi4n r4n VDD VSS VSS nmos_rvt nfin=8 l=20n $ as Mi4p
Cw_GIP GIP VSS {cwire}
Cw_GIN GIN VSS {cwire}
Cw_GQP GQP VSS {cwire}
Cw_GQN GQN VSS {cwire}
Cw_XA XA VSS {cwire}
Cw_XB XB VSS {cwire}
Cw_OUT OUT VSS {cwire}
Cw_ZA ZA VSS {cwire}
Cw_db db VSS {cwire}
Cw_x1 x1 VSS {cwire}
Cw_x2 x2 VSS {cwire}
Cw_x3 x3 VSS {cwire}
Cw_x4 x4 VSS {cwire}
Cw_s0p s0p VSS {cwire}
Cw_s1p s1p VSS {cwire}
Cw_s2p s2p VSS {cwire}
Cw_s3p s3p VSS {cwire}
Cw_s4p s4p VSS {cwire}
Cw_s0n s0n VSS {cwire}
Cw_s1n s1n VSS {cwire}
Cw_s2n s2n VSS {cwire}
Cw_s3n s3n VSS {cwire}
Cw_s4n s4n VSS {cwire}
Cw_r0p r0p VSS {cwire}
Cw_r1p r1p VSS {cwire}
Cw_r2p r2p VSS {cwire}
Cw_r3p r3p VSS {cwire}
Cw_r4p r4p VSS {cwire}
Cw_r0n r0n VSS {cwire}
Cw_r1n r1n VSS {cwire}
Cw_r2n r2n VSS {cwire}
Cw_r3n r3n VSS {cwire}
Cw_r4n r4n VSS {cwire}
.ends
