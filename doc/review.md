# Review table

Each finding of the plan's design review (D1–D12), where the project tests it, and what that test
printed. Figures name their run: bench, corner, point, and the commit of the run (RUN below is the
sign-off run recorded in the README's results table). "Not built" rows wait for the issue named.

| # | finding (short) | where it is tested | what it printed |
|---|---|---|---|
| D1 | SEL a whole period wide leaves a runt or a late edge at each injection | gc_div8: SEL from −Tr/4 to +Tr/4 around the replaced edge, edges taken from CKQ, INJ_EN latched away from the window; WIN one period for FB. `char_div8` measures the windows; the loop bench prints `ring_cycles_per_ref_min/max` (= 8) and `inj_period_diff_ps` (≤ 2 ps) | loop, tt, 500 MHz (481b69c): 8 ring cycles per reference period; injected period against the others 2.00 ps (ff 500 MHz 0.12 ps): at the 2 ps target. char_div8: SEL −45/+76 ps around the replaced edge at tt, no runt |
| D2 | the PFD aligns its own pins, not the mux inputs | gc_refbuf: REFG through a replica of a tap and of the PFD's FB gate; the loop bench prints `align_ps` at the stage-1 mux A/B inputs (the lock rows) and `align_pfd_ps` at the PFD pins | loop, tt, 500 MHz (481b69c): align at the mux 0.33 ps, at the PFD pins 0.76 ps. The first transistor loop held the mux 5.9 ps off while the PFD read the same: the injected edge's slew (failures F8); fixed by a replica delay cell in gc_refbuf. Residual at other points: lock row in signoff/pending |
| D3 | ring range short once the mux and the real loads are in | osc bench: every band at both window ends with all tap loads, at −40 and 125 °C at each corner; prints `fmin_ghz`, `fmax_ghz`, `overlap_pct`, `vctl_3g5_v`, `vctl_4g5_v` | osc, 6 points (481b69c): fmin 1.32–2.80 GHz (≤ 3.5), fmax 5.41–8.35 GHz (≥ 4.5), overlap ≥ 66.5 % (≥ 10; plan 40); VCTL for 3.5 / 4.5 GHz 0.360 / 0.354 V at tt 125 °C |
| D4 | a 40–60 % ladder clips one input order | gc_dcm_ladder 30–70 % at 7 bits; monitor bench reads 44/50/56 % at 7 and 9 GHz, seeds 1–6, and fails an end code | monitor, seeds 1–6 (481b69c): read error 0.156 % tt, 0.156 % ss, 0.25 % ff (≤ 1 %); no read hit an end code; the planted fault (a patch that reads one order only) is not built: `fault_monitor_one_order` in signoff/pending. Sign-off run of b6c472b (SAR transients at a 2 ps step, L13): the same 0.156 / 0.156 / 0.25 %, every code as at 1 ps |
| D5 | FREQ_OK compared with 8·W | logic (gc_selftest) | not built (logic issue); `rtl_gc_selftest` in signoff/pending |
| D6 | band search returns one side; 44 % of each gap unreachable at 10 % overlap | overlap measured by osc (`overlap_pct`); the loop bench tries the band nearest 8·fref and steps bands while the VCTL for 8·fref lies outside the window; RTL and model not built | osc overlap ≥ 66.5 % at every point; the loop bench stepped no band at tt (band 6 at 500 MHz); logic bench and model cold lock: `rtl_gc_band_search`, `gerbera:spec:cold_lock` in signoff/pending |
| D7 | LOL during acquisition; lock window below the sampler's setup | gc_lockwin τ from six slvt stages; `char_lockwin` prints the effective window per corner; the project's row `lockwin_window` holds it in 25–55 ps (second review, case 2) | char_lockwin (481b69c): 35 ps tt, 47 ps ss, 28 ps ff; LOL arming is logic, not built (`rtl_gc_lock_det`) |
| D8 | a starved ring's delay goes as C·VDD/I: |s| ≈ 1 | gc_bias makes VBP rise faster than VDD; the supply bench prints `s_ring` of the free-running ring (VCTL held) and `pj_pp_ps` under the 10 mV 100 MHz ripple | supply (481b69c): s_ring 0.22 at tt (437.5 MHz), 0.58 at ss; pj_pp 15.7 / 11.6 ps at tt, 11.9 / 16.9 ps at ff (≤ 45); at ss the output lost a pulse under ripple (signoff/pending). |s| ≤ 0.3 holds at tt only (char_ring design runs: 0.54 ss 125 °C, 0.42 ff −40 °C) |
| D9 | run time never budgeted | each bench states simulated time × step × runs in its header and prints cost_wall_s, cost_sim_ns; the README's bench cost table is measured | loop, tt, 500 MHz (481b69c): 20 ns of the whole IP in closed loop 294 s on a loaded machine; loop runs 1,110–1,774 s each |
| D10 | 16 codes cannot give ±8 % in ≤ 0.75 % steps; a fixed delay step grows 9/7 from 7 to 9 GHz | gc_doubler: 5-bit trim by switched capacitance behind 4 kΩ on the Q side; `char_doubler` prints duty at codes 0, 16, 31 at 3.5 and 4.5 GHz | char_doubler (design run before aef42bd): code 0 / 31 move duty −4.95 / +4.84 % at 3.5 GHz and −6.40 / +6.20 % at 4.5 GHz (tt); steps 0.24–0.48 %. The step is an RC delay, not a share of Tr, so the range is short of ±8 % (duty_trimmed pending) |
| D11 | a 20 % band on the output step misses a 2× gain error | model_check | not built (model issue); `gerbera:spec:model_agrees` and `fault_model_icp_double` in signoff/pending |
| D12 | 35 MHz worst case leaves no margin for Icp and −40 °C | gc_lpf sized for about 10 MHz PLL-mode crossover at tt from the measured ring gain | model bench not built: `gerbera:spec:loop_bw` in signoff/pending; hand calculation from the measured ring gain: PLL-mode crossover about 10 MHz at tt, MDLL-mode about 0.6 MHz (gc_lpf header) |

Figures of the D rows above are the first landing's (481b69c). The sign-off run of this issue
(f0f6577, clean clone) printed for them: D1 eight ring cycles per reference period at every loop
point that ran, stage-1 period pattern 0.95–3.75 ps (`pattern_ps`, which replaces the one-period
`inj_period_diff_ps`); D2 align at the mux 1.16 / 1.82 ps at tt 437.5 / 500 MHz, 3.1–10.5 ps at ss;
D3 osc fmin 1.34–2.82 GHz, fmax 5.52–8.61 GHz, overlap ≥ 68.0 % at the six points; D5, D6, D7, D10
the logic bench's cases (27 of 27 pass: FREQ_OK at 8·fref and at ±3 %, cold starts at the range
ends and band boundaries, LOL only once armed, trim end codes); D8 supply |s| 0.030–0.23 at the
judged corners, pk-pk 5.1–17.6 ps; D9 the README's cost table; D11 and D12 the model benches
stopped on the merged blocks (doc/failures.md M8, M9). After their repair (e01037b, design runs at
each corner; the sign-off run of b6c472b printed the same figures): D11 model_check step_err 14.1 % tt,
21.07 % ss (missed), 10.7 % ff. With the pump deck driven by the PFD's own pulses (8f0ec2e, M11;
design runs of model and model_check at each corner; the sign-off run of 953c221 the same): D11 step_err 12.4 % tt, 9.52 % ss, 6.26 % ff
(met), and the D11 pytest rejects the model with its Icp doubled on the tt, ss and ff cases; D12
worst crossover over both modes, fref and R, C ±20 %: 23.9 MHz tt, 19.3 ss, 32.3 ff (≤ 40), PLL
margin, least over those points, 24.5° / 36.4° / 23.3°, where the crossover is lowest, near the filter's zero
(pending `pll_margin_spread`).

## Review of the first landing (R1–R9) and of the revised plan (R10–R17)

Figures name their run. "Design run" is a `signoff sim` of the bench on the helper branch named
(cp, bias, inj, loop, sys) before the merge into this issue's integration commit; "sign-off run" is
the whole run of the integration commit (README, results), whose figures replace the design runs
where both exist.

| # | finding (short) | where it is tested | what it printed |
|---|---|---|---|
| R1 | MDLL gain g = 0.0077 a cycle | gc_cp: a second, 300 µA pump into C1's node VZ while INJ_EN (the PLL pump off); `char_cp_mdll` measures its pulses, the gc_lpf header derives g = 8 K_T I_M/(C1+C2) from them and char_ring's K_T; the model bench prints the MDLL roots; the loop bench prints `settle_g` | char_cp_mdll / char_ring design runs (branch cp, bef0921): g 0.116 tt, 0.069 ss, 0.164 ff; roots 0.881/0.025 tt, 0.929/0.024 ss, 0.833/0.020 ff; MDLL crossover 8.1–10.4 MHz tt, 4.8–6.2 ss, 11.4–14.7 ff. Model bench (e01037b, design runs): worst MDLL crossover 16.4 MHz tt (g 0.216, roots 0.784 and about 0), 8.5 ss (g 0.100, root 0.900), 29.5 ff (g 0.421, root 0.579); largest |root| at any point 0.988 / 0.984 / 0.978. g at ss is under the 0.08 aim (tt is the design point, R16). `settle_g` does not measure g (L6, pending `loop_settle_g`) Sign-off run of 953c221 (the pump deck driven by the PFD's own pulses, M11): MDLL Icp 317 / 242 / 444 µA, worst MDLL crossover 17.7 MHz tt (g 0.233), 9.3 ss (g 0.109), 32.3 ff (g 0.460, 437.5 MHz, band 14, R, C −20 %): over the 30 MHz aim at ff (row loop_bw ≤ 40 met; pending `r16_mdll_bw_ff`); PLL margin at least 24.5° / 36.4° / 23.3° against ≥ 55° (pending `pll_margin_spread`) |
| R2 | the loop bench started where lock would be | loop bench run 1 (settling run: behavioural ring and divider fitted at the corner, transistor bias, reference buffer, PFD, pump, filter, lock window; preset band, VCTL at VMID, REF Tr/4 ahead; hand-over after LOCK_COUNT = 32 INWIN cycles from rtl/gc_pkg.sv), then run 2 (whole IP, 16 periods) | loop design run tt 500 MHz on the merged blocks (5b28ddb): hand-over at period 69, settled one period later, align 0.64 ps, drift 0.26 ps. ss 562.5 MHz (7a25fc4, old pump): no hand-over in 80 periods (L5). Every point: sign-off run |
| R3 | the period after each injection 11.5 ps long at ss | loop bench `pattern_ps` (worst stage-1 period against the mean of the eight); the rig `inject` (make rig) at the PFD-zero VCTL | inject design runs: tt 562.5 MHz 5.69 ps before, 2.34 ps after (mux dummies, stage-4 replica: I4); tt 437.5 MHz 1.48 ps; ss 562.5 MHz 11.8 ps, not settled (I7, open). loop whole-IP run tt 500 MHz (5b28ddb) 3.20 ps. Every point: sign-off run |
| R4 | aligned at the PFD is not aligned at stage 1 | gc_refbuf: REFP/REFN are a replica of stage 4 (cell, tap load, mux, cell); gc_inj_mux dummies keep each input's load when its gate is off; loop bench prints align at the mux and at the PFD pins | inject tt 562.5 MHz: align at the mux 1.05 ps with the PFD error at 0.03 ps; the mux-B load step that made one period short: 5.71 ps before, 0.00/0.08/−0.05 ps tt/ss/ff after (dev deck, I4) |
| R5 | end check to 6 printed digits | gcsim.end_reached: the end within one `.tran` max step; tests/test_gcsim.py | pytest: the rounded-low case that the old comparison refused passes, a run stopped one step short and a missing echo fail (8 tests, in CI) |
| R6 | lost pulse and |s| 0.58 at ss | gc_bias: VBP from a Vgs/R reference sink minus a resistor-set injector, settled in 1.3–3.4 ns; supply bench prints `s_ring` and `pj_pp_ps`; char_ring prints `abs_s_ring` | root cause: VBP settled in about 4 ns, so the bench held the VCTL of a slower ring and every injection absorbed Tr/4 (F9). char_ring (43cae4f): |s| 0.078 tt, 0.163 ss, 0.178 ff. Supply design runs: 9.5/8.6 ps tt, 18.2/86.6 ps ss, 6.7/11.9 ps ff at 437.5/562.5 MHz; ss 562.5 MHz misses (SEL timing, F13). |s| at the other temperature ends is not held (+3.13 ff 125 °C: F14, pending) |
| R7 | plots and char decks carry machine paths | doc/plots.py titles name bench, corner, point and commit; char_div8, char_pfd, char_lockwin include no file (signoff supplies the cells) | read: `grep -rn /work` over benches/, doc/, spice/ finds nothing |
| R8 | monitor.py had its own runner | benches/monitor.py runs every deck through gcsim.Runner | monitor design run tt (7a25fc4 tree): read_err_pct 0.156 % through the shared runner |
| R9 | the trim spans ±5 % at 3.5 GHz | the doubler bench (next issue) | not built: duty rows pending |
| R10 | R's kick makes a larger pump oscillate | the MDLL pump charges VZ directly and a gate shorts R while INJ_EN (R bypass 0.70–0.95 kΩ tt); the model holds the remaining R term (g_p) | model bench tt (aae5b96): g_p 6e-7 of g, MDLL roots 0.788 and about 0, largest |root| at any point 0.987; settling run tt: per-cycle error after the hand-over −3.92, +1.61, −0.80, +0.53, +0.02 ps (the alternation is the injection's transient, L6) |
| R11 | SEL driven by 3-fin inverters into 256 fins | gc_div8: three-stage matched tapers into the real load (512 fins with the mux dummies), window from CK's low phase delayed about Tr/4; char_div8 loads SEL with a real gc_inj_mux and stage-1 cell at 3.5, 4, 4.5 and 6 GHz; the loop bench prints `sel_open_ps`, `sel_close_ps` | char_div8 (ea7b9aa/86b593b/aebfac9): SEL 10–90 % rise 9.75 ps tt, 13.5 ps ss, 7.6 ps ff (was 69/95 ps); half-supply points at 4 GHz −61.9/+55.2 ps tt, −42.1/+69.9 ss, −74.8/+45.5 ff against ±62.5; at ss 4.5 GHz −28.2 ps against −55.6 (pending `r11_sel_points`) |
| R12 | pump balance rests on thresholds (−70 … +78 %) | MDLL pump balanced at its own dump node by a resistor-loaded amplifier (no replica); `cp_mismatch` bench, seeds 1–8 of delvtrand N(0, 15 mV) on every gc_cp device | cp_mismatch design runs (bef0921): old PLL pump Iup/Idn −36 … +78 % tt; MDLL pair offset at 0.35 V −3.5 … +3.2 ps tt, −1.9 … +4.0 ss, −8.3 … +4.4 ff; at VZ = 0.22 V one seed in 8 at tt and three at ff lose the balance (−26 to −55 ps; pending `r12_window_bottom`) |
| R13 | VMID 100 k/100 k: FORCE τ 0.59 µs | gc_bias: class-AB VMID follower; gc_cp: FORCE gates on VCTL and on VZ; `char_force` (gc_bias, gc_cp, gc_lpf, from 0 V and 0.48 V); gc_pkg FORCE_SETTLE = 40 REF cycles ≥ 5 measured τ | char_force (43cae4f): to ±5 mV in 11.0/8.5 ns tt, 19.5/17.9 ns ss, 5.9/3.6 ns ff; τ 5.3–6.7 ns tt, 10.4–12.5 ns ss, 2.2–3.3 ns ff; VCTL − VMID at 0.1 µs ±0.008 mV ss |
| R14 | an honest loop bench cannot fit the run caps | two runs a point (R2); model_check the full transistor settle | cost: loop 41–53 min a run, model_check 27–31 min a corner, the whole `.ci/run` 108 min (sign-off run of b6c472b, clean clone), over the 20-minute cap and the 90-minute plan (pending `cost_loop`, `cost_model_check`); the monitor halved by a 2 ps SAR step with every code unchanged (L13); sign-off run of 953c221: loop 38–55 min a run, model_check 46–50 min, `.ci/run` 7,010 s (L14); char_cp's transient at 1 ps (fd5a2b9) takes the faults' char_cp runs from 3.8–7.2 to 1.2–3.2 min |
| R15 | a flow fault of 10× period is never caught | the flow issue | not built (flow rows pending) |
| R16 | g = 0.19 at tt fails 30 MHz at ff | g at tt 0.116 | model bench (e01037b, design runs): worst bandwidth over both modes, fref and R, C ±20 %: 22.8 MHz tt (PLL mode, 550 MHz, R +20 %, C −20 %), 18.3 ss, 29.5 ff (MDLL mode, 437.5 MHz, R, C −20 %), under 30 MHz at every corner; sign-off run of 953c221 (the model's pump from the PFD's own pulses, M11): 23.9 MHz tt (PLL mode), 19.3 ss, 32.3 ff (MDLL mode, g 0.460): ff now over the 30 MHz aim (pending `r16_mdll_bw_ff`) |
| R17 | the divider keeps an illegal cycle; re-search never pulses RSTB | gc_div8 flop 1 computes Q0·(Q2 + /Q3) (all 16 states checked); char_div8 starts two dividers in illegal states; gc_seq pulses RSTB on every BAND_SEARCH entry; logic bench case with the divider stand-in started illegal | char_div8: from 0100 the legal cycle in 5 CK periods, from 1010 in 4, at tt, ss and ff; logic bench (f0f6577 tree): the illegal-start and upset-in-READY cases pass (27 of 27 cases) |
