Design review
=============

The plan was reviewed before any design work and again after each landing. Each finding below
is a case that breaks the plan or the landed design, with its severity, the fix (or the reason for
none), where it is tested, and what that test printed. Figures name their run: bench, corner,
point and commit. A "design run" is a ``signoff sim`` of one bench on a work branch; a "sign-off run"
is the whole ``.ci/run`` of the commit named. Severity is high where the finding breaks a row of
the specification, medium where it breaks a budget of the plan, and low where it breaks neither.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, and where it is tested
     - what the test printed

   * - D1
     - SEL a whole period wide leaves a runt or a late edge at each injection
     - high
     - gc_div8: SEL from −Tr/4 to +Tr/4 around the replaced edge, edges taken from CKQ, INJ_EN latched away from the window; WIN one period for FB. ``char_div8`` measures the windows; the loop bench prints ``ring_cycles_per_ref_min/max`` (= 8) and ``inj_period_diff_ps`` (≤ 2 ps)
     - loop, tt, 500 MHz (481b69c): 8 ring cycles per reference period; injected period against the others 2.00 ps (ff 500 MHz 0.12 ps): at the 2 ps target. char_div8: SEL −45/+76 ps around the replaced edge at tt, no runt

   * - D2
     - the PFD aligns its own pins, not the mux inputs
     - high
     - gc_refbuf: REFG through a replica of a tap and of the PFD's FB gate; the loop bench prints ``align_ps`` at the stage-1 mux A/B inputs (the lock rows) and ``align_pfd_ps`` at the PFD pins
     - loop, tt, 500 MHz (481b69c): align at the mux 0.33 ps, at the PFD pins 0.76 ps. The first transistor loop held the mux 5.9 ps off while the PFD read the same: the injected edge's slew (failures F8); fixed by a replica delay cell in gc_refbuf. Residual at other points: lock row in signoff/pending

   * - D3
     - ring range short once the mux and the real loads are in
     - high
     - osc bench: every band at both window ends with all tap loads, at −40 and 125 °C at each corner; prints ``fmin_ghz``, ``fmax_ghz``, ``overlap_pct``, ``vctl_3g5_v``, ``vctl_4g5_v``
     - osc, 6 points (481b69c): fmin 1.32–2.80 GHz (≤ 3.5), fmax 5.41–8.35 GHz (≥ 4.5), overlap ≥ 66.5 % (≥ 10; plan 40); VCTL for 3.5 / 4.5 GHz 0.360 / 0.354 V at tt 125 °C

   * - D4
     - a 40–60 % ladder clips one input order
     - medium
     - gc_dcm_ladder 30–70 % at 7 bits; monitor bench reads 44/50/56 % at 7 and 9 GHz, seeds 1–6, and fails an end code; the planted fault ``monitor_swap_mux`` (tests/faults) must fail monitor_accuracy at every corner
     - monitor, seeds 1–6 (481b69c): read error 0.156 % tt, 0.156 % ss, 0.25 % ff (≤ 1 %); no read hit an end code. Sign-off run of b6c472b (SAR transients at a 2 ps step, L13): the same 0.156 / 0.156 / 0.25 %, every code as at 1 ps. The planted fault ``monitor_swap_mux`` (gc_dcm_cmp's swap select tied to VSS, so both SAR passes read the same order) fails monitor_accuracy at every corner: monitor design runs on the patched copy of 4f6fd5a read 2.5 % tt, 2.5 % ss and 2.44 % ff, with cA = cB in every read, no end code, and seeds 1 and 6 over 1 % at each corner (2.44–2.5 % and 1.5–1.81 %).

   * - D4b
     - gc_dcm_read inverted CMP in order 1, so every duty read was invalid and the trim never moved
     - high
     - read CMP as it is; logic cases ``dcm_read_transistor_sense``, ``dcm_read_monitor_bench``
     - logic (4fda049): 38 of 38 pass; 11 fail on the old read

   * - D5
     - FREQ_OK compared with 8·W
     - medium
     - logic (gc_selftest)
     - not built (logic issue); ``rtl_gc_selftest`` in signoff/pending

   * - D6
     - band search returns one side; 44 % of each gap unreachable at 10 % overlap
     - high
     - overlap measured by osc (``overlap_pct``); the loop bench tries the band nearest 8·fref and steps bands while the VCTL for 8·fref lies outside the window; RTL and model not built
     - osc overlap ≥ 66.5 % at every point; the loop bench stepped no band at tt (band 6 at 500 MHz); logic bench and model cold lock: ``rtl_gc_band_search``, ``gerbera:spec:cold_lock`` in signoff/pending

   * - D7
     - LOL during acquisition; lock window below the sampler's setup
     - medium
     - gc_lockwin τ from six slvt stages; ``char_lockwin`` prints the effective window per corner; the project's row ``lockwin_window`` holds it in 25–55 ps (second review, case 2)
     - char_lockwin (481b69c): 35 ps tt, 47 ps ss, 28 ps ff; LOL arming is logic, not built (``rtl_gc_lock_det``)

   * - D8
     - a starved ring's delay goes as C·VDD/I: \|s\| ≈ 1
     - high
     - gc_bias makes VBP rise faster than VDD; the supply bench prints ``s_ring`` of the free-running ring (VCTL held) and ``pj_pp_ps`` under the 10 mV 100 MHz ripple
     - supply (481b69c): s_ring 0.22 at tt (437.5 MHz), 0.58 at ss; pj_pp 15.7 / 11.6 ps at tt, 11.9 / 16.9 ps at ff (≤ 45); at ss the output lost a pulse under ripple (signoff/pending). \|s\| ≤ 0.3 holds at tt only (char_ring design runs: 0.54 ss 125 °C, 0.42 ff −40 °C)

   * - D9
     - run time never budgeted
     - medium
     - each bench states simulated time × step × runs in its header and prints cost_wall_s, cost_sim_ns; the README's bench cost table is measured
     - loop, tt, 500 MHz (481b69c): 20 ns of the whole IP in closed loop 294 s on a loaded machine; loop runs 1,110–1,774 s each; doubler 39–53 min a run (2,923–4,521 s of CPU) in design runs of a4a412f, over its 15 min; 1,072–1,341 s of CPU in design runs of 88d6079 (R36)

   * - D10
     - 16 codes cannot give ±8 % in ≤ 0.75 % steps; a fixed delay step grows 9/7 from 7 to 9 GHz
     - high
     - gc_doubler: 5-bit trim by switched capacitance behind 4 kΩ on the Q side; ``char_doubler`` prints duty at codes 0, 16, 31 at 3.5 and 4.5 GHz
     - char_doubler (design run before aef42bd): code 0 / 31 move duty −4.95 / +4.84 % at 3.5 GHz and −6.40 / +6.20 % at 4.5 GHz (tt); steps 0.24–0.48 %. The step is an RC delay, not a share of Tr, so the range is short of ±8 % (duty_trimmed pending); the doubler bench (design runs of a4a412f) prints duty at codes 0, 16 and 31 for eight seeds at both range ends and walks as gc_qtrim, which the logic bench's nine qtrim cases hold to the bench's walk

   * - D11
     - a 20 % band on the output step misses a 2× gain error
     - medium
     - model_check
     - not built (model issue); ``gerbera:spec:model_agrees`` and ``fault_model_icp_double`` in signoff/pending

   * - D12
     - 35 MHz worst case leaves no margin for Icp and −40 °C
     - medium
     - gc_lpf sized for about 10 MHz PLL-mode crossover at tt from the measured ring gain
     - model bench not built: ``gerbera:spec:loop_bw`` in signoff/pending; hand calculation from the measured ring gain: PLL-mode crossover about 10 MHz at tt, MDLL-mode about 0.6 MHz (gc_lpf header)

   * - R1
     - MDLL gain g = 0.0077 a cycle
     - high
     - gc_cp: a second, 300 µA pump into C1's node VZ while INJ_EN (the PLL pump off); ``char_cp_mdll`` measures its pulses, the gc_lpf header derives g = 8 K_T I_M/(C1+C2) from them and char_ring's K_T; the model bench prints the MDLL roots; the loop bench prints ``settle_g``
     - char_cp_mdll / char_ring design runs (branch cp, bef0921): g 0.116 tt, 0.069 ss, 0.164 ff; roots 0.881/0.025 tt, 0.929/0.024 ss, 0.833/0.020 ff; MDLL crossover 8.1–10.4 MHz tt, 4.8–6.2 ss, 11.4–14.7 ff. Model bench (e01037b, design runs): worst MDLL crossover 16.4 MHz tt (g 0.216, roots 0.784 and about 0), 8.5 ss (g 0.100, root 0.900), 29.5 ff (g 0.421, root 0.579); largest \|root\| at any point 0.988 / 0.984 / 0.978. g at ss is under the 0.08 aim (tt is the design point, R16). ``settle_g`` does not measure g (L6, pending ``loop_settle_g``) Sign-off run of 953c221 (the pump deck driven by the PFD's own pulses, M11): MDLL Icp 317 / 242 / 444 µA, worst MDLL crossover 17.7 MHz tt (g 0.233), 9.3 ss (g 0.109), 32.3 ff (g 0.460, 437.5 MHz, band 14, R, C −20 %): over the 30 MHz aim at ff (row loop_bw ≤ 40 met; pending ``r16_mdll_bw_ff``); PLL margin at least 24.5° / 36.4° / 23.3° against ≥ 55° (pending ``pll_margin_spread``)

   * - R2
     - the loop bench started where lock would be
     - high
     - loop bench run 1 (settling run: behavioural ring and divider fitted at the corner, transistor bias, reference buffer, PFD, pump, filter, lock window; preset band, VCTL at VMID, REF Tr/4 ahead; hand-over after LOCK_COUNT = 32 INWIN cycles from rtl/gc_pkg.sv), then run 2 (whole IP, 16 periods)
     - loop design run tt 500 MHz on the merged blocks (5b28ddb): hand-over at period 69, settled one period later, align 0.64 ps, drift 0.26 ps. ss 562.5 MHz (7a25fc4, old pump): no hand-over in 80 periods (L5). Every point: sign-off run

   * - R3
     - the period after each injection 11.5 ps long at ss
     - high
     - loop bench ``pattern_ps`` (worst stage-1 period against the mean of the eight); the rig ``inject`` (make rig) at the PFD-zero VCTL
     - inject design runs: tt 562.5 MHz 5.69 ps before, 2.34 ps after (mux dummies, stage-4 replica: I4); tt 437.5 MHz 1.48 ps; ss 562.5 MHz 11.8 ps, not settled (I7, open). loop whole-IP run tt 500 MHz (5b28ddb) 3.20 ps. Every point: sign-off run

   * - R4
     - aligned at the PFD is not aligned at stage 1
     - high
     - gc_refbuf: REFP/REFN are a replica of stage 4 (cell, tap load, mux, cell); gc_inj_mux dummies keep each input's load when its gate is off; loop bench prints align at the mux and at the PFD pins
     - inject tt 562.5 MHz: align at the mux 1.05 ps with the PFD error at 0.03 ps; the mux-B load step that made one period short: 5.71 ps before, 0.00/0.08/−0.05 ps tt/ss/ff after (dev deck, I4)

   * - R5
     - end check to 6 printed digits
     - low
     - gcsim.end_reached: the end within one ``.tran`` max step; tests/test_gcsim.py
     - pytest: the rounded-low case that the old comparison refused passes, a run stopped one step short and a missing echo fail (8 tests, in CI)

   * - R6
     - lost pulse and \|s\| 0.58 at ss
     - high
     - gc_bias: VBP from a Vgs/R reference sink minus a resistor-set injector, settled in 1.3–3.4 ns; supply bench prints ``s_ring`` and ``pj_pp_ps``; char_ring prints ``abs_s_ring``
     - root cause: VBP settled in about 4 ns, so the bench held the VCTL of a slower ring and every injection absorbed Tr/4 (F9). char_ring (43cae4f): \|s\| 0.078 tt, 0.163 ss, 0.178 ff. Supply design runs: 9.5/8.6 ps tt, 18.2/86.6 ps ss, 6.7/11.9 ps ff at 437.5/562.5 MHz; ss 562.5 MHz misses (SEL timing, F13). \|s\| at the other temperature ends is not held (+3.13 ff 125 °C: F14, pending)

   * - R7
     - plots and char decks carry machine paths
     - low
     - doc/plots.py titles name bench, corner, point and commit; char_div8, char_pfd, char_lockwin include no file (signoff supplies the cells)
     - read: ``grep -rn /work`` over benches/, doc/, spice/ finds nothing

   * - R8
     - monitor.py had its own runner
     - low
     - benches/monitor.py runs every deck through gcsim.Runner
     - monitor design run tt (7a25fc4 tree): read_err_pct 0.156 % through the shared runner

   * - R9
     - the trim spans ±5 % at 3.5 GHz
     - high
     - the doubler bench prints duty against code at both range ends for every seed; redesign the trim if the raw spread needs more
     - doubler bench design runs of a4a412f: codes 0 / 31 reach −4.58 / +4.40 % (tt 437.5 MHz), −9.85 / +8.69 % (ss 562.5 MHz) and only −2.63 / +2.40 % (ff 437.5 MHz) from code 16, against raw duty 45.9–56.2 %; at ff three of eight walks end at an end code (kept duty within 1.43 %). The trim does not cover the raw spread at ff (pending ``r9_trim_range``); duty_trimmed is met at all six points (worst 1.69 %, ss 562.5 MHz)

   * - R10
     - R's kick makes a larger pump oscillate
     - high
     - the MDLL pump charges VZ directly and a gate shorts R while INJ_EN (R bypass 0.70–0.95 kΩ tt); the model holds the remaining R term (g_p)
     - model bench tt (aae5b96): g_p 6e-7 of g, MDLL roots 0.788 and about 0, largest \|root\| at any point 0.987; settling run tt: per-cycle error after the hand-over −3.92, +1.61, −0.80, +0.53, +0.02 ps (the alternation is the injection's transient, L6)

   * - R11
     - SEL driven by 3-fin inverters into 256 fins
     - high
     - gc_div8: three-stage matched tapers into the real load (512 fins with the mux dummies), window from CK's low phase delayed about Tr/4; char_div8 loads SEL with a real gc_inj_mux and stage-1 cell at 3.5, 4, 4.5 and 6 GHz; the loop bench prints ``sel_open_ps``, ``sel_close_ps``
     - char_div8 (ea7b9aa/86b593b/aebfac9): SEL 10–90 % rise 9.75 ps tt, 13.5 ps ss, 7.6 ps ff (was 69/95 ps); half-supply points at 4 GHz −61.9/+55.2 ps tt, −42.1/+69.9 ss, −74.8/+45.5 ff against ±62.5; at ss 4.5 GHz −28.2 ps against −55.6 (pending ``r11_sel_points``)

   * - R12
     - pump balance rests on thresholds (−70 … +78 %)
     - medium
     - MDLL pump balanced at its own dump node by a resistor-loaded amplifier (no replica); ``cp_mismatch`` bench, seeds 1–8 of delvtrand N(0, 15 mV) on every gc_cp device; ``make loop-mismatch``: the loop bench at ss 562.5 MHz with seeds 1–8 of delvtrand N(0, 15 mV) on every transistor, and on the nominal devices (doc/loop_mismatch.md)
     - cp_mismatch design runs (bef0921): old PLL pump Iup/Idn −36 … +78 % tt; MDLL pair offset at 0.35 V −3.5 … +3.2 ps tt, −1.9 … +4.0 ss, −8.3 … +4.4 ff; at VZ = 0.22 V one seed in 8 at tt and three at ff lose the balance (−26 to −55 ps; pending ``r12_window_bottom``). make loop-mismatch (seeds on 61d625b, nominal on 70b46a0, the same bench and cells): 5 of 8 seeds ran to the end. Spur −39.74 / −39.79 / −22.33 / −21.44 / −28.25 dBc at seeds 1 / 2 / 3 / 7 / 8, missing −30 dBc at 3, 7 and 8, against −19.64 dBc nominal. Stage-1 pattern 1.56 / 1.85 / 7.56 / 8.60 / 4.08 ps (10.66 nominal), MDLL pair offset −17.3 / −23.4 / −9.1 / −4.9 / −17.1 ps (−7.6 nominal), PLL pair offset −23.0 to −36.7 ps (−33.7 nominal). The pattern follows how early SEL opens before the replaced edge (−41.2 to −13.1 ps), not the pump's offset. Run 2 did not settle at seeds 1, 2 and 8. Seeds 4 and 5 stop in the band sweep because gc_bias's VBP moves to 0.517 / 0.475 V (failures LM1), and seed 6 stops in the settling run (LM2). The pump balance trim is not built, and the runs without and with it are still to be compared (pending ``r12_loop_runs``; LM1, the stopped rings, closed by R33)

   * - R13
     - VMID 100 k/100 k: FORCE τ 0.59 µs
     - medium
     - gc_bias: class-AB VMID follower; gc_cp: FORCE gates on VCTL and on VZ; ``char_force`` (gc_bias, gc_cp, gc_lpf, from 0 V and 0.48 V); gc_pkg FORCE_SETTLE = 40 REF cycles ≥ 5 measured τ
     - char_force (43cae4f): to ±5 mV in 11.0/8.5 ns tt, 19.5/17.9 ns ss, 5.9/3.6 ns ff; τ 5.3–6.7 ns tt, 10.4–12.5 ns ss, 2.2–3.3 ns ff; VCTL − VMID at 0.1 µs ±0.008 mV ss

   * - R14
     - an honest loop bench cannot fit the run caps
     - high
     - two runs a point (R2); model_check the full transistor settle
     - cost: loop 41–53 min a run, model_check 27–31 min a corner, the whole ``.ci/run`` 108 min (sign-off run of b6c472b, clean clone), over the 20-minute cap and the 90-minute plan (pending ``cost_loop``, ``cost_model_check``); the monitor halved by a 2 ps SAR step with every code unchanged (L13); sign-off run of 953c221: loop 38–55 min a run, model_check 46–50 min, ``.ci/run`` 7,010 s (L14); char_cp's transient at 1 ps (fd5a2b9) takes the faults' char_cp runs from 3.8–7.2 to 1.2–3.2 min

   * - R15
     - a flow fault of 10× period is never caught
     - medium
     - the flow issue
     - not built (flow rows pending)

   * - R16
     - g = 0.19 at tt fails 30 MHz at ff
     - medium
     - g at tt 0.116
     - model bench (e01037b, design runs): worst bandwidth over both modes, fref and R, C ±20 %: 22.8 MHz tt (PLL mode, 550 MHz, R +20 %, C −20 %), 18.3 ss, 29.5 ff (MDLL mode, 437.5 MHz, R, C −20 %), under 30 MHz at every corner; sign-off run of 953c221 (the model's pump from the PFD's own pulses, M11): 23.9 MHz tt (PLL mode), 19.3 ss, 32.3 ff (MDLL mode, g 0.460): ff now over the 30 MHz aim (pending ``r16_mdll_bw_ff``)

   * - R17
     - the divider keeps an illegal cycle; re-search never pulses RSTB
     - medium
     - gc_div8 flop 1 computes Q0·(Q2 + /Q3) (all 16 states checked); char_div8 starts two dividers in illegal states; gc_seq pulses RSTB on every BAND_SEARCH entry; logic bench case with the divider stand-in started illegal
     - char_div8: from 0100 the legal cycle in 5 CK periods, from 1010 in 4, at tt, ss and ff; logic bench (f0f6577 tree): the illegal-start and upset-in-READY cases pass (27 of 27 cases)

   * - R18
     - the sign-off run took 7,010 s against CI's 7,200 s cut before the doubler bench, the monitor fault and the flow are added
     - high
     - per-bench budgets (loop 25 min, model_check 25, model 8, osc 8, supply 10, monitor 8, char_cp and char_lockwin 3); decks that no row reads leave the sign-off run (``make char``). Tested by the README's cost table and the ``.ci/run`` time from a clean clone
     - Sign-off run of c6c3b01 (clean clone, empty HOME, this machine's 8 cores): ``.ci/run`` 3,271 s (55 min), spec part 2,992 s, the two faults 271 s with the pump fault at loop_bw. A run from its start to its end with the machine full: loop 15.8–19.8 min, model_check 13.8–16.3, model 9.4–10.1 (over 8, pending ``cost_model``), osc 5.7–7.6, supply 6.0–10.6 (over 10 at ff 562.5 MHz, pending ``cost_supply``), monitor 4.3–5.2, char_cp 2.2–3.0 (181 s at ff, pending ``cost_char_cp``), char_lockwin 1.5–1.8, logic 0.9. The sign-off run of cdb4e69 (the same decks) took 3,637 s, with the same figures and about 10 % more CPU. CI ran the landing of 44bb20f in 3,217 s. Earlier runs here: 3f25dc0 3,192 s, 421a4ac 3,074 s, b14887a 3,435 s

   * - R19
     - the settling run is not settled at ss: at 562.5 MHz the hand-over comes at period 71 of 80, at 437.5 MHz none comes
     - high
     - the settling run lasts as long as the corner's measured PLL decay and MDLL gain need; the whole-IP run starts at its own lock point. Tested by the loop bench at all nine points
     - Sign-off run of 3f25dc0: the settling run settled at all nine points (``settle_settled`` 1), 70–132 periods long with the hand-over at period 36–95; run 2 from the whole IP's lock point settled at all nine points (drift 0.01–0.26 ps; align 1.05 / 1.18 / 1.30 ps tt, 1.30 / 1.24 / 1.41 ps ss, 1.13 / 1.34 / 1.40 ps ff at 437.5 / 500 / 562.5 MHz), so row lock is met everywhere

   * - R20
     - no planted circuit fault moves a row of the model (cp_mirror_x4 fails pll_icp, a char_cp row)
     - medium
     - a circuit fault aimed at loop_bw, a patch of gc_cp whose PLL mirror is four times its size. Tested by the fault's own runs in the sign-off run
     - Sign-off run of c6c3b01: the pump-mirror fault aimed at loop_bw failed it at every corner (70.6 / 51.7 / 88.0 MHz tt / ss / ff on the patched copy), as in the runs of 3f25dc0 and 421a4ac. The two faults took 271 s

   * - R21
     - PLL mode's margin is judged near the window's top, where PLL mode never runs after a band search
     - high
     - PLL mode judged at every band the logic can run it in (the search's pick, the two hop bands, preset bands holding 8·fref); MDLL mode over the whole window. Tested by the model bench
     - Model bench in the sign-off run of 2b92edb (the same figures in the design runs of e9e2f43): least PLL margin at the search's pick 54.1° / 55.7° / 47.9° tt / ss / ff, at a band a timeout hops to 45.1° / 31.2° / 42.4°, at a preset band 23.7° / 58.9° / 17.6°; MDLL crossover over the whole window 35.0 / 28.4 / 43.4 MHz (pending ``pll_margin_spread``, ``r21_mdll_window``)

   * - R22
     - the corners' crossings were never run (slow and cold, fast and hot at low supply, passives against transistors)
     - medium
     - ``make crossings`` runs each block's shortest bench there once. Tested by doc/crossings.md
     - ``make crossings`` (8807c7a, 43 of 44 runs): doc/crossings.md. osc's ring rows, monitor_accuracy (0.25 % at all four), lockwin_window (28–47 ps) and pll_icp at three crossings (19.21–19.80 µA) are met. band_drift misses at ss −40 °C (−2.36 %). char_cp at ss −40 °C 0.665 V finds no operating point, although each of its 22 pumps converges alone there (X1). The ring's \|s\| is 2.38 at ss −40 °C 0.665 V, 0.68 at ss with R, C −20 % and 1.07 at ff with R, C +20 %, and char_doubler's trim reaches only 46.1–54.7 % at ff 125 °C 0.665 V. ``make char`` (44bb20f): doc/characterisation.md, every figure as in the record of fca051b, with cp_mismatch at ff stopped by one seed's operating point (X2). Pending ``r22_crossings``, ``cp_mismatch_ff``

   * - R23
     - gc_refbuf's replica cells share VCTL and VBP with the ring, so REF's edges kick the ring's heads (the ff spur)
     - medium
     - a head bias of the replica's own; after the specification is built. Tested by the inject rig; loop pattern_ps and spur at ff
     - not built yet (after the specification is built)

   * - R24
     - SEL's window is a fixed delay, not a share of Tr: it opens 28 ps before the replaced edge at ss 4.5 GHz against 55.6
     - high
     - take the window from a ring phase; after the specification is built. Tested by char_div8 at 3.5 and 4.5 GHz; loop sel_open_ps
     - not built yet; SEL opened 22.5 ps before the replaced edge at ss 562.5 MHz in the design run of f405e40 (pending ``r11_sel_points``). In the sign-off run of da779fd, with run 2 settled at the lock point (F31), SEL opens 16.7 ps before the replaced edge at ss 562.5 MHz (sel_open_ps −16.65), the stage-1 period that ends at the injected edge is 8.3 ps shorter than the other seven (pattern_ps 7.47) and ref_spur reads −22.74 dBc against −30 (pending ``ref_spur``)

   * - R25
     - the model's rj counts the ring and the filter only (the reference and output paths are left out)
     - medium
     - count them, or show from ``.noise`` that they are small; after the specification is built. Tested by the model bench's breakdown by source
     - not built yet

   * - R26
     - source files open with long summaries of ports, steps and measured figures, which go stale
     - low
     - a title of a few words; figures in the datasheet or doc/, file by file as each is touched. Tested by reading
     - osc.py, supply.py, monitor.py, model.py, model/coldstart.py and loop.py open with a title; their decks, steps and cost are in doc/benches.md and doc/failures.md (M14, L18, L21, L22)

   * - R27
     - 15 min a loop run cannot hold with 1 ps steps on the six transistor blocks
     - high
     - loop 25 min (fits 3, settling run 8, whole IP 14); longer steps only where the deck has no ring-rate signal, checked against 1 ps on a cut. Tested by each run's printed cost
     - Sign-off run of 3f25dc0: loop 15.0–18.9 min a run with the machine full (fits 179–271 s, lock-point run 168–273 s, settling run 447–752 s beside run 2 of 479–623 s), 894–1,226 s of CPU. The whole-IP decks take a 2 ps max step, because at 1 ps the cap and not the edges set the step; run 2's figures at tt 500 MHz moved by at most 0.1 ps and 0.05 dB (L23). The 10 ps settling run was within 0.6 ps (mux) and 0.81 ps (PFD) of a 1 ps run on a 20 ns cut (L15)

   * - R28
     - run 2 started at the free-running curve's VCTL misses the MDLL lock point by the injected path's offset (12 ps at ss 562.5 MHz)
     - high
     - start at the whole IP's own MDLL lock point: one whole-IP run with the injection and pump on and VCTL and C1's node held at two levels, interpolated to zero net charge a period (the plan's interpolation to the pump-pair offset left run 2 drifting, L22); run 2 held there through two periods. Tested by loop run 2 at every point
     - Sign-off run of 3f25dc0: run 2 (10 periods, the last 8 measured) settled at all nine points (drift 0.01–0.26 ps, PFD-pin error at the lock point 0.16–1.36 ps). The lock point is found with the pump enabled from the start: enabled together with the injection, the MDLL pump's balance loop started from off and moved the held run's lock point to −10 to −16 ps at ss, where the free loop then drifted (L24). With the replica head bias run 2 drifted at seven points (F31): each level was read at its second edge, before the injection had forgotten the first edge's 36–59 ps. The lock-point run now holds level 0 for 5 edges and level 1 for 3, and run 2 runs 12 periods and measures the last 8; in the sign-off run of da779fd run 2 settled at all nine points (align 0.40–0.98 ps, drift 0.004–0.32 ps), and ref_spur misses at ss 562.5 MHz (−22.74 dBc), where the injected stage-1 period is 8.3 ps short (R24) Sign-off run of 7119e4b: run 2 settled at all nine points, align 0.40–0.98 ps, drift 0.004–0.32 ps. The lock point is the zero of the pump's net charge a period, not the plan's pump-pair offset: kept as the plan's deviation

   * - R29
     - one β and a run started in lock hide the ss hand-over: SEL opens 21 ps before the replaced edge, so a REF edge 21–47 ps early is pulled part of the way
     - high
     - the injection's pull measured at both signs up to the lock window, held by the stand-in and the model; model_check steps REF early by the lock window. Tested by model_check; the model bench's pull at both signs
     - Built (M19–M21): two pull decks step REF early and late by half the lock window and by the whole of it. The model's injection leaves r(e) = e − β_sign·min(\|e\|, clip_sign) of an error, with each sign's strength from the half-window step and its clip from the whole-window one. At ss the early half-window pull is 0.927 and the early pull stops at 36.97 ps, where SEL opens 34.5 ps before the replaced edge. At ff the late pull stops at 25.62 ps. The model bench prints both signs at every corner. model_check with REF early by the lock window reads step_err 7.66 / 15.71 / 3.87 % at tt / ss / ff (design runs of d3dd925). With one strength the ss case reads 29.8 %, and with both signs but no clips 21.5 %. The old beta deck had read its steady state before the first injection at tt and ff (M19). With the replica head bias the half-window step, at the second injected edge, was read against the first injection's residual at ff (−4.19 against a steady −0.21 ps), so beta_early read 0.79 and step_err 21.14 %; the pull decks now step at the third injected edge (M27), and step_err reads 11.33 / 15.93 / 5.38 % at tt / ss / ff (sign-off run of da779fd)

   * - R30
     - model_check cannot fit 15 min: its step run alone is 35–41 ns
     - medium
     - budget 25 min; the step run starts at the MDLL lock point. Tested by model_check's printed cost
     - model_check finds the whole IP's MDLL lock point with the loop bench's own fit and lock-point runs, starts its step run there as run 2 does, and steps REF early by the corner's lock window one period after the hold is released (M20). The step cases tests/cases/step_tt.txt, step_ss.txt and step_ff.txt were regenerated from the design runs of d3dd925, which took 816 / 604 / 934 s of wall time and 1,255 / 1,075 / 1,404 s of CPU at tt / ss / ff (M24). In the sign-off run of c6c3b01 model_check took 13.8–16.3 min a corner against 25 (1,094–1,268 s of CPU), and step_err read 7.66 / 15.71 / 3.87 %

   * - R31
     - judging PLL mode at VMID leaves out hop and preset bands and still misses 55° with R, C −20 %
     - high
     - R21 revised: every band the logic can run PLL mode in; under 55° it stays pending for a circuit fix. Tested by the model bench
     - as R21

   * - R32
     - the faults' reruns add about 52 core-minutes; a doubled PLL mirror leaves ss under 40 MHz; the doubler bench needs over 10 min
     - low
     - the cost table counts decks and faults; the pump fault quadruples the mirror; the doubler bench's budget is 15 min. Tested by the sign-off's fault runs
     - The pump fault quadruples the mirror and is aimed at loop_bw, rerunning the model bench at every corner. The two faults took 271 s in the sign-off run of c6c3b01 (R20). The doubler bench runs its seeds side by side in three ngspice processes and took 39–53 min a run in design runs of a4a412f (B3)


   * - R33
     - ±5 % on the ring's head bias is not built: under delvtrand N(0, 15 mV) gc_bias's VBP moves the ring far outside any band's reach
     - high
     - gc_bias's head bias is a Vgs/R reference that sets a replica of the heads, with a source follower onto VBP and each current-setting device in twelve lines (doc/failures.md F29). The osc bench's bias-spread deck (seeds 1–16 on gc_bias alone, band 7, VCTL = VDD/2) and its row bias_spread at 5 %, at both temperature ends of every corner; gc_bias drawn in the doubler bench (a stream of its own) and in ``make loop-mismatch``
     - benches/bias_study.py on d92c6f6's circuit: −2.41 to +3.23 % at ff −40 °C and −2.84 to +3.93 % at ff 125 °C, every seed running; 0.210 mW at tt. The sign-off run of 29f4da4 gives the row at all six points. ``make loop-mismatch`` on d92c6f6: six of eight seeds run to the end (seeds 1 and 6 stop in the settling run, LM4), none for VBP; doubler at ss 562.5 MHz with gc_bias drawn (design run of cf2c863): every seed locks, duty_raw 5.48 %, duty_trimmed 1.49 % VBP over seeds 1–16 at ff −40 °C (benches/bias_study.py on d92c6f6's circuit) 0.267–0.290 V with every seed's ring running, so LM1's stopped rings are gone. Sign-off run of 7119e4b: bias_spread 1.36–3.93 % at the six points. The two loop-mismatch seeds that stop (LM4) stay under pending ``r12_loop_runs``

   * - R34
     - the supply row is judged at one temperature a corner, and the landed compensation fails at the other ends
     - high
     - the supply bench at both temperature ends of every corner (rows supply_jitter_ends_cold and _hot beside the locked row, fourteen runs) with CLKOUT's lost, doubled and runt edges counted (supply_edges rows), and ``make crossings`` with the supply bench. A feed from VDD into the bias's reference lowers the ring's s (F28, F29); \|s\| ≤ 0.3 is not reached (F17–F29)
     - s at band 7, VCTL 0.35 V (bias_study, d92c6f6's circuit): +0.567 tt 25 °C, +0.604 tt −40 °C, +0.462 tt 125 °C, +0.831 ss −40 °C, +0.653 ss 125 °C, +0.397 ff −40 °C, +0.293 ff 125 °C. Supply design runs of d92c6f6 at 437.5 MHz: 39.2 ps at ss 125 °C (met), 53.9 ps at ss −40 °C (missed, pending ``supply_jitter_ends_cold``); the first bias read 452 ps there. The twelve points are in the sign-off run of 29f4da4

   * - R35
     - VBP's source impedance against the replica's REF-rate kick: the stage-1 period at REF's fall dips
     - medium
     - VBP from a source follower (about 1 kΩ or less against 9.5 kΩ), tested by the loop bench's ``ref_fall_dip_ps``. A 500 fF decap held VBP 12 ns from EN and stopped the benches (F30); the decap stays at 20 fF
     - loop at ff 500 MHz (design run of d92c6f6): ``ref_fall_dip_ps`` −0.27 ps, spur −42.04 dBc; ss 562.5 MHz (``make loop-mismatch``, nominal): −0.33 ps, −33.62 dBc, against −2.73 and −0.84 ps in the sign-off run of 446b86e. The nine points are in the sign-off run of 29f4da4 Sign-off run of 7119e4b: ``ref_fall_dip_ps`` −0.24 to −0.38 ps at the nine points (0.5 ps). The injected period's own offset (R24) stays pending under ``ref_spur``

   * - R36
     - the doubler bench cost 2,923–4,521 s of CPU a run, about half of the sign-off's CPU
     - medium
     - within 1,500 s a run at its slowest point (R41), every row's meaning kept: reads that the curve decides with margin left out and printed as such, a shorter per-seed lock search. Tested by each doubler run's ``cost_cpu_s``
     - Doubler design runs of 88d6079 (doc/benches.md, doubler; doc/failures.md B8, B9): cost_cpu_s 1,262 / 1,072 s at tt, 1,224 / 1,164 s at ss and 1,341 / 1,329 s at ff (437.5 / 562.5 MHz), against 3,598 / 3,142, 3,165 / 2,923 and 4,521 / 4,154 s on a4a412f. Reads simulated / decided by the curve: 17 / 35, 16 / 33, 18 / 24, 16 / 27, 17 / 55, 20 / 48, each decided read at least 0.47 % (tt) or 0.75 % (ss, ff) from the decision. duty_raw 4.63 / 5.14, 5.12 / 6.20 (missed), 4.36 / 5.23 %; duty_trimmed 0.62 / 0.93, 1.10 / 1.67, 1.47 / 1.31 %. The sign-off run of 446b86e printed the same duty, reads and trim figures at every point, with cost_cpu_s 1,302 / 1,087, 1,367 / 1,297 and 1,404 / 1,378 s (the machine full); that of 6468314 the same figures with 1,366 / 1,151, 1,423 / 1,356 and 1,474 / 1,432 s; the sign-off run of 73d3058, the same decks, 1,680 / 1,411, 1,695 / 1,614 and 1,729 / 1,690 s, with every bench 17–38 % slower on the same machine (pending ``cost_doubler``)

   * - R37
     - the monitor reads CLKOUT's mean level, 0.7–1.1 % below its duty at VDD/2, and the trim's reach at ff is −2.6 / +2.4 %
     - medium
     - a sharpened copy of CLKOUT before the averager and a trim step that follows the ring period, after the specification is built; pending ``monitor_level_offset``, ``r9_trim_range``
     - Doubler design runs of 88d6079: at ff codes 0 / 31 reach −2.64 / +2.39 % (437.5 MHz) and −3.46 / +3.26 % (562.5 MHz) from code 16, and five walks end at an end code; at ss 562.5 MHz the kept codes sit above 50 % (duty_trimmed 1.67 %, met)

   * - R38
     - the model's MDLL pump was linear at one current and model_check stepped REF one way: REF late by the lock window read step_err 22.8 % at ss
     - high
     - the model bench measures each pump's charge a reference period against the PFD's own pulse at both signs out to the lock window, and the model uses it in both modes; the MDLL pump's charge goes into C1's node with R and the bypass between it and VCTL (M25); model_check steps REF early by the lock window and late by it, each in a run of its own from the settled lock point (C13), and step_err is the worse. Tested by model_check at every corner, both steps, and the step cases in tests/cases/
     - model_check, design runs of d947767: step_err early / late 7.56 / 12.40 % tt, 13.46 / 13.37 % ss, 4.03 / 12.66 % ff (limit 20); sign-off run of 446b86e: 8.31 / 12.47 %, 13.27 / 13.35 %, 3.44 / 12.08 %, model_agrees 13.35 % at its worst. Sign-off run of 6468314, the two steps as two runs: 8.31 / 11.73 %, 13.27 / 14.54 %, 3.44 / 10.28 %, model_agrees 14.54 %, and the step cases in tests/cases/ regenerated from it. Model bench, same runs: the MDLL pump moves I+ / I− = 317.5 / 312.3 µA at tt, 236.7 / 233.2 µA at ss and 453.0 / 445.9 µA at ff out to the lock window, 98–107 % of Icp e beyond its pair charge at every point out to ±50 ps; the PLL pump 20.6 / 20.2, 15.5 / 15.3 and 28.5 / 27.8 µA once its pair train comes after the warm-up pairs (M26; pending ``pll_pump_incremental`` closed). The doubled-charge fault fails the early and the late cases at every corner (tests/test_model_step.py)

   * - R39
     - the lock row read met from a run still moving: ``settled`` gated nothing
     - high
     - benches/loop.py ``lock_figure``: ``align_ps`` is printed only when run 2 and the settling run are both settled, else the reason goes to stderr and the lock rows have no figure, so they fail; ``align_max_ps`` is always printed. Tested by tests/test_loop.py with a drifting series of known answer (1.34 ps, −0.12 ps a period, drift −0.84 ps over 8 periods: not settled)
     - pytest: the drifting series reads not settled and gives no ``align_ps``; the quiet series gives it. Loop, tt, 500 MHz (design run of 0c38493): run 2 and the settling run settled, align 1.18 ps. Sign-off run of 446b86e: run 2 and the settling run settled at all nine points, lock 1.03–1.41 ps

   * - R40
     - ±5 % on the bias alone does not keep the band search whole: with the other cells' draws the fastest band's top falls below 4.5 GHz at ss
     - high
     - the doubler bench measures band 0's top at ss and band 15's bottom at ff at every seed with every cell drawn (rows range_top_seeds ≥ 4.5 GHz and range_bottom_seeds ≤ 3.5 GHz)
     - doubler design run of cf2c863 at ss 562.5 MHz: band 0 top 5.78 GHz at its worst seed. With F19's bias (design runs of a1a4298): 5.809–6.112 GHz at ss, band 15 bottom 2.795–2.972 GHz at ff 437.5 MHz. bias_study on d92c6f6's circuit, nominal: 6.01 / 7.06 GHz (ss 125 / −40 °C), 2.89 / 2.91 GHz (ff 125 / −40 °C)

   * - R41
     - 1,200 s of CPU a doubler run is below its floor (one curve, one lock run and the deciding reads a seed)
     - medium
     - the budget is 1,500 s a run; tested by each doubler run's ``cost_cpu_s``
     - as R36

   * - R42
     - the cost table's totals missed their own limits
     - medium
     - the README's cost table gives each bench's CPU a run, and each issue states the ``.ci/run`` time it must hold (75 minutes for this one). Tested by the README's measured ``.ci/run``
     - ``.ci/run`` of 446b86e on a clean clone: 4,292 s (71.5 min), against 75 minutes; the README's cost table gives each bench's CPU a run against its budget, all within. ``.ci/run`` of 73d3058: 5,210 s (86.8 min), every bench 17–38 % slower (pending ``ci_time``). ``.ci/run`` of 6468314, with model_check's two steps at once: 4,041 s (67.3 min), spec part 3,508 s, faults 525 s, every bench within its budget (doubler 1,474 s and model_check 1,486 s at their slowest). ``.ci/run`` of 70fa960, one ngspice run a core and decks shared between runs (doc/failures.md C15), on the slower state of the machine (C14): 9,518 s (158.6 min), spec part 8,255 s, faults 1,246 s, over the 120-minute cut; every bench over its budget (pending ``ci_time``, ``cost_budgets``). ``.ci/run`` of 8ae69f0, with the faults' reruns taking the spec part's decks, the idle monitor's stand-ins in whole-IP decks and model_check's lock point from the loop's curve (C16): 9,083 s (151.4 min), spec part 7,876 s, faults 1,189 s, still over the cut. ``.ci/run`` of 4fda049 (the same decks; 70fa960 and 8ae69f0 did not land) with the machine in its faster state: 5,260 s (87.7 min), spec part 4,575 s, faults 674 s, within the cut and over the sign-off's 80 minutes

   * - R43
     - "within 0.5 ps of the others" counts the injected period, so a dip up to 1.09 ps passes at ff
     - medium
     - the period at REF's fall against the median of the six periods that end at neither REF's fall nor the injected edge (benches/loop.py ``fall_dip``, figure ``ref_fall_dip_ps``), with tests of known answer
     - pytest passes; the loop bench prints the figure at every point (as R35)

   * - R44
     - lesser: the power budget gave PFD, pump and bias 0.2 mW, while the MDLL pump alone draws about 0.21 mW
     - low
     - none in the design; the budget is the plan's. The whole IP's power row stays far under its limit
     - sign-off run of 446b86e: whole-IP power 1.48 mW at tt against 12 mW; pending ``cp_power_budget``


Later runs of the D rows
------------------------

Figures of the D rows above are the first landing's (481b69c). The sign-off run of this issue
(f0f6577, clean clone) printed for them: D1 eight ring cycles per reference period at every loop
point that ran, stage-1 period pattern 0.95–3.75 ps (``pattern_ps``, which replaces the one-period
``inj_period_diff_ps``); D2 align at the mux 1.16 / 1.82 ps at tt 437.5 / 500 MHz, 3.1–10.5 ps at ss;
D3 osc fmin 1.34–2.82 GHz, fmax 5.52–8.61 GHz, overlap ≥ 68.0 % at the six points; D5, D6, D7, D10
the logic bench's cases (27 of 27 pass: FREQ_OK at 8·fref and at ±3 %, cold starts at the range
ends and band boundaries, LOL only once armed, trim end codes); D8 supply \|s\| 0.030–0.23 at the
judged corners, pk-pk 5.1–17.6 ps; D9 the README's cost table; D11 and D12 the model benches
stopped on the merged blocks (doc/failures.md M8, M9). After their repair (e01037b, design runs at
each corner; the sign-off run of b6c472b printed the same figures): D11 model_check step_err 14.1 % tt,
21.07 % ss (missed), 10.7 % ff. With the pump deck driven by the PFD's own pulses (8f0ec2e, M11;
design runs of model and model_check at each corner; the sign-off run of 953c221 the same): D11 step_err 12.4 % tt, 9.52 % ss, 6.26 % ff
(met), and the D11 pytest rejects the model with its Icp doubled on the tt, ss and ff cases; D12
worst crossover over both modes, fref and R, C ±20 %: 23.9 MHz tt, 19.3 ss, 32.3 ff (≤ 40), PLL
margin, least over those points, 24.5° / 36.4° / 23.3°, where the crossover is lowest, near the filter's zero
(pending ``pll_margin_spread``).


Second review of the plan: cases
--------------------------------

Cases raised by a second reading of the plan and the specification (nothing was simulated by the
review). Each entry says, in the project's words, what the case is, whether it held for the plan,
and where the project now checks it.

Case 1 -- band margin for drift after lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan picks a band once, at start-up, with 8·fref in the middle 60 % of the band's control
window. Nothing re-selects a band after lock, so all temperature and supply drift after lock must
fit in what is left of the window: a cold start at −40 °C and 0.735 V, then the supply falling to
0.665 V and the die warming to 125 °C. The osc rows judge each temperature on its own and the loop
bench picks a fresh band in each run, so no row sees the drift.

Held for the plan: yes. Status: not built yet. The bands the ring has now span 26–59 % over the
window (osc and char_ring), far wider than the 15 % the case assumed, but no bench yet measures a
band chosen at one extreme against the other. Listed in ``signoff/pending`` as
``case1_band_drift``; the check belongs in the osc bench (simulate the chosen band at the opposite
temperature and supply end).

Case 2 -- lock window smaller than the ripple allows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 437.5 MHz in MDLL mode a 10 mV, 100 MHz ripple within budget moves the FB edge by ±9 ps, and the
static error adds 2.5 ps; a 10 ps effective window then misses near each ripple peak, 32 aligned
cycles in a row never come, and acquisition times out and hops bands although the loop is locked.

Held for the plan: yes. Status: fixed. gc_lockwin's effective window is 35 ps at tt, 48 ps at ss and
27 ps at ff (char_lockwin, six slvt delay stages), all above 25 ps and below Tr/4 = 55 ps at
4.5 GHz. The project's configuration carries the rule as its own row ``lockwin_window``
(``char_lockwin.lockwin_ps`` between 25 and 55 ps at every corner). Adding supply ripple to the
cold-start model run waits for the model bench (``case2_model_ripple`` in ``signoff/pending``).
