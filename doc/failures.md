# Design failures

Each: symptom, cause, fix, and the run that showed it. Runs named "dev" were design runs of the
bench script outside signoff (`python3 benches/<bench>.py --dir ... --header ... --netlist ...`),
at tt unless named, on the working tree of the commit that fixed them.

## F1 ss corner: "Timestep too small" on a single inverter
- Symptom: a two-inverter deck driven by an ideal 5 ps pulse stopped at 15 ps with "Timestep too
  small … trouble with node vinn#branch" at ss (0.665 V, 125 °C); tt ran.
- Cause: ASAP7's ss model card with an ideal source edge; the Newton iteration fails at the corner
  of the pulse (a 6 ps edge failed at an internal node instead).
- Fix: `.options rshunt=1e12` (a 1 TΩ leak on every node, 0.7 pA at VDD) in every deck, through
  `[spice] options` and in the bench scripts' decks. Series resistors on the sources also cured it.
- Run: signoff sim of a tap test deck at ss, before the first commit.

## F2 behavioural divider: WIN and SEL stuck at X
- Symptom: in the first behavioural closed loop the PFD never saw FBG; WIN was at VDD/2 (X) one
  cycle in eight and SEL never rose.
- Cause: XSPICE digital nets named `win`, `sel` inside the stand-in are the same nets as the ports
  WIN, SEL (ngspice names are case-blind): the flop's digital output and the DAC's analog output
  shared a node. The PFD stand-in had the same fault on UP/DN.
- Fix: digital nets renamed (dwin, dsel, qup, qdn). Also the toggle flop's D was its own Q (a
  misplaced inverter): D = QB.
- Run: dev loop, behavioural stand-ins for every leaf.

## F3 closed loop started with a large DN pulse
- Symptom: dev loop (all stand-ins), VCTL fell from 0.367 V to 0.285 V within the first two
  reference periods, then the loop slipped cycles.
- Cause: the divider's gated FB edges reach the PFD before the first REF edge, so DN is held until
  REF arrives: up to a whole reference period of pump-down current.
- Fix: the pump is enabled just after the first reference edge, as the logic does on entering
  acquisition (CP_EN is a logic output).
- Run: dev loop, behavioural stand-ins.

## F4 start phase not reproducible
- Symptom: the reference delay computed from a run with VCTL driven by a source put REF 580 ps
  away from FB in the closed loop.
- Cause: the ring's start-up is sensitive to its first picoseconds: driving VCTL from a source and
  holding it on the filter by `.ic` gave different first edges, and the divider counted a different
  edge as its eighth.
- Fix: the start-phase run is the closed-loop circuit itself (filter `.ic` at the start VCTL, pump
  off), so only REF's delay differs from the closed-loop run.
- Run: dev loop, behavioural stand-ins.

## F5 first swap (charge pump) stopped the band sweep
- Symptom: with the transistor gc_cp among behavioural stand-ins, the band sweep stopped with
  "Timestep too small" at 3.0, 8.0 or 8.6 ns, always on a source breakpoint (a REF or band edge),
  naming the FORCE source or VMID; method=gear, reltol, itl4, gmin and a 1 kΩ series resistor on
  FORCE did not cure it.
- Cause: the truncation-error control on charge: ngspice's default chgtol (1e-14 C) is coarse
  against nodes of a few fF, and the time step collapses at a breakpoint.
- Fix: `.options chgtol=1e-16` with rshunt in every deck (bench scripts and `[spice] options`).
- Run: dev loop at 500 MHz, stand-ins for every leaf but gc_cp and gc_lpf: align_ps 0.25 after
  the fix (all stand-ins: 0.25).

## F6 band 0 and 1 read slow in the first all-transistor band sweep
- Symptom: supply bench at tt, 437.5 MHz: band 0 read 4.90 GHz at VMID and band 1 5.67 GHz; the
  chosen band's control voltage then came out at the window's top and the ripple run lost edges.
- Cause: gc_bias was enabled by RSTB, released 100 ps into each run, and VBP takes 3.2 ns to settle;
  the first bands were measured while the ring's head current was still rising.
- Fix: the bias is always on (EN tied to VDD in gerbera_top and in the bench rigs; no power-down
  mode is specified yet); RSTB resets only the divider.
- Run: signoff sim supply at tt, fref 437.5 MHz (uncommitted tree before this fix).

## F7 no operating point at ff for the whole IP
- Symptom: every deck with gc_div8, gc_pfd or gc_lockwin at ff: gmin stepping, source stepping
  and the default pseudo-transient failed ("trouble with node xtop.xbias.enb"); after the bias
  was tied on, a pseudo-transient at 10 ps steps failed at tt as well.
- Cause: the TSPC divider's dynamic nodes and the kit flops' internal nodes have no DC path in
  some states, and a ring has no stable DC point.
- Fix: `optran 0 0 0 1p 2n 0` in every bench deck: the operating point is the end of a 2 ns
  pseudo-transient at 1 ps steps; it converged at tt, ss and ff.
- Run: band_sweep deck of the loop bench at tt, ss and ff (uncommitted tree).

## F8 MDLL mode held the ring's own edge 5.9 ps off REF
- Symptom: loop bench at tt, 500 MHz, with the transistor ring (swap s10-s12 in doc/bringup.md):
  PLL mode aligned the mux inputs to −0.5 ps in 8 reference periods; at the hand-over to MDLL the
  error jumped to −10 ps and stayed at −5.9 ps (align_ps 5.9, VCTL drift 0.4 mV over 8 periods).
- Cause: the mux's delay depends on its input's slew. REFP/REFN came from a tap (sharp edges), the
  ring's own edge from a starved cell (slow edges), so the injected edge started the next eight
  periods 5.9 ps earlier than the ring's own edge would have. MDLL mode's lock point is then 0.3 %
  away from PLL mode's, and the integral path, 8 K_T Icp / C1 = 0.8 % of an error a cycle, needs
  hundreds of reference periods to move there.
- Fix: REFP/REFN come out of a replica of the ring's delay cell, biased by the same VCTL, VBP and
  band, so the injected edge has the ring's own slew (gc_refbuf gained the ports VCTL VBP B0..B3).
- Run: the loop bench at tt, 500 MHz, before and after (doc/bringup.md).

## Block design failures (block decks, plain ngspice or `signoff sim` of a `char_*` deck)

Runs named below were design runs of the block's characterisation deck or a scratch deck, before
the block's first commit; the deck in `benches/` is the one that shows the fix.

### Ring and bias (char_ring)
- **Ring dead at the bottom of the window.** With only the VCTL tail the ring stopped at VCTL =
  0.22 V and one band spanned 2:1. Cause: the tail is below threshold there. Fix: a fixed NMOS
  floor (gate on VDD, 12 fins, l = 40 nm) in parallel with the VCTL tail.
- **|s| = 2.9 with a fixed head bias.** Holding VBP constant makes the head current follow
  VDD − VBP. Fix: gc_bias makes VBP rise faster than VDD (a PMOS diode fed by a sink minus an
  injector whose current grows with VDD); |s| 0.23 at tt, band 7, mid window.
- **The first bias held |s| only at tt** (−0.04 tt, −1.14 ff 125 °C, +0.92 ss −40 °C): the injector
  runs below threshold, so its share moves with process and temperature. Partial fix: injector 3
  fins, sink 3.5 units (|s| 0.54 ss 125 °C, −0.42 ff −40 °C); open, see signoff/pending.
- **Band only 16 % wide at ff 125 °C** with a 16-fin floor, which dominated the tail current.
  Fix: floor cut to 12 fins (26 %).
- **char_ring measure failed at ss**: at 2.7 GHz the 8th rise fell after the stop time. Fix: a
  4 ns run, rises 3 to 7.

### Charge pump (char_cp)
- **Mismatch −5.0 % at the window top at ss**: the replica amplifier's output sat near its tail
  node, its input device went into triode, and the PMOS switch dropped 74 mV. Fix: a 16-fin,
  lower-density PMOS source (its gate 45 mV higher) and slvt switches.
- **Mismatch 3.4 % at the window bottom at ss**: the replica loop left 25 mV of error. Fix: an
  8:1 diode at the PMOS gate and an 8-fin amplifier pair (1.6 %).
- **No operating point at ff** ("Timestep too small", singular matrix): switching the amplifiers
  off with EN left the dump, source and replica nodes floating. Fix: EN and FORCE switch only the
  main source gates.
- **EN-low leak of 207 nA at ss** through an slvt PMOS source. Fix: lvt source, 37 nA.

### Divider, reference buffer, PFD, lock window (char_div8, char_pfd, char_lockwin)
- **Kit flop netlists gave NaN on every node**: the kit's 1e-5 Ω parasitic resistors. Fix: raised
  to 0.01 Ω in the copies (each file says so).
- **No operating point at ff for any deck with a kit flop or the TSPC divider** (dynamic nodes
  float in the DC state): the block decks start from `uic`; the bench scripts find the operating
  point by a 2 ns pseudo-transient at 1 ps steps (`optran`), which gmin and source stepping could not (F7).
- **PFD pulses of 90–100 ps at zero skew** (kit clock-to-QN 55 ps, reset-to-QN 70 ps): with a 3 %
  pump mismatch that is 2.7 ps of static error. Fix: a Muller C-element starts the reset and ends
  both output pulses; two swapped stacks (one left a 1.4 ps offset). Minimum pulse 30.6 ps at tt.
- **char_pfd read a 20 ps offset**: REFG came from an ideal source while FB passed the gate. Fix:
  REFG through a twin PFD's FB gate.
- **Lock window 21 ps at ff** (3 rvt + 1 lvt inverters): the flop's timing spreads 2.6× over the
  corners. Fix: 6 slvt stages (35 / 48 / 27 ps at tt / ss / ff).
- **Reference buffer offset 4.9 ps** between REFP and REFN crossings. Fix: split inverter and pass
  gate sized to match (−0.78 ps tt); a cross-coupled pair, tried first, made it erratic.
- **SEL fired while RSTB was low** at power-up. Fix: the SEL flop is pulled low by reset.

### Doubler and buffer (char_doubler)
- **Single-ended resistive XNOR gave 37–39 % duty**, moving ±6 % with R. Fix: two nodes XA/XB
  sensed by inverters with cross-coupled keepers; slvt 6-fin stacks.
- **Keepers twice the drivers latched the sense stage.** Fix: keepers equal to the drivers.
- **Trim step depended on the tap's drive** (range fell from ±5 % to ±1.2 % when the tap grew).
  Fix: 4 kΩ in series inside the doubler before the trim caps.
- **0.15 fF wire load on each trim switch node** made the bits far from binary (steps 0.14–1.75 %).
  Fix: caps sized against that load (steps 0.24–0.48 % at tt); the error returns at doubled wire.

### Monitor (char_monitor, monitor)
- **Comparator hysteresis of 2–3 mV**: the NAND SR latch loaded the StrongARM outputs by state.
  Fix: equal inverters, then a NOR latch (±0.5 mV).
- **Sample-switch charge injection −0.14 % VDD.** Fix: 1-fin transmission gate (−0.04 %).
- **Ladder settled in 3.6 ns** (640 kΩ fine string). Fix: 160 kΩ, 8-fin coarse trees: 1.04 ns.
- **An in-run SAR with ngspice stop/resume did not work** (`stop when` fired on every resume).
  Fix: one short transient per trial code from the held sample.

### Kit flops: extracted netlists replaced by schematic ones (char_pfd, char_lockwin)
- **Whole-loop runs dominated by the flops' parasitics**: the extracted kit flops in gc_pfd and
  gc_lockwin carried 3,850 of the whole IP's 4,251 R/C elements. Fix: the kit's schematic netlists
  of the same cells, with {cwire} on their internal nets as on every local net (whole IP: 499 R/C).
- **Lock window at its 25 ps floor at ff** after the swap (faster flop sampling). Fix: the last
  driver of each delay line from 2 to 4 fins: 28 / 35 / 47 ps at ff / tt / ss.
- **PFD minimum pulse 20.0 ps at ff**, at the pump's turn-on (faster flop reset). Fix: reset delay
  stage at l = 40 nm: 25.5 / 31.9 / 42.3 ps at ff / tt / ss.

## Logic (rtl/, logic bench)

Runs: `python3 benches/logic.py` (the `logic` bench; `signoff sim signoff/gerbera.toml logic --corner tt`).

- **MDLL_ACQ ended after one reference period** (cold_500: MDLL_ACQ entered at period 374, LOCKED at
  375; every cold start alike). Cause: gc_lock_det was cleared by a registered entry pulse, one cycle
  after the state changed, so PLL_ACQ's full ALIGNED run was read in MDLL_ACQ's first cycle and LOCKED
  never waited for a run of its own (D7's clearing defeated by one cycle). No case checked how long a
  state lasted. Fix: the counters clear at the edge that changes the state; the cold-start cases check
  that PLL_ACQ and MDLL_ACQ each last >= LOCK_COUNT periods. Shown by the RTL of 0ae1de7 with the new
  check (6 cases failed); fixed in 527b656 (MDLL_ACQ 33 periods).
- **A loss of lock during the self-test count gave the re-search a stale count** (lol_during_selftest:
  band 9 where 6 holds 8 fref). Cause: the one counter, shared by the band search and the self-test,
  kept its W_ST window across LOCKED -> BAND_SEARCH, and the search took its 256 counts for its first
  probe. Fix: the counter drops a window on every state change and gc_band_search clears outside
  BAND_SEARCH (6e2b859; the RTL of 51fecf9 failed the new case).
- **Band search took 0.55 us at 437.5 MHz** with W = 40 (240 periods, cold_437, 20a0297), over the
  plan's 0.5 us. Cause: the budget counted the four counts but not the RSTB pulse and FORCE settle (34
  periods). Fix: W = 32 (one count 3.1 %, under half a band step) and BIAS_SETTLE 30: 208 periods,
  0.475 us (51fecf9).
- **With the first landing's FORCE time constant the band search picks a band too fast** (R13 as the
  logic sees it): with the model's TYPICAL tau_force = 0.59 us instead of the bias design target 10 ns,
  six cold-start cases chose bands 2-3 steps fast (437.5 MHz: band 5 for 8) and locked at VCTL
  0.17-0.20 V, below the 0.22 V window (logic bench with TYPICAL, 0ae1de7). The logic's FORCE_SETTLE
  (32 periods) assumes gc_bias settles FORCE with tau <= 10 ns; the bench uses that target until the
  model carries gc_bias's measured tau (signoff/pending: logic_force_tau).
- **Icarus refused the sequencer** ("This assignment requires an explicit cast": an enum assigned from
  a ternary of two enum constants in gc_seq); Verilator had accepted it, so the reset test did not
  build. Fix: if/else.
- **Yosys (slang) refused gc_freq_count** (a signal used before its declaration), which Verilator lint
  had passed. Fix: declarations first.
- **An invalid duty read looked like no read** (monitor_stuck_high/low: SELFTEST had DUTY_OK and
  DUTY_VALID only). Fix: SELFTEST.DUTY_DONE.
- **Bench: a register write in the reset release was lost** (band_preset_and_hold): the release passes
  a two-flop synchroniser, and with CTRL.EN reset to 1 the sequencer leaves BIAS after 30 periods, so
  HOLD is set together with RESTART. Fix in the bench (writes from the fourth period) and in
  doc/registers.md.
- **Planted fault, D7's slip** (tests/faults/logic_lol_in_acq.patch: LOL armed in PLL_ACQ and MDLL_ACQ):
  acquisition's own misses (the first 50-100 PLL periods) fire LOL, the sequencer loops through
  BAND_SEARCH (31-32 searches in 8,000 periods) and never locks: `signoff run --only faults` on the
  RTL of 0ae1de7 read logic_bench = 15 (of 23 cases); the patch applied to a copy of 5cd9659 and
  `signoff sim ... logic --corner tt` run there: logic_bench missed, 19 of 27 cases failed.

### Charge pump, MDLL mode (char_cp_mdll, cp_mismatch; branch cp)
Design of the 300 uA MDLL pump into VZ (design review R1, R10, R12). Runs: plain ngspice decks of
one gc_cp with ideal 30 ps and 130 ps UP/DN pulses at VZ = 0.22 / 0.35 / 0.48 V (the pulse part of
char_cp_mdll), at tt unless named; cp_mismatch for the seeds.
- **Balance loop could not hold the dump node at the window ends** (dm 23 mV above VZ at 0.22 V,
  38 mV below at 0.48 V): a mirror-loaded OTA with its output on the source's gate node (0.28 V)
  put the VZ-side input device in triode at high VZ, and its 5 uA tail starved at low VZ. Fix: tail
  20 uA, 16-fin slvt pair, outputs through a second stage (dm within 2 mV at 0.35 V).
- **Single pulses 10-15 % off while pairs balanced**: one transmission gate (the INJ_EN mode switch)
  carried both currents to VZ, while in idle the two currents cancelled in the dump path's gate, so a
  single pulse saw a 65 mV drop that idle did not; with a source near triode at the window top that
  moved its current. Fix: no series mode switch at all; INJ_EN gates the switch drivers (NAND/NOR),
  so each current passes one switch in both states (psm - dm 40-60 mV).
- **Long single pulses read Iup 10 % above Idn**: a 2 pF dump node let the balance loop (UGF about
  700 MHz) raise Iup within a 130 ps UP pulse. Fix: 5 pF (dm moves 1.8 mV in a 30 ps pulse); the
  130 ps figures still carry about 5 % of it, so char_cp_mdll reads mismatch from 30 ps pulses.
- **Up/down balance under delvtrand far from 3 %** (cp_mismatch, tt, seeds 1-8): the balance
  holds Iup = Idn at dm, and dm sits at VZ plus the balance amplifier's offset (seed 4: +54 mV with
  the eight-device mirror-loaded OTA, about 42 mV sigma). A 25 mV offset moves the 30 ps pair's
  charge by 1.05 fC (3.5 ps, offset forced by a source in series with the OTA input): the sources'
  and switches' node capacitance charges to VZ instead of dm (about 24 fF), and the sources' output
  conductance (gds 225 uS at 300 uA, no better at l = 80 or 120 nm in this kit) adds the rest. Fix in
  part: ideal-resistor loads on the OTA's pair (gain about 6), so the offset is mostly the pair's own
  (21 mV sigma); tried and not kept: cascoded sources (3.5 -> 2.7 ps per 25 mV, 20 % less current,
  less headroom at the window ends). Still open (figures in cp_mismatch): a balance that does not
  rest on an amplifier's offset needs a trim set by the logic (early/late sampler, design review
  R12) or an offset-cancelled amplifier.

## Phase-domain model and its benches (model, model_check; branch sys)

Design runs of `benches/model.py` at tt on branch sys (commits 0800ef6 to dd0bd1c and their working
trees), with the corner header that signoff writes for tt and the cells' netlist as signoff writes it.

- **The ring's tuning curve is not exponential.** Symptom: the first model bench fitted
  f = f0 exp(ka (V - v0)) per band at three VCTL levels and put band 5 at 4.00 GHz at 0.3575 V, where
  the ring ran at 4.26 GHz; the injection deck, whose REF was set from that fit, saw the ring wait for
  REF at every injection (a 350 ps period among 235 ps ones). Cause: the curve is S-shaped, 9 GHz/V
  near 0.3 V and 1.2 GHz/V near 0.46 V (band 6 at tt: 2.98, 3.38, 3.94, 4.22, 4.32 GHz at 0.22,
  0.285, 0.35, 0.415, 0.48 V); a quadratic in ln f still missed it by 3.5 %. Fix: one shape for every
  band, a monotone cubic through nine measured points of the 500 MHz band, scaled per band by the
  sweep at VMID (the window-end ratios of the 16 bands agree within about 1 %).
- **The ISF read the ring's start-up drift as sensitivity.** Symptom: the ISF came out almost all
  DC (rms 6.69, mean -6.64 ps/fC; the run before, with overlapping windows, 0.77 / -0.18), and rj
  3.3 ps. Cause: each kick's shift was taken against a period measured in the first 3 ns, while the
  ring's period still fell by about 0.3 ps a period there (VBP settling); 1-2 periods of that per
  kick looked like a constant sensitivity. Fix: a second, unkicked run of the same deck; the shift is
  kicked edge minus clean edge, edge by edge.
- **Injection strength from a frequency offset disagreed with the step.** Symptom: beta = 0.81 from
  two held-VCTL runs with REF 0.4 % off each side (e = (8T - Tref + delta)/beta), while the whole
  loop's step answer left 0.8 ps of 31.25 the next cycle (beta about 1): the model's FB-REF error
  then missed by 17.6 % of its peak. Likely cause (not isolated): the two-frequency fit takes any error-dependent change of
  the injected period (R3's pattern) as injection strength. Fix: the injection deck itself steps REF
  by Tr/8 and reads beta = 1 - (e1 - ess)/(e0 - ess), the quantity the step answer uses.
- **VCTL read at one instant carried the ring's ripple and the pump's kick.** Symptom: model_check's
  VCTL series disagreed by 37-49 % of its peak. Cause: VCTL ripples by +-50-100 uV at the ring's rate
  (the tails of all cells hang on it), as large as the step's 60 uV; and the kick of each pulse
  (Q/C2 through the 1 kohm bypass, tau about 0.4 ns) has not fully drained at the reading. Fix: the
  mean over the last four ring periods before the next comparison, and the model's VCTL over the same
  window with the kick's tail (model.loop.mdll_step).
- **A straight line through the cycles before the step misread the loop's own settling.** Symptom:
  with the merged 296 uA MDLL pump (g about 0.1), model_check at tt (dd0bd1c) read step_err_pct 129 %
  (VCTL) and 15.5 % (error): the line through the last three cycles before the step (VCTL falling
  0.21, 0.19, 0.16 mV a cycle) ran on as 1.9 mV of false drift over the eleven cycles after it.
  Cause: seven MDLL cycles from the start do not settle a loop that removes 10 % a cycle; its own
  settling decays geometrically, not along a line. Fix: the model answers from the loop's state in the
  cycle before the step (its error there, the integrator's offset that this error implies, lock where
  the pump's net charge is zero), so its settling and the step come out together
  (model.loop.mdll_response): 8.6 % (error) and 18.9 % (VCTL) from the same run's waveform.
- **The pump's current came out negative** in the first run (-19.8 uA): ngspice's i(V) is positive
  into the source's + node, which is where UP's current goes. Fix: Iup = i(vc) + i(vz).
- **A held UP misreads the MDLL pump** (merged cp, dd0bd1c): DC with UP held read 643 uA and 110 %
  mismatch, because the pump's balance loop trims its source while one side stays on. Fix: the model
  takes both pumps' currents from 60 ps UP and DN pulses (296 uA MDLL, 20.6 uA PLL at tt); the DC
  sweep stays as a figure. The PLL pump's single pulses read 13 % apart where its DC currents match
  within 0.34 %; the cause is not established (the charge its switches inject at each edge would show
  so in isolated short pulses), and the model's static term uses the MDLL pump's 4.5 %.
