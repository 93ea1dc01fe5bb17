char_monitor: duty-cycle monitor blocks (gc_dcm_avg, gc_dcm_ladder, gc_dcm_cmp), characterised apart
* Cost: 128 operating points and one transient of 48 ns at 1 ps max step over ~310 transistors;
* about 5 min a corner (signoff sim, one thread).
* Averager: 8 GHz 50 % clock (10 ps edges), SAMPLE high to 18 ns (track), low after (hold to 48 ns).
*   avg_duty_pct   mean VAVG/VDD over 16-18 ns (should read 50)
*   avg_ripple_pct peak-to-peak VAVG over 16-18 ns, % of VDD (budget 0.1)
*   avg_settle_ns  last time VAVG is below (final - 0.1 % VDD) while tracking (budget 10)
*   avg_hold_pct   held VAVG at 19 ns minus tracked mean, % VDD (sample-switch injection + ripple)
*   avg_droop_pct  VAVG(47 ns) - VAVG(19 ns), % VDD (a SAR of 2 x 7 steps at 2 ns takes 28 ns)
* Ladder: operating point at each code 0..127 (bits altered between op runs); ideal tap
*   VREF = VDD x (0.30 + (code + 0.5) x 0.003125).  lad_code0_pct, lad_code127_pct, lad_step_pct (mean),
*   lad_step_min_pct, lad_step_max_pct, lad_err_pct (worst |VREF - ideal|, % VDD).
*   In the transient the code steps 0 -> 127 at 10 ns and 63 -> 64 (every bit toggles) at 30 ns;
*   lad_settle_big_ps and lad_settle_mid_ps: time to within 0.1 step (0.22 mV at tt) of the final value.
* Comparator: CK 1 GHz (rises at 0.5 + k ns); INN = VDD/2, INP ramps through INN; one decision a ns.
*   xc0/xc1 nominal, SWAP 0/1: ramp +-2.4 mV over 48 ns (0.1 mV a decision): cmp_thr0_mv, cmp_thr1_mv
*   = INP - INN at the first decision that reads 1, less half a ramp step (resolution 0.1 mV).
*   xc2/xc3 the same with MPA's delvtrand = +15 mV (one sigma of mismatch), ramp +-24 mV (1 mV a
*   decision): cmp_plant_thr0_mv, cmp_plant_thr1_mv flip sign with SWAP; cmp_plant_mean_mv is what
*   the mean of the two orders keeps (resolution 1 mV).  cmp_tdec_ps: CK to OUT at the threshold (xc0).
* Power: lad_power_uw (ladder), cmp_power_uw (one comparator at 1 GHz CK), avg_power_uw (clock into R1).
.options method=trap rshunt=1e12
.param per=125p
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd}
vddc VDDC 0 {vdd}
vddx VDDX 0 {vdd}
* ---- averager ----
vclk CLK 0 pulse(0 {vdd} 0 10p 10p {0.5*per-10p} {per})
vsmp SAMPLE 0 pwl(0 {vdd} 18n {vdd} 18.02n 0)
xavg CLK SAMPLE VAVG VDDA 0 gc_dcm_avg
* ---- ladder ----
* code bits as 0/1 sources scaled to VDD (DC: altered per code; transient: 0 -> 127 -> 63 -> 64)
vb0 b0 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb1 b1 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb2 b2 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb3 b3 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb4 b4 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb5 b5 0 dc 0 pwl(0 0 10n 0 10.01n 1 30n 1 30.01n 0)
vb6 b6 0 dc 0 pwl(0 0 10n 0 10.01n 1 20n 1 20.01n 0 30n 0 30.01n 1)
BD0 D0 0 V = {vdd}*v(b0)
BD1 D1 0 V = {vdd}*v(b1)
BD2 D2 0 V = {vdd}*v(b2)
BD3 D3 0 V = {vdd}*v(b3)
BD4 D4 0 V = {vdd}*v(b4)
BD5 D5 0 V = {vdd}*v(b5)
BD6 D6 0 V = {vdd}*v(b6)
xlad D0 D1 D2 D3 D4 D5 D6 VREF VDDL 0 gc_dcm_ladder
* ---- comparators ----
ibc VDDX VBC 10u
NMBC VBC VBC 0 0 nmos_lvt nfin=2 l=40n  $ stands in for gc_bias VBC (diode, 10 uA); N prefix: decks are not renamed
vck CK 0 pulse(0 {vdd} 0.5n 10p 10p 0.49n 1n)
vsw0 SW0 0 0
vsw1 SW1 0 {vdd}
vinn INN 0 {vdd/2}
vinf INF 0 pwl(0 {vdd/2-2.4m} 48n {vdd/2+2.4m})
vinw INW 0 pwl(0 {vdd/2-24m} 48n {vdd/2+24m})
xc0 INF INN SW0 CK OUT0 VBC VDDC 0 gc_dcm_cmp
xc1 INF INN SW1 CK OUT1 VBC VDDX 0 gc_dcm_cmp
xc2 INW INN SW0 CK OUT2 VBC VDDX 0 gc_dcm_cmp
xc3 INW INN SW1 CK OUT3 VBC VDDX 0 gc_dcm_cmp
.control
* ladder: operating point at each code 0..127 (vectors kept in the const plot across op runs)
let lad = vector(128)
let kk = 0
while kk < 128
  let c0 = floor(const.kk) - 2*floor(const.kk/2)
  let c1 = floor(const.kk/2) - 2*floor(const.kk/4)
  let c2 = floor(const.kk/4) - 2*floor(const.kk/8)
  let c3 = floor(const.kk/8) - 2*floor(const.kk/16)
  let c4 = floor(const.kk/16) - 2*floor(const.kk/32)
  let c5 = floor(const.kk/32) - 2*floor(const.kk/64)
  let c6 = floor(const.kk/64) - 2*floor(const.kk/128)
  alter vb0 dc = $&c0
  alter vb1 dc = $&c1
  alter vb2 dc = $&c2
  alter vb3 dc = $&c3
  alter vb4 dc = $&c4
  alter vb5 dc = $&c5
  alter vb6 dc = $&c6
  op
  let const.lad[const.kk] = v(vref)/v(vddl)*100
  let const.kk = const.kk + 1
end
let vr = const.lad
let ideal = 30 + (vector(128) + 0.5)*0.3125
let lad_code0_pct = vr[0]
let lad_code127_pct = vr[127]
let st = vr[1,127] - vr[0,126]
let lad_step_pct = mean(st)
let lad_step_min_pct = vecmin(st)
let lad_step_max_pct = vecmax(st)
let lad_err_pct = vecmax(abs(vr - ideal))
print lad_code0_pct lad_code127_pct lad_step_pct lad_step_min_pct lad_step_max_pct lad_err_pct
* planted threshold offset on xc2, xc3 (signoff names the cell's MPA n.xc2.nmpa)
alter @n.xc2.nmpa[delvtrand] = 0.015
alter @n.xc3.nmpa[delvtrand] = 0.015
tran 1p 48n
let vd = v(vddl)[0]
* averager
meas tran vtrk avg v(vavg) from=16n to=18n
meas tran vtmax max v(vavg) from=16n to=18n
meas tran vtmin min v(vavg) from=16n to=18n
let avg_duty_pct = vtrk/vd*100
let avg_ripple_pct = (vtmax - vtmin)/vd*100
let vlow = vtrk - 0.001*vd
meas tran tset when v(vavg)=vlow cross=last from=0 to=17.9n
let avg_settle_ns = tset*1e9
meas tran vh1 find v(vavg) at=19n
meas tran vh2 find v(vavg) at=47n
let avg_hold_pct = (vh1 - vtrk)/vd*100
let avg_droop_pct = (vh2 - vh1)/vd*100
print avg_duty_pct avg_ripple_pct avg_settle_ns avg_hold_pct avg_droop_pct
* ladder settling
meas tran vr127 find v(vref) at=19.9n
let vb = vr127 - 0.1*0.003125*vd
meas tran tsb when v(vref)=vb cross=last from=10n to=19.9n
let lad_settle_big_ps = (tsb - 10n)*1e12
meas tran vr64 find v(vref) at=39.9n
let vm = vr64 - 0.1*0.003125*vd
meas tran tsm when v(vref)=vm cross=last from=30n to=39.9n
let lad_settle_mid_ps = (tsm - 30n)*1e12
print lad_settle_big_ps lad_settle_mid_ps
* comparator thresholds: first decision reading 1 (CK edge k at 0.5 + k ns); OUT before the first
* decision is the latch's start-up state, so the rise is looked for from 0.9 ns on
let hv = vd/2
meas tran to0 when v(out0)=hv rise=1 from=0.9n
meas tran to1 when v(out1)=hv rise=1 from=0.9n
meas tran to2 when v(out2)=hv rise=1 from=0.9n
meas tran to3 when v(out3)=hv rise=1 from=0.9n
let k0 = floor(to0*1e9 - 0.5)
let k1 = floor(to1*1e9 - 0.5)
let k2 = floor(to2*1e9 - 0.5)
let k3 = floor(to3*1e9 - 0.5)
let cmp_thr0_mv = -2.4 + 0.1*(k0 + 0.5) - 0.05
let cmp_thr1_mv = -2.4 + 0.1*(k1 + 0.5) - 0.05
let cmp_plant_thr0_mv = -24 + 1*(k2 + 0.5) - 0.5
let cmp_plant_thr1_mv = -24 + 1*(k3 + 0.5) - 0.5
let cmp_plant_mean_mv = (cmp_plant_thr0_mv + cmp_plant_thr1_mv)/2
let cmp_tdec_ps = (to0 - (k0 + 0.5)*1n)*1e12
print cmp_thr0_mv cmp_thr1_mv cmp_plant_thr0_mv cmp_plant_thr1_mv cmp_plant_mean_mv cmp_tdec_ps
* power
meas tran il avg i(vddl) from=1n to=47n
meas tran ic avg i(vddc) from=1n to=47n
let pclk = -v(clk)*i(vclk)
meas tran pa avg pclk from=1n to=17n
let lad_power_uw = -il*vd*1e6
let cmp_power_uw = -ic*vd*1e6
let avg_power_uw = pa*1e6
print lad_power_uw cmp_power_uw avg_power_uw
.endc
.end
