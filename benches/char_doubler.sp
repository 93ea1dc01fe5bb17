char_doubler: gc_doubler + gc_outbuf with ideal quadrature ring phases through gc_tap
* Ring nodes o1p/o1n (stage 1 = I) and o3p/o3n (stage 3 = Q, Tr/4 later) are ideal tanh-shaped
* waves (20-80 % edge 0.107 Tr) into the real gc_tap cells, so the doubler pins see a real
* driver. gc_outbuf drives 15 fF. Separate supplies: taps, doubler, buffer.
* Runs: every TRIM code 0..31 at 3.5 and 4.5 GHz, mid code at 4.0 GHz, mid code with Q 1 ps late
* at 3.5 and 4.5 GHz: 69 runs x 2.0 ns at 0.5 ps max step (about 3.5 min at tt, one thread).
* Duty at Y over 4 output cycles after 1.0 ns (VDD/2 crossings); power over the same 4 cycles.
* Prints name = number; any failed measure prints char_doubler_failed = 1 and exits 1.
.options method=trap rshunt=1e12
.param fr=4.0g code=16 skew=0 ash=2
.param tq={0.25/fr+skew}
vdd_t VDDT 0 {vdd}
vdd_d VDDD 0 {vdd}
vdd_b VDDB 0 {vdd}
Bo1p o1p 0 V = {vdd/2}*(1+tanh({ash}*sin(2*pi*{fr}*time))/tanh({ash}))
Bo1n o1n 0 V = {vdd/2}*(1-tanh({ash}*sin(2*pi*{fr}*time))/tanh({ash}))
Bo3p o3p 0 V = {vdd/2}*(1+tanh({ash}*sin(2*pi*{fr}*(time-{tq})))/tanh({ash}))
Bo3n o3n 0 V = {vdd/2}*(1-tanh({ash}*sin(2*pi*{fr}*(time-{tq})))/tanh({ash}))
xt1 o1p o1n tip tin VDDT 0 gc_tap
xt3 o3p o3n tqp tqn VDDT 0 gc_tap
* ammeters: charge into each doubler pin gives its input capacitance
vmip tip IP 0
vmin tin IN 0
vmqp tqp QP 0
vmqn tqn QN 0
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*floor(code/16)}
xd IP IN QP QN T0 T1 T2 T3 T4 OUT VDDD 0 gc_doubler
xb OUT Y VDDB 0 gc_outbuf
Cload Y 0 15f
.control
set bad = 0
save v(y) v(out) v(ip) v(in) v(qp) v(qn) v(vddb) i(vdd_d) i(vdd_b) i(vmip) i(vmin) i(vmqp) i(vmqn)
let ncase = 69
let k = 0
while k lt ncase
  if k lt 32
    let fghz = 3.5
    let cd = k
    let sk = 0
  end
  if k ge 32
    let fghz = 4.5
    let cd = k - 32
    let sk = 0
  end
  if k eq 64
    let fghz = 4.0
    let cd = 16
  end
  if k eq 65
    let fghz = 3.5
    let cd = 16
    let sk = 1e-12
  end
  if k eq 66
    let fghz = 4.5
    let cd = 16
    let sk = 1e-12
  end
  if k eq 67
    let fghz = 3.5
    let cd = 16
    let sk = -1e-12
  end
  if k eq 68
    let fghz = 4.5
    let cd = 16
    let sk = -1e-12
  end
  let frv = fghz*1e9
  alterparam fr = $&frv
  alterparam code = $&cd
  alterparam skew = $&sk
  reset
  tran 0.5p 2n 0 0.5p
  let vdv = -1
  meas tran vdv find v(vddb) at=1n
  let vh = vdv/2
  let v20 = 0.2*vdv
  let v80 = 0.8*vdv
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let f4 = -1
  meas tran r1 when v(y)=$&vh rise=1 td=1n
  meas tran r2 when v(y)=$&vh rise=2 td=1n
  meas tran r3 when v(y)=$&vh rise=3 td=1n
  meas tran r4 when v(y)=$&vh rise=4 td=1n
  meas tran r5 when v(y)=$&vh rise=5 td=1n
  meas tran f1 when v(y)=$&vh fall=1 td=$&r1
  meas tran f2 when v(y)=$&vh fall=2 td=$&r1
  meas tran f3 when v(y)=$&vh fall=3 td=$&r1
  meas tran f4 when v(y)=$&vh fall=4 td=$&r1
  let okm = (vdv gt 0) & (r1 gt 0) & (r2 gt r1) & (r3 gt r2) & (r4 gt r3) & (r5 gt r4)
  let okm = okm & (f1 gt r1) & (f1 lt r2) & (f2 lt r3) & (f3 lt r4) & (f4 lt r5)
  if okm eq 0
    set bad = 1
    echo case $&k failed: crossings
  end
  let tout = (r5 - r1)/4
  let duty = 100*((f1-r1)+(f2-r2)+(f3-r3)+(f4-r4))/(r5-r1)
  let dodd = 100*((f1-r1)/(r2-r1)+(f3-r3)/(r4-r3))/2
  let deven = 100*((f2-r2)/(r3-r2)+(f4-r4)/(r5-r4))/2
  let frq = 1/tout/1e9
  echo case $&k f_ring_ghz $&fghz code $&cd skew_ps $&sk f_out_ghz $&frq duty_pct $&duty odd_even_pct $&dodd $&deven
  if k eq 16
    set d35 = "$&duty"
  end
  if k eq 48
    set d45 = "$&duty"
  end
  if k eq 64
    set d40 = "$&duty"
  end
  if k eq 0
    set d35c0 = "$&duty"
  end
  if k eq 31
    set d35c31 = "$&duty"
  end
  if k eq 32
    set d45c0 = "$&duty"
  end
  if k eq 63
    set d45c31 = "$&duty"
  end
  if k eq 65
    set d35sp = "$&duty"
  end
  if k eq 66
    set d45sp = "$&duty"
  end
  if k eq 67
    set d35sm = "$&duty"
  end
  if k eq 68
    set d45sm = "$&duty"
  end
  if k eq 0
    set stmax35 = 0
    set stmin35 = 100
  end
  if k eq 32
    set stmax45 = 0
    set stmin45 = 100
  end
  if k gt 0
    if k lt 32
      let st = duty - $dprev
      if st gt $stmax35
        set stmax35 = "$&st"
      end
      if st lt $stmin35
        set stmin35 = "$&st"
      end
    end
  end
  if k gt 32
    if k lt 64
      let st = duty - $dprev
      if st gt $stmax45
        set stmax45 = "$&st"
      end
      if st lt $stmin45
        set stmin45 = "$&st"
      end
    end
  end
  set dprev = "$&duty"
  if k eq 16
    set fast = 0
  end
  if k eq 16 | k eq 48
    let trr = -1
    let tff = -1
    meas tran trr trig v(y) val=$&v20 rise=1 td=$&f1 targ v(y) val=$&v80 rise=1 td=$&f1
    meas tran tff trig v(y) val=$&v80 fall=1 td=$&r2 targ v(y) val=$&v20 fall=1 td=$&r2
    let pd = -1
    let pb = -1
    meas tran id avg i(vdd_d) from=$&r1 to=$&r5
    meas tran ib avg i(vdd_b) from=$&r1 to=$&r5
    let pd = -1e3*vdv*id
    let pb = -1e3*vdv*ib
    if trr le 0 | tff le 0 | pd le 0 | pb le 0
      set bad = 1
      echo case $&k failed: edge or power
    end
    let trrp = trr*1e12
    let tffp = tff*1e12
    if k eq 16
      set e35r = "$&trrp"
      set e35f = "$&tffp"
      set p35d = "$&pd"
      set p35b = "$&pb"
    end
    if k eq 48
      set e45r = "$&trrp"
      set e45f = "$&tffp"
      set p45d = "$&pd"
      set p45b = "$&pb"
    end
  end
  if k eq 64
    let tr4 = 0.25/frv
    let ci = vector(4)
    let ri = -1
    meas tran ri when v(ip)=$&vh rise=1 td=1n
    let ta = ri - tr4
    let tb = ri + tr4
    meas tran qa integ i(vmip) from=$&ta to=$&tb
    meas tran qb integ i(vmin) from=$&ta to=$&tb
    let ri = -1
    meas tran ri when v(qp)=$&vh rise=1 td=1n
    let ta = ri - tr4
    let tb = ri + tr4
    meas tran qc integ i(vmqp) from=$&ta to=$&tb
    meas tran qd integ i(vmqn) from=$&ta to=$&tb
    if ri le 0
      set bad = 1
      echo input charge failed
    end
    let cip = abs(qa)/vdv*1e15
    let cin = abs(qb)/vdv*1e15
    let cqp = abs(qc)/vdv*1e15
    let cqn = abs(qd)/vdv*1e15
    set cip = "$&cip"
    set cin = "$&cin"
    set cqp = "$&cqp"
    set cqn = "$&cqn"
  end
  destroy all
  let k = k + 1
end
if $bad eq 1
  echo char_doubler_failed = 1
  quit 1
end
echo duty_mid_35_pct = $d35
echo duty_mid_40_pct = $d40
echo duty_mid_45_pct = $d45
echo duty_code0_35_pct = $d35c0
echo duty_code31_35_pct = $d35c31
echo duty_code0_45_pct = $d45c0
echo duty_code31_45_pct = $d45c31
echo step_max_35_pct = $stmax35
echo step_min_35_pct = $stmin35
echo step_max_45_pct = $stmax45
echo step_min_45_pct = $stmin45
let s35 = ($d35sp - $d35sm)/2
let s45 = ($d45sp - $d45sm)/2
echo skew_sens_35_pct_per_ps = $&s35
echo skew_sens_45_pct_per_ps = $&s45
echo edge_rise_45_ps = $e45r
echo edge_fall_45_ps = $e45f
echo edge_rise_35_ps = $e35r
echo edge_fall_35_ps = $e35f
echo power_doubler_45_mw = $p45d
echo power_outbuf_45_mw = $p45b
echo power_doubler_35_mw = $p35d
echo power_outbuf_35_mw = $p35b
echo cin_ip_ff = $cip
echo cin_in_ff = $cin
echo cin_qp_ff = $cqp
echo cin_qn_ff = $cqn
quit 0
.endc
.end
