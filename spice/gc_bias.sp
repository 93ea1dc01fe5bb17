* gc_bias: reference currents, supply-compensated ring head bias, VMID.
* IBN: gate=drain of a diode nmos_lvt nfin=2 l=40n carrying 10 uA at tt (mirror unit for gc_cp).
* VBC: a second such diode (10 uA) for the monitor comparator.
* VBP: head bias of the ring. A PMOS diode whose current is a fixed sink minus an injector that grows
*      with VDD, so VDD-VBP falls as VDD rises (dVBP/dVDD 1.10 at tt, 1.00 ss 125 C, 1.21 ff -40 C):
*      this cancels most of the starved ring's supply push (design review D8). Ring |s| with VCTL
*      held, band 7 mid window: 0.23 tt, 0.54 ss, 0.42 ff (the injector is subthreshold, so its
*      share moves with process and temperature; target 0.3 met at tt only).
* VMID = VDD/2 (divider). EN low: IBN and VBC to VSS, VBP to VDD.
* Ports: EN IBN VBP VBC VMID VDD VSS.  Budget: <= 0.1 mW, settles < 50 ns.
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
MPD VBP VBP VDD VDD pmos_lvt nfin=3 l=20n   $ VBP diode: 3 fins set VDD-VBP ~0.40 V at tt; heads are 4 x 80 fins
MNS VBP IBN VSS VSS nmos_lvt nfin=7 l=40n  $ sink, 3.5 units of IBN (~35 uA at tt)
MPI VBP IBN VDD VDD pmos_lvt nfin=3 l=20n   $ injector: gate at IBN, current rises steeply with VDD, so the diode current and VDD-VBP fall
MPO VBP EN VDD VDD pmos_lvt nfin=1 l=20n   $ EN low: VBP to VDD (heads off)
CD VBP VDD {100f*cscale}                  $ decap to VDD: holds VBP against head kickback, pole > 1 GHz
R3 VDD VMID {100k*rscale}                  $ VMID divider, 3.5 uA; whole bias ~40 uW at tt
R4 VMID VSS {100k*rscale}
Cw_ENB ENB VSS {cwire}
Cw_ra ra VSS {cwire}
Cw_rb rb VSS {cwire}
Cw_IBN IBN VSS {cwire}
Cw_VBC VBC VSS {cwire}
Cw_VBP VBP VSS {cwire}
Cw_VMID VMID VSS {cwire}
.ends
