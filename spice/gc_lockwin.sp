* gc_lockwin: lock-window detector. REFG and FBG are each sampled by the other delayed by tau;
* INWIN is high after a REF/FB pair whose rising edges lie within the effective window
* (largest accepted |REF-FB| skew, kit flop setup included): >= 25 ps and < Tr/4 (55 ps) at every corner.
* Ports: REFG FBG INWIN VDD VSS. Budget: part of PFD/CP/bias 0.2 mW; runs once per REF cycle.
* Sampler A: D = REFG, CLK = FBG + tau -> high when REF leads FB + tau - setup.
* Sampler B: D = FBG,  CLK = REFG + tau -> high when FB leads REF + tau - setup (FBG is a Tr/2 pulse).
* INWIN = A AND B = NOR(QNa, QNb). Both halves are identical, so the window is symmetric.
* Samplers: kit DFFHQNx1_ASAP7_75t_R, the kit's schematic netlist copied from asap7sc7p5t_28_R.cdl as
* gc_lw_dffhqn below this subcircuit, with {cwire} on its internal nets as on every local net: the
* extracted copy (.sp) brought about 790 parasitic R/C per flop, which dominated the whole-loop run
* time; the pre-layout convention is {cwire} on every local net.
.subckt gc_lockwin REFG FBG INWIN VDD VSS
* tau delay lines, one per input, identical: 6 inverters. The window is tau plus the kit flop's own
* clock-minus-data time, which spreads more from ff to ss than slvt stages (1.5x) do; slvt keeps the
* sum inside 25..55 ps: char_lockwin reads 28 (ff), 35 (tt), 47 (ss) ps.
MPr1 r1 REFG VDD VDD pmos_slvt nfin=1 l=40n $ delay stage; slvt l=40n: the flavour with the least ss/ff spread (1.5), long l for delay
MNr1 r1 REFG VSS VSS nmos_slvt nfin=1 l=40n $ delay stage; slvt l=40n: the flavour with the least ss/ff spread (1.5), long l for delay
MPr2 r2 r1 VDD VDD pmos_slvt nfin=1 l=40n $ delay stage
MNr2 r2 r1 VSS VSS nmos_slvt nfin=1 l=40n $ delay stage
MPr3 r3 r2 VDD VDD pmos_slvt nfin=1 l=40n $ delay stage
MNr3 r3 r2 VSS VSS nmos_slvt nfin=1 l=40n $ delay stage
MPr4 r4 r3 VDD VDD pmos_slvt nfin=1 l=40n $ delay stage
MNr4 r4 r3 VSS VSS nmos_slvt nfin=1 l=40n $ delay stage
MPr5 r5 r4 VDD VDD pmos_slvt nfin=1 l=40n $ delay stage
MNr5 r5 r4 VSS VSS nmos_slvt nfin=1 l=40n $ delay stage
MPr6 rd r5 VDD VDD pmos_slvt nfin=4 l=40n $ drives the flop clock pin; 4 fins load r5: +3 ps at ff (window 25 -> 28 ps with the schematic flops)
MNr6 rd r5 VSS VSS nmos_slvt nfin=4 l=40n $ drives the flop clock pin; 4 fins (see MPr6)
MPf1 f1 FBG VDD VDD pmos_slvt nfin=1 l=40n $ mirror of the REFG line
MNf1 f1 FBG VSS VSS nmos_slvt nfin=1 l=40n $ mirror of the REFG line
MPf2 f2 f1 VDD VDD pmos_slvt nfin=1 l=40n $ mirror of the REFG line
MNf2 f2 f1 VSS VSS nmos_slvt nfin=1 l=40n $ mirror of the REFG line
MPf3 f3 f2 VDD VDD pmos_slvt nfin=1 l=40n $ mirror of the REFG line
MNf3 f3 f2 VSS VSS nmos_slvt nfin=1 l=40n $ mirror of the REFG line
MPf4 f4 f3 VDD VDD pmos_slvt nfin=1 l=40n $ mirror of the REFG line
MNf4 f4 f3 VSS VSS nmos_slvt nfin=1 l=40n $ mirror of the REFG line
MPf5 f5 f4 VDD VDD pmos_slvt nfin=1 l=40n $ mirror of the REFG line
MNf5 f5 f4 VSS VSS nmos_slvt nfin=1 l=40n $ mirror of the REFG line
MPf6 fd f5 VDD VDD pmos_slvt nfin=4 l=40n $ mirror of the REFG line
MNf6 fd f5 VSS VSS nmos_slvt nfin=4 l=40n $ mirror of the REFG line
* samplers (kit flops)
XA fd REFG qna VDD VSS gc_lw_dffhqn $ A: REF sampled at FB + tau
XB rd FBG qnb VDD VSS gc_lw_dffhqn $ B: FB sampled at REF + tau
* INWIN = NOR(qna, qnb)
MPo1 no1 qna VDD VDD pmos_lvt nfin=2 l=20n $ NOR pull-up stack, 2 fins for the stack
MPo2 INWIN qnb no1 VDD pmos_lvt nfin=2 l=20n $ NOR pull-up stack
MNo1 INWIN qna VSS VSS nmos_lvt nfin=1 l=20n $ NOR pull-down
MNo2 INWIN qnb VSS VSS nmos_lvt nfin=1 l=20n $ NOR pull-down
Cw_r1 r1 VSS {cwire}
Cw_r2 r2 VSS {cwire}
Cw_r3 r3 VSS {cwire}
Cw_r4 r4 VSS {cwire}
Cw_r5 r5 VSS {cwire}
Cw_rd rd VSS {cwire}
Cw_f1 f1 VSS {cwire}
Cw_f2 f2 VSS {cwire}
Cw_f3 f3 VSS {cwire}
Cw_f4 f4 VSS {cwire}
Cw_f5 f5 VSS {cwire}
Cw_fd fd VSS {cwire}
Cw_qna qna VSS {cwire}
Cw_qnb qnb VSS {cwire}
Cw_no1 no1 VSS {cwire}
Cw_INWIN INWIN VSS {cwire}
.ends gc_lockwin

* ---- helper: kit DFFHQNx1_ASAP7_75t_R, schematic netlist copied from asap7sc7p5t_28_R.cdl; changed: name,
* w= dropped (BSIM-CMG takes nfin), {cwire} on each internal net as on every local net ----
.subckt gc_lw_dffhqn CLK D QN VDD VSS
MM24 QN SH VSS VSS nmos_rvt l=20n nfin=3
MM23 clkb clkn VSS VSS nmos_rvt l=20n nfin=2
MM20 clkn CLK VSS VSS nmos_rvt l=20n nfin=2
MM17 SH clkn pd5 VSS nmos_rvt l=20n nfin=1
MM16 pd5 SS VSS VSS nmos_rvt l=20n nfin=1
MM14 SS SH VSS VSS nmos_rvt l=20n nfin=1
MM12 MS clkb SH VSS nmos_rvt l=20n nfin=1
MM9 MH clkb pd3 VSS nmos_rvt l=20n nfin=1
MM8 pd3 MS VSS VSS nmos_rvt l=20n nfin=1
MM6 MS MH VSS VSS nmos_rvt l=20n nfin=1
MM5 pd1 D VSS VSS nmos_rvt l=20n nfin=3
MM4 MH clkn pd1 VSS nmos_rvt l=20n nfin=3
MM25 QN SH VDD VDD pmos_rvt l=20n nfin=3
MM22 clkb clkn VDD VDD pmos_rvt l=20n nfin=2
MM21 clkn CLK VDD VDD pmos_rvt l=20n nfin=2
MM19 pd4 SS VDD VDD pmos_rvt l=20n nfin=1
MM18 SH clkb pd4 VDD pmos_rvt l=20n nfin=1
MM15 SS SH VDD VDD pmos_rvt l=20n nfin=1
MM13 MS clkn SH VDD pmos_rvt l=20n nfin=1
MM11 pd2 MS VDD VDD pmos_rvt l=20n nfin=1
MM10 MH clkn pd2 VDD pmos_rvt l=20n nfin=1
MM7 MS MH VDD VDD pmos_rvt l=20n nfin=1
MM1 MH clkb pu1 VDD pmos_rvt l=20n nfin=3
MM3 pu1 D VDD VDD pmos_rvt l=20n nfin=3
Cw_SH SH VSS {cwire}
Cw_clkb clkb VSS {cwire}
Cw_clkn clkn VSS {cwire}
Cw_pd5 pd5 VSS {cwire}
Cw_SS SS VSS {cwire}
Cw_MS MS VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_pd3 pd3 VSS {cwire}
Cw_pd1 pd1 VSS {cwire}
Cw_pd4 pd4 VSS {cwire}
Cw_pd2 pd2 VSS {cwire}
Cw_pu1 pu1 VSS {cwire}
.ends gc_lw_dffhqn
