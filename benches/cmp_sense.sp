cmp_sense: CMP's sense through gc_monitor (gc_bias's VBC, as gerbera_top wires them) in both SWAP orders
* The averager's input is held at a level through 1 kohm (SAMPLE high, so VAVG tracks it): xa 10 mV above
* the ladder tap of code 64, xb 10 mV below it (the nominal comparator's threshold is within 0.1 mV of
* zero in both orders, char_monitor). CMPCK 1 GHz rises at 5.5 + k ns; SWAP is low for decisions k = 0..3
* and high for k = 4..7 (it rises at 9.2 ns, while CK is low). CMP is read 0.4 ns after each rise.
*   a_k, b_k (k = 0..7): CMP of xa and xb after decision k, 1 or 0
*   a_order0, a_order1, b_order0, b_order1: the last decision of each order
*   tap_mv, vavg_a_mv, vavg_b_mv: the tap and the two held averages at the last decision, mV
* Cost: one 13.5 ns transient over two monitors and gc_bias, a few seconds a corner.
.options method=trap rshunt=1e12
.include $ROOT/spice/gc_monitor.sp
vdd VDD 0 {vdd}
xbias VDD IBN VBP VBC VMID VDD 0 gc_bias
* ladder code 64: D6 high, the rest low
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0
vd4 D4 0 0
vd5 D5 0 0
vd6 D6 0 {vdd}
vsmp SAMPLE 0 {vdd}
vsw SWAP 0 pwl(0 0 9.2n 0 9.22n {vdd})
vck CMPCK 0 pulse(0 {vdd} 5.5n 10p 10p 0.49n 1n)
* the tap of code 64 is VDD (0.30 + 0.40 x 64.5/128)
vla LA 0 {vdd*(0.30 + 0.40*64.5/128) + 0.010}
vlb LB 0 {vdd*(0.30 + 0.40*64.5/128) - 0.010}
rla LA CA 1k
rlb LB CB 1k
xa CA SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CMPCK CMPA VBC VDD 0 gc_monitor
xb CB SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CMPCK CMPB VBC VDD 0 gc_monitor
.control
tran 1p 13.5n 0 2p
let hv = v(vdd)[0]/2
meas tran va0 find v(cmpa) at=5.9n
meas tran va1 find v(cmpa) at=6.9n
meas tran va2 find v(cmpa) at=7.9n
meas tran va3 find v(cmpa) at=8.9n
meas tran va4 find v(cmpa) at=9.9n
meas tran va5 find v(cmpa) at=10.9n
meas tran va6 find v(cmpa) at=11.9n
meas tran va7 find v(cmpa) at=12.9n
meas tran vb0 find v(cmpb) at=5.9n
meas tran vb1 find v(cmpb) at=6.9n
meas tran vb2 find v(cmpb) at=7.9n
meas tran vb3 find v(cmpb) at=8.9n
meas tran vb4 find v(cmpb) at=9.9n
meas tran vb5 find v(cmpb) at=10.9n
meas tran vb6 find v(cmpb) at=11.9n
meas tran vb7 find v(cmpb) at=12.9n
let a_0 = va0 gt hv
let a_1 = va1 gt hv
let a_2 = va2 gt hv
let a_3 = va3 gt hv
let a_4 = va4 gt hv
let a_5 = va5 gt hv
let a_6 = va6 gt hv
let a_7 = va7 gt hv
let b_0 = vb0 gt hv
let b_1 = vb1 gt hv
let b_2 = vb2 gt hv
let b_3 = vb3 gt hv
let b_4 = vb4 gt hv
let b_5 = vb5 gt hv
let b_6 = vb6 gt hv
let b_7 = vb7 gt hv
let a_order0 = a_3
let a_order1 = a_7
let b_order0 = b_3
let b_order1 = b_7
meas tran vtap find v(xa.vref) at=12.5n
meas tran vavga find v(xa.vavg) at=12.5n
meas tran vavgb find v(xb.vavg) at=12.5n
let tap_mv = vtap*1000
let vavg_a_mv = vavga*1000
let vavg_b_mv = vavgb*1000
print a_0 a_1 a_2 a_3 a_4 a_5 a_6 a_7
print b_0 b_1 b_2 b_3 b_4 b_5 b_6 b_7
print a_order0 a_order1 b_order0 b_order1
print tap_mv vavg_a_mv vavg_b_mv
.endc
.end
