# Review table

Each finding of the plan's design review (D1–D12), where the project tests it, and what that test
printed. Figures name their run: bench, corner, point, and the commit of the run (RUN below is the
sign-off run recorded in the README's results table). "Not built" rows wait for the issue named.

| # | finding (short) | where it is tested | what it printed |
|---|---|---|---|
| D1 | SEL a whole period wide leaves a runt or a late edge at each injection | gc_div8: SEL from −Tr/4 to +Tr/4 around the replaced edge, edges taken from CKQ, INJ_EN latched away from the window; WIN one period for FB. `char_div8` measures the windows; the loop bench prints `ring_cycles_per_ref_min/max` (= 8) and `inj_period_diff_ps` (≤ 2 ps) | loop, tt, 500 MHz (481b69c): 8 ring cycles per reference period; injected period against the others 2.00 ps (ff 500 MHz 0.12 ps): at the 2 ps target. char_div8: SEL −45/+76 ps around the replaced edge at tt, no runt |
| D2 | the PFD aligns its own pins, not the mux inputs | gc_refbuf: REFG through a replica of a tap and of the PFD's FB gate; the loop bench prints `align_ps` at the stage-1 mux A/B inputs (the lock rows) and `align_pfd_ps` at the PFD pins | loop, tt, 500 MHz (481b69c): align at the mux 0.33 ps, at the PFD pins 0.76 ps. The first transistor loop held the mux 5.9 ps off while the PFD read the same: the injected edge's slew (failures F8); fixed by a replica delay cell in gc_refbuf. Residual at other points: lock row in signoff/pending |
| D3 | ring range short once the mux and the real loads are in | osc bench: every band at both window ends with all tap loads, at −40 and 125 °C at each corner; prints `fmin_ghz`, `fmax_ghz`, `overlap_pct`, `vctl_3g5_v`, `vctl_4g5_v` | osc, 6 points (481b69c): fmin 1.32–2.80 GHz (≤ 3.5), fmax 5.41–8.35 GHz (≥ 4.5), overlap ≥ 66.5 % (≥ 10; plan 40); VCTL for 3.5 / 4.5 GHz 0.360 / 0.354 V at tt 125 °C |
| D4 | a 40–60 % ladder clips one input order | gc_dcm_ladder 30–70 % at 7 bits; monitor bench reads 44/50/56 % at 7 and 9 GHz, seeds 1–6, and fails an end code | monitor, seeds 1–6 (481b69c): read error 0.156 % tt, 0.156 % ss, 0.25 % ff (≤ 1 %); no read hit an end code; the planted fault (a patch that reads one order only) is not built: `fault_monitor_one_order` in signoff/pending |
| D5 | FREQ_OK compared with 8·W | logic (gc_selftest) | not built (logic issue); `rtl_gc_selftest` in signoff/pending |
| D6 | band search returns one side; 44 % of each gap unreachable at 10 % overlap | overlap measured by osc (`overlap_pct`); the loop bench tries the band nearest 8·fref and steps bands while the VCTL for 8·fref lies outside the window; RTL and model not built | osc overlap ≥ 66.5 % at every point; the loop bench stepped no band at tt (band 6 at 500 MHz); logic bench and model cold lock: `rtl_gc_band_search`, `gerbera:spec:cold_lock` in signoff/pending |
| D7 | LOL during acquisition; lock window below the sampler's setup | gc_lockwin τ from six slvt stages; `char_lockwin` prints the effective window per corner; the project's row `lockwin_window` holds it in 25–55 ps (second review, case 2) | char_lockwin (481b69c): 35 ps tt, 47 ps ss, 28 ps ff; LOL arming is logic, not built (`rtl_gc_lock_det`) |
| D8 | a starved ring's delay goes as C·VDD/I: |s| ≈ 1 | gc_bias makes VBP rise faster than VDD; the supply bench prints `s_ring` of the free-running ring (VCTL held) and `pj_pp_ps` under the 10 mV 100 MHz ripple | supply (481b69c): s_ring 0.22 at tt (437.5 MHz), 0.58 at ss; pj_pp 15.7 / 11.6 ps at tt, 11.9 / 16.9 ps at ff (≤ 45); at ss the output lost a pulse under ripple (signoff/pending). |s| ≤ 0.3 holds at tt only (char_ring design runs: 0.54 ss 125 °C, 0.42 ff −40 °C) |
| D9 | run time never budgeted | each bench states simulated time × step × runs in its header and prints cost_wall_s, cost_sim_ns; the README's bench cost table is measured | loop, tt, 500 MHz (481b69c): 20 ns of the whole IP in closed loop 294 s on a loaded machine; loop runs 1,110–1,774 s each |
| D10 | 16 codes cannot give ±8 % in ≤ 0.75 % steps; a fixed delay step grows 9/7 from 7 to 9 GHz | gc_doubler: 5-bit trim by switched capacitance behind 4 kΩ on the Q side; `char_doubler` prints duty at codes 0, 16, 31 at 3.5 and 4.5 GHz | char_doubler (design run before aef42bd): code 0 / 31 move duty −4.95 / +4.84 % at 3.5 GHz and −6.40 / +6.20 % at 4.5 GHz (tt); steps 0.24–0.48 %. The step is an RC delay, not a share of Tr, so the range is short of ±8 % (duty_trimmed pending) |
| D11 | a 20 % band on the output step misses a 2× gain error | model_check | not built (model issue); `gerbera:spec:model_agrees` and `fault_model_icp_double` in signoff/pending |
| D12 | 35 MHz worst case leaves no margin for Icp and −40 °C | gc_lpf sized for about 10 MHz PLL-mode crossover at tt from the measured ring gain | model bench not built: `gerbera:spec:loop_bw` in signoff/pending; hand calculation from the measured ring gain: PLL-mode crossover about 10 MHz at tt, MDLL-mode about 0.6 MHz (gc_lpf header) |
