char_cp_mdll: gc_cp in MDLL mode (INJ_EN high): the 300 uA pump into VZ, pulse charges over the window
* The MDLL pump is balanced at its own dump node, so its currents exist only as pulses: at five VZ
* levels across the window (VCTL = VZ from one source) a pump sees 30 ps and 130 ps single UP and DN
* pulses and UP+DN pairs (ideal pulses, 8 ps edges). Iup and Idn: the 130 ps minus the 30 ps pulse
* charge over 100 ps (the balance loop reacts a little within 100 ps, so these read the magnitude);
* mismatch: the 30 ps single pulses' charges; q_pair: the net charge of a 30 ps pair, and q_pair / I in
* ps, the static offset it leaves; pair_state: the net current while both pulses are on (130 ps pair
* minus 30 ps pair), in % of I. IBN: ideal 10 uA into a diode nmos_lvt nfin=2 l=40n, one per pump.
* Cost: one 5.1 ns transient of 5 gc_cp at 0.25 ps max step, one run a corner.
.options method=trap rshunt=1e12
.param vtop = {vdd-0.22}
vdd   VDD   0 {vdd}
vmid  VMID  0 {vdd/2}
ven   EN    0 {vdd}
vfo   FORCE 0 0
vinj  INJ   0 {vdd}
.subckt ibn_ref IBN VDD
I1  VDD IBN 10u
N1  IBN IBN 0 0 nmos_lvt nfin=2 l=40n   $ N: OSDI device in a deck (signoff renames M only in cells)
.ends
* events: 30 ps UP at 0.3 ns, 30 ps DN at 1.1, 30 ps pair at 1.9, 130 ps UP at 2.7, 130 ps DN at 3.5,
* 130 ps pair at 4.3; stop 5.1 ns
.param tm=8p
vu1 mu1 0 pulse(0 {vdd} 0.3n {tm} {tm} 30p 10n)
vu2 mu2 0 pulse(0 {vdd} 1.9n {tm} {tm} 30p 10n)
vu3 mu3 0 pulse(0 {vdd} 2.7n {tm} {tm} 130p 10n)
vu4 mu4 0 pulse(0 {vdd} 4.3n {tm} {tm} 130p 10n)
vd1 md1 0 pulse(0 {vdd} 1.1n {tm} {tm} 30p 10n)
vd2 md2 0 pulse(0 {vdd} 1.9n {tm} {tm} 30p 10n)
vd3 md3 0 pulse(0 {vdd} 3.5n {tm} {tm} 130p 10n)
vd4 md4 0 pulse(0 {vdd} 4.3n {tm} {tm} 130p 10n)
BMU  MU  0 V = v(mu1)+v(mu2)+v(mu3)+v(mu4)
BMUB MUB 0 V = {vdd}-v(mu1)-v(mu2)-v(mu3)-v(mu4)
BMD  MD  0 V = v(md1)+v(md2)+v(md3)+v(md4)
BMDB MDB 0 V = {vdd}-v(md1)-v(md2)-v(md3)-v(md4)
Xbm1 ibm1 VDD ibn_ref
Xbm2 ibm2 VDD ibn_ref
Xbm3 ibm3 VDD ibn_ref
Xbm4 ibm4 VDD ibn_ref
Xbm5 ibm5 VDD ibn_ref
Xm1 MU MUB MD MDB ibm1 EN FORCE INJ VMID vm1 vm1 VDD 0 gc_cp
Xm2 MU MUB MD MDB ibm2 EN FORCE INJ VMID vm2 vm2 VDD 0 gc_cp
Xm3 MU MUB MD MDB ibm3 EN FORCE INJ VMID vm3 vm3 VDD 0 gc_cp
Xm4 MU MUB MD MDB ibm4 EN FORCE INJ VMID vm4 vm4 VDD 0 gc_cp
Xm5 MU MUB MD MDB ibm5 EN FORCE INJ VMID vm5 vm5 VDD 0 gc_cp
vm1 vm1 0 0.22
vm2 vm2 0 {0.22+0.25*(vtop-0.22)}
vm3 vm3 0 0.35
vm4 vm4 0 {0.22+0.75*(vtop-0.22)}
vm5 vm5 0 {vtop}

.control
tran 0.25p 5.1n
* MDLL: charges per event window (0.1 ns before each event to 0.1 ns before the next)
meas tran m1_u30 integ i(vm1) from=2.00e-10 to=1.00e-09
meas tran m1_d30 integ i(vm1) from=1.00e-09 to=1.80e-09
meas tran m1_p30 integ i(vm1) from=1.80e-09 to=2.60e-09
meas tran m1_u130 integ i(vm1) from=2.60e-09 to=3.40e-09
meas tran m1_d130 integ i(vm1) from=3.40e-09 to=4.20e-09
meas tran m1_p130 integ i(vm1) from=4.20e-09 to=5.10e-09
let mdll_iup_ua_1 = 1e6*(m1_u130-m1_u30)/100e-12
let mdll_idn_ua_1 = -1e6*(m1_d130-m1_d30)/100e-12
let mdll_mm_pct_1 = 200*(m1_u30+m1_d30)/(m1_u30-m1_d30)
let mdll_q_up_fc_1 = 1e15*m1_u30
let mdll_q_dn_fc_1 = -1e15*m1_d30
let mdll_q_pair_fc_1 = 1e15*m1_p30
let mdll_pair_ps_1 = 1e12*m1_p30/((m1_u30-m1_d30)/2/38e-12)
let mdll_pair_state_pct_1 = 100*((m1_p130-m1_p30)/100e-12)/((m1_u30-m1_d30)/2/38e-12)
print mdll_iup_ua_1 mdll_idn_ua_1 mdll_mm_pct_1 mdll_q_up_fc_1 mdll_q_dn_fc_1 mdll_q_pair_fc_1 mdll_pair_ps_1 mdll_pair_state_pct_1
meas tran m2_u30 integ i(vm2) from=2.00e-10 to=1.00e-09
meas tran m2_d30 integ i(vm2) from=1.00e-09 to=1.80e-09
meas tran m2_p30 integ i(vm2) from=1.80e-09 to=2.60e-09
meas tran m2_u130 integ i(vm2) from=2.60e-09 to=3.40e-09
meas tran m2_d130 integ i(vm2) from=3.40e-09 to=4.20e-09
meas tran m2_p130 integ i(vm2) from=4.20e-09 to=5.10e-09
let mdll_iup_ua_2 = 1e6*(m2_u130-m2_u30)/100e-12
let mdll_idn_ua_2 = -1e6*(m2_d130-m2_d30)/100e-12
let mdll_mm_pct_2 = 200*(m2_u30+m2_d30)/(m2_u30-m2_d30)
let mdll_q_up_fc_2 = 1e15*m2_u30
let mdll_q_dn_fc_2 = -1e15*m2_d30
let mdll_q_pair_fc_2 = 1e15*m2_p30
let mdll_pair_ps_2 = 1e12*m2_p30/((m2_u30-m2_d30)/2/38e-12)
let mdll_pair_state_pct_2 = 100*((m2_p130-m2_p30)/100e-12)/((m2_u30-m2_d30)/2/38e-12)
print mdll_iup_ua_2 mdll_idn_ua_2 mdll_mm_pct_2 mdll_q_up_fc_2 mdll_q_dn_fc_2 mdll_q_pair_fc_2 mdll_pair_ps_2 mdll_pair_state_pct_2
meas tran m3_u30 integ i(vm3) from=2.00e-10 to=1.00e-09
meas tran m3_d30 integ i(vm3) from=1.00e-09 to=1.80e-09
meas tran m3_p30 integ i(vm3) from=1.80e-09 to=2.60e-09
meas tran m3_u130 integ i(vm3) from=2.60e-09 to=3.40e-09
meas tran m3_d130 integ i(vm3) from=3.40e-09 to=4.20e-09
meas tran m3_p130 integ i(vm3) from=4.20e-09 to=5.10e-09
let mdll_iup_ua_3 = 1e6*(m3_u130-m3_u30)/100e-12
let mdll_idn_ua_3 = -1e6*(m3_d130-m3_d30)/100e-12
let mdll_mm_pct_3 = 200*(m3_u30+m3_d30)/(m3_u30-m3_d30)
let mdll_q_up_fc_3 = 1e15*m3_u30
let mdll_q_dn_fc_3 = -1e15*m3_d30
let mdll_q_pair_fc_3 = 1e15*m3_p30
let mdll_pair_ps_3 = 1e12*m3_p30/((m3_u30-m3_d30)/2/38e-12)
let mdll_pair_state_pct_3 = 100*((m3_p130-m3_p30)/100e-12)/((m3_u30-m3_d30)/2/38e-12)
print mdll_iup_ua_3 mdll_idn_ua_3 mdll_mm_pct_3 mdll_q_up_fc_3 mdll_q_dn_fc_3 mdll_q_pair_fc_3 mdll_pair_ps_3 mdll_pair_state_pct_3
meas tran m4_u30 integ i(vm4) from=2.00e-10 to=1.00e-09
meas tran m4_d30 integ i(vm4) from=1.00e-09 to=1.80e-09
meas tran m4_p30 integ i(vm4) from=1.80e-09 to=2.60e-09
meas tran m4_u130 integ i(vm4) from=2.60e-09 to=3.40e-09
meas tran m4_d130 integ i(vm4) from=3.40e-09 to=4.20e-09
meas tran m4_p130 integ i(vm4) from=4.20e-09 to=5.10e-09
let mdll_iup_ua_4 = 1e6*(m4_u130-m4_u30)/100e-12
let mdll_idn_ua_4 = -1e6*(m4_d130-m4_d30)/100e-12
let mdll_mm_pct_4 = 200*(m4_u30+m4_d30)/(m4_u30-m4_d30)
let mdll_q_up_fc_4 = 1e15*m4_u30
let mdll_q_dn_fc_4 = -1e15*m4_d30
let mdll_q_pair_fc_4 = 1e15*m4_p30
let mdll_pair_ps_4 = 1e12*m4_p30/((m4_u30-m4_d30)/2/38e-12)
let mdll_pair_state_pct_4 = 100*((m4_p130-m4_p30)/100e-12)/((m4_u30-m4_d30)/2/38e-12)
print mdll_iup_ua_4 mdll_idn_ua_4 mdll_mm_pct_4 mdll_q_up_fc_4 mdll_q_dn_fc_4 mdll_q_pair_fc_4 mdll_pair_ps_4 mdll_pair_state_pct_4
meas tran m5_u30 integ i(vm5) from=2.00e-10 to=1.00e-09
meas tran m5_d30 integ i(vm5) from=1.00e-09 to=1.80e-09
meas tran m5_p30 integ i(vm5) from=1.80e-09 to=2.60e-09
meas tran m5_u130 integ i(vm5) from=2.60e-09 to=3.40e-09
meas tran m5_d130 integ i(vm5) from=3.40e-09 to=4.20e-09
meas tran m5_p130 integ i(vm5) from=4.20e-09 to=5.10e-09
let mdll_iup_ua_5 = 1e6*(m5_u130-m5_u30)/100e-12
let mdll_idn_ua_5 = -1e6*(m5_d130-m5_d30)/100e-12
let mdll_mm_pct_5 = 200*(m5_u30+m5_d30)/(m5_u30-m5_d30)
let mdll_q_up_fc_5 = 1e15*m5_u30
let mdll_q_dn_fc_5 = -1e15*m5_d30
let mdll_q_pair_fc_5 = 1e15*m5_p30
let mdll_pair_ps_5 = 1e12*m5_p30/((m5_u30-m5_d30)/2/38e-12)
let mdll_pair_state_pct_5 = 100*((m5_p130-m5_p30)/100e-12)/((m5_u30-m5_d30)/2/38e-12)
print mdll_iup_ua_5 mdll_idn_ua_5 mdll_mm_pct_5 mdll_q_up_fc_5 mdll_q_dn_fc_5 mdll_q_pair_fc_5 mdll_pair_ps_5 mdll_pair_state_pct_5
let mdll_vz_v_2 = v(vm2)[0]
let mdll_vz_v_4 = v(vm4)[0]
print mdll_vz_v_2 mdll_vz_v_4
.endc
.end
