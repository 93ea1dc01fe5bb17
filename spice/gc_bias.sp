* gc_bias: pump, comparator and ring head bias, VMID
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
* VBP: a Vgs/R reference sets the current of a replica of the heads, and a source follower drives VBP
* from the replica's drain. A resistor from VDD into the reference takes a share of R5's current that
* grows with VDD, so the head current falls slightly as VDD rises and cancels part of the ring's push.
* Each device that sets the current is twelve lines: the bench draws one offset a line, and the
* lines average their offsets as a device of twelve times the area would.
MRN1A X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference: Vgs about 0.25 V across R5; 4 fins a line keep X low, so MRP2 stays saturated at ss -40 C
MRN1B X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1C X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1D X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1E X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1F X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1G X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1H X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1J X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1K X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1M X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
MRN1N X A VSS VSS nmos_slvt nfin=4 l=40n   $ reference line
R5 A VSS {2.5k*rscale}                     $ carries the replica current and the feed's: about 81 + 15 uA at tt
MSI ri ENB VDD VDD pmos_lvt nfin=4 l=20n   $ enable switch of the feed
RINJ ri A {30k*rscale}                     $ feed: R5/RINJ sets the supply slope; 20 kohm (scaled) and below let MRN1 fall into weak inversion at ff 125 C
MRN2 W X A VSS nmos_slvt nfin=144 l=20n    $ closes the reference loop; 12 fins a reference line keep X low
MPDA W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica of the heads; l=40n follows VDD less than l=20n through its output conductance
MPDB W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDC W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDD W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDE W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDF W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDG W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDH W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDJ W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDK W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDM W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MPDN W VBP VDD VDD pmos_lvt nfin=1 l=40n   $ replica line
MRP2A X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror from the heads' gate into MRN1
MRP2B X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2C X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2D X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2E X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2F X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2G X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2H X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2J X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2K X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2M X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MRP2N X VBP VDD VDD pmos_lvt nfin=1 l=40n   $ mirror line
MNFA VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower onto VBP; 4 fins a line keep its Vgs low, so the replica keeps its Vsd at ff 125 C
MNFB VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFC VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFD VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFE VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFF VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFG VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFH VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFJ VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFK VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFM VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MNFN VDD W VBP VSS nmos_slvt nfin=4 l=20n   $ follower line
MPDL VBP IBN rpd VSS nmos_lvt nfin=16 l=40n $ follower load from IBN, about 80 uA at tt whatever VBP, so the follower's Vgs holds
MPDS rpd EN VSS VSS nmos_lvt nfin=4 l=20n  $ EN low: no current in the follower
CW W VSS {30f*cscale}                      $ dominant pole of the replica loop
CX X VSS {5f*cscale}                       $ the reference loop's pole
MWO W EN VDD VDD pmos_lvt nfin=1 l=20n     $ EN low: W to VDD, follower off
MRXO X ENB VSS VSS nmos_lvt nfin=1 l=20n   $ EN low: X to VSS
MSU1 sb X VDD VDD pmos_rvt nfin=1 l=40n    $ start-up: while X is low (no current), sb high pulls W down
MSU2 sb X VSS VSS nmos_lvt nfin=2 l=20n    $ start-up inverter, off once X is up
MSU3 W sb su VSS nmos_lvt nfin=1 l=40n     $ start-up pull-down on W
MSU4 su EN VSS VSS nmos_lvt nfin=1 l=20n   $ start-up only while EN
MPO VBP EN VDD VDD pmos_lvt nfin=1 l=20n   $ EN low: VBP to VDD (heads off)
CD VBP VDD {20f*cscale}                    $ decap to VDD against the heads' kickback; 20 fF keeps VBP within 1 % of its final value 1 ns after EN at ss -40 C (500 fF took 12 ns)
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
Cw_VMID VMID VSS {cwire}
Cw_vref vref VSS {cwire}
Cw_pb pb VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_gp gp VSS {cwire}
Cw_W W VSS {cwire}
Cw_rpd rpd VSS {cwire}
Cw_ri ri VSS {cwire}
.ends
