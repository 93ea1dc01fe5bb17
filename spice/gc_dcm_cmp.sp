* gc_dcm_cmp: comparator of the duty-cycle monitor, read in both input orders.
* Ports: INP INN SWAP CK OUT VBC VDD VSS.  OUT = 1 means INP > INN in both orders.
* SWAP=0: A = INP, B = INN; SWAP=1: A = INN, B = INP (TG swap at the very front), and the output
* mux takes the other latch rail, so the offset of everything behind the swap flips sign with SWAP.
* Chain: swap TGs -> resistive-load preamp (tail mirrored from VBC, gain ~4 at tt) -> StrongARM (CK high =
* evaluate, CK low = reset) -> inverters -> NOR SR latch (holds through reset) -> SWAP mux -> output inverter.
* The preamp stands between the inputs and the StrongARM, so the StrongARM's kickback lands on the
* preamp's resistive outputs rather than on the held cap (INP) and the ladder (INN).
* Budget (tt): offset sigma ~ 20 mV before cancel; resolution << 1 ladder step (2.2 mV); CK 500 MHz in the SAR.
.subckt gc_dcm_cmp INP INN SWAP CK OUT VBC VDD VSS
* SWAP complement
MSWN SWB SWAP VSS VSS nmos_lvt nfin=1 l=20n   $ static select, drives 8 fins
MSWP SWB SWAP VDD VDD pmos_lvt nfin=1 l=20n   $ pair of MSWN
* input swap: A = SWAP ? INN : INP, B = SWAP ? INP : INN (nfin=2 TGs, ~4k into gate load only)
MXA1N INP SWB A VSS nmos_lvt nfin=2 l=20n     $ same TG in all four places: the swap itself is symmetric
MXA1P INP SWAP A VDD pmos_lvt nfin=2 l=20n
MXA2N INN SWAP A VSS nmos_lvt nfin=2 l=20n
MXA2P INN SWB A VDD pmos_lvt nfin=2 l=20n
MXB1N INN SWB B VSS nmos_lvt nfin=2 l=20n
MXB1P INN SWAP B VDD pmos_lvt nfin=2 l=20n
MXB2N INP SWAP B VSS nmos_lvt nfin=2 l=20n
MXB2P INP SWB B VDD pmos_lvt nfin=2 l=20n
* preamp: slvt pair so the tail keeps headroom at 0.3 V input common mode; 10 uA a side
MPT TP VBC VSS VSS nmos_lvt nfin=4 l=40n      $ 2x the VBC diode (nfin=2 l=40n, 10 uA) = 20 uA tail
MPA OA A TP VSS nmos_slvt nfin=4 l=20n        $ gm ~ 0.2 mS at 10 uA; offset = this pair's mismatch
MPB OB B TP VSS nmos_slvt nfin=4 l=20n        $ pair of MPA
RLA VDD OA {25k*rscale}                       $ 10 uA x 25k = 0.25 V: output common mode ~0.45 V for the StrongARM pair
RLB VDD OB {25k*rscale}                       $ pair of RLA
* StrongARM: A > B pulls OA low, OB high, so MIL wins, P and XL fall
MCK T CK VSS VSS nmos_lvt nfin=4 l=20n        $ tail switch; 4 fins: CK to OUT ~60 ps at threshold (tt)
MIL P OB T VSS nmos_lvt nfin=4 l=20n          $ input pair, offset divided by the preamp gain
MIR Q OA T VSS nmos_lvt nfin=4 l=20n          $ pair of MIL
MNL XL XR P VSS nmos_lvt nfin=2 l=20n         $ cross-coupled nmos, 2 fins: latch regeneration
MNR XR XL Q VSS nmos_lvt nfin=2 l=20n         $ pair of MNL
MPL XL XR VDD VDD pmos_lvt nfin=2 l=20n       $ cross-coupled pmos, restores the high rail
MPR XR XL VDD VDD pmos_lvt nfin=2 l=20n       $ pair of MPL
MRL XL CK VDD VDD pmos_lvt nfin=1 l=20n       $ reset of the outputs while CK low
MRR XR CK VDD VDD pmos_lvt nfin=1 l=20n       $ pair of MRL
MRP P CK VDD VDD pmos_lvt nfin=1 l=20n        $ reset of the internal nodes (no memory between decisions)
MRQ Q CK VDD VDD pmos_lvt nfin=1 l=20n        $ pair of MRP
* XL/XR buffered by equal inverters: the StrongARM sees the same load whatever the latch holds
* (a NAND latch on XL/XR directly gave a state-dependent load: ~2 mV hysteresis, same sign in both orders)
MBLN SL XL VSS VSS nmos_lvt nfin=1 l=20n      $ SL = not XL; minimum, equal on both sides
MBLP SL XL VDD VDD pmos_lvt nfin=1 l=20n
MBRN SR XR VSS VSS nmos_lvt nfin=1 l=20n      $ SR = not XR
MBRP SR XR VDD VDD pmos_lvt nfin=1 l=20n
* NOR SR latch: SL high (XL fell, A > B) clears QB and sets QA = 1; both low (reset) holds
MLB1 nqb SL VDD VDD pmos_lvt nfin=2 l=20n     $ QB = NOR(SL, QA); series pull-up 2 fins against 1-fin pull-down
MLB2 QB QA nqb VDD pmos_lvt nfin=2 l=20n
MLB3 QB SL VSS VSS nmos_lvt nfin=1 l=20n
MLB4 QB QA VSS VSS nmos_lvt nfin=1 l=20n
MLA1 nqa SR VDD VDD pmos_lvt nfin=2 l=20n     $ QA = NOR(SR, QB), mirror of the QB gate
MLA2 QA QB nqa VDD pmos_lvt nfin=2 l=20n
MLA3 QA SR VSS VSS nmos_lvt nfin=1 l=20n
MLA4 QA QB VSS VSS nmos_lvt nfin=1 l=20n
* output: SWAP=0 passes QB, SWAP=1 passes QA, then invert: OUT = (A > B) xor SWAP = (INP > INN)
MOM1N QB SWB OM VSS nmos_lvt nfin=1 l=20n     $ TG mux of logic levels, minimum size
MOM1P QB SWAP OM VDD pmos_lvt nfin=1 l=20n
MOM2N QA SWAP OM VSS nmos_lvt nfin=1 l=20n
MOM2P QA SWB OM VDD pmos_lvt nfin=1 l=20n
MON OUT OM VSS VSS nmos_lvt nfin=2 l=20n      $ drives the logic input pin
MOP OUT OM VDD VDD pmos_lvt nfin=2 l=20n      $ pair of MON
* wire load on every local net
Cw_SWB SWB VSS {cwire}
Cw_A A VSS {cwire}
Cw_B B VSS {cwire}
Cw_TP TP VSS {cwire}
Cw_OA OA VSS {cwire}
Cw_OB OB VSS {cwire}
Cw_T T VSS {cwire}
Cw_P P VSS {cwire}
Cw_Q Q VSS {cwire}
Cw_XL XL VSS {cwire}
Cw_XR XR VSS {cwire}
Cw_QA QA VSS {cwire}
Cw_QB QB VSS {cwire}
Cw_SL SL VSS {cwire}
Cw_SR SR VSS {cwire}
Cw_nqa nqa VSS {cwire}
Cw_nqb nqb VSS {cwire}
Cw_OM OM VSS {cwire}
Cw_OUT OUT VSS {cwire}
.ends gc_dcm_cmp
