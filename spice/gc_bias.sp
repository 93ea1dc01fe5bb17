* gc_bias: pump and comparator bias, ring head bias, VMID
.subckt gc_bias EN IBN VBP VBC VMID VDD VSS
MIE ENB EN VSS VSS nmos_lvt nfin=1 l=20n   $ EN inverter, logic only
MIP ENB EN VDD VDD pmos_lvt nfin=1 l=20n
MSA ra ENB VDD VDD pmos_lvt nfin=4 l=20n   $ enable switch of the IBN reference, R_on << R
R1 ra IBN {31k*rscale}                     $ sets 10 uA at tt into the IBN diode
MD1 IBN IBN VSS VSS nmos_lvt nfin=2 l=40n  $ IBN diode, the unit device of the plan
MO1 IBN ENB VSS VSS nmos_lvt nfin=1 l=20n  $ EN low: IBN to VSS
MSB rb ENB VDD VDD pmos_lvt nfin=4 l=20n   $ enable switch of the VBC reference
R2 rb VBC {31k*rscale}                     $ 10 uA at tt into the VBC diode
MD2 VBC VBC VSS VSS nmos_lvt nfin=2 l=40n  $ VBC diode, same unit as IBN
MO2 VBC ENB VSS VSS nmos_lvt nfin=1 l=20n  $ EN low: VBC to VSS
* VBP: a 1-fin replica of the heads carrying a nearly supply-independent sink minus an injector that
* grows with VDD, so the head current falls as VDD rises and cancels the ring's own supply push.
* The sink: I = Vgs(MRN1)/R5, about 2 uA at tt
MRN1 X A VSS VSS nmos_lvt nfin=4 l=40n     $ reference device: its Vgs (about 0.25 V) sits across R5
R5 A VSS {120k*rscale}                     $ sets the reference current; same kind as R6 (ratio holds over spread)
MRN2 pg X A VSS nmos_slvt nfin=16 l=20n    $ closes the loop; slvt, 16 fins: low Vgs keeps X near 0.42 V, MRP2 in saturation
MRP1 pg pg VDD VDD pmos_lvt nfin=1 l=40n   $ PMOS mirror diode
MRP2 X pg VDD VDD pmos_lvt nfin=1 l=40n    $ mirror output into MRN1
CX X VSS {5f*cscale}                       $ compensation: without it the reference loop oscillates (A 0.17-0.28 V at ff); 5 fF settles it within 2.6 ns at ss
MRPO pg EN VDD VDD pmos_lvt nfin=1 l=20n   $ EN low: mirror off
MRXO X ENB VSS VSS nmos_lvt nfin=1 l=20n   $ EN low: X to VSS (a DC path)
MSU1 sb X VDD VDD pmos_rvt nfin=1 l=40n    $ start-up: while X is low (no current), sb high pulls pg down
MSU2 sb X VSS VSS nmos_lvt nfin=2 l=20n    $ start-up inverter, low threshold: off once X is up
MSU3 pg sb su VSS nmos_lvt nfin=1 l=40n    $ start-up pull-down on pg
MSU4 su EN VSS VSS nmos_lvt nfin=1 l=20n   $ start-up only while EN
MNS VBP A VSS VSS nmos_lvt nfin=60 l=40n   $ sink: 15 x the reference device (~31 uA at tt); sets the diode current 9 uA and so the compensation: 64 fins gave ring |s| +0.28 tt, +0.36 ss
* injector: (VDD - Vsg)/R6 mirrored 2:1 into VBP, grows with VDD (relative slope ~2)
MPB pi pi VDD VDD pmos_lvt nfin=2 l=20n    $ injector diode
R6 pi rbx {32k*rscale}                     $ sets the injector current, ~11 uA at tt; the compensation's size is R5/R6
MRB rbx EN VSS VSS nmos_lvt nfin=4 l=20n   $ EN low: injector branch off
MPI VBP pi VDD VDD pmos_lvt nfin=4 l=20n   $ injector: 2 x the diode branch (~22 uA at tt)
MPD VBP VBP VDD VDD pmos_lvt nfin=1 l=20n  $ VBP diode, 1 fin at ~11 uA: VDD-VBP ~0.44 V at tt; heads are 4 x 80 fins
MPO VBP EN VDD VDD pmos_lvt nfin=1 l=20n   $ EN low: VBP to VDD (heads off)
CD VBP VDD {20f*cscale}                   $ decap to VDD against head kickback; 20 fF (not 100): VBP settles in ~2 ns at ss (the 100 fF of the
*                                            first design took 4 ns, and the supply bench measured the ring before that: failure F9)
* VMID buffer (design review R13): FORCE pulls the loop filter (C1 10 pF, C2 0.5 pF) to VMID, so VMID needs a
* low source impedance. Class-AB source-follower pair (NMOS up, PMOS down) biased by replica diodes
* around the divider node vref: at rest both followers carry K x the replica current, VMID = vref; a
* large error turns one follower hard on (no slew limit), near VMID Rout = 1/(gm_n + gm_p).
R3 VDD vref {50k*rscale}                    $ divider, 7 uA: 25 kohm absorbs the replica chain's source/sink mismatch
R4 vref VSS {50k*rscale}
MBPN pb IBN VSS VSS nmos_lvt nfin=1 l=40n   $ half unit (5 uA) from IBN into the PMOS reference diode
MBPD pb pb VDD VDD pmos_lvt nfin=1 l=40n    $ PMOS reference diode
MBPS gn pb VDD VDD pmos_lvt nfin=1 l=40n    $ 5 uA into the replica chain; l=40n as the diode
MBNR gn gn vref VSS nmos_slvt nfin=8 l=20n  $ NMOS replica diode: gn = vref + Vgs; slvt, 8 fins: low Vgs leaves the source 0.19 V
MBPR gp gp vref VDD pmos_slvt nfin=8 l=20n  $ PMOS replica diode: gp = vref - Vsg
MBNS gp IBN VSS VSS nmos_lvt nfin=1 l=40n   $ 5 uA out of the replica chain
MBNO VDD gn VMID VSS nmos_slvt nfin=80 l=20n $ output follower up, 10 x replica: 50 uA at rest, Rout ~0.5 kohm at tt
MBPO VSS gp VMID VDD pmos_slvt nfin=80 l=20n $ output follower down, 10 x replica
RMD VMID vref 100k                          $ DC path for VMID while EN is low (followers off); no current at rest
Cw_ENB ENB VSS {cwire}
Cw_ra ra VSS {cwire}
Cw_rb rb VSS {cwire}
Cw_IBN IBN VSS {cwire}
Cw_VBC VBC VSS {cwire}
Cw_VBP VBP VSS {cwire}
Cw_rbx rbx VSS {cwire}
Cw_pi pi VSS {cwire}
Cw_su su VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_pg pg VSS {cwire}
Cw_A A VSS {cwire}
Cw_X X VSS {cwire}
Cw_VMID VMID VSS {cwire}
Cw_vref vref VSS {cwire}
Cw_pb pb VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_gp gp VSS {cwire}
.ends
