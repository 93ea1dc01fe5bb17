* Behavioural stand-in for the logic's PLL -> MDLL hand-over (gc_lock_det and gc_seq), for the loop
* bench's settling run; never a cell. XSPICE digital. INWIN is sampled on REF's fall (half a reference
* period after the lock window compared the edges); a run of LOCK_COUNT samples in a row sets INJ
* (sticky); a sample out of the window clears the run. RSTB low clears everything.
* The counter is written by benches/loop.py for its LOCK_COUNT (GC_HANDOVER_COUNTER below).
.subckt gc_handover REF INWIN RSTB INJ VDD VSS
.model h_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model h_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.model h_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model h_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model h_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model h_xor d_xor(rise_delay=1e-13 fall_delay=1e-13)
.model h_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
aadc [REF INWIN RSTB] [href hwin hrstb] h_adc
ainvr hrstb hrst h_inv
ainvc href hrefb h_inv
*GC_HANDOVER_COUNTER
adac [hinj] [INJ] h_dac
.ends gc_handover
