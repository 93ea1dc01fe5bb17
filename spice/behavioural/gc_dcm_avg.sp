* Behavioural stand-in for gc_dcm_avg (same ports): two-pole RC average, sampled onto a hold node.
.subckt gc_dcm_avg CLK SAMPLE VAVG VDD VSS
R1 CLK a 10k
C1 a VSS 57f
R2 a b 10k
C2 b VSS 57f
Bh VSS VAVG I = 0.5*(1+tanh(30*(v(SAMPLE)/vdd-0.5)))*(v(b)-v(VAVG))/10k
Ch VAVG VSS 50f
.ends gc_dcm_avg
