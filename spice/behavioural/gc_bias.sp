* Behavioural stand-in for gc_bias (same ports): ideal 10 uA into the reference diode that IBN and VBC
* name (nmos_lvt nfin=2 l=40n), VBP = 0 (head fully on), VMID = VDD/2. EN is ignored.
.subckt gc_bias EN IBN VBP VBC VMID VDD VSS
Iibn VDD IBN 10u
Nibn IBN IBN VSS VSS nmos_lvt nfin=2 l=40n
Ivbc VDD VBC 10u
Nvbc VBC VBC VSS VSS nmos_lvt nfin=2 l=40n
Bvbp VBP VSS V = 0
Bmid VMID VSS V = v(VDD)/2
.ends gc_bias
