* gc_bias: replica head bias, reference with headroom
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
* Ring head bias: a Vgs/R reference whose mirror diode is a buffered replica of the heads
MRN1A X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference device in four lines of four fins: Vgs about 0.25 V, so MRP2 keeps 0.18 V or more at ss -40 C
MRN1B X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference device in four lines of four fins: Vgs about 0.25 V, so MRP2 keeps 0.18 V or more at ss -40 C
MRN1C X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference device in four lines of four fins: Vgs about 0.25 V, so MRP2 keeps 0.18 V or more at ss -40 C
MRN1D X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference device in four lines of four fins: Vgs about 0.25 V, so MRP2 keeps 0.18 V or more at ss -40 C
R5 A VSS {7.5k*rscale}                     $ sets the replica current as Vgs/R5, 34 uA at tt as with 9.5k and one-fin lines
MRN2 W X A VSS nmos_slvt nfin=48 l=20n     $ closes the reference loop; 48 fins keep X low, because near triode MRP2 made the current follow VDD
MPDA W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica of the l=40n heads in four lines (offsets average)
MPDB W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica of the l=40n heads in four lines (offsets average)
MPDC W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica of the l=40n heads in four lines (offsets average)
MPDD W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica of the l=40n heads in four lines (offsets average)
MRP2A X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ feeds MRN1 from the heads' gate; four lines, because one line's offset moved the ring 5 % at ff -40 C
MRP2B X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ feeds MRN1 from the heads' gate; four lines, because one line's offset moved the ring 5 % at ff -40 C
MRP2C X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ feeds MRN1 from the heads' gate; four lines, because one line's offset moved the ring 5 % at ff -40 C
MRP2D X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ feeds MRN1 from the heads' gate; four lines, because one line's offset moved the ring 5 % at ff -40 C
MNFA VDD W VBP VSS nmos_slvt nfin=1 l=20n   $ source follower onto VBP in four lines: its offset sets the replica's drain
MNFB VDD W VBP VSS nmos_slvt nfin=1 l=20n   $ source follower onto VBP in four lines: its offset sets the replica's drain
MNFC VDD W VBP VSS nmos_slvt nfin=1 l=20n   $ source follower onto VBP in four lines: its offset sets the replica's drain
MNFD VDD W VBP VSS nmos_slvt nfin=1 l=20n   $ source follower onto VBP in four lines: its offset sets the replica's drain
RPD VBP rpd {8k*rscale}                    $ the follower's load, about 25 uA
MPDS rpd EN VSS VSS nmos_lvt nfin=4 l=20n  $ EN low: no current in RPD
CW W VSS {10f*cscale}                      $ dominant pole of the replica loop
CX X VSS {5f*cscale}                       $ the reference loop's pole, as in the first design (F10)
MWO W EN VDD VDD pmos_lvt nfin=1 l=20n     $ EN low: W to VDD, follower off
MRXO X ENB VSS VSS nmos_lvt nfin=1 l=20n   $ EN low: X to VSS
MSU1 sb X VDD VDD pmos_rvt nfin=1 l=40n    $ start-up: while X is low (no current), sb high pulls W down
MSU2 sb X VSS VSS nmos_lvt nfin=2 l=20n    $ start-up inverter, off once X is up
MSU3 W sb su VSS nmos_lvt nfin=1 l=40n     $ start-up pull-down on W
MSU4 su EN VSS VSS nmos_lvt nfin=1 l=20n   $ start-up only while EN
MPO VBP EN VDD VDD pmos_lvt nfin=1 l=20n   $ EN low: VBP to VDD (heads off)
CD VBP VDD {20f*cscale}                    $ decap to VDD against the heads' kickback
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
Cw_su su VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_A A VSS {cwire}
Cw_X X VSS {cwire}
Cw_W W VSS {cwire}
Cw_rpd rpd VSS {cwire}
Cw_VMID VMID VSS {cwire}
Cw_vref vref VSS {cwire}
Cw_pb pb VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_gp gp VSS {cwire}
.ends
