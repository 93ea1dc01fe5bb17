char_force: FORCE settles the loop filter (VCTL and C1's node VZ) to VMID; gc_bias settling and power
* gc_bias, gc_cp and gc_lpf as gerbera_top connects them (design review R13). Two copies: the filter
* starts from 0 V (a) and from 0.48 V (b), held there by .ic for the operating point only; FORCE rises
* at 1 ns (20 ps edge) and stays high, as the band search holds it. EN high, INJ_EN low, UP and DN idle.
* A third gc_bias (c) is enabled at 1 ns to show the bias settling (VBP, IBN, VMID to 1 mV of their end).
* Prints, for each start: VCTL - VMID at 50 ns, 0.1, 0.3 and 0.5 us after FORCE (mV); the settling
* time of VCTL and of VZ to VMID +-5 mV (ns); the time constant of the last approach, from the times the
* error passes 20 mV and 5 mV, tau = dt / ln 4 (ns); and the bias's power at rest (uW, gc_bias alone)
* and its settling time from EN (ns).
* Cost: 0.6 us at 20 ps max step, about 150 transistors: well under a minute a corner.
.options method=trap rshunt=1e12 chgtol=1e-16
.param tf = 1n
vdd   VDD  0 {vdd}
vddb  VDDB 0 {vdd}
vfo   FORCE 0 pwl(0 0 1n 0 1.02n {vdd})
ven   EN   0 {vdd}
vlo   LO   0 0
vhi   HI   0 {vdd}

* (a) filter from 0 V
Xba EN IBNa VBPa VBCa VMIDa VDD 0 gc_bias
Xca LO HI LO HI IBNa EN FORCE LO VMIDa VCTLa VZa VDD 0 gc_cp
Xfa VCTLa VZa 0 gc_lpf
* (b) filter from 0.48 V
Xbb EN IBNb VBPb VBCb VMIDb VDD 0 gc_bias
Xcb LO HI LO HI IBNb EN FORCE LO VMIDb VCTLb VZb VDD 0 gc_cp
Xfb VCTLb VZb 0 gc_lpf
.ic v(VCTLa)=0 v(VZa)=0 v(VCTLb)=0.48 v(VZb)=0.48

* (c) gc_bias alone, enabled at 1 ns, on its own supply (its power)
vbe  ENC 0 pwl(0 0 1n 0 1.02n {vdd})
Xbc ENC IBNc VBPc VBCc VMIDc VDDB 0 gc_bias
Cvbp VBPc VDDB 5f   $ the heads' gate load is in the ring; here only a little wire
.tran 20p 601n 0 20p
.control
run
let ea = v(vctla) - v(vmida)
let eb = v(vctlb) - v(vmidb)
let za = v(vza) - v(vmida)
let zb = v(vzb) - v(vmidb)
let aea = abs(ea)
let aeb = abs(eb)
let aza = abs(za)
let azb = abs(zb)
meas tran m_ea_50ns find ea at=51n
meas tran m_ea_100ns find ea at=101n
meas tran m_ea_300ns find ea at=301n
meas tran m_ea_500ns find ea at=501n
meas tran m_eb_50ns find eb at=51n
meas tran m_eb_100ns find eb at=101n
meas tran m_eb_300ns find eb at=301n
meas tran m_eb_500ns find eb at=501n
meas tran m_za_50ns find za at=51n
meas tran m_zb_50ns find zb at=51n
* settling: the last time the error leaves the +-5 mV band, from FORCE's edge
meas tran ta5 when aea=5m fall=last
meas tran tb5 when aeb=5m fall=last
meas tran tza5 when aza=5m fall=last
meas tran tzb5 when azb=5m fall=last
meas tran ta20 when aea=20m fall=last
meas tran tb20 when aeb=20m fall=last
meas tran tza20 when aza=20m fall=last
meas tran tzb20 when azb=20m fall=last
let settle_a_ns = (ta5 - 1n) * 1e9
let settle_b_ns = (tb5 - 1n) * 1e9
let settle_za_ns = (tza5 - 1n) * 1e9
let settle_zb_ns = (tzb5 - 1n) * 1e9
let tau_a_ns = (ta5 - ta20) / ln(4) * 1e9
let tau_b_ns = (tb5 - tb20) / ln(4) * 1e9
let tau_za_ns = (tza5 - tza20) / ln(4) * 1e9
let tau_zb_ns = (tzb5 - tzb20) / ln(4) * 1e9
let ea_50ns_mv = m_ea_50ns * 1e3
let ea_100ns_mv = m_ea_100ns * 1e3
let ea_300ns_mv = m_ea_300ns * 1e3
let ea_500ns_mv = m_ea_500ns * 1e3
let eb_50ns_mv = m_eb_50ns * 1e3
let eb_100ns_mv = m_eb_100ns * 1e3
let eb_300ns_mv = m_eb_300ns * 1e3
let eb_500ns_mv = m_eb_500ns * 1e3
let za_50ns_mv = m_za_50ns * 1e3
let zb_50ns_mv = m_zb_50ns * 1e3
meas tran vmid_v find v(vmida) at=600n
meas tran m_vdd find v(vdd) at=600n
let vmid_err_mv = (vmid_v - m_vdd / 2) * 1e3
* the bias: power at rest, and the settling of VBP, IBN and VMID after EN (to 1 mV of their end values)
let pb = -i(vddb) * v(vddb)
meas tran pbias avg pb from=500n to=600n
let dvbp = abs(v(vbpc) - v(vbpc)[length(v(vbpc)) - 1])
let dibn = abs(v(ibnc) - v(ibnc)[length(v(ibnc)) - 1])
let dvmid = abs(v(vmidc) - v(vmidc)[length(v(vmidc)) - 1])
meas tran tsvbp when dvbp=1m fall=last
meas tran tsibn when dibn=1m fall=last
meas tran tsvmid when dvmid=1m fall=last
let bias_power_uw = pbias * 1e6
let settle_vbp_ns = (tsvbp - 1n) * 1e9
let settle_ibn_ns = (tsibn - 1n) * 1e9
let settle_vmid_ns = (tsvmid - 1n) * 1e9
print ea_50ns_mv ea_100ns_mv ea_300ns_mv ea_500ns_mv eb_50ns_mv eb_100ns_mv eb_300ns_mv eb_500ns_mv
print za_50ns_mv zb_50ns_mv settle_a_ns settle_b_ns settle_za_ns settle_zb_ns
print tau_a_ns tau_b_ns tau_za_ns tau_zb_ns vmid_err_mv bias_power_uw settle_vbp_ns settle_ibn_ns settle_vmid_ns
.endc
.end
