* gc_monitor: duty-cycle monitor level (averager -> comparator INP, ladder -> comparator INN).
* Ports: CLK SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK OUT VBC VDD VSS.  OUT = 1 means duty > ladder tap.
* The logic runs the SAR (7 bits) once with SWAP=0 (cA = D + off) and once with SWAP=1
* (cB = D - off) on one held sample; duty = 30 % + (mean(cA, cB) + 1) x 0.3125 %; an end code
* (0 or 127) in either order makes the read invalid (design review D4).
* VAVG and VREF carry their wire load inside the cells that drive them.
.subckt gc_monitor CLK SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK OUT VBC VDD VSS
xavg CLK SAMPLE VAVG VDD VSS gc_dcm_avg
xlad D0 D1 D2 D3 D4 D5 D6 VREF VDD VSS gc_dcm_ladder
xcmp VAVG VREF SWAP CK OUT VBC VDD VSS gc_dcm_cmp
.ends gc_monitor
