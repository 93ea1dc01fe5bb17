char_div8: gc_div8 driving its real load (stage-1 gc_inj_mux and delay cell): SEL/SELB edges and half-supply points against the replaced edge, WIN, DIV, power, recovery from an illegal state
* Cost: 13 ns (4 GHz) + 3.5 ns (4.5 GHz) + 3.5 ns (3.5 GHz) + 4.5 ns (6 GHz) simulated at 1 ps max step.
* uic: every run starts from 0 V (power-up); ngspice's operating point of the dynamic (TSPC) counter
* fails at ff with NaN on every node.
* CK = T4N and CKQ = T2N come from two gc_tap cells fed by ideal 15 ps ramps (c4p/c4n, c2p/c2n);
* CKQ leads CK by Tr/4. Each tap output carries what it carries in gerbera_top: T4N gc_pfd's FB-gate
* pin (a twin NAND2 here); T4P, T2P a dummy of the same.
* SEL/SELB load: the stage-1 gc_inj_mux (four 64-fin gates a polarity) with its B input the ring's
* stage-4 output (BP = c4n, BN = c4p, as o4n/o4p in gc_ring) and its A input the same waveform (so only
* the select's own edges move the mux output), then the stage-1 gc_delay_cell (band 0, VCTL 0.35 V,
* VBP from gc_bias) and its gc_tap.
* The replaced edge: the rising crossing of c4n - c4p (the ring's own edge at the mux B input) inside
* the SEL pulse. sel_open_ps / sel_close_ps: SEL's half-supply points against it, min and max over the
* pulses (target -Tr/4, +Tr/4: -62.5/+62.5 ps at 4 GHz, -55.6/+55.6 at 4.5 GHz, -71.4/+71.4 at 3.5 GHz);
* selb_skew_ps: worst |SELB crossing - SEL crossing| at both edges; 10-90 % rise and fall of SEL and SELB.
* Run 1 (4 GHz): RSTB low for the first 0.5 ns (clock running). INJ_EN edges at 2.55, 6.32, 8.07,
* 11.46 ns: arbitrary phases against the window; a runt shows as a SEL pulse narrower than the others
* (pulses counted from 0.6 to 12.5 ns: expected 6 WIN, 3 or 4 SEL of equal width).
* Power: gc_div8 alone (its own supply VDDD, with the select load it drives), 9 to 11 ns (one DIV
* period, INJ_EN high).
* Illegal state (R17): two more gc_div8 on their own taps of the same clocks, RSTB high, start (.ic on
* the counter's flop outputs) in the illegal states Q0..Q3 = 0100 and 1010 (the plain twisted ring's
* second cycle); illegal_cycles_* = CK falls (counter clocks) until the state is last seen illegal;
* a legal state has at most one change of level along Q0 Q1 Q2 Q3.
.options method=trap rshunt=1e12
.param fck=4e9
.param tq={0.25/fck}
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
V4P c4ps 0 pulse(0 {vdd} {200p+tq} 15p 15p {0.5/fck-15p} {1/fck})
V4N c4ns 0 pulse({vdd} 0 {200p+tq} 15p 15p {0.5/fck-15p} {1/fck})
V2P c2ps 0 pulse(0 {vdd} 200p 15p 15p {0.5/fck-15p} {1/fck})
V2N c2ns 0 pulse({vdd} 0 200p 15p 15p {0.5/fck-15p} {1/fck})
* 50 ohm source resistance: at ff an ideal edge into the taps stopped the run (timestep too small on T2N)
R4P c4ps c4p 50
R4N c4ns c4n 50
R2P c2ps c2p 50
R2N c2ns c2n 50
XT4 c4p c4n T4P T4N VDD 0 gc_tap
XT2 c2p c2n T2P T2N VDD 0 gc_tap
* gc_pfd's FB-gate pin on T4N and dummies of it on T4P, T2P (NAND2 2+2 fins, pin B on)
NPg1 g1 T4N VDD VDD pmos_lvt nfin=2 l=20n
NNg1 g1 T4N g1n 0 nmos_lvt nfin=2 l=20n
NNg1b g1n VDD 0 0 nmos_lvt nfin=2 l=20n
NPg2 g2 T4P VDD VDD pmos_lvt nfin=2 l=20n
NNg2 g2 T4P g2n 0 nmos_lvt nfin=2 l=20n
NNg2b g2n VDD 0 0 nmos_lvt nfin=2 l=20n
NPg3 g3 T2P VDD VDD pmos_lvt nfin=2 l=20n
NNg3 g3 T2P g3n 0 nmos_lvt nfin=2 l=20n
NNg3b g3n VDD 0 0 nmos_lvt nfin=2 l=20n
VRST RSTB 0 pwl(0 0 0.5n 0 0.52n {vdd})
.param ti1=2.55n ti2=6.32n ti3=8.07n ti4=11.46n
VINJ INJ_EN 0 pwl(0 0 {ti1} 0 {ti1+20p} {vdd} {ti2} {vdd} {ti2+20p} 0 {ti3} 0 {ti3+20p} {vdd} {ti4} {vdd} {ti4+20p} 0)
XD T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDDD 0 gc_div8
* the select's real load: stage-1 mux, delay cell, tap
xbias VDD IBN VBP VBC VMID VDD 0 gc_bias
XM1 c4n c4p c4n c4p SEL SELB m1p m1n VDD 0 gc_inj_mux
XC1 m1p m1n o1p o1n VCTL VBP 0 0 0 0 VDD 0 gc_delay_cell
XT1 o1p o1n T1P T1N VDD 0 gc_tap
VCTL VCTL 0 0.35
CWIN WIN 0 0.5f
CDIV DIV 0 1f
* illegal-state dividers
XT4I c4p c4n T4PI T4NI VDD 0 gc_tap
XT2I c2p c2n T2PI T2NI VDD 0 gc_tap
XDA T4NI T2NI VDD VDD SELA SELBA WINA DIVA VDD 0 gc_div8
XDB T4NI T2NI VDD VDD SELB2 SELBB WINB DIVB VDD 0 gc_div8
CSA SELA 0 20f
CSBA SELBA 0 20f
CSB SELB2 0 20f
CSBB SELBB 0 20f
* Q0..Q3 = 0100: x0 = Q0 = 0, x1 = /Q1 = 0, x2 = Q2 = 0, x3 = /Q3 = 1; 1010: x0 1, x1 1, x2 1, x3 1
.ic v(xda.x0)=0 v(xda.x1)=0 v(xda.x2)=0 v(xda.x3)={vdd} v(xdb.x0)={vdd} v(xdb.x1)={vdd} v(xdb.x2)={vdd} v(xdb.x3)={vdd}
* each flop's precharged node high (CK low at the start), so the keeper holds the state set above
.ic v(xda.xf0.y)={vdd} v(xda.xf1.y)={vdd} v(xda.xf2.y)={vdd} v(xda.xf3.y)={vdd} v(xdb.xf0.y)={vdd} v(xdb.xf1.y)={vdd} v(xdb.xf2.y)={vdd} v(xdb.xf3.y)={vdd}
.tran 1p 13n uic
.control
run
let h = 0.5*v(vdd)[0]
let vd = v(vdd)[0]
* DIV period and duty (rises 3 and 4)
meas tran d1 when v(div)=$&h rise=3
meas tran d2 when v(div)=$&h fall=1 td=d1
meas tran d3 when v(div)=$&h rise=4
let div_per_ps = (d3-d1)*1e12
let div_duty_pct = 100*(d2-d1)/(d3-d1)
* pulses counted between 0.6 and 12.5 ns from the waveform itself (no search that can fail)
let gate = (time gt 0.6e-9)*(time lt 12.5e-9)
let nn = length(time)
let wb = (v(win) gt h)*gate
let dw = wb[1,nn-1] - wb[0,nn-2]
let nw = mean(dw gt 0.5)*(nn-1)
let sbv = (v(sel) gt h)*gate
let dsv = sbv[1,nn-1] - sbv[0,nn-2]
let ns = mean(dsv gt 0.5)*(nn-1)
* every WIN pulse: open/close vs the replaced edge inside it
let wo_min = 1e3
let wo_max = -1e3
let wc_min = 1e3
let wc_max = -1e3
let k = 1
while k lt nw + 0.5
  meas tran ta when v(win)=$&h rise=$&k td=0.6n
  meas tran tb when v(win)=$&h fall=1 td=ta
  meas tran tck when v(c4n)=$&h rise=1 td=ta
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  if dop lt wo_min
    let wo_min = dop
  end
  if dop gt wo_max
    let wo_max = dop
  end
  if dcl lt wc_min
    let wc_min = dcl
  end
  if dcl gt wc_max
    let wc_max = dcl
  end
  let k = k + 1
end
* every SEL pulse: half-supply points vs the replaced edge, width, SELB skew, 10-90 % edges
let so_min = 1e3
let so_max = -1e3
let sc_min = 1e3
let sc_max = -1e3
let sw_min = 1e3
let sw_max = -1e3
let sk_max = 0
let sr_max = 0
let sf_max = 0
let br_max = 0
let bf_max = 0
let v10 = 0.1*vd
let v90 = 0.9*vd
let k = 1
while k lt ns + 0.5
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  meas tran tck when v(c4n)=$&h rise=1 td=ta
  let t0 = ta - 50e-12
  let t1 = tb - 50e-12
  meas tran tsb when v(selb)=$&h fall=1 td=t0
  meas tran tsc when v(selb)=$&h rise=1 td=t1
  meas tran r1 when v(sel)=$&v10 rise=1 td=t0
  meas tran r2 when v(sel)=$&v90 rise=1 td=t0
  meas tran f1 when v(sel)=$&v90 fall=1 td=t1
  meas tran f2 when v(sel)=$&v10 fall=1 td=t1
  meas tran q1 when v(selb)=$&v90 fall=1 td=t0
  meas tran q2 when v(selb)=$&v10 fall=1 td=t0
  meas tran p1 when v(selb)=$&v10 rise=1 td=t1
  meas tran p2 when v(selb)=$&v90 rise=1 td=t1
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  let dwid = (tb-ta)*1e12
  let dsk = max(abs(tsb-ta), abs(tsc-tb))*1e12
  echo sel pulse $&k at $&ta s: open $&dop close $&dcl width $&dwid ps
  let so_min = min(so_min, dop)
  let so_max = max(so_max, dop)
  let sc_min = min(sc_min, dcl)
  let sc_max = max(sc_max, dcl)
  let sw_min = min(sw_min, dwid)
  let sw_max = max(sw_max, dwid)
  let sk_max = max(sk_max, dsk)
  let sr_max = max(sr_max, (r2-r1)*1e12)
  let sf_max = max(sf_max, (f2-f1)*1e12)
  let bf_max = max(bf_max, (q2-q1)*1e12)
  let br_max = max(br_max, (p2-p1)*1e12)
  let k = k + 1
end
meas tran pa avg i(vddd) from=9n to=11n
let div8_power_mw = -pa*vd*1e3
* illegal-state dividers: last time seen illegal, then CK falls up to it
let qa0 = v(xda.x0) gt h
let qa1 = v(xda.x1) lt h
let qa2 = v(xda.x2) gt h
let qa3 = v(xda.x3) lt h
let illa = ((qa0 ne qa1) + (qa1 ne qa2) + (qa2 ne qa3)) gt 1
let qb0 = v(xdb.x0) gt h
let qb1 = v(xdb.x1) lt h
let qb2 = v(xdb.x2) gt h
let qb3 = v(xdb.x3) lt h
let illb = ((qb0 ne qb1) + (qb1 ne qb2) + (qb2 ne qb3)) gt 1
let tla = vecmax(illa*time)
let tlb = vecmax(illb*time)
let ckh = v(t4ni) gt h
let ckf = (ckh[0,nn-2] - ckh[1,nn-1]) gt 0.5
let tt2 = time[1,nn-1]
let illegal_cycles_0100 = mean(ckf*(tt2 le tla))*(nn-1)
let illegal_cycles_1010 = mean(ckf*(tt2 le tlb))*(nn-1)
let illa0 = illa[0]
let illb0 = illb[0]
let illegal_at_start = illa0 + illb0
* the recovered dividers run the legal cycle: their DIV period from rises 3 and 4
meas tran da1 when v(diva)=$&h rise=3
meas tran da2 when v(diva)=$&h rise=4
meas tran db1 when v(divb)=$&h rise=3
meas tran db2 when v(divb)=$&h rise=4
let div_per_recovered_ps = max(da2-da1, db2-db1)*1e12
echo div_per_ps = $&div_per_ps
echo div_duty_pct = $&div_duty_pct
echo win_count = $&nw
echo win_open_ps = $&wo_min
echo win_open_max_ps = $&wo_max
echo win_close_ps = $&wc_min
echo win_close_max_ps = $&wc_max
echo sel_count = $&ns
echo sel_open_ps = $&so_min
echo sel_open_max_ps = $&so_max
echo sel_close_ps = $&sc_min
echo sel_close_max_ps = $&sc_max
echo sel_width_min_ps = $&sw_min
echo sel_width_max_ps = $&sw_max
echo selb_skew_ps = $&sk_max
echo sel_rise_ps = $&sr_max
echo sel_fall_ps = $&sf_max
echo selb_rise_ps = $&br_max
echo selb_fall_ps = $&bf_max
echo div8_power_mw = $&div8_power_mw
echo illegal_at_start = $&illegal_at_start
echo illegal_cycles_0100 = $&illegal_cycles_0100
echo illegal_cycles_1010 = $&illegal_cycles_1010
echo div_per_recovered_ps = $&div_per_recovered_ps
* runs 2 and 3: the select at 4.5 and 3.5 GHz (INJ_EN from 0.6 ns on; 3.5 ns each)
alterparam ti1=0.6n
alterparam ti2=20n
alterparam ti3=21n
alterparam ti4=22n
alterparam fck=4.5e9
reset
tran 1p 3.5n uic
let h = 0.5*v(vdd)[0]
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v90 = 0.9*vd
let nn = length(time)
let gate = (time gt 0.6e-9)*(time lt 3.3e-9)
let sbv = (v(sel) gt h)*gate
let dsv = sbv[1,nn-1] - sbv[0,nn-2]
let ns45 = mean(dsv gt 0.5)*(nn-1)
let so45_min = 1e3
let so45_max = -1e3
let sc45_min = 1e3
let sc45_max = -1e3
let sk45 = 0
let sr45 = 0
let sf45 = 0
let k = 1
while k lt ns45 + 0.5
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  meas tran tck when v(c4n)=$&h rise=1 td=ta
  let t0 = ta - 50e-12
  let t1 = tb - 50e-12
  meas tran tsb when v(selb)=$&h fall=1 td=t0
  meas tran tsc when v(selb)=$&h rise=1 td=t1
  meas tran r1 when v(sel)=$&v10 rise=1 td=t0
  meas tran r2 when v(sel)=$&v90 rise=1 td=t0
  meas tran f1 when v(sel)=$&v90 fall=1 td=t1
  meas tran f2 when v(sel)=$&v10 fall=1 td=t1
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  let so45_min = min(so45_min, dop)
  let so45_max = max(so45_max, dop)
  let sc45_min = min(sc45_min, dcl)
  let sc45_max = max(sc45_max, dcl)
  let sk45 = max(sk45, max(abs(tsb-ta), abs(tsc-tb))*1e12)
  let sr45 = max(sr45, (r2-r1)*1e12)
  let sf45 = max(sf45, (f2-f1)*1e12)
  let k = k + 1
end
echo sel_count_4g5 = $&ns45
echo sel_open_4g5_ps = $&so45_min
echo sel_open_max_4g5_ps = $&so45_max
echo sel_close_4g5_ps = $&sc45_min
echo sel_close_max_4g5_ps = $&sc45_max
echo selb_skew_4g5_ps = $&sk45
echo sel_rise_4g5_ps = $&sr45
echo sel_fall_4g5_ps = $&sf45
alterparam fck=3.5e9
reset
tran 1p 3.5n uic
let h = 0.5*v(vdd)[0]
let vd = v(vdd)[0]
let nn = length(time)
let gate = (time gt 0.6e-9)*(time lt 3.3e-9)
let sbv = (v(sel) gt h)*gate
let dsv = sbv[1,nn-1] - sbv[0,nn-2]
let ns35 = mean(dsv gt 0.5)*(nn-1)
let so35_min = 1e3
let so35_max = -1e3
let sc35_min = 1e3
let sc35_max = -1e3
let k = 1
while k lt ns35 + 0.5
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  meas tran tck when v(c4n)=$&h rise=1 td=ta
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  let so35_min = min(so35_min, dop)
  let so35_max = max(so35_max, dop)
  let sc35_min = min(sc35_min, dcl)
  let sc35_max = max(sc35_max, dcl)
  let k = k + 1
end
echo sel_count_3g5 = $&ns35
echo sel_open_3g5_ps = $&so35_min
echo sel_open_max_3g5_ps = $&so35_max
echo sel_close_3g5_ps = $&sc35_min
echo sel_close_max_3g5_ps = $&sc35_max
* run 4: 6 GHz (Tr = 167 ps): the counter and windows still work (4.5 ns)
alterparam fck=6e9
reset
tran 1p 4.5n uic
let h = 0.5*v(vdd)[0]
meas tran e1 when v(div)=$&h rise=2
meas tran e3 when v(div)=$&h rise=3
let div_per6_ps = (e3-e1)*1e12
let gate = (time gt 0.6e-9)*(time lt 4.3e-9)
let nn = length(time)
let wb = (v(win) gt h)*gate
let dw = wb[1,nn-1] - wb[0,nn-2]
let nw6 = mean(dw gt 0.5)*(nn-1)
let sbv = (v(sel) gt h)*gate
let dsv = sbv[1,nn-1] - sbv[0,nn-2]
let ns6 = mean(dsv gt 0.5)*(nn-1)
let sw6_min = 1e3
let sw6_max = -1e3
let k = 1
while k lt ns6 + 0.5
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  let dwid = (tb-ta)*1e12
  let sw6_min = min(sw6_min, dwid)
  let sw6_max = max(sw6_max, dwid)
  let k = k + 1
end
echo div_per_6g_ps = $&div_per6_ps
echo win_count_6g = $&nw6
echo sel_count_6g = $&ns6
echo sel_width_min_6g_ps = $&sw6_min
echo sel_width_max_6g_ps = $&sw6_max
.endc
.end
