* gc_cp: current-steering charge pump, Icp = 2 IBN units (20 uA at tt).
* UP/UPB, DN/DNB full-swing complementary pulses from the PFD (UP high sources, DN high sinks).
* Off-side current is steered to `dump`, held at VCTL by a unity-gain buffer (OTA1), so neither
* source collapses between pulses. A replica branch (half size, switches on) is forced to VCTL by
* OTA2, which trims the PMOS source gate `pctl` so Iup = Idn at the present VCTL.
* EN low or FORCE high: main sources off (nsw to VSS, psw to VDD); OTAs and replica stay on.
* FORCE high ties VCTL to VMID (band search). Budget: about 40 uA from VDD at tt (28 uW).
* INJ_EN high (MDLL mode): a transmission gate shorts the filter's R (VCTL to VZ, C1's node), so the
* pump's charge reaches C1 without R's kick (design review R10).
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
MSN   nsrc   nsw    VSS VSS nmos_lvt nfin=4 l=40n  $ 2 units of IBN = 20 uA; l=40n as IBN diode
MSP   psrc   psw    VDD VDD pmos_lvt nfin=16 l=40n $ 8x pctl diode = 20 uA; 16 fins: low Vsd,sat, pctl high for OTA2; lvt: off leak 1/6 of slvt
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
.ends gc_cp
