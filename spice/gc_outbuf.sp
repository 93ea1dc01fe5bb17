* gc_outbuf: output clock buffer, three tapered inverters from gc_doubler OUT to the
* 15 fF clock-driver load (the load is in the bench). Y = not A.
* Ports: A Y VDD VSS. Budget 0.6 mW at 9 GHz, edges <= 12 ps (20-80 %) at tt.
.subckt gc_outbuf A Y VDD VSS
M1 a1 A VSS VSS nmos_lvt nfin=2 l=20n $ small: light load on the doubler's sense node
M2 a1 A VDD VDD pmos_lvt nfin=2 l=20n $ P = N fins: threshold near VDD/2
M3 a2 a1 VSS VSS nmos_lvt nfin=6 l=20n $ taper x3
M4 a2 a1 VDD VDD pmos_lvt nfin=6 l=20n $ as M3
M5 Y a2 VSS VSS nmos_lvt nfin=24 l=20n $ taper x4: 15 fF in ~10 ps (nfin=12 gave 20 ps)
M6 Y a2 VDD VDD pmos_lvt nfin=24 l=20n $ as M5
Cw_a1 a1 VSS {cwire}
Cw_a2 a2 VSS {cwire}
Cw_Y Y VSS {cwire}
.ends
