* gc_inj_mux: differential 2:1 injection mux before every ring stage.
* SEL high passes A (REFP/REFN at stage 1), SEL low passes B (ring). Two identical
* transmission gates per polarity, so the A and B paths are the same devices (skew ~0).
* Stages 2-4 tie SEL low, SELB high, AP to VSS, AN to VDD, so all four stages match.
* Ports: AP AN BP BN SEL SELB YP YN VDD VSS.  Budget: A/B path skew <= 1 ps.
.subckt gc_inj_mux AP AN BP BN SEL SELB YP YN VDD VSS
MNAP YP SEL AP VSS nmos_lvt nfin=64 l=20n   $ A gate, P side: 64 fins: R_on (~0.3 kohm) times the cell input load stays a few ps
MPAP YP SELB AP VDD pmos_lvt nfin=64 l=20n  $ PMOS half of the same gate, passes the high level
MNBP YP SELB BP VSS nmos_lvt nfin=64 l=20n  $ B gate, P side: same sizes as the A gate for zero skew
MPBP YP SEL BP VDD pmos_lvt nfin=64 l=20n
MNAN YN SEL AN VSS nmos_lvt nfin=64 l=20n   $ N side mirrors the P side
MPAN YN SELB AN VDD pmos_lvt nfin=64 l=20n
MNBN YN SELB BN VSS nmos_lvt nfin=64 l=20n
MPBN YN SEL BN VDD pmos_lvt nfin=64 l=20n
Cw_YP YP VSS {cwire}
Cw_YN YN VSS {cwire}
.ends
