char_cp: gc_cp: PLL-mode up/down current, mismatch, window, pulse charge; EN/FORCE; R bypass; power
* PLL mode (INJ_EN low): the 20 uA pump into VCTL; DC currents with UP or DN held on, window sweep,
* pulse charge. MDLL mode (INJ_EN high), DC parts here: R bypass (VCTL - VZ under 1 uA), power, EN-low
* leakage into VZ; the MDLL pump's pulse charges are in char_cp_mdll.
* Cost: a 1.3 ns transient of 20 gc_cp at 1 ps max step, whose first point gives every DC figure, then
* a 2 mV DC sweep, one run a corner (doc/failures.md L14, C12).
* IBN: ideal 10 uA into a diode nmos_lvt nfin=2 l=40n, one per pump.
* Mismatch = (Iup - Idn) / ((Iup + Idn)/2), Iup and Idn from two pumps at the same VCTL (source).
* Every operating point here needs gmin stepping (singular matrix at the first iteration). Its factor is
* 1000, not 10: at ff the same solution took 2,254 iterations in place of 3,191 (tt 534 against 641).
.options method=trap rshunt=1e12 gminfactor=1000
.param vtop = {vdd-0.22}
vdd   VDD   0 {vdd}
vmid  VMID  0 {vdd/2}
ven   EN    0 {vdd}
venl  ENL   0 0
vfo   FORCE 0 0
vfoh  FOH   0 {vdd}
vhi   HI    0 {vdd}
vinj  INJ   0 {vdd}

* --- DC: pair k has pump "u" with UP held on and pump "d" with DN held on, both at VCTL = vk (0.22 V, vtop)
.subckt ibn_ref IBN VDD
I1  VDD IBN 10u
N1  IBN IBN 0 0 nmos_lvt nfin=2 l=40n   $ N: OSDI device in a deck (signoff renames M only in cells)
.ends
Xb1u ib1u VDD ibn_ref
Xb1d ib1d VDD ibn_ref
Xb3u ib3u VDD ibn_ref
Xb3d ib3d VDD ibn_ref
X1u HI 0 0 HI ib1u EN FORCE 0 VMID v1u v1u VDD 0 gc_cp
X1d 0 HI HI 0 ib1d EN FORCE 0 VMID v1d v1d VDD 0 gc_cp
X3u HI 0 0 HI ib3u EN FORCE 0 VMID v3u v3u VDD 0 gc_cp
X3d 0 HI HI 0 ib3d EN FORCE 0 VMID v3d v3d VDD 0 gc_cp
v1u v1u 0 0.22
v1d v1d 0 0.22
v3u v3u 0 {vtop}
v3d v3d 0 {vtop}
* window sweep pair: VCTL of "d" copies the swept source, at 0.35 V the pair of the 0.35 V figures
Xbsu ibsu VDD ibn_ref
Xbsd ibsd VDD ibn_ref
Xsu HI 0 0 HI ibsu EN FORCE 0 VMID vsu vsu VDD 0 gc_cp
Xsd 0 HI HI 0 ibsd EN FORCE 0 VMID vsd vsd VDD 0 gc_cp
vsu vsu 0 0.35
Esd vsdx 0 vsu 0 1
vsd vsd vsdx 0
* EN low with UP (resp. DN) held on: leakage into VCTL at both window ends
Xbl1 ibl1 VDD ibn_ref
Xbl2 ibl2 VDD ibn_ref
Xl1 HI 0 0 HI ibl1 ENL FORCE 0 VMID vl1 vl1 VDD 0 gc_cp
Xl2 0 HI HI 0 ibl2 ENL FORCE 0 VMID vl2 vl2 VDD 0 gc_cp
vl1 vl1 0 0.22
vl2 vl2 0 {vtop}
* FORCE high with UP held on: VCTL (filter only) must sit at VMID; 1 uA test current gives Ron
Xbf ibf VDD ibn_ref
Xf HI 0 0 HI ibf EN FOH 0 VMID vcf vcf VDD 0 gc_cp
Xlf vcf vzf 0 gc_lpf
Xbr ibr VDD ibn_ref
Xr 0 HI 0 HI ibr EN FOH 0 VMID vcr vcr VDD 0 gc_cp
Ir 0 vcr 1u
* power and idle current into VCTL (EN high, both off) of one pump at mid window, own supply
vddp VDDP 0 {vdd}
Xbp ibp VDD ibn_ref
Xp 0 HI 0 HI ibp EN FORCE 0 VMID vcp vcp VDDP 0 gc_cp
vcp vcp 0 {vdd/2}

* --- transient at mid window: A = UP pulse, B = DN pulse, C = both; 20 ps flat + 5 ps edges
.param tw=20p tr=5p t0=300p
vp  PU  0 pulse(0 {vdd} {t0} {tr} {tr} {tw} 10n)
vpb PUB 0 pulse({vdd} 0 {t0} {tr} {tr} {tw} 10n)
Xbta ibta VDD ibn_ref
Xbtb ibtb VDD ibn_ref
Xbtc ibtc VDD ibn_ref
XtA PU PUB 0 HI ibta EN FORCE 0 VMID vta vta VDD 0 gc_cp
XtB 0 HI PU PUB ibtb EN FORCE 0 VMID vtb vtb VDD 0 gc_cp
XtC PU PUB PU PUB ibtc EN FORCE 0 VMID vtc vtc VDD 0 gc_cp
vta vta 0 {vdd/2}
vtb vtb 0 {vdd/2}
vtc vtc 0 {vdd/2}

* R bypass: INJ_EN high, VZ held, 1 uA into VCTL (filter R in place), at three levels
Xbb1 ibb1 VDD ibn_ref
Xbb2 ibb2 VDD ibn_ref
Xbb3 ibb3 VDD ibn_ref
Xy1 0 HI 0 HI ibb1 EN FORCE INJ VMID vy1 vz1 VDD 0 gc_cp
Xy2 0 HI 0 HI ibb2 EN FORCE INJ VMID vy2 vz2 VDD 0 gc_cp
Xy3 0 HI 0 HI ibb3 EN FORCE INJ VMID vy3 vz3 VDD 0 gc_cp
Ry1 vy1 vz1 {4k*rscale}
Ry2 vy2 vz2 {4k*rscale}
Ry3 vy3 vz3 {4k*rscale}
Iy1 0 vy1 1u
Iy2 0 vy2 1u
Iy3 0 vy3 1u
vz1 vz1 0 0.22
vz2 vz2 0 0.35
vz3 vz3 0 {vtop}
* MDLL-mode power (EN high, INJ_EN high, no pulses) and EN-low leakage into VZ with UP held on
vddq VDDQ 0 {vdd}
Xbq ibq VDD ibn_ref
Xq 0 HI 0 HI ibq EN FORCE INJ VMID vcq vcq VDDQ 0 gc_cp
vcq vcq 0 {vdd/2}
Xbk1 ibk1 VDD ibn_ref
Xbk2 ibk2 VDD ibn_ref
Xk1 HI 0 0 HI ibk1 ENL FORCE INJ VMID vk1 vk1 VDD 0 gc_cp
Xk2 0 HI HI 0 ibk2 ENL FORCE INJ VMID vk2 vk2 VDD 0 gc_cp
vk1 vk1 0 0.22
vk2 vk2 0 {vtop}

.control
* the transient first: its first point is the operating point of every DC figure
tran 1p 1.3n
meas tran qa integ i(vta) from=100p to=1.3n
meas tran qb integ i(vtb) from=100p to=1.3n
meas tran qc integ i(vtc) from=100p to=1.3n
let q_up_fc = 1e15*qa
let q_dn_fc = -1e15*qb
let q_mm_pct = 200*(q_up_fc-q_dn_fc)/(q_up_fc+q_dn_fc)
let q_both_fc = 1e15*qc
let q_both_pct = 200*q_both_fc/(q_up_fc+q_dn_fc)
print q_up_fc q_dn_fc q_mm_pct q_both_fc q_both_pct
let iup1 = i(v1u)[0]
let idn1 = -i(v1d)[0]
let iup2 = i(vsu)[0]
let idn2 = -i(vsd)[0]
let iup3 = i(v3u)[0]
let idn3 = -i(v3d)[0]
let iup_ua_022 = 1e6*iup1
let idn_ua_022 = 1e6*idn1
let mm_pct_022 = 200*(iup1-idn1)/(iup1+idn1)
let iup_ua_035 = 1e6*iup2
let idn_ua_035 = 1e6*idn2
let mm_pct_035 = 200*(iup2-idn2)/(iup2+idn2)
let iup_ua_top = 1e6*iup3
let idn_ua_top = 1e6*idn3
let mm_pct_top = 200*(iup3-idn3)/(iup3+idn3)
let vtop_v = v(v3u)[0]
let leak_en_low_na_022 = 1e9*abs(i(vl1)[0])
let leak_en_low_na_top = 1e9*abs(i(vl2)[0])
let force_err_mv = 1e3*(v(vcf)[0]-v(VMID)[0])
let force_ron_kohm = 1e-3*(v(vcr)[0]-v(VMID)[0])/1e-6
let cp_power_uw = -1e6*i(vddp)[0]*v(VDDP)[0]
let cp_power_mdll_uw = -1e6*i(vddq)[0]*v(VDDQ)[0]
let rbyp_ohm_022 = (v(vy1)[0]-v(vz1)[0])/1e-6
let rbyp_ohm_035 = (v(vy2)[0]-v(vz2)[0])/1e-6
let rbyp_ohm_top = (v(vy3)[0]-v(vz3)[0])/1e-6
let leak_mdll_en_low_na_022 = 1e9*abs(i(vk1)[0])
let leak_mdll_en_low_na_top = 1e9*abs(i(vk2)[0])
let idle_mdll_na = 1e9*i(vcq)[0]
let idle_na = 1e9*i(vcp)[0]
print iup_ua_022 idn_ua_022 mm_pct_022
print iup_ua_035 idn_ua_035 mm_pct_035
print vtop_v iup_ua_top idn_ua_top mm_pct_top
print idle_na leak_en_low_na_022 leak_en_low_na_top force_err_mv force_ron_kohm cp_power_uw
print cp_power_mdll_uw idle_mdll_na leak_mdll_en_low_na_022 leak_mdll_en_low_na_top rbyp_ohm_022 rbyp_ohm_035 rbyp_ohm_top
* window where |mismatch| <= 3 %: edges from a 2 mV sweep (edge missing -> meas fails, no number)
dc vsu 0.02 0.70 0.002
let mmw = 200*(i(vsu)+i(vsd))/(i(vsu)-i(vsd))
meas dc win_lo_v when mmw=3 fall=1
meas dc win_hi_v when mmw=-3 fall=1
let win_lo_margin_mv = 1e3*(0.22 - win_lo_v)
let win_hi_margin_mv = 1e3*(win_hi_v - v(v3u)[0])
print win_lo_margin_mv win_hi_margin_mv
.endc
.end
