* gc_ring: four-stage pseudo-differential ring, each stage gc_inj_mux -> gc_delay_cell -> gc_tap.
* One swap: stage-1 mux B input BP = o4n, BN = o4p. Stage 1 mux A = REFP/REFN under SEL/SELB;
* stages 2-4 tie SEL low, SELB high, AP to VSS, AN to VDD. Ring period Tr = 8 stage delays.
* Internal nets: stage k mux outputs m<k>p m<k>n, cell outputs o<k>p o<k>n; taps T<k>P T<k>N.
* Budget: 3.5-4.5 GHz over bands and corners; ring power <= 2.0 mW at tt.
.subckt gc_ring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS
XM1 REFP REFN o4n o4p SEL SELB m1p m1n VDD VSS gc_inj_mux
XC1 m1p m1n o1p o1n VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell
XT1 o1p o1n T1P T1N VDD VSS gc_tap
XM2 VSS VDD o1p o1n VSS VDD m2p m2n VDD VSS gc_inj_mux
XC2 m2p m2n o2p o2n VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell
XT2 o2p o2n T2P T2N VDD VSS gc_tap
XM3 VSS VDD o2p o2n VSS VDD m3p m3n VDD VSS gc_inj_mux
XC3 m3p m3n o3p o3n VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell
XT3 o3p o3n T3P T3N VDD VSS gc_tap
XM4 VSS VDD o3p o3n VSS VDD m4p m4n VDD VSS gc_inj_mux
XC4 m4p m4n o4p o4n VCTL VBP B0 B1 B2 B3 VDD VSS gc_delay_cell
XT4 o4p o4n T4P T4N VDD VSS gc_tap
.ends
