* gc_cp: current-steering charge pump, Icp = 2 IBN units (20 uA at tt).
* UP/UPB, DN/DNB full-swing complementary pulses from the PFD (UP high sources, DN high sinks).
* Off-side current is steered to `dump`, held at VCTL by a unity-gain buffer (OTA1), so neither
* source collapses between pulses. A replica branch (half size, switches on) is forced to VCTL by
* OTA2, which trims the PMOS source gate `pctl` so Iup = Idn at the present VCTL.
* EN low or FORCE high: main sources off (nsw to VSS, psw to VDD); OTAs and replica stay on.
* FORCE high ties VCTL to VMID (band search).
* MDLL pump (second pump, 30 IBN units = 300 uA at tt): while INJ_EN and EN are high its UP/DN
* switches take VZ (C1's node), so its charge reaches C1 without R's kick (design review R10); a
* transmission gate also shorts R, so VCTL follows VZ (tau = Rbyp C1 C2/(C1+C2), about 0.4 ns). While
* INJ_EN is low the switches to VZ stay off and its source and sink only feed each other through its
* dump node dm; the PLL pump is off while INJ_EN is high. Loop gain: see gc_lpf.
* Up/down balance (review R12): the MDLL pump's own source and sink meet at dm whenever no pulse is
* on; OTA3 holds dm at VZ by trimming the PMOS source's gate, so Iup = Idn of the very devices that
* pulse, with no replica. Device offsets then act only through OTA3's offset (dm - VZ, about 21 mV
* sigma for 15 mV a device): a 25 mV offset moves a 30 ps up+down pair's charge by about 1 fC
* (3.5 ps; the switch-side nodes' capacitance and the sources' output conductance), see cp_mismatch.
* Budget at tt: PLL pump about 40 uA, MDLL pump about 330 uA from VDD while EN (char_cp: 264 uW).
* Ports: UP UPB DN DNB IBN EN FORCE INJ_EN VMID VCTL VZ VDD VSS
.subckt gc_cp UP UPB DN DNB IBN EN FORCE INJ_EN VMID VCTL VZ VDD VSS
* enable: only the main sources are gated; OTAs and replica stay biased from IBN, so every
* internal net keeps a DC path (dump = rep = VCTL) and Iup is already trimmed when the pump starts
MIE1  enb    EN     VSS VSS nmos_lvt nfin=1 l=20n  $ inverter, static
MIE2  enb    EN     VDD VDD pmos_lvt nfin=1 l=20n  $ inverter, static
MIF1  forceb FORCE  VSS VSS nmos_lvt nfin=1 l=20n  $ inverter, static
MIF2  forceb FORCE  VDD VDD pmos_lvt nfin=1 l=20n  $ inverter, static
MNP1  IBN    EN     nsx VSS nmos_lvt nfin=1 l=20n  $ nsw = IBN when EN high and FORCE low; no DC current
MNP2  nsx    forceb nsw VSS nmos_lvt nfin=1 l=20n  $ series with EN pass
MNO1  nsw    enb    VSS VSS nmos_lvt nfin=1 l=20n  $ EN low: sink off
MNO2  nsw    FORCE  VSS VSS nmos_lvt nfin=1 l=20n  $ FORCE high: sink off
MPP1  pctl   enb    psx VDD pmos_lvt nfin=2 l=20n  $ psw = pctl when EN high and FORCE low; no DC current
MPP2  psx    FORCE  psw VDD pmos_lvt nfin=2 l=20n  $ series with EN pass; 2 fins: low R to MSP gate
MPO1  psw    EN     VDD VDD pmos_lvt nfin=1 l=20n  $ EN low: source off
MPO2  psw    forceb VDD VDD pmos_lvt nfin=1 l=20n  $ FORCE high: source off
* FORCE switch: transmission gates from VMID to VCTL and to C1's node VZ (design review R13), so the 10 pF
* of C1 charges from VMID's buffer directly, not through the filter's 4 kohm (40 ns). VMID is mid-rail,
* where each half has only VDD/2 of drive: lvt (off-leak onto the filter 1/6 of slvt), many fins.
MFN   VCTL   FORCE  VMID VSS nmos_lvt nfin=8 l=20n  $ VCTL side (C2 0.5 pF): 8 fins, well under the buffer's Rout
MFP   VCTL   forceb VMID VDD pmos_lvt nfin=8 l=20n  $ pairs with MFN
MFZN  VZ     FORCE  VMID VSS nmos_lvt nfin=32 l=20n $ C1 side (10 pF): 32 fins, ~0.2 kohm at mid-rail: tau on C1 set by VMID's buffer
MFZP  VZ     forceb VMID VDD pmos_lvt nfin=32 l=20n $ pairs with MFZN
* MDLL mode: R bypass (transmission gate VCTL-VZ while INJ_EN)
MIJ1  injb   INJ_EN VSS VSS nmos_lvt nfin=1 l=20n  $ inverter, static
MIJ2  injb   INJ_EN VDD VDD pmos_lvt nfin=1 l=20n  $ inverter, static
MBN   VCTL   INJ_EN VZ  VSS nmos_lvt nfin=8 l=20n  $ ~0.5 kohm with the PMOS: << R (4k), so C1 and C2 act as one integrator
MBP   VCTL   injb   VZ  VDD pmos_lvt nfin=8 l=20n  $ pairs with MBN
* current sources
* PLL pump off while INJ_EN (MDLL mode): one more pass and pull on each source gate
MNP3  nsw    injb   nswp VSS nmos_lvt nfin=1 l=20n $ nswp = nsw while INJ_EN low
MNO3  nswp   INJ_EN VSS VSS nmos_lvt nfin=1 l=20n  $ INJ_EN high: PLL sink off
MPP3  psw    INJ_EN pswp VDD pmos_lvt nfin=2 l=20n $ pswp = psw while INJ_EN low
MPO3  pswp   injb   VDD VDD pmos_lvt nfin=1 l=20n  $ INJ_EN high: PLL source off
MSN   nsrc   nswp   VSS VSS nmos_lvt nfin=4 l=40n  $ 2 units of IBN = 20 uA; l=40n as IBN diode
MSP   psrc   pswp   VDD VDD pmos_lvt nfin=16 l=40n $ 8x pctl diode = 20 uA; 16 fins: low Vsd,sat, pctl high for OTA2; lvt: off leak 1/6 of slvt
* steering switches (on-drop matched by the replica switches)
MDN   VCTL   DN     nsrc VSS nmos_slvt nfin=4 l=20n $ DN high: sink from VCTL; slvt, 4 fins: small drop at high VCTL
MDD   dump   DNB    nsrc VSS nmos_slvt nfin=4 l=20n $ DN low: sink from dump
MUP   VCTL   UPB    psrc VDD pmos_slvt nfin=4 l=20n $ UP high: source into VCTL; slvt: small drop at low VCTL
MUD   dump   UP     psrc VDD pmos_slvt nfin=4 l=20n $ UP low: source into dump
* PMOS reference: about 2.5 uA from IBN into a diode, plus OTA2's correction current
MPF1  pctl   IBN    pfx VSS nmos_lvt nfin=1 l=40n  $ two stacked half units: about 1/4 unit = 2.5 uA base
MPF2  pfx    IBN    VSS VSS nmos_lvt nfin=1 l=40n  $ stack; OTA2 adds the correction
MPD   pctl   pctl   VDD VDD pmos_lvt nfin=2 l=40n  $ diode, 1/8 of MSP at same density: low-impedance pctl, loop gain x8
* replica branch: half size of source + switch + switch + sink, node rep forced to VCTL
MRP   psr    pctl   VDD VDD pmos_lvt nfin=8 l=40n  $ half of MSP = 10 uA
MRPS  rep    VSS    psr VDD pmos_slvt nfin=2 l=20n  $ half of MUP, always on
MRNS  rep    VDD    nsr VSS nmos_slvt nfin=2 l=20n  $ half of MDN, always on
MRN   nsr    IBN    VSS VSS nmos_lvt nfin=2 l=40n  $ half of MSN = 10 uA
Crep  rep    VSS    {200f*cscale}                 $ dominant pole of the replica loop
* OTA2: rep vs VCTL -> current into pctl (rep high -> pctl up -> less Iup)
MA2T  a2t    IBN    VSS VSS nmos_lvt nfin=1 l=40n  $ tail 5 uA
MA2P  a2m    rep    a2t VSS nmos_slvt nfin=8 l=40n $ slvt, 8 fins: low Vgs, tail stays on at VCTL=0.22
MA2N  pctl   VCTL   a2t VSS nmos_slvt nfin=8 l=40n $ pair
MA2L  a2m    a2m    VDD VDD pmos_lvt nfin=2 l=40n  $ mirror load, output current into pctl
MA2M  pctl   a2m    VDD VDD pmos_lvt nfin=2 l=40n  $ mirror output
* OTA1: unity-gain buffer, dump follows VCTL
MA1T  a1t    IBN    VSS VSS nmos_lvt nfin=1 l=40n  $ tail 5 uA
MA1P  a1m    VCTL   a1t VSS nmos_slvt nfin=2 l=40n $ slvt: works down to VCTL=0.22
MA1N  dump   dump   a1t VSS nmos_slvt nfin=2 l=40n $ pair, gate = output (unity feedback)
MA1L  a1m    a1m    VDD VDD pmos_lvt nfin=2 l=40n  $ mirror load
MA1M  dump   a1m    VDD VDD pmos_lvt nfin=2 l=40n  $ mirror output
Cdump dump   VSS    {100f*cscale}                 $ holds dump while one source is on (20uA*25ps -> 5 mV); tau = C/gm about 1.4 ns
* ---- MDLL pump: 300 uA into VZ while INJ_EN, balanced at its own dump node dm ----
* local drivers: the PFD's 2-fin outputs cannot drive the large switches, and INJ_EN gates them here
* (no series mode switch, so no drop in the current's path): INJ_EN low holds the switches to VZ off
* and the dump switches on, so the sources then only feed each other through dm. Each turn-on edge
* passes a two-device stack (NAND pull-down, NOR pull-up) and each turn-off edge a single device.
MJN1  injmb  INJ_EN xjm VSS nmos_lvt nfin=1 l=20n  $ injmb = NAND(INJ_EN, EN): the MDLL pump acts only while EN
MJN2  xjm    EN     VSS VSS nmos_lvt nfin=1 l=20n  $ stack
MJP1  injmb  INJ_EN VDD VDD pmos_lvt nfin=1 l=20n  $ pull-up
MJP2  injmb  EN     VDD VDD pmos_lvt nfin=1 l=20n  $ pull-up
MJI1  injm   injmb  VSS VSS nmos_lvt nfin=2 l=20n  $ injm = INJ_EN and EN, drives the four gates below
MJI2  injm   injmb  VDD VDD pmos_lvt nfin=2 l=20n  $ pairs with MJI1
MGU1  gu     UP     xgu VSS nmos_lvt nfin=8 l=20n  $ gu = NAND(UP, injm): up switch to VZ on while UP
MGU3  xgu    injm   VSS VSS nmos_lvt nfin=8 l=20n  $ stack
MGU2  gu     UP     VDD VDD pmos_lvt nfin=4 l=20n  $ pull-up
MGU4  gu     injm   VDD VDD pmos_lvt nfin=4 l=20n  $ pull-up
MGV2  gub    UPB    xgv VDD pmos_lvt nfin=8 l=20n  $ gub = NOR(UPB, injmb): dump switch on while UP low
MGV4  xgv    injmb  VDD VDD pmos_lvt nfin=8 l=20n  $ stack
MGV1  gub    UPB    VSS VSS nmos_lvt nfin=4 l=20n  $ pull-down
MGV3  gub    injmb  VSS VSS nmos_lvt nfin=4 l=20n  $ pull-down
MGD2  gd     DNB    xgd VDD pmos_lvt nfin=8 l=20n  $ gd = NOR(DNB, injmb): down switch from VZ on while DN
MGD4  xgd    injmb  VDD VDD pmos_lvt nfin=8 l=20n  $ stack
MGD1  gd     DNB    VSS VSS nmos_lvt nfin=4 l=20n  $ pull-down
MGD3  gd     injmb  VSS VSS nmos_lvt nfin=4 l=20n  $ pull-down
MGE1  gdb    DN     xge VSS nmos_lvt nfin=8 l=20n  $ gdb = NAND(DN, injm): dump switch on while DN low
MGE3  xge    injm   VSS VSS nmos_lvt nfin=8 l=20n  $ stack
MGE2  gdb    DN     VDD VDD pmos_lvt nfin=4 l=20n  $ pull-up
MGE4  gdb    injm   VDD VDD pmos_lvt nfin=4 l=20n  $ pull-up
* sources
MMN   nsm    nsw    VSS VSS nmos_lvt nfin=60 l=40n $ 30 units of IBN = 300 uA: g = 8 K_T I / (C1 + C2) ~ 0.11 at tt
MMP   psm    pbm    VDD VDD pmos_lvt nfin=128 l=40n $ 32x the pbm diode; 128 fins: low Vsd,sat at VZ = VDD - 0.22
* steering switches (slvt, about 100 ohm on at 300 uA)
MWU   VZ     gu     psm VDD pmos_slvt nfin=64 l=20n $ UP high: source into VZ
MWUD  dm     gub    psm VDD pmos_slvt nfin=64 l=20n $ UP low: source into dm
MWD   VZ     gd     nsm VSS nmos_slvt nfin=48 l=20n $ DN high: sink from VZ
MWDD  dm     gdb    nsm VSS nmos_slvt nfin=48 l=20n $ DN low: sink from dm
* PMOS source gate: a diode 1/16 of MMP carries a base sink minus OTA3's correction
MBS   pbm    nsw    VSS VSS nmos_lvt nfin=2 l=40n  $ base 1 unit = 10 uA (diode needs ~9 uA): OTA3 trims +-20 uA
MBD   pbm    pbm    VDD VDD pmos_lvt nfin=4 l=40n  $ diode, 1/32 of MMP: low-impedance gate, loop gain x32
MBO1  pbm    EN     VDD VDD pmos_lvt nfin=2 l=20n  $ EN low: source off
MBO2  pbm    forceb VDD VDD pmos_lvt nfin=2 l=20n  $ FORCE high: source off
* OTA3: dm vs VZ -> current into pbm (dm high -> pbm up -> less Iup). The pair's loads are ideal
* resistors (no mismatch) with a gain of about 6, so the second stage's offsets count 1/6 at the input
* and the offset that sets dm - VZ is the pair's own (about 21 mV sigma for 15 mV a device).
MA3T  a3t    IBN    VSS VSS nmos_lvt nfin=4 l=40n  $ tail 20 uA
MA3P  a3m    dm     a3t VSS nmos_slvt nfin=16 l=20n $ slvt, 16 fins: low Vgs, tail keeps its current at VZ = 0.22
MA3N  a3n    VZ     a3t VSS nmos_slvt nfin=16 l=20n $ pair
RA3L  VDD    a3m    {30k*rscale}                  $ 10 uA x 30k: drains at VDD - 0.3 V (second stage on), the pair keeps 0.1 V at VZ = VDD - 0.22
RA3K  VDD    a3n    {30k*rscale}                  $ equal load
MA3M  pbm    a3m    VDD VDD pmos_slvt nfin=4 l=40n $ second stage, slvt: some uA at Vsg 0.2 V; dm side, sourced into pbm
MA3J  a3q    a3n    VDD VDD pmos_slvt nfin=4 l=40n $ VZ side, into the NMOS mirror
MA3Q  a3q    a3q    VSS VSS nmos_lvt nfin=2 l=40n  $ NMOS diode
MA3R  pbm    a3q    VSS VSS nmos_lvt nfin=2 l=40n  $ VZ side, sunk from pbm
Cdm   dm     VSS    {5p*cscale}                   $ balance loop pole: UGF about 32 gm / C ~ 100-200 MHz; 300 uA x 30 ps moves dm 1.8 mV
Rdm   dm     VMID   {100k*rscale}                 $ DC path for dm, to VMID, not VZ: no leak into the filter; holds dm (and the off sources' leak) with EN low; the balance takes its 1.3 uA at the window ends (0.4 % of I, idle only)
* wire load on every local net
Cw_enb    enb    VSS {cwire}
Cw_forceb forceb VSS {cwire}
Cw_nsx    nsx    VSS {cwire}
Cw_nsw    nsw    VSS {cwire}
Cw_psx    psx    VSS {cwire}
Cw_psw    psw    VSS {cwire}
Cw_pfx    pfx    VSS {cwire}
Cw_pctl   pctl   VSS {cwire}
Cw_nsrc   nsrc   VSS {cwire}
Cw_psrc   psrc   VSS {cwire}
Cw_dump   dump   VSS {cwire}
Cw_psr    psr    VSS {cwire}
Cw_rep    rep    VSS {cwire}
Cw_nsr    nsr    VSS {cwire}
Cw_a2t    a2t    VSS {cwire}
Cw_a2m    a2m    VSS {cwire}
Cw_a1t    a1t    VSS {cwire}
Cw_a1m    a1m    VSS {cwire}
Cw_vctl   VCTL   VSS {cwire}
Cw_injb   injb   VSS {cwire}
Cw_nswp    nswp   VSS {cwire}
Cw_pswp    pswp   VSS {cwire}
Cw_gu      gu     VSS {cwire}
Cw_gub     gub    VSS {cwire}
Cw_gd      gd     VSS {cwire}
Cw_gdb     gdb    VSS {cwire}
Cw_injm    injm   VSS {cwire}
Cw_injmb   injmb  VSS {cwire}
Cw_xjm     xjm    VSS {cwire}
Cw_xgu     xgu    VSS {cwire}
Cw_xgv     xgv    VSS {cwire}
Cw_xgd     xgd    VSS {cwire}
Cw_xge     xge    VSS {cwire}
Cw_nsm     nsm    VSS {cwire}
Cw_psm     psm    VSS {cwire}
Cw_dm      dm     VSS {cwire}
Cw_pbm     pbm    VSS {cwire}
Cw_a3t     a3t    VSS {cwire}
Cw_a3m     a3m    VSS {cwire}
Cw_a3n     a3n    VSS {cwire}
Cw_a3q     a3q    VSS {cwire}
.ends gc_cp
