* Behavioural stand-in for gc_pfd (same ports), XSPICE digital: FBG = FB and WIN; two flops with D high,
* reset 20 ps after both are set.
.subckt gc_pfd REFG FB WIN UP UPB DN DNB FBG VDD VSS
.model p_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model p_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.model p_ff d_dff(clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=1e-12 fall_delay=1e-12)
.model p_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model p_rst d_and(rise_delay=20e-12 fall_delay=2e-12)
.model p_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
aadc [REFG FB WIN VDD] [dref dfb dwin one] p_adc
afb [dfb dwin] dfbg p_and
aup one dref nul rst qup qupb p_ff
adn one dfbg nul rst qdn qdnb p_ff
arst [qup qdn] rst p_rst
adac [qup qupb qdn qdnb dfbg] [UP UPB DN DNB FBG] p_dac
.ends gc_pfd
