* gc_delay_cell: pseudo-differential current-starved delay cell, non-inverting in the
* differential sense (OUTN = inv(INP), OUTP = inv(INN)), cross-coupled keepers.
* Both inverters and both keepers share a starved head node H (PMOS on VBP, supply-compensated
* bias from gc_bias) and a starved tail node T (NMOS on VCTL plus a small fixed NMOS floor that
* limits the band span over the VCTL window and keeps the ring running at VCTL = 0.22 V).
* Band bank BAND[3:0]: binary-weighted caps on both outputs, each switched to VSS by an NMOS.
* Ports: INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS.
* Budget (tt): mux+cell 21-47 ps over bands and window; ring 2.0 mW.
* Measured (ring of 4 with gc_bias, 0.5 fF per tap, uncommitted): mux+cell 18.0-66.0 ps at tt over 16 bands
* and VCTL 0.22-0.48 V; band-0 top 22.8 ps at ss 125 C (slowest), band-15 bottom 44.6 ps at ff -40 C
* (fastest); ring 0.79 mW at 3.7 GHz, tt.
.subckt gc_delay_cell INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS
MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n
MNT T VCTL VSS VSS nmos_lvt nfin=80 l=20n  $ tail on VCTL: 80 fins put band-0 top (VCTL = VDD-0.22) under 26 ps at ss 125 C
MNF T VDD VSS VSS nmos_slvt nfin=2 l=40n   $ small slvt floor: its current follows VDD less than an lvt floor of the same current
MP1 OUTN INP H VDD pmos_lvt nfin=64 l=20n  $ input inverters: 64 fins, node cap set by devices (not wire or taps); ~0.8 mW ring for low jitter
MN1 OUTN INP T VSS nmos_lvt nfin=64 l=20n
MP2 OUTP INN H VDD pmos_lvt nfin=64 l=20n
MN2 OUTP INN T VSS nmos_lvt nfin=64 l=20n
MP3 OUTN OUTP H VDD pmos_lvt nfin=32 l=20n $ keepers at half the input size: hold OUTP/OUTN complementary, never overpower the inputs
MN3 OUTN OUTP T VSS nmos_lvt nfin=32 l=20n
MP4 OUTP OUTN H VDD pmos_lvt nfin=32 l=20n
MN4 OUTP OUTN T VSS nmos_lvt nfin=32 l=20n
* band bank, unit 3.2 fF: band step ~10 % of stage delay at band 0 (overlap >= 40 %), band 15 bottom >= 38 ps at ff
C0P OUTP x0p {3.2f*cscale}
MS0P x0p B0 VSS VSS nmos_lvt nfin=16 l=20n   $ switch fins scale with the cap (16 per 3.2 fF): R_on*C ~ 1 ps
C1P OUTP x1p {6.4f*cscale}
MS1P x1p B1 VSS VSS nmos_lvt nfin=32 l=20n
C2P OUTP x2p {12.8f*cscale}
MS2P x2p B2 VSS VSS nmos_lvt nfin=64 l=20n
C3P OUTP x3p {25.6f*cscale}
MS3P x3p B3 VSS VSS nmos_lvt nfin=128 l=20n
C0N OUTN x0n {3.2f*cscale}
MS0N x0n B0 VSS VSS nmos_lvt nfin=16 l=20n
C1N OUTN x1n {6.4f*cscale}
MS1N x1n B1 VSS VSS nmos_lvt nfin=32 l=20n
C2N OUTN x2n {12.8f*cscale}
MS2N x2n B2 VSS VSS nmos_lvt nfin=64 l=20n
C3N OUTN x3n {25.6f*cscale}
MS3N x3n B3 VSS VSS nmos_lvt nfin=128 l=20n
Cw_OUTP OUTP VSS {cwire}
Cw_OUTN OUTN VSS {cwire}
Cw_H H VSS {cwire}
Cw_T T VSS {cwire}
Cw_x0p x0p VSS {cwire}
Cw_x1p x1p VSS {cwire}
Cw_x2p x2p VSS {cwire}
Cw_x3p x3p VSS {cwire}
Cw_x0n x0n VSS {cwire}
Cw_x1n x1n VSS {cwire}
Cw_x2n x2n VSS {cwire}
Cw_x3n x3n VSS {cwire}
.ends
