* gerbera_top: the whole gerbera-clock IP (level; decks include it, never listed as a cell).
* REF 437.5-562.5 MHz in; CLKOUT 7-9 GHz out to the clock driver (its 15 fF load is outside the IP).
* Logic-driven inputs (from gc_logic): BAND B3..B0, TRIM T4..T0, INJ_EN, CP_EN, FORCE, RSTB, and the
* monitor's SAMPLE, D6..D0, SWAP, CMPCK. Outputs to the logic: DIV, INWIN, CMP. VCTL is brought out
* for test and for the benches.
.subckt gerbera_top REF B0 B1 B2 B3 T0 T1 T2 T3 T4 INJ_EN CP_EN FORCE RSTB SAMPLE D0 D1 D2 D3 D4 D5 D6
+ SWAP CMPCK CLKOUT DIV INWIN CMP VCTL VDD VSS
* bias: always on (the IP has no power-down mode yet; gc_bias's EN is kept for one)
xbias VDD IBN VBP VBC VMID VDD VSS gc_bias
* reference: REFP/REFN to the stage-1 mux A input, REFG through the FB-path replica to PFD and window
xref REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS gc_refbuf
* ring: 4 x (mux, cell, tap); T1 = I and T3 = Q to the doubler, T4N = CK and FB, T2N = CKQ
xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS gc_ring
xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD VSS gc_div8
xpfd REFG T4N WIN UP UPB DN DNB FBG VDD VSS gc_pfd
* T2P and T4P drive nothing: every stage has its tap, so the ring core sees one load on every
* output whatever hangs on the tap outputs.
xcp UP UPB DN DNB IBN CP_EN FORCE INJ_EN VMID VCTL VZ VDD VSS gc_cp
xlpf VCTL VZ VSS gc_lpf
xlw REFG FBG INWIN VDD VSS gc_lockwin
xdbl T1P T1N T3P T3N T0 T1 T2 T3 T4 DBL VDD VSS gc_doubler
xob DBL CLKOUT VDD VSS gc_outbuf
xmon CLKOUT SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CMPCK CMP VBC VDD VSS gc_monitor
.ends gerbera_top
