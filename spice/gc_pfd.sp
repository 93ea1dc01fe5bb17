* gc_pfd: tri-state phase-frequency detector for a current-steering charge pump.
* Ports: REFG FB WIN UP UPB DN DNB FBG VDD VSS. Budget: no dead zone; 0.1 mW at tt.
* FB gate: FBG = FB AND WIN (NAND2 + inverter); gc_refbuf holds the same gate, WIN input tied high,
* as the replica on the REF side (keep the two identical: FB on pin A = the NAND's top NMOS).
* REFG clocks the UP flop, FBG the DN flop (D = VDD). When both are high, a C-element starts the
* reset; its delayed copy resets the flops and ends both output pulses (minimum pulse in char_pfd:
* 25 ps ff, 32 ps tt, 42 ps ss; above the charge pump's turn-on, no dead zone); the outputs stay off
* until the reset is over.
* UP/UPB and DN/DNB are complementary (two stages on each path, crossings within a few ps).
* Flops: kit DFFASRHQNx1_ASAP7_75t_R (async reset), the kit's schematic netlist copied from
* asap7sc7p5t_28_R.cdl as gc_pfd_dffasrhqn below this subcircuit, with {cwire} on its internal nets as
* on every local net: the extracted copy (.sp) brought about 1,100 parasitic R/C per flop, which dominated
* the whole-loop run time; the pre-layout convention is {cwire} on every local net.
.subckt gc_pfd REFG FB WIN UP UPB DN DNB FBG VDD VSS
* FB gate (replica in gc_refbuf: same devices, same pins)
MPg1 fgb FB VDD VDD pmos_lvt nfin=2 l=20n $ NAND pin A (FB): same size as the SEL NAND in gc_div8 on CKQ, so T4N and T2N see one load
MPg2 fgb WIN VDD VDD pmos_lvt nfin=2 l=20n $ NAND pin B (WIN), static around the FB edge
MNg1 fgb FB ng VSS nmos_lvt nfin=2 l=20n $ pin A at the output: FB edge sees no stack charge-up delay
MNg2 ng WIN VSS VSS nmos_lvt nfin=2 l=20n $ pin B (WIN)
MPg3 FBG fgb VDD VDD pmos_lvt nfin=3 l=20n $ drives DN flop clock + gc_lockwin (about 4 fF)
MNg3 FBG fgb VSS VSS nmos_lvt nfin=3 l=20n $ same
* flops
XU REFG VDD qnu rstn VDD VDD VSS gc_pfd_dffasrhqn $ UP flop, clocked by REFG
XD FBG VDD qnd rstn VDD VDD VSS gc_pfd_dffasrhqn $ DN flop, clocked by FBG
* Q of each flop: one inverter after QN
MPu1 qnut qnu VDD VDD pmos_lvt nfin=1 l=20n $ Q_up
MNu1 qnut qnu VSS VSS nmos_lvt nfin=1 l=20n $ Q_up
MPd1 qndt qnd VDD VDD pmos_lvt nfin=1 l=20n $ Q_dn
MNd1 qndt qnd VSS VSS nmos_lvt nfin=1 l=20n $ Q_dn
* reset: cb = NOT C(Q_up, Q_dn), a Muller C-element: falls when both Q are high, rises only when
* both have cleared, so neither kit flop is released half reset.
* rstn = cb through two inverters (the first at l=40n): it resets the flops and ends both output pulses, so
* the minimum pulse is 25..42 ps over the corners (above the charge pump's turn-on).
MPc1 nc1 qnut VDD VDD pmos_lvt nfin=1 l=20n $ C-element pull-up, two stacks with the input order swapped:
MPc2 cb qndt nc1 VDD pmos_lvt nfin=1 l=20n $ UP and DN see the same delay (no static offset)
MPc3 nc3 qndt VDD VDD pmos_lvt nfin=1 l=20n $ swapped stack
MPc4 cb qnut nc3 VDD pmos_lvt nfin=1 l=20n $ swapped stack
MNc1 cb qnut nc2 VSS nmos_lvt nfin=1 l=20n $ C-element pull-down, both Q high -> cb low
MNc2 nc2 qndt VSS VSS nmos_lvt nfin=1 l=20n $ C-element pull-down
MNc3 cb qndt nc4 VSS nmos_lvt nfin=1 l=20n $ swapped stack
MNc4 nc4 qnut VSS VSS nmos_lvt nfin=1 l=20n $ swapped stack
MPk1 cb rsd VDD VDD pmos_rvt nfin=1 l=40n $ weak keeper: holds cb while the Q's disagree
MNk1 cb rsd VSS VSS nmos_rvt nfin=1 l=40n $ weak keeper
MPr3 rsd cb VDD VDD pmos_lvt nfin=1 l=40n $ delay stage, l=40n: +5 ps, so the schematic flops' shorter reset-to-QN still gives >= 25 ps pulses at ff (20 ps at l=20n); also the keeper's input
MNr3 rsd cb VSS VSS nmos_lvt nfin=1 l=40n $ delay stage, l=40n (see MPr3)
MPr4 rstn rsd VDD VDD pmos_lvt nfin=2 l=20n $ drives both RESETN pins and the output gates
MNr4 rstn rsd VSS VSS nmos_lvt nfin=2 l=20n $ drives both RESETN pins and the output gates
* UP = Q_up AND rstn. xu = NAND2 = UPB polarity; UP = inv(pass gate(xu)), UPB = inv(inv(xu)):
* two stages each.
MPx1 xu qnut VDD VDD pmos_lvt nfin=1 l=20n $ NAND2 pull-up
MPx2 xu rstn VDD VDD pmos_lvt nfin=1 l=20n $ NAND2 pull-up
MNx1 xu rstn nx1 VSS nmos_lvt nfin=2 l=20n $ NAND2 stack, rstn at the top: the pulse end
MNx2 nx1 qnut VSS VSS nmos_lvt nfin=2 l=20n $ NAND2 stack
MNu2 xu VDD xup VSS nmos_lvt nfin=1 l=20n $ always-on pass gate: matches the UPB path's extra inverter
MPu2 xu VSS xup VDD pmos_lvt nfin=1 l=20n $ always-on pass gate
MPu3 UP xup VDD VDD pmos_lvt nfin=2 l=20n $ output driver, CP switch gate about 1 fF
MNu3 UP xup VSS VSS nmos_lvt nfin=2 l=20n $ output driver
MPu5 xut xu VDD VDD pmos_lvt nfin=1 l=20n $ UPB path inverter
MNu5 xut xu VSS VSS nmos_lvt nfin=1 l=20n $ UPB path inverter
MPu4 UPB xut VDD VDD pmos_lvt nfin=2 l=20n $ output driver
MNu4 UPB xut VSS VSS nmos_lvt nfin=2 l=20n $ output driver
* DN / DNB: mirror of UP / UPB
MPy1 xd qndt VDD VDD pmos_lvt nfin=1 l=20n $ mirror
MPy2 xd rstn VDD VDD pmos_lvt nfin=1 l=20n $ mirror
MNy1 xd rstn ny1 VSS nmos_lvt nfin=2 l=20n $ mirror
MNy2 ny1 qndt VSS VSS nmos_lvt nfin=2 l=20n $ mirror
MNd2 xd VDD xdp VSS nmos_lvt nfin=1 l=20n $ mirror
MPd2 xd VSS xdp VDD pmos_lvt nfin=1 l=20n $ mirror
MPd3 DN xdp VDD VDD pmos_lvt nfin=2 l=20n $ mirror
MNd3 DN xdp VSS VSS nmos_lvt nfin=2 l=20n $ mirror
MPd5 xdt xd VDD VDD pmos_lvt nfin=1 l=20n $ mirror
MNd5 xdt xd VSS VSS nmos_lvt nfin=1 l=20n $ mirror
MPd4 DNB xdt VDD VDD pmos_lvt nfin=2 l=20n $ mirror
MNd4 DNB xdt VSS VSS nmos_lvt nfin=2 l=20n $ mirror
Cw_fgb fgb VSS {cwire}
Cw_ng ng VSS {cwire}
Cw_FBG FBG VSS {cwire}
Cw_qnu qnu VSS {cwire}
Cw_qnd qnd VSS {cwire}
Cw_qnut qnut VSS {cwire}
Cw_qndt qndt VSS {cwire}
Cw_nc1 nc1 VSS {cwire}
Cw_nc2 nc2 VSS {cwire}
Cw_nc3 nc3 VSS {cwire}
Cw_nc4 nc4 VSS {cwire}
Cw_cb cb VSS {cwire}
Cw_rsd rsd VSS {cwire}
Cw_rstn rstn VSS {cwire}
Cw_xu xu VSS {cwire}
Cw_nx1 nx1 VSS {cwire}
Cw_xup xup VSS {cwire}
Cw_xut xut VSS {cwire}
Cw_xd xd VSS {cwire}
Cw_ny1 ny1 VSS {cwire}
Cw_xdp xdp VSS {cwire}
Cw_xdt xdt VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_UPB UPB VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_DNB DNB VSS {cwire}
.ends gc_pfd

* ---- helper: kit DFFASRHQNx1_ASAP7_75t_R, schematic netlist copied from asap7sc7p5t_28_R.cdl; changed: name,
* w= dropped (BSIM-CMG takes nfin), {cwire} on each internal net as on every local net ----
.subckt gc_pfd_dffasrhqn CLK D QN RESETn SETn VDD VSS
MM20 clkb CLK VSS VSS nmos_rvt l=20n nfin=2
MM23 clkn clkb VSS VSS nmos_rvt l=20n nfin=2
MM24 QN SH VSS VSS nmos_rvt l=20n nfin=3
MM12 MS clkn SH VSS nmos_rvt l=20n nfin=1
MM4 MH clkb pd1 VSS nmos_rvt l=20n nfin=3
MM7 net55 MH MS VSS nmos_rvt l=20n nfin=2
MM15 net54 SH SS VSS nmos_rvt l=20n nfin=2
MM5 pd1 D VSS VSS nmos_rvt l=20n nfin=3
MM46 VSS SETn net55 VSS nmos_rvt l=20n nfin=2
MM27 VSS RESETn net54 VSS nmos_rvt l=20n nfin=2
MM9 MH clkn net59 VSS nmos_rvt l=20n nfin=1
MM28 SH clkb net57 VSS nmos_rvt l=20n nfin=2
MM0 net58 MS net59 VSS nmos_rvt l=20n nfin=1
MM18 net56 SS net57 VSS nmos_rvt l=20n nfin=2
MM2 VSS RESETn net58 VSS nmos_rvt l=20n nfin=1
MM14 VSS SETn net56 VSS nmos_rvt l=20n nfin=2
MM21 clkb CLK VDD VDD pmos_rvt l=20n nfin=2
MM22 clkn clkb VDD VDD pmos_rvt l=20n nfin=2
MM25 QN SH VDD VDD pmos_rvt l=20n nfin=3
MM13 MS clkb SH VDD pmos_rvt l=20n nfin=1
MM3 pu1 D VDD VDD pmos_rvt l=20n nfin=3
MM47 VDD SETn MS VDD pmos_rvt l=20n nfin=2
MM6 VDD MH MS VDD pmos_rvt l=20n nfin=1
MM26 VDD RESETn SS VDD pmos_rvt l=20n nfin=1
MM19 VDD SH SS VDD pmos_rvt l=20n nfin=1
MM1 MH clkn pu1 VDD pmos_rvt l=20n nfin=3
MM8 VDD MS net19 VDD pmos_rvt l=20n nfin=2
MM11 VDD RESETn net19 VDD pmos_rvt l=20n nfin=2
MM16 VDD SETn net37 VDD pmos_rvt l=20n nfin=2
MM17 VDD SS net37 VDD pmos_rvt l=20n nfin=1
MM10 MH clkb net19 VDD pmos_rvt l=20n nfin=2
MM29 SH clkn net37 VDD pmos_rvt l=20n nfin=2
Cw_clkb clkb VSS {cwire}
Cw_clkn clkn VSS {cwire}
Cw_SH SH VSS {cwire}
Cw_MS MS VSS {cwire}
Cw_MH MH VSS {cwire}
Cw_pd1 pd1 VSS {cwire}
Cw_net55 net55 VSS {cwire}
Cw_net54 net54 VSS {cwire}
Cw_SS SS VSS {cwire}
Cw_net59 net59 VSS {cwire}
Cw_net57 net57 VSS {cwire}
Cw_net58 net58 VSS {cwire}
Cw_net56 net56 VSS {cwire}
Cw_pu1 pu1 VSS {cwire}
Cw_net19 net19 VSS {cwire}
Cw_net37 net37 VSS {cwire}
.ends gc_pfd_dffasrhqn
