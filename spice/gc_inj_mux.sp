* gc_inj_mux: differential 2:1 injection mux before every ring stage.
* SEL high passes A (REFP/REFN at stage 1), SEL low passes B (ring). Two identical
* transmission gates per polarity, so the A and B paths are the same devices (skew ~0).
* Stages 2-4 tie SEL low, SELB high, AP to VSS, AN to VDD, so all four stages match.
* Dummy loads (design review R4): while SEL is high the B gates are off, so without a dummy the ring's
* stage-4 output loses the stage-1 cell's input load exactly at the edge it replaces, and crosses
* 5.7 ps earlier than the ring's own edge would have (tt, band 4, 4.5 GHz); a reference aligned with it
* left one short period in eight (pattern 5.7 ps, the inject bench at tt, 562.5 MHz). A second gate on
* each input connects it, while its own gate is off, to a dummy of the cell's input load: every input
* sees one gate on and one off, and the cell or its dummy behind the one that is on, whatever SEL is.
* In stages 2-4 (SEL low) the A inputs are tied to the rails, so their dummies only see a rail.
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
* dummy gates: B's on while SEL is high, A's on while SEL is low; then the dummy loads
MNDP DP SEL BP VSS nmos_lvt nfin=64 l=20n   $ dummy gate, P side: as the B gate, so the load behind it looks the same
MPDP DP SELB BP VDD pmos_lvt nfin=64 l=20n
MNDN DN SEL BN VSS nmos_lvt nfin=64 l=20n   $ dummy gate, N side
MPDN DN SELB BN VDD pmos_lvt nfin=64 l=20n
MNEP EP SELB AP VSS nmos_lvt nfin=64 l=20n   $ A-side dummy gate, P side
MPEP EP SEL AP VDD pmos_lvt nfin=64 l=20n
MNEN EN SELB AN VSS nmos_lvt nfin=64 l=20n   $ A-side dummy gate, N side
MPEN EN SEL AN VDD pmos_lvt nfin=64 l=20n
MNLP VSS DP VSS VSS nmos_lvt nfin=80 l=20n $ dummy of the cell's input (its 64-fin NMOS and PMOS gates with their Miller load): 80 fins leave the node 0.0-0.1 ps off over tt, ss, ff
MPLP VDD DP VDD VDD pmos_lvt nfin=80 l=20n
MNLN VSS DN VSS VSS nmos_lvt nfin=80 l=20n
MPLN VDD DN VDD VDD pmos_lvt nfin=80 l=20n
MNLQ VSS EP VSS VSS nmos_lvt nfin=80 l=20n $ A-side dummy loads, the same
MPLQ VDD EP VDD VDD pmos_lvt nfin=80 l=20n
MNLR VSS EN VSS VSS nmos_lvt nfin=80 l=20n
MPLR VDD EN VDD VDD pmos_lvt nfin=80 l=20n
Cw_YP YP VSS {cwire}
Cw_YN YN VSS {cwire}
Cw_DP DP VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_EP EP VSS {cwire}
Cw_EN EN VSS {cwire}
.ends
