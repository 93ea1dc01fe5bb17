char_pfd: gc_pfd transfer (UP-DN width vs skew), minimum pulse, power, WIN gating
* Cost: 8.6 ns simulated at 1 ps max step, one run (about 30 s at tt, signoff sim). Power: the device under test (VDDP) only.
* Sweep: 13 cycles of 0.4 ns, FB rise = REF rise + s0 (s0 in ps below); FB a 125 ps pulse (gated T4N), WIN high.
* The skew judged is s, measured at the flop clock pins (REFG and FBG), since REFG comes from gc_refbuf through the replica gate.
* Then 1 cycle at 500 MHz with FB a 4 GHz clock and WIN a 250 ps window (power), then one cycle with WIN low.
* Loads: 1 fF on UP UPB DN DNB (charge-pump switch gates), 1 fF on FBG and REFG (lock window).
.options method=trap rshunt=1e12
* uic: ngspice's plain operating point of the kit flops' latch loops fails (tt, ff: timestep too small)
* or stops at a mid-rail latch state (ss); the run starts from 0 V (power-up) instead and the first
* 2 cycles are not judged (the whole-IP decks use optran and need no uic).
VDD VDD 0 {vdd}
VREF REF 0 pwl(0.000000n 0 0.200000n 0 0.210000n {vdd} 0.410000n {vdd} 0.420000n 0 0.600000n 0 0.610000n {vdd} 0.810000n {vdd} 0.820000n 0 1.000000n 0 1.010000n {vdd} 1.210000n {vdd} 1.220000n 0 1.400000n 0 1.410000n {vdd} 1.610000n {vdd} 1.620000n 0 1.800000n 0 1.810000n {vdd} 2.010000n {vdd} 2.020000n 0 2.200000n 0 2.210000n {vdd} 2.410000n {vdd} 2.420000n 0 2.600000n 0 2.610000n {vdd} 2.810000n {vdd} 2.820000n 0 3.000000n 0 3.010000n {vdd} 3.210000n {vdd} 3.220000n 0 3.400000n 0 3.410000n {vdd} 3.610000n {vdd} 3.620000n 0 3.800000n 0 3.810000n {vdd} 4.010000n {vdd} 4.020000n 0 4.200000n 0 4.210000n {vdd} 4.410000n {vdd} 4.420000n 0 4.600000n 0 4.610000n {vdd} 4.810000n {vdd} 4.820000n 0 5.000000n 0 5.010000n {vdd} 5.210000n {vdd} 5.220000n 0 5.400000n 0 5.410000n {vdd} 6.410000n {vdd} 6.420000n 0 7.400000n 0 7.410000n {vdd} 8.410000n {vdd} 8.420000n 0)
* REF side gate: a second gc_pfd used only for its FB gate (WIN high), as gc_refbuf's replica gate does,
* so REFG and FBG reach the flops with the same edge shape and load.
XR VDD REF VDD RU RUB RD RDB REFG VDD 0 gc_pfd
* load twin on FBG: a third gc_pfd clocked by FBG, so FBG and REFG carry the same load
XF FBG 0 0 FU FUB FD FDB FFG VDD 0 gc_pfd
VFB FB 0 pwl(0.000000n 0 0.200000n 0 0.210000n {vdd} 0.335000n {vdd} 0.345000n 0 0.600000n 0 0.610000n {vdd} 0.735000n {vdd} 0.745000n 0 0.970000n 0 0.980000n {vdd} 1.105000n {vdd} 1.115000n 0 1.390000n 0 1.400000n {vdd} 1.525000n {vdd} 1.535000n 0 1.795000n 0 1.805000n {vdd} 1.930000n {vdd} 1.940000n 0 2.198000n 0 2.208000n {vdd} 2.333000n {vdd} 2.343000n 0 2.599000n 0 2.609000n {vdd} 2.734000n {vdd} 2.744000n 0 3.000000n 0 3.010000n {vdd} 3.135000n {vdd} 3.145000n 0 3.401000n 0 3.411000n {vdd} 3.536000n {vdd} 3.546000n 0 3.802000n 0 3.812000n {vdd} 3.937000n {vdd} 3.947000n 0 4.205000n 0 4.215000n {vdd} 4.340000n {vdd} 4.350000n 0 4.610000n 0 4.620000n {vdd} 4.745000n {vdd} 4.755000n 0 5.030000n 0 5.040000n {vdd} 5.165000n {vdd} 5.175000n 0 5.150000n 0 5.160000n {vdd} 5.285000n {vdd} 5.295000n 0 5.400000n 0 5.410000n {vdd} 5.535000n {vdd} 5.545000n 0 5.650000n 0 5.660000n {vdd} 5.785000n {vdd} 5.795000n 0 5.900000n 0 5.910000n {vdd} 6.035000n {vdd} 6.045000n 0 6.150000n 0 6.160000n {vdd} 6.285000n {vdd} 6.295000n 0 6.400000n 0 6.410000n {vdd} 6.535000n {vdd} 6.545000n 0 6.650000n 0 6.660000n {vdd} 6.785000n {vdd} 6.795000n 0 6.900000n 0 6.910000n {vdd} 7.035000n {vdd} 7.045000n 0 7.150000n 0 7.160000n {vdd} 7.285000n {vdd} 7.295000n 0 7.420000n 0 7.430000n {vdd} 7.555000n {vdd} 7.565000n 0)
VWIN WIN 0 pwl(0.000000n {vdd} 5.300000n {vdd} 5.310000n 0 5.275000n 0 5.285000n {vdd} 5.535000n {vdd} 5.545000n 0)
VDDP VDDP 0 {vdd}
XP REFG FB WIN UP UPB DN DNB FBG VDDP 0 gc_pfd
CUP UP 0 1f
CUPB UPB 0 1f
CDN DN 0 1f
CDNB DNB 0 1f
CFBG FBG 0 1f
CREFG REFG 0 1f
.tran 1p 8.600000n uic
.control
run
let h = 0.5*v(vdd)[0]
let n = 13
let sk = vector(n)
let sk[0] = 0
let sk[1] = 0
let sk[2] = -30
let sk[3] = -10
let sk[4] = -5
let sk[5] = -2
let sk[6] = -1
let sk[7] = 0
let sk[8] = 1
let sk[9] = 2
let sk[10] = 5
let sk[11] = 10
let sk[12] = 30
let upw = vector(n)
let dnw = vector(n)
let k = 2
while k < n
  let tk = 2e-10 + k*4e-10 - 80e-12
  let wu = -1
  let wd = -1
  meas tran wu trig v(up) val=$&h td=$&tk rise=1 targ v(up) val=$&h td=$&tk fall=1
  meas tran wd trig v(dn) val=$&h td=$&tk rise=1 targ v(dn) val=$&h td=$&tk fall=1
  meas tran tr1 when v(refg)=$&h rise=1 td=$&tk
  meas tran tf1 when v(fbg)=$&h rise=1 td=$&tk
  let sk[k] = (tf1-tr1)*1e12
  let upw[k] = wu*1e12
  let dnw[k] = wd*1e12
  let k = k + 1
end
* s re-measured at the flop clocks: FBG minus REFG crossing. Expected UP-DN = s; gain = least-squares slope over |s| <= 20 ps
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let m = 0
let errmax = 0
let minw = 1000
let k = 2
while k < n
  let d = upw[k] - dnw[k]
  if abs(sk[k]) < 20.5
    let sx = sx + sk[k]
    let sy = sy + d
    let sxx = sxx + sk[k]*sk[k]
    let sxy = sxy + sk[k]*d
    let m = m + 1
    let e = abs(d - sk[k])
    if e > errmax
      let errmax = e
    end
  end
  if upw[k] < minw
    let minw = upw[k]
  end
  if dnw[k] < minw
    let minw = dnw[k]
  end
  let a1 = sk[k]
  let a2 = upw[k]
  let a3 = dnw[k]
  echo skew $&a1 ps: up $&a2 dn $&a3
  let k = k + 1
end
let gain = (m*sxy - sx*sy)/(m*sxx - sx*sx)
let off = (sy - gain*sx)/m
meas tran iavg avg i(vddp) from=5.400000n to=7.400000n
let pw = -iavg*v(vdd)[0]*1e3
meas tran dnblk max v(dn) from=7.350000n to=8.600000n
let blocked = 0
if dnblk < h
  let blocked = 1
end
meas tran tgfb trig v(fb) val=$&h rise=3 targ v(fbg) val=$&h rise=3
let tg = tgfb*1e12
echo pfd_fbgate_ps = $&tg
* complementary outputs: UP rise vs UPB fall at the s = +30 ps cycle, DN rise vs DNB fall at s = -30 ps
let tkp = 2e-10 + 12*4e-10 - 80e-12
let tkn = 2e-10 + 2*4e-10 - 80e-12
meas tran tu1 when v(up)=$&h rise=1 td=tkp
meas tran tu2 when v(upb)=$&h fall=1 td=tkp
meas tran td1 when v(dn)=$&h rise=1 td=tkn
meas tran td2 when v(dnb)=$&h fall=1 td=tkn
let upsk = (tu2-tu1)*1e12
let dnsk = (td2-td1)*1e12
echo pfd_upb_skew_ps = $&upsk
echo pfd_dnb_skew_ps = $&dnsk
echo pfd_gain = $&gain
echo pfd_offset_ps = $&off
echo pfd_lin_err_ps = $&errmax
echo pfd_min_pulse_ps = $&minw
echo pfd_power_mw = $&pw
echo pfd_win_blocks = $&blocked
.endc
.end
