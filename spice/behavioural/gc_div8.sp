* Behavioural stand-in for gc_div8 (same ports), XSPICE digital. Count on CK rising; WIN = count 7 taken
* on CK falling (one period around the 8th rising edge); SEL = WIN and INJ_EN taken on CKQ rising, gated
* by CKQ high (-Tr/4 to +Tr/4 around that edge); DIV = count bit 2.
.subckt gc_div8 CK CKQ RSTB INJ_EN SEL SELB WIN DIV VDD VSS
.model g_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model g_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8e-12 t_fall=8e-12)
.model g_ff d_dff(clk_delay=3e-12 set_delay=3e-12 reset_delay=3e-12 rise_delay=1e-12 fall_delay=1e-12)
.model g_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model g_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model g_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
aadc [CK CKQ RSTB INJ_EN] [dck dckq drstb dinj] g_adc
ainvr drstb drst g_inv
ainvc dck dckb g_inv
* synchronous 3-bit counter
af0 q0b dck nul drst q0 q0b g_ff
aa01 [q0 q1] c01 g_and
ax1 [q1 q0] n1 g_xor
af1 n1 dck nul drst q1 q1b g_ff
ax2 [q2 c01] n2 g_xor
af2 n2 dck nul drst q2 q2b g_ff
aa7 [c01 q2] is7 g_and
afw is7 dckb nul drst dwin dwinb g_ff
afi dinj dckb nul drst injr injrb g_ff
aas [dwin injr] sd g_and
afs sd dckq nul drst sq sqb g_ff
aasel [sq dckq] dsel g_and
ainvs dsel dselb g_inv
adac [dsel dselb dwin q2] [SEL SELB WIN DIV] g_dac
.ends gc_div8
