* Behavioural stand-in for gc_lockwin (same ports): each edge sampled by the other delayed 25 ps.
.subckt gc_lockwin REFG FBG INWIN VDD VSS
.model w_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model w_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.model w_ff d_dff(clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=1e-12 fall_delay=1e-12)
.model w_dly d_buffer(rise_delay=25e-12 fall_delay=25e-12)
.model w_and d_and(rise_delay=1e-12 fall_delay=1e-12)
aadc [REFG FBG] [dr df] w_adc
adr dr drd w_dly
adf df dfd w_dly
af1 dr dfd nul nul a ab w_ff
af2 df drd nul nul b bb w_ff
aw [a b] w w_and
adac [w] [INWIN] w_dac
.ends gc_lockwin
