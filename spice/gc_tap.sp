* gc_tap: tap buffer pair on every ring stage output (the same on all four stages, so every
* stage sees one load). Non-inverting in the differential sense: OUTP = inv(INN), OUTN = inv(INP),
* so T4N follows o4n. Isolates the ring from gc_div8, gc_pfd, gc_doubler and dummies.
* Ports: INP INN OUTP OUTN VDD VSS.
.subckt gc_tap INP INN OUTP OUTN VDD VSS
MN1 OUTN INP VSS VSS nmos_lvt nfin=16 l=20n $ 16 fins: ~half the next cell's input load on the ring node, drives the tap loads with edges of a few ps
MP1 OUTN INP VDD VDD pmos_lvt nfin=16 l=20n
MN2 OUTP INN VSS VSS nmos_lvt nfin=16 l=20n
MP2 OUTP INN VDD VDD pmos_lvt nfin=16 l=20n
Cw_OUTP OUTP VSS {cwire}
Cw_OUTN OUTN VSS {cwire}
.ends
