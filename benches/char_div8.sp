char_div8: gc_div8 windows (SEL, WIN vs the replaced CK edge), DIV, power; 4 GHz, then 6 GHz
* Cost: 13 ns + 8 ns simulated at 1 ps max step (two runs, about 1 min at tt).
* uic: both runs start from 0 V (power-up); ngspice's operating point of the dynamic (TSPC) counter
* fails at ff with NaN on every node.
* CK = T4N and CKQ = T2N come from two gc_tap cells fed by ideal 15 ps ramps; CKQ leads CK by Tr/4.
* Extra load on each tap output: 0.3 fF (gc_pfd's FB-gate pin on T4N; its twin on T2N is inside gc_div8).
* RSTB low for the first 0.5 ns (clock running). INJ_EN edges at 2.55, 6.32, 8.07, 11.46 ns: arbitrary
* phases against the window; a runt shows as a SEL pulse narrower than the others.
* Loads: SEL, SELB 2 fF (stage-1 mux select), WIN 0.5 fF (FB gate pin B), DIV 1 fF.
* Figures: edges relative to the CK (T4N) rise inside the window (the replaced edge), ps; pulses counted
* from 0.6 to 12.5 ns (4 GHz run; expected: 6 WIN, 3 or 4 SEL of equal width, see the INJ_EN edges),
* and from 0.6 to 7.5 ns at 6 GHz. Min/max over all pulses: a runt shows as a narrow width.
* Power: gc_div8 alone (its own supply VDDD), 9 to 11 ns (one DIV period, INJ_EN high).
.include /work/main/spice/gc_tap.sp
.include /work/main/spice/gc_div8.sp
.options method=trap rshunt=1e12
.param fck=4e9
.param tq={0.25/fck}
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
V4P c4p 0 pulse(0 {vdd} {200p+tq} 15p 15p {0.5/fck-15p} {1/fck})
V4N c4n 0 pulse({vdd} 0 {200p+tq} 15p 15p {0.5/fck-15p} {1/fck})
V2P c2p 0 pulse(0 {vdd} 200p 15p 15p {0.5/fck-15p} {1/fck})
V2N c2n 0 pulse({vdd} 0 200p 15p 15p {0.5/fck-15p} {1/fck})
XT4 c4p c4n T4P T4N VDD 0 gc_tap
XT2 c2p c2n T2P T2N VDD 0 gc_tap
CT4 T4N 0 0.3f
CT4P T4P 0 0.3f
CT2P T2P 0 0.3f
VRST RSTB 0 pwl(0 0 0.5n 0 0.52n {vdd})
VINJ INJ_EN 0 pwl(0 0 2.55n 0 2.57n {vdd} 6.32n {vdd} 6.34n 0 8.07n 0 8.09n {vdd} 11.46n {vdd} 11.48n 0)
XD T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDDD 0 gc_div8
CSEL SEL 0 2f
CSELB SELB 0 2f
CWIN WIN 0 0.5f
CDIV DIV 0 1f
.tran 1p 13n uic
.control
run
let h = 0.5*v(vdd)[0]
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
* every WIN pulse: open/close vs the CK (T4N) rise inside it
let wo_min = 1e3
let wo_max = -1e3
let wc_min = 1e3
let wc_max = -1e3
let k = 1
while k le nw
  meas tran ta when v(win)=$&h rise=$&k td=0.6n
  meas tran tb when v(win)=$&h fall=1 td=ta
  meas tran tck when v(t4n)=$&h rise=1 td=ta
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
* every SEL pulse: open/close vs the CK rise inside it, width, SELB crossing skew
let so_min = 1e3
let so_max = -1e3
let sc_min = 1e3
let sc_max = -1e3
let sw_min = 1e3
let sw_max = -1e3
let sk_max = 0
let k = 1
while k le ns
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  meas tran tck when v(t4n)=$&h rise=1 td=ta
  let tsd = ta - 50e-12
  meas tran tsb when v(selb)=$&h fall=1 td=tsd
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  let dwid = (tb-ta)*1e12
  let dsk = abs(tsb-ta)*1e12
  echo sel pulse $&k at $&ta s: open $&dop close $&dcl width $&dwid ps
  if dop lt so_min
    let so_min = dop
  end
  if dop gt so_max
    let so_max = dop
  end
  if dcl lt sc_min
    let sc_min = dcl
  end
  if dcl gt sc_max
    let sc_max = dcl
  end
  if dwid lt sw_min
    let sw_min = dwid
  end
  if dwid gt sw_max
    let sw_max = dwid
  end
  if dsk gt sk_max
    let sk_max = dsk
  end
  let k = k + 1
end
meas tran pa avg i(vddd) from=9n to=11n
let div8_power_mw = -pa*v(vdd)[0]*1e3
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
echo div8_power_mw = $&div8_power_mw
* second run: 6 GHz (Tr = 167 ps), 8 ns
alterparam fck=6e9
reset
tran 1p 8n uic
let h = 0.5*v(vdd)[0]
meas tran e1 when v(div)=$&h rise=3
meas tran e3 when v(div)=$&h rise=4
let div_per6_ps = (e3-e1)*1e12
let gate = (time gt 0.6e-9)*(time lt 7.5e-9)
let nn = length(time)
let wb = (v(win) gt h)*gate
let dw = wb[1,nn-1] - wb[0,nn-2]
let nw6 = mean(dw gt 0.5)*(nn-1)
let sbv = (v(sel) gt h)*gate
let dsv = sbv[1,nn-1] - sbv[0,nn-2]
let ns6 = mean(dsv gt 0.5)*(nn-1)
let wo6 = 1e3
let wc6 = -1e3
let k = 1
while k le nw6
  meas tran ta when v(win)=$&h rise=$&k td=0.6n
  meas tran tb when v(win)=$&h fall=1 td=ta
  meas tran tck when v(t4n)=$&h rise=1 td=ta
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  if dop lt wo6
    let wo6 = dop
  end
  if dcl gt wc6
    let wc6 = dcl
  end
  let k = k + 1
end
let sw6_min = 1e3
let sw6_max = -1e3
let so6 = 1e3
let sc6 = -1e3
let k = 1
while k le ns6
  meas tran ta when v(sel)=$&h rise=$&k td=0.6n
  meas tran tb when v(sel)=$&h fall=1 td=ta
  meas tran tck when v(t4n)=$&h rise=1 td=ta
  let dwid = (tb-ta)*1e12
  let dop = (ta-tck)*1e12
  let dcl = (tb-tck)*1e12
  if dwid lt sw6_min
    let sw6_min = dwid
  end
  if dwid gt sw6_max
    let sw6_max = dwid
  end
  if dop lt so6
    let so6 = dop
  end
  if dcl gt sc6
    let sc6 = dcl
  end
  let k = k + 1
end
echo div_per_6g_ps = $&div_per6_ps
echo win_count_6g = $&nw6
echo win_open_6g_ps = $&wo6
echo win_close_6g_ps = $&wc6
echo sel_count_6g = $&ns6
echo sel_open_6g_ps = $&so6
echo sel_close_6g_ps = $&sc6
echo sel_width_min_6g_ps = $&sw6_min
echo sel_width_max_6g_ps = $&sw6_max
.endc
.end
