char_ring: gc_ring with gc_bias, band 7, VCTL 0.30 / 0.35 / 0.40 V, 0.5 fF on each tap; supply sensitivity
* Ring of four gc_inj_mux -> gc_delay_cell -> gc_tap stages, head bias VBP from gc_bias.
* Stage-1 mux passes REF (a step) for the first 40 ps to start the ring, then the ring runs free.
* Each tap output carries 0.5 fF until gc_div8, gc_pfd and gc_doubler exist.
* Cost: 5 runs x 4 ns, 1 ps max step, ~170 transistors (~60 s a corner). Periods: rises 3 to 7 of o4n-o4p.
* Prints freq_ghz (VCTL 0.35), freq_lo_ghz (0.30), freq_hi_ghz (0.40), kvco_ghz_per_v,
* kt_ps_per_v (ring period slope), stage_ps (mux+cell at 0.35), power_mw (ring, taps incl.), vbp_v,
* s_ring = (df/f)/(dV/V) at VCTL 0.35 from VDD -/+ 2 % on the ring and gc_bias together (VCTL held; design
* review D8, R6: |s| <= 0.3), abs_s_ring its magnitude.
.include ../spice/gc_ring.sp
.options method=trap rshunt=1e12
.param vsc=1
VR VDD 0 {vdd*vsc}
VB VDDB 0 {vdd*vsc}
VEN EN 0 {vdd*vsc}
XB EN IBN VBP VBC VMID VDDB 0 gc_bias
VSEL SEL 0 pwl(0 {vdd} 40p {vdd} 45p 0)
VSELB SELB 0 pwl(0 0 40p 0 45p {vdd})
VRP REFP 0 pwl(0 0 10p 0 15p {vdd})
VRN REFN 0 pwl(0 {vdd} 10p {vdd} 15p 0)
VCTL VCTL 0 0.35
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 {vdd}
VB3 B3 0 0
XRING REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring
CL1P T1P 0 0.5f
CL1N T1N 0 0.5f
CL2P T2P 0 0.5f
CL2N T2N 0 0.5f
CL3P T3P 0 0.5f
CL3N T3N 0 0.5f
CL4P T4P 0 0.5f
CL4N T4N 0 0.5f
.tran 0.5p 4n 0 1p
.control
run
let vd4 = v(xring.o4n)-v(xring.o4p)
meas tran tmid trig vd4 val=0 rise=3 targ vd4 val=0 rise=7
let pr = -i(vr)*v(vdd)
meas tran pavg avg pr from=1.5n to=4n
meas tran vbpm avg v(vbp) from=1.5n to=4n
set s_tmid = $&tmid
set s_pavg = $&pavg
set s_vbp = $&vbpm
alter vctl dc=0.30
run
let vd4 = v(xring.o4n)-v(xring.o4p)
meas tran tlo trig vd4 val=0 rise=3 targ vd4 val=0 rise=7
set s_tlo = $&tlo
alter vctl dc=0.40
run
let vd4 = v(xring.o4n)-v(xring.o4p)
meas tran thi trig vd4 val=0 rise=3 targ vd4 val=0 rise=7
set s_thi = $&thi
alterparam vsc=0.98
reset
alter vctl dc=0.35
run
let vd4 = v(xring.o4n)-v(xring.o4p)
meas tran tslo trig vd4 val=0 rise=3 targ vd4 val=0 rise=7
set s_tslo = $&tslo
alterparam vsc=1.02
reset
alter vctl dc=0.35
run
let vd4 = v(xring.o4n)-v(xring.o4p)
meas tran tshi trig vd4 val=0 rise=3 targ vd4 val=0 rise=7
set s_tshi = $&tshi
let freq_ghz = 4e-9/$s_tmid
let freq_lo_ghz = 4e-9/$s_tlo
let freq_hi_ghz = 4e-9/$s_thi
let kvco_ghz_per_v = (freq_hi_ghz - freq_lo_ghz)/0.1
let kt_ps_per_v = ($s_thi - $s_tlo)/4*1e12/0.1
let stage_ps = $s_tmid/32*1e12
let power_mw = $s_pavg*1e3
let vbp_v = $s_vbp
let s_ring = ($s_tslo - $s_tshi) / $s_tmid / 0.04
let abs_s_ring = abs(s_ring)
print freq_ghz freq_lo_ghz freq_hi_ghz kvco_ghz_per_v kt_ps_per_v stage_ps power_mw vbp_v s_ring abs_s_ring
.endc
.end
