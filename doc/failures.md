# Design failures

Each: symptom, cause, fix, and the run that showed it. Runs named "dev" were design runs of the
bench script outside signoff (`python3 benches/<bench>.py --dir ... --header ... --netlist ...`),
at tt unless named, on the working tree of the commit that fixed them.

Commits named below that are not in this history (f49f230, 66f2454, d1261fd, 7119e4b, 1b0b807,
2dc6946, 70fa960, 8ae69f0) were made in sessions whose submissions did not land. Their tree is
carried by 4fda049 (the duty read's repair, the shared decks and the idle monitor's stand-ins).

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

## Charge pump, MDLL mode (char_cp_mdll, cp_mismatch; branch cp)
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
- **PLL-mode window margin at its low end fell from 72 to 31 mV, and 7 nA idle into VCTL**
  (char_cp, tt, before 821603e): the dump node's DC path, 100 k from dm to VZ, carried dm - VZ into
  the filter, and below the window the balance amplifier leaves its range. Fix: the path goes to VMID
  (char_cp tt at 821603e: margins 71.6 / 71.2 mV, idle -0.03 nA).
- **EN-low leak 394 nA into VCTL at ss** (char_cp, ss, 821603e; 37 nA before the MDLL pump): with
  the MDLL sources off, their leak lifted dm through 1 M to VMID towards VDD and on through the off
  64-fin switch; in MDLL mode with EN low the switches to VZ were still driven. Fix: injm = INJ_EN and
  EN drives the switch gates; dm's path 100 k to VMID: 35 nA in both modes (plain ngspice op, ss,
  bef0921).

- **Dies break the balance at the window bottom** (cp_mismatch, bef0921, VZ = 0.22 V: tt seed 3,
  30 ps pair -8.9 fC = -29 ps; ff seeds 1, 3, 7 at -26, -55, -31 ps and seed 5 at -16 ps; ss none,
  worst -6.2 ps). Seed 3 at tt (plain ngspice op of its netlist): dm settles at 0.088 V
  instead of 0.22 V. With this seed's offsets the sink outruns the source by more than OTA3's
  second stage can correct (about 3 uA on the 10 uA diode, with the input pair's tail starved to a
  32 mV drop), so dm runs down until the sink enters triode. Tried, not kept: the second stage 4x
  wider (dm 0.161 V, pair -10 ps, and the nominal pair at 0.48 V worse, +0.78 fC). Open: a wider
  correction range at low VZ (a PMOS-input balance amplifier for the lower half of the window, or
  a sink trimmed as well as the source).
- **Single-pulse mismatch tilts with VZ, +6 to +8 % nominal at the top of the window** (char_cp_mdll,
  tt, bef0921): at VZ = 0.48 V the NMOS switch from VZ has 0.26 V of gate drive and conducts only near
  the top of its gate edge, while the PMOS switch conducts early; at 0.22 V the reverse. A faster NOR
  pull-up (16-fin stacks) moved both ends the same way (-4.3 % at 0.22 V, +5.2 % at 0.48 V; plain
  ngspice, tt) and was not kept. Open.

## Bias, VMID and the FORCE switch (design review R6, R13)

Runs named "scratch" were plain ngspice decks of the named blocks at the corner headers that signoff
writes (tt, ss 125 °C, ff −40 °C), outside signoff, on the working tree of the commit named.

### F9 supply bench at ss lost an output pulse under the ripple (R6)
- Symptom: `signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6` on commit ef1ca5a:
  CLKOUT period 211.9 ps after 9.88 ns against a median of 138.8 ps, so no pj_pp_ps; abs_s_ring 0.579.
- Reading the waveforms (the bench's ripple deck re-run to 12.5 ns with stage 1, the stage-1 mux
  output, SEL, REFP/REFN, the mux B input o4n−o4p, VDD and VBP saved): every injection stretches one
  stage-1 half-period, not only the one at 9.9 ns: 187.9 ps at 5.44 ns (before the ripple starts at
  6 ns), 201.0 ps at 7.73 ns, 210.6 ps at 10.01 ns, against 137.7–138.6 ps between injections. The
  ring's own edge (mux B) led REF by 62, 76, 85 and 70 ps at the four injections: the free-running
  ring ran about 3 % faster than 8·fref, although the bench's lock-value runs had put it 0.13 % slow.
  Between injections the stage-1 half-period fell from 143.0 ps at 2 ns to 137.7 ps at 9 ns, while
  VBP fell from 0.344 V at 0.5 ns to 0.2896 V at 5 ns.
- Cause: gc_bias's VBP settled slowly (about 4 ns to 1 mV at ss: a 3-fin diode at 19 µA into a
  100 fF decap and the heads' gates). The operating point (the bench's 2 ns `optran`) left VBP 54 mV
  high, and the bench reads the free-running ring at 1.2–3.0 ns, while the head current was still
  rising: the "lock" VCTL it held was that of a slower ring. Settled, the ring ran 3 % fast, so each
  injection had to absorb 62–85 ps of phase, about Tr/4, where SEL at ss is only half open (design
  review R11); the stretched stage-1 half-period (210 ps) gave a 212 ps CLKOUT period in the
  doubler's XOR: the lost pulse. The ripple (|s| 0.58) moved the lead by about ±10 ps and pushed the
  injection at 9.9 ns past the window. The |s| of that run was itself read during VBP's settling.
- Fix (in gc_bias): VBP's decap 100 → 20 fF, and a new VBP generator whose reference settles in
  ≤ 2.6 ns from a cold start at ss (F10); VBP to 1 mV in 1.9 ns at tt (char_force, commit 43cae4f).
  The ring's supply push is held by the new compensation (F11).
- Run (after the fix, the circuit of commit 43cae4f): `signoff sim ... supply --corner ss --at
  fref=437.5e6`: no lost edge, pj_pp_ps 18.19 (was: no value), abs_s_ring 0.126, the ring's
  half-period 143 → 137.7 ps drift gone (VBP 0.268 V at 0.5 ns, 0.2702 V from 2.5 ns, in a re-run of
  the ss 562.5 MHz ripple deck). At ss 562.5 MHz the output keeps every edge but misses the limit: F13.

### F10 VBP reference oscillated (scratch, tt/ss/ff)
- Symptom: the first Vgs/R reference for VBP's sink (MRN1 across R5, self-biased through MRN2 and a
  PMOS mirror) never settled: node A swung 0.17–0.28 V and VBP 0.31–0.37 V at ff for 600 ns
  (char_force's bias copy, settle_vbp_ns = 600 at every corner).
- Causes and fixes: (1) the loop's positive path (X → MRN2 → pg → MRP2 → X) had no dominant pole:
  5 fF from X to VSS settles it at every corner (20 fF did too, slower). (2) With MRN1 at lvt 1 fin
  and l = 40 nm its Vgs (0.37 V) plus MRN2's left MRP2 in triode (X at 0.67 V): MRN1 4 fins, MRN2
  slvt 16 fins put X at about 0.42 V. (3) A start-up inverter of lvt devices leaked into pg at
  125 °C: its PMOS is rvt, l = 40 nm.
- Run: scratch decks of gc_bias alone with EN stepped at 1 ns, 20 fF on VBP: VBP to 1 mV in 1.7 /
  2.6 / 1.2 ns from EN at tt / ss / ff with CD = 20 fF and CX = 5 fF.

### F11 ring |s| held at tt only by the first VBP bias (R6, D8)
- Symptom: ring |s| = (df/f)/(dV/V) with VCTL held, band 7, VCTL 0.35 V (scratch ring decks like
  char_ring, VDD ±2 % on ring and bias): +0.23 tt, +0.54 ss 125 °C, −0.36 ff −40 °C.
- Cause: VBP's diode current was a sink of 3.5 IBN units, IBN = (VDD − Vgs)/R1, minus an injector
  whose gate sat on IBN. The sink itself grows with VDD ((dI/I)/(dV/V) ≈ −1.9 on the diode
  current), and the injector runs below threshold, so the net relative slope of the diode current
  was +0.32 tt, −0.26 ss, +1.26 ff (operating points at VDD ±2 %): the opposite of the need, which a
  run with an ideal current source for the diode showed to be about +1.4 tt, +1.8 ss, +0.8 ff for
  s = 0 (|s| ≤ 0.3 for +0.8 … +1.6 at all three). No choice of injector type, fins or gate (lvt,
  rvt, slvt; gate on IBN or VSS; sink 2–5 units) gave the right trend.
- Fix: a sink that does not depend on VDD (a Vgs/R reference, 15:1 mirror) minus an injector that
  does, set by a resistor ((VDD − Vsg)/R6 mirrored 2:1); R5 and R6 are of one kind, so the resistor
  spread cancels. Diode-current slope +1.57 tt, +1.55 ss, +1.73 ff. Ring |s| (scratch, commit
  43cae4f's gc_bias): band 7 at 0.35 V +0.07 tt, +0.17 ss, −0.19 ff; band 3 at 0.33 V +0.11, +0.17,
  −0.13; band 12 at 0.30 V +0.36, +0.32, +0.19 (the slow bands at the bottom of the window push
  harder; see the supply bench figures below for the bands the loop uses).
- Run (the circuit of commit 43cae4f): char_ring s_ring +0.078 tt, +0.163 ss, −0.178 ff (band 7,
  0.35 V); supply bench abs_s_ring 0.079 at tt 437.5 MHz (band 9), 0.126 at ss 437.5 MHz (band 4),
  0.145 at ss 562.5 MHz (band 1, a design run of benches/supply.py on the netlist signoff wrote),
  0.078 at ff 437.5 MHz (band 15), 0.261 at ff 562.5 MHz (band 12), 0.021 at tt 562.5 MHz (band 5).
  pj_pp_ps: tt 437.5 MHz 9.47, tt 562.5 MHz 8.60,
  ss 437.5 MHz 18.19, ff 437.5 MHz 6.72, ff 562.5 MHz 11.86 (first design: 15.7, 11.6, no value,
  11.9, 16.9); ss 562.5 MHz 86.6 (F13).

### F12 FORCE took 0.6 µs to pull the filter to VMID (R13)
- Symptom: design review R13: VMID from a 100 k/100 k divider, FORCE's transmission gate on VCTL
  only: τ ≈ 0.59 µs at tt, 0.84 µs at ss on the 10.5 pF filter, and C1 behind the filter's 4 kΩ.
- Fix: VMID from a class-AB follower pair (slvt NMOS up, PMOS down, 80 fins each, 50 µA at rest)
  biased by replica diodes around a 50 k/50 k divider; FORCE's gates on VCTL (8 fins) and on C1's
  node VZ (32 fins). Measured in char_force (commit 43cae4f, tt): VCTL within 5 mV of VMID 11.0 ns
  after FORCE from 0 V and 8.5 ns from 0.48 V, VZ 18.3 / 15.9 ns; τ 5.3–6.7 ns.
- Run: char_force (the circuit of commit 43cae4f): settling to ±5 mV from 0 V / 0.48 V, VCTL and
  VZ: tt 11.0 / 8.5 and 18.3 / 15.9 ns; ss 19.5 / 17.9 and 32.3 / 30.8 ns; ff 5.9 / 3.6 and 9.8 /
  7.6 ns. τ of the last approach: tt 5.3–6.7, ss 10.4–12.5, ff 2.2–3.3 ns (the logic's settle count
  must cover 5 × 12.5 = 63 ns). VCTL − VMID at 50 ns: −0.42 / +0.39 mV at ss, under 0.02 mV at tt
  and ff. VMID − VDD/2: −9.0 / −13.7 / −5.2 mV. gc_bias at rest: 91.6 µW tt, 68.9 µW ss, 129.8 µW ff.

### F13 supply bench at ss 562.5 MHz: 86.6 ps pk-pk, every edge present (R6, R11)
- Symptom: design run of benches/supply.py at ss, 562.5 MHz, on the netlist of commit 43cae4f:
  pj_pp_ps 86.58, pj_rms_ps 23.2, abs_s_ring 0.145, no lost edge. CLKOUT's periods repeat 110.7 ps
  with a 105 / 125 ps pair once a reference period, and the TIE walks by 5–14 ps a reference period.
- Reading the waveforms (ripple deck re-run to 12.5 ns, stage-1, SEL, REF, mux B saved): before the
  first injection the ring's half-period is 111.1 ps (its lock value holds: VBP settled). At every
  injection SEL's half-supply point comes 0–5 ps after REF's edge instead of Tr/4 = 56 ps before it,
  and falls 91 ps later; the stage-1 half-periods around it are 109.6 and 123.3 ps. The mux is
  half-switched while the edge passes, so the injection does not set the phase to REF: it adds about
  12 ps of delay each reference period, and the ring's own edge walks from 0 to +15 ps behind REF
  over four injections, with the ripple's ±3 ps a period on top.
- Cause: SEL's timing at ss, 4.5 GHz (design review R11: gc_div8 drives the 256 mux fins from
  3-fin inverters; its window opens too late at ss). Not in this branch's blocks.
- Fix: open (gc_div8's SEL driver and window phase, another branch). The ring's own supply push
  accounts for little of it: the plan's 59.8 ps × |s| at 437.5 MHz scales with the reference period
  to 46.5 ps × 0.145 = 6.7 ps at 562.5 MHz; the rest is the injection.
- Run: the design run named in the symptom; to be re-run with `signoff sim` on the merged divider.

### F14 the new VBP compensation does not hold at the other temperature ends (R6, open)
- Symptom: char_ring (band 7, VCTL 0.35 V) on the circuit of commit 43cae4f, at the osc bench's
  other temperature ends (`--at temp=`): s_ring +3.13 at ff 125 °C (VBP 0.359 V), +2.37 at ss −40 °C
  (VBP 0.206 V), −0.37 at tt 125 °C; at tt −40 °C char_ring stopped ("Transient op failed, timestep
  too small": no operating point). The first design, in scratch ring decks of the same kind, read
  +0.93 at ss −40 °C and −0.35 at ff 125 °C. The osc bench at ff −40 °C (same commit): band_drift
  −5.64 % (first design −2.45 %); ring_fmin 2.887, ring_fmax 9.008 GHz, band_overlap 86.1 % met.
  At ss 125 °C (osc, same commit) every osc row is met: ring_fmin 1.360, ring_fmax 5.794 GHz,
  band_overlap 66.2 %, band_drift +3.83 % (first design −2.38 %).
- Cause: the diode current is the difference of two currents with opposite temperature slopes: the
  sink Vgs/R5 falls with temperature, the injector (VDD − Vsg)/R6 rises. Hot, the difference (about
  9 µA of 31 at tt) collapses and its relative supply slope grows without bound (ff 125 °C: VBP falls
  as VDD rises); cold at ss, MRN1's Vgs (0.28 V) plus MRN2's put X at 0.49–0.54 V, MRP2 leaves
  saturation at VDD 0.652 V and the reference current itself follows VDD. Scratch operating points
  with MRN2 at 32 fins and a 2-fin PMOS mirror made ss −40 °C monotonic but did not help ff 125 °C.
- Fix: open. A compensation whose two currents share one temperature law (both resistor-set, with
  the sink from a reference that does not follow VDD, or a replica of the ring's own push), and a
  reference with headroom at ss −40 °C; then the supply bench at the six corner-temperature points.
- Run: `signoff sim signoff/gerbera.toml char_ring --corner ff --at temp=125` (and ss −40, tt 125,
  tt −40); `signoff sim signoff/gerbera.toml osc --corner ff --at temp=-40`.

### F15 the ring's own supply push leaves the head bias too little to work with (R33, R34, open)
- Symptom: with an ideal head bias, a 1-fin pmos_lvt diode at a fixed 15 µA (`benches/bias_study.py`,
  the ring of four at band 7, VCTL 0.35 V held), the ring reads s +0.60 to +0.67 at tt, +0.74 (125 °C) and +0.88
  (−40 °C) at ss and +0.43 (−40 °C) and +0.44 (125 °C) at ff, temperature ends included. So a head bias
  that holds its current, however well, leaves |s| at two to three times the plan's 0.3.
- Cause: the starved cell's own push. At a held VCTL and head current the tail and head currents
  still rise with VDD (DIBL at l = 20 nm, and the floor MNF has its gate on VDD: with that gate held,
  `--floor-held`, ss −40 °C reads +0.654 against +0.882). The heads set only part of the period, so
  a head current that falls with VDD cancels the push weakly, and least where the push is largest.
  An ideal head current that follows 1/R over the corners (12.5 µA at ss, 15 at tt, 18.75 at ff) with
  (dI/I)/(dV/V) = −2.5 reads +0.21 to +0.24 at tt, +0.37 / +0.49 at ss 125 / −40 °C and +0.03 / +0.08 at
  ff −40 / 125 °C, and with −3.5 reads +0.05 to +0.07, +0.23 / +0.35 and −0.16 / −0.09. Holding ss −40 °C to 0.3
  needs a slope near −4.
- The mismatch side: 15 mV on the diode alone moves the ring at VCTL = VDD/2 by +3.40 / −4.21 % at
  ff −40 °C with 15 µA and by +1.14 / −1.37 % with 25 µA (+1.41 / −1.66 % and +0.53 / −0.59 % at tt,
  +0.82 / −0.96 % and +0.31 / −0.34 % at ss −40 °C). ±5 % over 16 seeds needs about 20–25 µA a
  fin at ff, where the heads' share of the period is largest. A slope S made from a device voltage V
  (the only reference in this kit, about 0.3 V, drawn with 15 mV like any device) carries that
  device's offset into the head current multiplied by 1 + |S|: S = −3.5 gives about 4.5 × 5 % = 22 %
  of head current σ, about 5 % σ of ring frequency at ff. Its temperature drift is multiplied the
  same way, as in the landed compensation at the other temperature ends (F14).
- Fix: open. Within gc_bias, a head bias that holds ±5 % over the seeds cannot also hold |s| ≤ 0.3
  at ss with this ring, as far as these decks and the attempt F16 show. The plan's other ways are a
  ring whose own push is small (the floor's gate off VDD, a starved cell with less DIBL) or a reference
  voltage with a few mV of offset and drift, which this kit does not offer.
- Run: `python3 benches/bias_study.py` (ideal decks; options as named) on 58355e1 (the diode shifts) and
  38d52bb (the rest).

### F16 a replica head bias with a ripple feed-forward (attempt, reverted)
- Circuit (commit 7b2e92d, reverted in 6c7cf1d): a Vgs/R reference (MRN1 nmos_slvt, 4 fins, l = 40 nm,
  across R5 = 10 kΩ) whose mirror diode is a 2-fin pmos_lvt replica of the heads, buffered onto VBP
  by an nmos_slvt source follower (VBP's source impedance about 1/gm of the follower instead of a
  diode's), so no current in it is a difference and the replica current follows 1/R. A resistor and
  capacitor (3.6 kΩ, 2 pF) from VDD into the reference node feed VDD's ripple above about 22 MHz
  forward, so at 100 MHz the head current falls as VDD rises while DC is untouched.
- Figures: seeds 1–16 of delvtrand N(0, 15 mV) on gc_bias alone move the ring at band 7 and
  VCTL = VDD/2 by −5.44 to +2.28 % at ff −40 °C (one seed over 5 %), −3.85 to +1.78 % at tt and
  −2.70 to +1.28 % at ss 125 °C. The landed bias in the same decks moves it by −34.1 to +25.4 % at
  ff −40 °C, −24.7 to +19.9 % at tt and −9.5 to +17.8 % at ss 125 °C over the seeds whose ring runs,
  while 6, 8 and 9 seeds make fewer than 7 rises in 3 ns and 3 more at ff have no operating point
  (VBP 0.067 to 0.731 V; 694088f). s at band 7, VCTL 0.35 V:
  +0.737 to +0.815 at tt, +0.853 (125 °C) and +0.982 (−40 °C) at ss, +0.661 (−40 °C) and +0.627
  (125 °C) at ff, with no collapse at any temperature end. In scratch 100 MHz ripple decks the
  feed-forward took the ring's response at band 7 from 0.786 to 0.226 at tt (5 kΩ), and from 1.028
  to 0.481 at ss −40 °C (3 kΩ), while at ff −40 °C the 3 kΩ setting overshot (0.866, 125° from in
  phase). The supply bench then lost edges at both ss points: ss −40 °C, 437.5 MHz (band 4,
  s_ring 1.195, a 237.7 ps CLKOUT period against a median of 143.8 ps, nine such) and ss 125 °C,
  437.5 MHz (band 4, s_ring 0.985, one 221.4 ps period against 143.1 ps), where the landed bias
  reads pj_pp_ps 18.19 and |s| 0.126.
- Cause: F15. The feed-forward's gain is the same share of the head current at every corner, but the
  heads' share of the period at ss is half that at ff, so a gain that holds ss overshoots ff.
- Fix: reverted, because it loses the supply row at a point the landed bias holds. Its replica loop
  is the part worth keeping: it meets ±5 % at tt and ss and misses by one seed at ff −40 °C.
- Run: `python3 benches/bias_study.py --bias <7b2e92d's gc_bias.sp> [--seeds 16]` (48fce41);
  `signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6 [--at temp=-40]` on 7b2e92d
  (250.6 and 243.7 s of CPU); the ripple decks were plain ngspice design decks of this branch, not
  committed.

### F17 a replica whose drain is held near H (ideal study, R33, R34)
- Circuit: an ideal bias (`benches/ring_cells/bias_ideal_hold.sp`): a 1-fin pmos_lvt replica of the heads
  on VBP, its drain on an ideal source at VDD − drop + track · (VDD − VDD0), and an ideal integrator that
  holds its current at a reference (4 µA, or 4 µA / rscale).
- The probe first: with the 15 µA diode bias the mean of stage 1's H is 0.648 V at tt 25 °C (VDD 0.70 V),
  0.630 V at ss −40 °C (0.665 V) and 0.668 V at ff −40 °C (0.735 V), and it moves 0.72–0.92 V per volt
  of VDD. The heads sit 35–67 mV below VDD, in triode: they act as switches of about 150 Ω, not as
  current sources.
- Figures (s at band 7, VCTL 0.35 V): drop 50 mV, track 0.5, 4 µA: −1.389 tt 25 °C, −0.511 ss −40 °C,
  −2.155 ff 125 °C; drop 100 mV, track 0.5: −0.885, −0.344, −1.194 with the ring at 3.24 GHz at tt (VBP
  0.32 V against 0.22 V). With 4 µA / rscale and a 50 mV drop, the seven points span −1.386 (ff −40 °C)
  to −0.044 (ss 125 °C) at track 0.7, −0.790 to +0.220 at 0.8 and −0.188 to +0.483 at 0.9.
- Cause: the compensation works, because the replica's current falls as its drain moves away from VDD
  and the heads follow. But ss 125 °C needs more of it than ff −40 °C, and no tracking factor holds both
  within 0.3 (0.67 apart at 0.9, 1.01 at 0.8). A real circuit would hold the drain 50 mV below VDD with a
  comparator or a common-gate device, and 15 mV of offset on that 50 mV is about 30 % of head current.
- Fix: not built. The drop would have to be set by resistors alone, or the heads would have to run in
  saturation, which costs the range at ss.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_ideal_hold.sp --points tt25 ss-40
  ff125` and all seven points, with the drop, tracking and current edited in place (5457eaa).

### F18 a saturated replica with its drain fixed against VSS (ideal study, R34)
- Circuit: as F17, with the replica's drain fixed at 0.30 or 0.40 V and its current 15 or 20 µA / rscale
  (`benches/ring_cells/bias_ideal_ground.sp`), so the replica sits in saturation and a rise of VDD adds
  to its Vsd alone.
- Figures (s at band 7, VCTL 0.35 V, tt 25 / ss −40 / ss 125 / ff −40 / ff 125 °C): 0.40 V and 15 µA
  +0.550, +0.769, +0.582, +0.428, +0.369; 0.30 V and 15 µA +0.582, +0.804, +0.646, +0.439, +0.402; the
  20 µA runs read 0.04–0.09 higher. The 15 µA diode reads +0.648, +0.882, +0.744, +0.428, +0.442.
- Cause: the replica's output conductance in saturation is small, so the loop takes 0 to 0.16 off s
  (against a diode current that does not follow 1/R), while the heads, in triode, push as before. The small conductance is also why a 15 mV offset on
  the drain would cost little.
- Fix: none. The fixed drain could be kept in a real replica loop for its 0.1, and it would still leave
  ss −40 °C near 0.8.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_ideal_ground.sp --points tt25 ss-40
  ss125 ff-40 ff125` with the drain and current edited in place (5457eaa).

### F19 a replica head bias with split reference devices (candidate, R33, R34 open)
- Circuit (`benches/ring_cells/bias_replica.sp`, 9dae755): F16's loop without the feed-forward. A Vgs/R
  reference (MRN1, nmos_slvt, across R5 = 9.5 kΩ) sets the current of a pmos_lvt replica of the heads,
  and an nmos_slvt source follower drives VBP from the replica's drain. MRN1, the replica, MRP2 and the
  follower are each four lines of one fin. The bench draws 15 mV for every line whatever its fins, so
  four lines average their offsets by two; the design relies on that, as a device of four times the
  area would in silicon. R5 was raised from 5 to 9.5 kΩ until band 15's bottom at ff 125 °C read under
  3.04 GHz (3.11 GHz at 5 kΩ). The first version, with MRP2 and the follower in one line each, moved
  the ring by −5.32 % at ff −40 °C (seed 13: MRP2 −27.1 mV, follower +25.2 mV; 5457eaa).
- Figures (9dae755), band 7. VCTL = VDD/2, f and the spread of seeds 1–16 on gc_bias alone:
  tt 25 °C 4.010 GHz, −1.72 to +1.04 %; ss 125 °C 2.863 GHz, −0.97 to +0.61 %; ss −40 °C 2.763 GHz,
  −1.62 to +0.98 %; ff −40 °C 5.630 GHz, −2.78 to +1.63 %; ff 125 °C 5.473 GHz, −1.31 to +0.79 %. Every
  seed's ring runs, VBP within 10 mV of nominal at every point.
  s at VCTL 0.35 V: +0.808 tt 25 °C, +0.819 tt −40 °C, +0.768 tt 125 °C, +0.876 ss 125 °C, +0.991 ss
  −40 °C, +0.670 ff −40 °C, +0.664 ff 125 °C; VBP 0.211–0.292 V; ring 0.868 mW and gc_bias 0.117 mW at
  tt 25 °C (0.080 mW ss −40 °C, 0.177 mW ff 125 °C). Range ends: band 0 top 6.675 / 6.053 GHz at ss
  −40 / 125 °C, band 15 bottom 2.899 / 3.000 GHz at ff −40 / 125 °C. With EN low VBP sits at VDD and
  gc_bias draws 7.1 µA at tt, the VMID divider's current. From EN, VBP is within 1 % of its final
  value after 0.57 ns at tt 25 °C, 0.74 ns at ss −40 °C and 0.43 ns at ff 125 °C (the four heads on
  VBP). VBP's source impedance at tt (an AC current into VBP, heads on it) is 1.13 kΩ from 1 to
  100 MHz against 9.5 kΩ for the landed bias, and about 1 kΩ for both at 4 GHz, where the decap rules.
- Cause of the miss: F15. The heads sit in triode (F17), and a head current that follows 1/R without
  a supply slope leaves the ring's own push, 0.66–0.99.
- Fix: open. The candidate meets the seed spread, power, settling and range ends, and is not written as
  gc_bias, because at the three judged points it reads +0.81 / +0.99 / +0.66 against the landed
  compensation's 0.08 / 0.16 / −0.18 (F11), so the supply row would be lost as with F16. The supply
  slope the ring needs (about −4, F15) can only come from a reference voltage, and its offsets would be
  multiplied by about 5.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica.sp` with `--seeds 16
  --points tt25 ss125 ss-40 ff-40 ff125`, with `--range --points ss-40 ss125 ff-40 ff125`, with
  `--start --points tt25 ss-40 ff125`, and without either for s (9dae755); the impedance was a plain
  ngspice AC deck of gc_bias and four heads, not committed.

### F20 heads with fewer fins or l = 40 nm stay supply-driven (attempt, R33, R34)
- Circuit (`build/ring_cells/head<fins>l<length>[c20].sp`; `python3 benches/ring_cells/cells.py` writes every
  variant of F20-F26 there from its table of device lines): spice/gc_delay_cell.sp with MPH at 40, 24
  or 16 fins and l = 20 nm (F19's bias) or at 40 or 24 fins and l = 40 nm (`bias_replica40.sp`, F19's bias
  with its replica lines at l = 40 nm). The `c20` cells add 20 fF from H to VSS, so that H holds near its
  mean and the head stays saturated between edges.
- Figures (band 7, VCTL 0.35 V): s +0.838 at tt 25 °C with 40 fins at l = 20 nm (3.02 GHz, H 0.585 V),
  +0.830 / +0.700 at tt 25 / ff 125 °C with 40 fins at l = 40 nm (2.86 / 3.89 GHz), +0.778 / +0.818 at ff
  125 °C with 24 / 16 fins at l = 20 nm. With the reservoir: 24 fins at l = 20 nm +0.897 / +1.027 / +0.795
  at tt 25 / ss −40 / ff 125 °C, 24 fins at l = 40 nm +0.862 / +1.016 / +0.751, 40 fins at l = 40 nm
  +0.855 / +1.039 / +0.713. H sits 0.10–0.26 V below VDD. With 24 fins the ring falls to 2.1–2.2 GHz at tt and 1.5–1.6 GHz at
  ss −40 °C, where it made fewer than 7 rises in 3 ns, so the band 7 decks now run 5 ns.
- Cause: the head current itself follows VDD. A sense source on stage 1's head reads (dI/I)/(dV/V)
  +2.52 at tt 25 °C with 24 fins at l = 20 nm (168.6 µA, H 0.535 V moving 0.36 V per volt), and +1.7 to
  +2.3 in the reservoir runs. Two parts add: VDD − VBP itself rises 5.9 mV over VDD ± 2 % at tt (F22), and
  the head's own output conductance. A DC sweep of one pmos_lvt fin at tt reads (1/I)·dI/dVsd 2–3 /V at
  Vsd 0.18 V and 0.7–1.0 /V at 0.3 V for Vsg 0.40–0.55 V, at l = 20 and 40 nm alike, so the 0.1–0.2 V left
  across a head does not make a current source in this kit.
- Fix: none in the cell alone; F22 takes the bias's part off.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica.sp --cell
  build/ring_cells/head24l20c20.sp --points tt25 ss-40 ff125 --workers 3 --stop-ns 5` and the same
  for the other cells (`bias_replica40.sp` with the l = 40 nm cells), c2211da; the 3 ns runs without the
  reservoir (the bench of 178152e with `h_v` in its s line) were read from their
  logs. The head-current probe and the DC sweep of one fin were plain ngspice decks; the probe is now
  part of the bench's s line (`head_ua`, `head_slope`).

### F21 the floor's gate off VDD (attempt, R34)
- Circuit: the 40-fin, l = 40 nm heads of F20 with MNF's gate on H (`head40l40fh.sp`, and
  `head40l40c20fh.sp` with the reservoir), or with MNF removed (`head40l40c20nf.sp`).
- Figures (s at tt 25 / ss −40 / ff 125 °C): gate on H +0.758 / +0.894 / +0.662, with the reservoir
  +0.799 / +0.957 / +0.680; no floor +0.590 / +0.599 / +0.559, so the floor's push on VDD is worth 0.15–0.44
  of s. H follows VDD by 0.61–0.79 V/V, so a gate on H pushes almost as a gate on VDD does.
- Cause: with no floor the ring stops at VCTL 0.22 V at ss −40 °C (F23), so a floor is needed, and any
  gate that follows VDD brings its push back.
- Run: as F20 with `bias_replica40.sp` and the cells named (c2211da).

### F22 the replica's reference follows VDD (bias, R34)
- Symptom: `--dc` on F19's bias with l = 40 nm replica lines: VDD − VBP rises 5.9 mV over VDD ± 2 % at
  tt 25 °C (5.6 ss −40 °C, 6.9 ff 125 °C, 8.4 ss 125 °C, 4.4 ff −40 °C), and the replica current
  (dI/I)/(dV/V) reads +0.59 to +0.92.
- Cause: MRP2's drain X sits at V(A) + Vgs(MRN2), 0.53–0.58 V, so MRP2 keeps only 0.09–0.21 V and its
  current, which sets MRN1's Vgs and so V(A) = I·R5, grows with VDD. The follower's load RPD carries
  VBP/8 kΩ, so the follower's Vgs grows with VBP too and takes Vsd off the replica.
- Fix (candidates, not in gc_bias): MRN1 at four lines of four fins, R5 7.5 kΩ and MRN2 at 48 fins put X
  at 0.36–0.49 V and MRP2's Vsd at 0.18–0.38 V (`bias_replica_ref.sp`): replica slope +0.20 to +0.35,
  VDD − VBP rising 2.7–5.0 mV. The follower's load from IBN instead of RPD (`bias_replica_cs.sp`, five
  fins, about 25 µA) leaves +0.16 to +0.31 and 1.5–3.7 mV. In the ring (band 7, VCTL 0.35 V, tt 25 /
  ss −40 / ff 125 °C) the 64-fin, l = 40 nm heads read +0.692 / +0.875 / +0.586 with the first and +0.616
  / +0.825 / +0.483 with the second, and the head current's slope stays +1.6 to +2.3. A resistor from VDD
  into A (30 kΩ, `RINJ`) made the replica slope −1.35 at tt but +4.53 at ff 125 °C, where it left the
  replica 81 mV of Vsd, and 20 kΩ cut the replica current from 34 to 4.6 µA at tt: a difference of two
  currents again (F14, F15), dropped.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica_cs.sp --dc --points tt25
  ss-40 ff125 ss125 ff-40` and the same for the other biases (e3008c4; first read by a plain ngspice deck
  of the same operating points); the ring runs as F20 with `--cell build/ring_cells/head64l40.sp`
  (c2211da). The injector was a plain ngspice edit of `bias_replica_ref.sp`, not committed.

### F23 heads that starve at band 7 cannot reach the range's top at ss (R33, R34, open)
- Figures (`bias_replica_ref.sp` unless named): band 0 at VCTL = VDD − 0.22 V reads 3.624 GHz at ss
  125 °C with 32 heads' fins and no floor, 4.537 / 5.027 GHz at ss 125 / −40 °C with 48 fins, 4.880 /
  5.486 with 56 and 5.174 / 5.878 with 64 (5.140 / 5.848 with `bias_replica_cs.sp`), against 5.09 GHz.
  The best s goes the other way: 32 fins with no floor read +0.378 / +0.413 / +0.379 (tt 25 / ss −40 /
  ff 125 °C, `bias_replica_cs.sp`), and 64 fins with the 12-fin floor +0.616 / +0.825 / +0.483.
  64 fins with no floor (`head64l40nf.sp`) read +0.314 / +0.315 / +0.317 and 5.054 GHz at ss 125 °C,
  but the ring stops at band 15 and VCTL 0.22 V at ss −40 °C (49 µA of ring current), and at the other
  four points it reads +0.229 (tt −40 °C), +0.422 (tt 125 °C), +0.524 (ss 125 °C) and +0.124 (ff −40 °C),
  so even with no floor the hot points miss (the four-point run on 7659c9e). With 68 fins:
  a 4-fin floor on VDD keeps the ring running there (0.628 GHz in a 12 ns deck) and reads +0.484 / +0.613 / +0.404 (`head68l40f4.sp`); a 12-fin lvt diode on T as the
  floor (`head68l40fd.sp`) reads +0.339 / +0.338 / +0.333, 5.178 GHz at ss 125 °C and 1.781 GHz at band
  15's bottom at ff 125 °C, but stops at ss −40 °C (141 µA of ring current, no period in 12 ns); an slvt
  diode (`head68l40fds.sp`) reads +0.413 / +0.480 / +0.366 and stops there too, and 80 fins with a
  24-fin lvt diode (`head80l40fd24.sp`) read +0.381 / +0.371 at tt 25 / ss −40 °C and stop there as well.
- Cause: a head only limits where the cell asks for more than its saturated current. Band 0 at the
  window's top asks for more than band 7 at VCTL 0.35 V (0.603 against 0.509 mW of ring at ss −40 °C with
  64 fins), so heads sized for the range's top (64 fins, 536 µA saturated at tt from the replica's 8.4 µA a fin) run at band 7 in triode (254 µA,
  H 0.61 V), and heads that starve at band 7 (32 fins, H 0.57 V) leave band 0's top at ss 30 % short.
  With this kit's PMOS (F20) even the starved heads read a current slope of +1.0 to +1.5.
- Fix: open. No pair of this study meets s ≤ 0.3 at the three points judged first together with the
  range's top at ss, so none was run for the seed spread, the bands' overlap, f against VCTL or the
  start, and neither is written as gc_delay_cell or gc_bias. The closest, 68 fins at l = 40 nm with the
  lvt diode floor and `bias_replica_cs.sp`, misses s by 0.03–0.04 at the three points and stops at band
  15's bottom at ss −40 °C. The ways left are a floor that keeps the ring running at ss −40 °C without a
  gate that follows VDD, and a head current that follows VCTL, so that the heads limit at every point of
  the window; the second needs a head bias inside the cell or VCTL in gc_bias.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica_cs.sp --cell
  build/ring_cells/head64l40nf.sp --points tt25 ss-40 ff125 --workers 3 --stop-ns 5`, with `--range
  --ends top0 --points ss125` and with `--range --ends bottom15 --points ss-40 --stop-ns 12`, and the
  same for the other cells named (c2211da for the 32–64-fin cells with a floor, e3008c4 for the 64- and
  68-fin cells without one, e2aee6f for `head80l40fd24.sp`).

### F24 a floor that keeps the ring running at ss −40 °C pushes, or does not keep it running (R34)
- Circuit: the 68-fin, l = 40 nm heads of F23 with `bias_replica_cs.sp`, and the floor MNF replaced by
  a 12- or 48-fin nmos_slvt on VCTL (`head68l40fv.sp`, `head68l40fv48.sp`), a resistor from T to VSS
  (`head68l40r1k.sp`, `head68l40r2k.sp`), or no floor with the tail at 48 fins of nmos_slvt
  (`head68ts48.sp`) or at 128 fins of l = 40 nm (`head68t40nf.sp`, and `head68t40f4.sp` with the 4-fin
  floor on VDD).
- Figures (band 15 at VCTL 0.22 V, ss −40 °C, 12 ns decks): the slvt floors on VCTL and the slvt tail
  stop (67–162 µA of ring current), the 2 kΩ and 1 kΩ resistors run at 0.789 and 1.134 GHz, as the 4-fin
  floor on VDD does at 0.628 GHz (298–340 µA). s at band 7, VCTL 0.35 V (tt 25 / ss −40 / ff 125 °C):
  slvt floor of 12 fins +0.376 / +0.397 at tt 25 / ss −40 °C, 2 kΩ +0.471 at tt 25 °C, slvt tail
  +0.409 at tt 25 °C, the l = 40 nm tail with no floor +0.309 / +0.291 / +0.327 and with the 4-fin floor
  +0.480 / +0.602 / +0.409, against +0.314 / +0.315 / +0.317 for 64 fins at l = 20 nm with no floor.
- Cause: the 4-fin floor on VDD passes about 93 µA at ss −40 °C (an operating point gives 23.2 µA a
  fin for nmos_lvt at l = 40 nm with its gate on VDD and 0.3 V across it), but nmos_slvt at l = 40 nm
  on VCTL 0.22 V passes only 0.40 µA a fin (12.8 µA at 0.445 V), so a floor on VCTL that matched it
  would be about 230 fins and would take over the tail at the window's top. A resistor or a
  device on VDD passes the supply into the pull-down, as the floor on VDD always did (F21). The tail's
  length is not the push: at l = 40 nm the 4-fin floor cell reads within 0.011 of its l = 20 nm twin
  (+0.484 / +0.613 / +0.404, F23). Holding the muxes' supply at nominal VDD
  moves s at tt 25 °C from +0.309 to +0.333, so the muxes do not push either.
- Fix: open. The push of the cell with no floor, +0.29 to +0.33, is the cell's own with its heads in
  triode (64–68 fins, H 0.61–0.63 V) and a head gate that holds its Vsg.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica_cs.sp --cell
  build/ring_cells/<cell>.sp --points tt25 ss-40 ff125 --workers 3 --stop-ns 5` and `--range --ends
  bottom15 --points ss-40 --stop-ns 12` (7659c9e). The operating point and the muxes on a fixed supply
  (the tt 25 °C deck of `head68t40nf.sp` with the muxes' VDD pins on the deck's fixed source) were
  plain ngspice decks, not committed.

### F25 a resistor feed into the replica's reference (attempt, R34)
- Circuit (`benches/ring_cells/bias_replica_inj<R>.sp`): `bias_replica_cs.sp` with a resistor RINJ from
  VDD (through an enable switch) into A, so that the replica current V(A)/R5 − (VDD − V(A))/RINJ falls
  as VDD rises, and the follower at four fins a line so that the replica keeps its Vsd at ff 125 °C.
- Figures: with the ideal bias (a 1-fin l = 40 nm pmos_lvt diode at 8.4 µA / rscale) the 68-fin cell with
  the 4-fin floor reads s +0.342 / +0.464 / +0.282 (tt 25 / ss −40 / ff 125 °C) at a supply slope of 0
  and −0.122 / +0.063 / −0.162 at −1.5, so a head current slope near −0.75 at every point would hold
  |s| ≤ 0.3 there. `--dc` gives the replica slope 0.00 to −0.35 with 90 kΩ, −0.18 to −0.95 with 60 kΩ and
  −0.41 to −1.78 with 45 kΩ over the seven points, except ff 125 °C at 45 kΩ (+3.34), and the replica
  current falls to 17–31 µA with 60 kΩ. In the ring, 60 kΩ with the 68-fin cell and the 4-fin floor reads
  +0.106 at tt 25 °C, +0.405 at ss −40 °C and −0.311 at ff 125 °C. MRN1 at 12 or 16 fins a line (R5 6 or
  5.5 kΩ) to steepen the slope at ss −40 °C turned it positive at ff 125 °C (+2.16 to +3.17) and at ss
  125 °C with 45 kΩ (+1.45, +3.46).
- Cause: the feed's share of R5's current is set by the resistors, but the loop divides it by
  1 + k/(gm1·R), with k MRP2's share of the replica current, gm1 MRN1's and R the two resistors in
  parallel. The DC slopes show that divisor largest at ss −40 °C (−0.18 there, −0.95 at ff 125 °C with
  60 kΩ), the opposite of what the ring needs (F17). The hot corners fail once MRN1 sits deep in weak
  inversion.
- Fix: dropped. No resistor value holds ss −40 °C and ff 125 °C together.
- Run: `python3 benches/bias_study.py --bias benches/ring_cells/bias_replica_inj60k.sp --dc --points
  tt25 ss-40 ff125 ss125 ff-40 tt-40 tt125` and with 45k and 90k; `python3 benches/bias_study.py --cell
  build/ring_cells/head68l40f4.sp --current 8.4u --slope 0 -1.5 --resistor-set --diode-length 40n
  --points tt25 ss-40 ff125 --workers 3 --stop-ns 5`; the ring as F24 with `bias_replica_inj60k.sp` and
  `head68l40f4.sp` (7659c9e). The 12- and 16-fin MRN1 runs were plain edits of `bias_replica_inj60k.sp`,
  not committed.

### F26 a small slvt floor on VDD with the resistor feed (attempt, R34)
- Circuit: the 68-fin cell of F24 with MNF as 2 or 3 fins of nmos_slvt at l = 40 nm on VDD
  (`head68l40fs2.sp`, `head68l40fs3.sp`), whose current follows VDD less than an lvt floor's, and
  `bias_replica_inj60k.sp` (F25).
- Figures (band 7, VCTL 0.35 V): 2 fins +0.075 at tt 25 °C and +0.323 at ss −40 °C, 3 fins +0.365 at
  ss −40 °C and −0.313 at ff 125 °C. Both stop at band 15 and VCTL 0.22 V at ss −40 °C (208 µA of ring
  current with 2 fins, no period in 12 ns).
- Cause: F24 and F25. A floor small enough not to push does not run the ring at ss −40 °C, and the feed
  that lowers s at tt overshoots ff 125 °C.
- Fix: dropped.
- Run: as F24 with `bias_replica_inj60k.sp` and the cells named (9217825).

### F27 the supply row at the other temperature ends with F19's bias (R34, open)
- Circuit: spice/gc_bias.sp replaced by `benches/ring_cells/bias_replica.sp` (F19), the landed cell.
- Figures (supply bench, 10 mV at 100 MHz): ff 125 °C pj_pp 39.9 / 31.6 ps at 437.5 / 562.5 MHz (bands 15
  and 12, s_ring +0.730 / +0.728), where the landed bias loses output pulses at both ends (R34); ss −40 °C
  60.0 / 46.9 ps (bands 4 and 1, s_ring +0.981 / +0.963) against the specification's 45 ps, where the
  landed bias reads 452 ps and loses pulses at 562.5 MHz. With F22's reference (`bias_replica_cs.sp`) ss −40 °C
  437.5 MHz reads 56.2 ps (s_ring +0.920). The jitter follows about 61 ps × |s| at ss, as the plan's
  budget of 63 ps × |s| at 0.665 V gives, so the row needs |s| ≤ 0.72 there.
- Cause: F15 and F20-F24, the ring's own push with heads that cannot starve.
- Next: a bias with a small negative supply slope. F25's resistor feed at 60 kΩ read s +0.106 / +0.405 /
  −0.311 at tt 25 / ss −40 / ff 125 °C, inside the 0.72 that the supply row needs at all three, but its
  seed spread and its drift over temperature (band_drift) are not measured yet.
- Run: `signoff sim signoff/gerbera.toml supply --corner ss|ff --at fref=437.5e6|562.5e6 --at temp=-40|125`
  on b837e89 with the bias file copied over spice/gc_bias.sp (not committed).

### F28 the resistor feed in the replica loop, attempts toward the landed bias (R33, R34)
- Circuits: variants of `bias_replica_inj<R>.sp` (F25) on the landed delay cell (80 head fins at l = 20 nm,
  12-fin floor), and F19's bias with a feed, a held floor or another follower. Each was a plain edit of
  the study's bias file, not committed.
- Figures (s at band 7, VCTL 0.35 V, tt 25 / ss −40 / ff 125 °C; spread over seeds 1–16 on gc_bias alone at
  VCTL = VDD/2):
  - F25's loop with the replica lines at l = 20 nm: +0.059 / +0.458 / +1.624 with 60 kΩ, and +1.48 to +1.59 at
    ff 125 °C with 45 and 90 kΩ, because the replica leaves MRN1 in weak inversion there.
  - F25's loop with l = 40 nm replica lines: 45 kΩ +0.292 / +0.704 / +1.621 (weak inversion again at ff
    125 °C), 50 kΩ +0.375 / +0.739 / +0.629, 60 kΩ +0.469 / +0.781 / +0.038, 90 kΩ +0.573 / +0.834 / +0.307.
    Seed spread with 60 kΩ −5.07 to +12.13 % at ff 125 °C. With 90 kΩ −5.60 to +4.08 % at ff 125 °C, −7.79 to
    +3.74 % at ff −40 °C and −5.45 to +2.60 % at tt 25 °C, seed 15 the worst at each.
  - The same with each setting device in eight lines (R5 3.75 kΩ, RINJ 45 kΩ): −6.57 to +3.37 % at ff 125 °C.
  - F19 with a feed of 60 or 120 kΩ: +0.755 / +0.930 / +0.644 and +0.787 / +0.968 / +0.656, because F19's
    reference follows VDD (F22) and its loop takes the feed back. F19's follower as nmos_lvt or nmos_rvt
    (the replica nearer triode): +0.835 / +1.027 / +0.670. F19 with the cell's floor held at nominal VDD:
    +0.705 / +0.808 / +0.610, and +0.796 at ss 125 °C.
  - F19 in the supply bench at the judged points: 47.5 ps at tt 25 °C and 50.6 ps at ss 125 °C (437.5 MHz,
    s_ring 0.824 / 0.827), where the landed bias met 45 ps, so F19 alone would have lost two points of the
    locked row.
- Cause: the feed lowers s only where the loop passes it on (F25), so F19's loop cannot use it. With F22's
  loop it lowers s at every point but multiplies the reference's offsets by the share of R5's current it
  replaces. An operating-point sensitivity run (15 mV on one line, ff −40 °C, four heads on VBP) gave
  2.12 % of head current a replica line and 1.24 % a reference line with 90 kΩ, against 1.39 and 0.55 %
  for F19, so four lines are not enough.
- Fix: the landed bias (F29) takes F22's loop with 90 kΩ's share of feed and twelve lines for every
  device that sets the current.
- Run: `python3 benches/bias_study.py --bias <file> --points tt25 ss-40 ff125` and `--seeds 16`, on d92c6f6's
  tree; the sensitivity run was a plain ngspice operating-point script over the bias's device lines. The
  supply runs were `signoff sim signoff/gerbera.toml supply --corner tt|ss --at fref=437.5e6` with F19's file
  copied over spice/gc_bias.sp (b704660).

### F29 the landed head bias: twelve-line replica loop with a resistor feed (R33, R34)
- Circuit (spice/gc_bias.sp, d92c6f6): a Vgs/R reference (MRN1, nmos_slvt, across R5 = 2.5 kΩ) sets the
  current of a pmos_lvt replica of the heads at l = 40 nm, and an nmos_slvt source follower drives VBP from
  the replica's drain. RINJ (30 kΩ) from VDD into the reference takes about 15 µA of R5's current at tt, a
  share that grows with VDD, so the replica current falls slightly as VDD rises. MRN1, the replica, MRP2
  and the follower are each twelve lines of one fin (four for MRN1 and the follower), so the bench's
  per-line offsets average over twelve.
- Figures (benches/bias_study.py on d92c6f6's circuit):
  - s at band 7, VCTL 0.35 V: +0.567 tt 25 °C, +0.604 tt −40 °C, +0.462 tt 125 °C, +0.831 ss −40 °C,
    +0.653 ss 125 °C, +0.397 ff −40 °C, +0.293 ff 125 °C. The replica current's supply slope is −0.16 /
    0.00 / −0.36 at tt 25 / ss −40 / ff 125 °C (`--dc`), 81 µA in the twelve lines at tt.
  - Seeds 1–16 on gc_bias alone: −2.41 to +3.23 % at ff −40 °C and −2.84 to +3.93 % at ff 125 °C; every
    seed's ring runs. Sensitivity (15 mV on one line, ff −40 °C): 0.72 % of head current a replica line,
    0.41 % a reference line.
  - Range ends: band 0 top 7.06 / 6.01 GHz at ss −40 / 125 °C, band 15 bottom 2.91 / 2.89 GHz at ff −40 /
    125 °C. gc_bias 0.210 mW at tt 25 °C (0.161 ss −40 °C, 0.272 ff 125 °C, 0.293 ff −40 °C). From EN, VBP
    within 1 % of its final value after 0.73 / 1.00 / 0.49 ns at tt 25 / ss −40 / ff 125 °C.
- Still open: s is above the plan's 0.3 at every point but ff 125 °C. The heads sit in triode (F17), so
  the ring's own push is +0.6 to +1.0 with a constant head current (F19), and the feed takes off what its
  mismatch allows. The supply row needs about |s| ≤ 0.72 at ss (F27), which ss −40 °C misses.
- Run: `python3 benches/bias_study.py --bias spice/gc_bias.sp` with `--points`, `--seeds 16 --points ff-40
  ff125`, `--range --points ss-40 ss125 ff-40 ff125`, `--start --points tt25 ss-40 ff125` and `--dc`
  (d92c6f6's circuit; the s, seed and range runs on the same circuit before its comments were written).

### F30 a larger VBP decap against the replica's kick (R35)
- Symptom: with F19's follower the loop at ff 500 MHz read ref_fall_dip_ps −0.909 (spur −42.18 dBc),
  against −2.73 ps with the landed bias of 446b86e; 200 fF on VBP gave −0.573 ps (−42.06 dBc), still over
  0.5 ps.
- Attempt: 500 fF with the landed bias stopped every bench: VBP took 12 ns from EN to settle within 1 % at
  ss −40 °C, and the benches start the ring after about 1 ns ("ring does not oscillate", supply at ss and
  the loop at ff, d92c6f6's parent 006a2a8).
- Fix: the decap is back at 20 fF. The kick waits for a VBP leg of the replica's own in gc_refbuf (R35's
  other way), which changes gc_bias's ports.
- Run: `signoff sim signoff/gerbera.toml loop --corner ff --at fref=500e6` with F19's file over
  spice/gc_bias.sp at 20 and 200 fF (b704660), and supply and loop on 006a2a8.

### F31 the replica head bias in the loop and osc benches: run 2 drifts, a 3 ps deck stops
- Symptom: with the bias of F29 (d92c6f6) the loop bench's run 2, which starts at the whole IP's MDLL lock
  point, does not settle. At ff 500 MHz its align falls from 1.64 to 0.89 ps over its 8 periods (drift 0.66
  ps against the 0.5 ps bar); at ss 562.5 MHz (make loop-mismatch, nominal devices) align_max reads 11.8 ps
  and the drift 1.46 ps. The settling run settles at both (align 1.00 / 1.12 ps), the stage-1 period at
  REF's fall is −0.27 / −0.33 ps from the median of the six others (R35's 0.5 ps met), and the spur reads
  −42.04 / −33.62 dBc, against −30.05 / −19.64 dBc with the first bias (sign-off run of c6c3b01). The osc
  bench's low-end tuning deck at ff −40 °C stopped with "Timestep too small" at gc_bias's ENB (3 ps step),
  and kept stopping with ENB's wire at 2 fF, a 4-fin EN inverter, the feed's switch removed, CW at 100 fF
  or CX at 20 fF; at 2 ps it ran to its end.
- Cause: run 2's start is not analysed yet. VBP itself settles within 1–2 ns of EN at every point (start
  decks of F29), so the drift belongs to the lock-point search (L22, L24) with this bias, not to VBP.
- Fix: the osc bench's low-end deck takes the 2 ps step of the high end. The lock rows stay pending.
- Run: `signoff sim signoff/gerbera.toml loop --corner ff --at fref=500e6` on d92c6f6; `make
  loop-mismatch` on d92c6f6 (nominal); the osc deck rerun by hand from the ff −40 °C run's folder with the
  edits named.
- Cause, found after fb5d380: the lock-point run read each level at its second reference edge, before the
  injection had forgotten the first edge's error. REF's first edge meets FBG 36–59 ps off at every point,
  and each edge keeps part of the previous edge's distance from its steady error: about −0.04 of it at tt
  437.5 MHz (45.95, 3.73, 5.77, 5.73, 5.73 ps at a held VCTL) and 0.13–0.5 of it at ss 562.5 MHz (47.52,
  21.68, 1.41, −3.17, −3.77, −3.85, −3.86 ps). Level 0's reading was 2.0 ps (tt 437.5 MHz) and 5.3 ps (ss
  562.5 MHz) from its steady value, which put the lock point 0.42 mV (tt) and 2.2 mV (ss) off, and run 2
  started that far from lock.
- Fix: the lock-point run holds level 0 for 5 reference edges and level 1 for 3 (N_LOCK = (5, 3)); every
  edge of each level is printed (`lock_point_K_edge_J_err_ps`). Run 2 then began at lock, but at ss
  562.5 MHz its own start from REF's first edge still read 6.41 / 1.66 / 0.46 ps at the first three
  measured edges (drift 4.49 ps), so run 2 runs 12 reference periods and measures the last 8 (N_RUN2 =
  12). Design runs on fb5d380's tree with N_LOCK = (5, 3) and N_RUN2 = 10: run 2 settled at the other
  eight points, align 0.63–0.99 ps, drift 0.03–0.20 ps; with N_RUN2 = 12 at ss 562.5 MHz: align 0.46 ps,
  drift 0.32 ps, settled.
- What the fix showed: at the lock point, ss 562.5 MHz's stage-1 period that ends at the injected edge is
  8.3 ps shorter than the other seven (214.9 against 223.1–223.7 ps) and ref_spur reads −22.74 dBc
  (−30 dBc limit); the −33.62 dBc recorded above was read while run 2 drifted 2 mV away from lock. This
  is the injected period's own offset of design review R24 (SEL's fixed-delay window), which waits until
  the specification is built, so ref_spur goes on `signoff/pending`.
- Cost: the two extra lock-point edges and run 2's two extra periods add about 90 s and 130 s of wall
  to those decks at ss 562.5 MHz (lock point 231 s, run 2 355 s with three benches at once); the loop
  run took 1,476 s of CPU there against the plan's 1,250 s (pending `cost_budgets`).
- Sign-off run of da779fd: row lock met at all nine points (align 0.40–0.98 ps, drift 0.004–0.32 ps),
  ref_spur −22.74 dBc at ss 562.5 MHz and −32.27 to −53.41 dBc at the other eight.
- Run: `signoff sim signoff/gerbera.toml loop --corner C --at fref=F` at the nine points on fb5d380's
  tree with N_LOCK = (3, 3), then (5, 3); ss 562.5 MHz and ss 500 MHz again with N_RUN2 = 12; the ss
  562.5 MHz lock-point deck rerun by hand with level 0 held for 6 edges (`ngspice -b`, its run folder).

## Injection path (gc_div8, gc_refbuf, gc_inj_mux; char_div8 and the inject bench)

Design runs named "dev" were plain ngspice decks of the block's circuit at the named corner, on the
working tree before the commit that fixed them; "inject" is `signoff sim ... inject` of that tree.

### I1 SEL slow and late on its real load (design review R11)
- Symptom: char_div8 loaded SEL and SELB with 2 fF; with the real stage-1 mux (256 fins of gate) the
  review measured a 69 ps (tt) / 95 ps (ss) 10-90 % rise and the half-supply point only 20 / 7 ps
  before the replaced edge.
- Cause: 3-fin drivers, and a window taken from CKQ (-Tr/4) through a path of about 30-38 ps.
- Fix: matched three-stage tapers (inverter / always-on pass gate, then 16 and 56 fins) for SEL and
  SELB; the window is CK's low phase (-Tr/2 .. 0) delayed by about Tr/4 at tt, 4 GHz (a window-phase
  inverter with a 40-fin gate load). char_div8 now carries the real mux, cell and tap.
- Run: char_div8 at tt (commit 86b593b's tree): SEL 10-90 % rise 9.7 ps, fall 8.4 ps, half-supply
  points -62/+55 ps at 4 GHz (ss 13.5/11.2 ps, -42/+70 ps). Dev deck of the same circuit with the
  window from CKQ through the same taper: -26/+87 ps at tt 4.5 GHz, -17/+91 ps at ss 4.5 GHz.

### I2 Phase blend of CK and CKQ switched as one or the other
- Symptom: two inverters driving one node from CK and from CKQ (to take the window from -3Tr/8 and halve
  the path delay) moved SEL's centre from +24 ps (2:2 fins) to -19 ps (2:1) at tt 4 GHz; with 3:2 the
  opening followed CK alone (-87 / -55 ps at 3.5 / 4.5 GHz) and the closing did not move with Tr.
- Cause: the inputs' edges (about 10 ps) are far shorter than their spacing (Tr/4): the blend node
  settles at the fight's level and the next gate's threshold picks one side.
- Fix: none kept; the window is CK's phase delayed (I1). SEL's points therefore move with the corner
  (the path's delay) and with Tr, and are not on -/+Tr/4: char_div8 -28/+69 ps at ss 4.5 GHz
  (86b593b), -93/+46 ps at ff 3.5 GHz (aebfac9), against -/+55.6 and -/+71.4 ps. Open.
- Run: dev char_div8 circuit, tt, ss, ff, 3.5/4.0/4.5 GHz.

### I3 Twisted-ring counter kept an illegal cycle (design review R17)
- Symptom: a plain 4-bit Johnson counter has a second cycle of eight illegal states.
- Cause: Q1+ = Q0 lets 0101/1010 circulate.
- Fix: flop 1 takes Q1+ = Q0 AND (Q2 OR /Q3) (a TSPC flop with the function in its first stage): the
  same on the legal cycle; every illegal state reaches it within 5 CK periods (checked on all 16 states).
- Run: char_div8 at tt and ss (86b593b) and ff (aebfac9): from 0100, 5 CK periods; from 1010, 4;
  both then divide by 8 (DIV period 2000 ps at 4 GHz).
- Also: the first illegal-state deck read 0 periods from 0100: with `uic` every flop's precharged
  node started at 0 V and pulled its output high before the first clock. Fix: `.ic` of those nodes at VDD.

### I4 The injected edge left one short period in eight (design review R3, R4)
- Symptom: inject at tt, 562.5 MHz with the first landing's gc_refbuf and gc_inj_mux: at the VCTL where
  the PFD error is zero, the stage-1 periods were 223.1 x7 and 216.5 ps: pattern 5.7 ps (spur about
  -26 dBc), while the ring's own edge sat 0.97 ps from REF at the mux inputs.
- Cause: while SEL is high the mux's B gates are off, so the ring's stage-4 output loses the stage-1
  cell's input load exactly at the edge it replaces and crosses 5.7 ps earlier than it would have;
  the loop aligns REF with that early edge. A twin of the reference chain loaded as o4 is then
  (REFG from a lightly loaded copy) moved the PFD's zero by 5.9 ps, but left align at the mux at
  about 4.6 ps (over the lock row's 3 ps): the fix belongs where the load changes.
- Fix: gc_inj_mux gives every input a second gate to a dummy of the cell's input load (80-fin NMOS and
  PMOS gates), on while its own gate is off, so each input sees the same load whatever SEL is; the
  dummy size leaves 0.0-0.1 ps at tt, ss, ff. gc_refbuf builds REFP/REFN as a replica of stage 4
  (cell, tap load, mux, cell), and REFG from them through the FB path's replica.
- Run: inject at tt 562.5 MHz (first landing's mux and gc_refbuf, new gc_div8): pattern 5.69 ps, align
  0.97 ps; dev deck of a driver cell, the mux and a stage-1 cell at tt, band 4, 4.5 GHz: B input's
  crossing with SEL low minus SEL high 5.71 ps without the dummy, 0.00 ps with 80 fins (ss 0.08, ff -0.05).
- Result after the fix: inject at tt 562.5 MHz (86b593b's circuits): pattern 2.38 ps, align 1.10 ps,
  PFD residual 0.02 ps; stage-1 periods 222.73 222.72 222.63 221.80 222.75 222.70 222.60 219.84 ps;
  at tt 437.5 MHz (aebfac9's circuits, inject.py of aebfac9 run outside signoff): pattern 1.48 ps,
  align 0.57 ps, periods 286.13 286.08 285.97 285.14 286.16 286.05 285.95 284.23 ps.
- Still open: the period that ends on the injected edge is 2.9 ps short and the fourth 0.9 ps short
  (REF's fall). Not yet found; suspected, not shown: the replica cells switching on REF's edges kick
  the shared head bias VBP (the fourth-period dip was 0.3 ps with the first landing's single replica
  cell). The dummies slow the ring 2-5 % in a band at VMID (band 0 6.32 to 6.02 GHz, band 4 4.50 to
  4.35 GHz, band 15 2.51 to 2.46 GHz at tt: inject's band sweep before and after).

### I5 char_div8 stopped at ff
- Symptom: "Timestep too small ... node t2n" at 0.46 ns at ff, with the second pair of taps on the
  ideal 15 ps clock sources.
- Cause: ideal source edges into the taps at ff (as F1).
- Fix: 50 ohm in series with each clock source.
- Run: signoff sim char_div8 at ff, before and after (aebfac9).

### I6 inject's band sweep at 0.8 ns a band missed the slowest band at ss
- Symptom: "ring does not oscillate ... (1 crossings)" in the band sweep at ss, 562.5 MHz.
- Cause: a dwell cut from 1.2 to 0.8 ns to shorten the run leaves 0.56 ns measured, under one period
  of the slowest band at ss.
- Fix: gcsim's 1.2 ns dwell kept; only the control run has fewer VCTL levels (5).
- Run: signoff sim inject at ss, 562.5 MHz, on aebfac9.

### I7 ss, 562.5 MHz: the select opens late in the ring and MDLL runs do not settle (open)
- Symptom: inject at ss, 562.5 MHz (aebfac9 with ea7b9aa's inject.py): with VCTL held the PFD error
  fell 65, 40, 20, 2 ps over four reference periods instead of repeating, so the secant search ended
  after five runs at +1.96 ps; the last period read a pattern of 11.8 ps (stage-1 periods 222.75
  223.35 223.31 223.01 223.33 223.32 223.29 209.72 ps), align 2.0 ps. SEL opened only 14.5 ps before
  the replaced edge (closed +70.5 ps); char_div8 with ideal clocks had -28 ps there.
- Cause: not established. The window comes late at ss 4.5 GHz (I2): in the ring the tap's edge
  follows the slower ss ring node, which adds to the path's delay; an opening 14.5 ps ahead leaves
  the ring's own edge partly through mux B before SEL switches, so each injection only pulls the
  phase part of the way (a decay of about half the error a period fits that, not shown).
- Fix: none yet. A shorter window-phase delay (gate load under 40 fins) moves every corner's window
  earlier, so ff's closing (+46 ps at 3.5-4.5 GHz) comes nearer the replaced edge; not tried. The
  inject bench now prints lock_search_converged and mdll_settle_ps, so a run that did not find the
  lock point says so instead of printing a pattern from an unsettled run.
- Run: signoff sim inject at ss, 562.5 MHz (search runs 0-4: 0.3007 V -30.5 ps, 0.2922 V +19.7 ps,
  0.2956 V -12.3 ps, 0.2943 V -5.8 ps, 0.2932 V +2.0 ps).

## Loop bench and runner (branch loop: settling run, whole-IP run, one runner)

Runs named "dev" were design runs of `benches/loop.py` outside signoff (the corner's header and cells
taken from a `signoff sim` run folder), or profiling decks cut from the settling run's deck, at the
corner named, on the uncommitted tree before the commit that carries the fix.

### L1 the XSPICE divider stand-in made the settling run 2.7 times slower
- Symptom: 3 ns of the settling circuit (transistor bias, reference buffer, PFD, pump, filter and lock
  window around the behavioural ring) took 35.5 s with the XSPICE gc_div8 stand-in and 13.4 s with
  SEL, SELB and WIN from sources; setting `xtrtol=7` alone gave 29.7 s. At that rate the settling run
  (80 reference periods) would not fit a run.
- Cause: the stand-in's adc bridges turn every ring edge (8 a reference period on CK and CKQ) into
  digital events, each of which cuts the time step and re-solves; XSPICE also lowers trtol to 1.
- Fix: an analog behavioural gc_div8 stand-in (latches as 1 fF states driven by B-sources, no XSPICE);
  the hand-over counter stays XSPICE (events only at REF and INWIN edges) with `xtrtol=7`
  (13.0 s for the same 3 ns with the counter and no divider).
- Run: dev profiling decks of the settling circuit at ss, 562.5 MHz.

### L2 the analog divider stand-in did not parse
- Symptom: "device already exists, bail out" on `b.xdiv.bsel`.
- Cause: internal node and element names equal to ports in another case (`sel` and `SEL`, `Bsel` and
  `BSEL`): ngspice names are case-blind (the same fault as F2).
- Fix: internal nodes prefixed `l`, output sources named `Bout_*`.
- Run: dev profiling deck at ss, 562.5 MHz.

### L3 the runner's new end check read the step from the control block
- Symptom: tests/test_gcsim.py failed for a deck whose `.tran` line has two arguments: "not a SPICE
  number: run".
- Cause: the pattern for the optional third and fourth `.tran` arguments matched across the newline
  into `.control` and `run`.
- Fix: the arguments are separated by blanks or tabs only.
- Run: `python3 -m pytest tests/test_gcsim.py`.

### L4 PLL pull-in from VMID is slow against a run's length
- Symptom: dev settling run at tt, 500 MHz, 10 reference periods from the preset (band 6, VCTL at
  VMID 0.350 V, REF Tr/4 ahead): the PFD-pin error grew 62, 102, 128, 147 ... 192 ps while VCTL rose
  from 0.3506 to 0.3572 V against the 0.3599 V that gives 8 fref.
- Cause: at VMID the ring is 1.25 % slow; the 20 uA pump on the 10.5 pF filter moves VCTL about
  0.7 mV a period at these errors. In the 80-period run (commit 7a25fc4, tt, 500 MHz) the PFD-pin
  error peaked at 196 ps in period 10 and the logic's count ended in period 71.
- Fix: none in the circuit here (the pump is the cp branch's); the settling run is 80 reference
  periods long (fixed), which leaves 9 periods of MDLL mode at tt, 500 MHz and none at ss (L5).
- Run: dev loop at tt, 500 MHz, N_SETTLE = 10; then the signoff run named above.

### L5 no hand-over within the settling run at ss, 562.5 MHz
- Symptom: settling run, 80 reference periods from the preset (band 1, VCTL at VMID 0.3325 V against
  0.3443 V for 8 fref, REF Tr/4 ahead): INJ_EN never rose; the PFD-pin error peaked at 255 ps in
  period 10 and fell only to 12.4 ps by period 78 (settle_align_ps 21.3, settle_settled 0).
- Cause: PLL mode's closed-loop decay at ss is about 5 % a period (time constant near 20 periods,
  36 ns): the 47 ps lock window is reached near period 57, so the logic's 32 in a row would end near
  period 89. The pull-in from VMID (3.5 % frequency error at ss) dominates the run.
- Fix: open. Either PLL mode's gain (pump and filter, the cp branch) or a longer settling run (about
  110 periods, some 200 ns: about 22 minutes at the measured 6.7 s a ns, over the 20-minute cap).
- Run: `signoff sim signoff/gerbera.toml loop --corner ss --at fref=562.5e6`, commit 7a25fc4.

### L6 settle_g measures the injection's transient, not the MDLL integral
- Symptom: settling run at tt, 500 MHz: after the hand-over (period 71) the PFD-pin error read
  -3.99, -0.39, -2.13, -1.26, -1.70, -1.50, -1.61, -1.57 ps; the one-pole fit gave settle_g = 1.487.
- Cause: the error's departure from its end value alternates and halves each period (ratio about
  -0.49): a transient of the injection itself, not traced further (a candidate: the behavioural
  stages' state carries part of a period's history into the next edge's delay). The MDLL
  integral (g = 8 K_T Icp / (C1 + C2), about 0.0077 with today's 20 uA pump) moves the error by under
  0.1 ps in the 9 periods left, so a one-pole fit over them cannot see it.
- Fix: open. g must be fitted as the slow term beside the alternating one (two poles), over a run
  long enough for the slow term to move; with the cp branch's MDLL pump (g 0.08-0.14) the slow term
  is visible within 10 periods.
- Run: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6`, commit 7a25fc4. The same
  at commit 5b28ddb (cp, inj and bias branches merged; MDLL pump): -3.92, +1.61, -0.80, +0.53, +0.02,
  +0.36, +0.31, +0.44 ps, settle_g 1.344 (ratio -0.34), settled one period after the hand-over.

### L7 correction_right_sign is judged over the hand-over transient
- Symptom: whole-IP run at ss, 562.5 MHz: correction_right_sign 0 (VCTL +0.089 mV over the measured
  span, mean PFD-pin error -1.15 ps).
- Cause: the measured span starts two periods after INJ_EN rose; its first periods carry the
  injection's transient (PFD-pin error +8.2, -8.2, -1.9 ps), which sets the mean's sign, while the
  later periods read +0.09 to +0.32 ps with VCTL rising 4-5 uV a period: the right sign there
  (read from the run's waveform, whole_ip.txt).
- Fix: open. Judge the sign over the periods after the transient, and start the measured span later
  (12 reference periods in the run).
- Run: `signoff sim signoff/gerbera.toml loop --corner ss --at fref=562.5e6`, commit 7a25fc4.

### L8 the loop bench exceeds the 20-minute cap
- Symptom: one run of the bench took 2,264 s at tt, 500 MHz and 1,977 s at ss, 562.5 MHz (cost_wall_s,
  commit 7a25fc4), on a machine with a load average of 8-14: the settling run 1,384 s (164 ns) at tt
  and 983 s (146 ns) at ss; the whole IP 428 s (tt) and 604 s (ss) a 20 ns.
- Cause: the settling run keeps six blocks on transistors (about 250 devices, 2 ms a Newton
  iteration, three iterations a 1 ps step), so it costs half the whole IP a ns, not a tenth; and
  80 periods are needed for pull-in from VMID, the 32-period count and MDLL settling (L4, L5).
- Fix: open. A faster PLL pull-in (cp branch) shortens the settling run; an unloaded machine is
  about 1.5-2 times faster; the whole-IP part (fit 4.6 ns, start 4.8 ns, run 24.5 ns) is fixed.
- Run: the two signoff runs named in L5 and L6.

### L9 the whole-IP run ended while the loop still settled onto its own lock point
- Symptom: loop at tt, 500 MHz on the merged blocks (commit 5b28ddb, branch loop): the settling run
  settled (align 0.64 ps, drift 0.26 ps), but the whole-IP run's error over its last 8 of 10 periods
  read -1.19, -5.19, -4.38, -3.59, -2.91, -2.32, -1.82, -1.37 ps: align_ps 5.19 ps, lock_typical
  missed.
- Cause: run 2 starts at run 1's VCTL, and the whole IP's MDLL lock point lies a little off the
  behavioural ring's (the fit's residual); the MDLL loop (g about 0.12 at tt) removes that in
  10-15 periods, so 10 periods judge the settling, not the lock.
- Fix: run 2 is 16 reference periods (last 8 measured). Cost +6 ns of the whole IP a run.
- Run: the sign-off run of the integration commit (README, results).

### L10 a hand-over in the settling run's last period stopped the bench
- Symptom: the sign-off run of f0f6577 (clean clone, CI script): loop at tt, 562.5 MHz ended with a
  Python ValueError (np.ptp of an empty array) after settle_handover_cycle = 79 of 80, so run 2 never
  ran and the tt 562.5 MHz rows (power, lock, ref_spur) had no value.
- Cause: PLL pull-in from the VMID preset took 47 periods before the 32-period count; the report
  took the span of the errors after the hand-over without checking that there were any.
- Fix: a span of zero periods is reported as such (db2b114). The slow pull-in itself (L4, L5) is
  open: the settling run's 80 periods leave little room after the hand-over at 562.5 MHz.
- Run: the sign-off run named; `signoff sim ... loop --corner tt --at fref=562.5e6` on db2b114.

### L11 the sign-off run does not fit its time (cost)
- Symptom: the sign-off run of f0f6577 on a clean clone took about two hours on 8 cores (README), over
  the plan's 90 minutes and near CI's 120: nine loop runs of 33-55 min each (the settling run 21-28 min,
  the whole IP 25 s a simulated ns), osc 20 min a point, model_check last in the queue.
- Cause: the work is about 800 core-minutes; the loop bench alone 450.
- Fix (part): osc's drift check runs only the (at most three) chosen bands (8.2 ns against 39.4 ns;
  ff -40 C: drift margin -7.80 % against -7.86 % with all sixteen, signoff sim on db2b114); the
  pump-mirror fault is aimed at char_cp (about a minute a corner) in place of the model bench
  (about 15). Open: the loop bench's cost (pending cost_loop). A 2 ps max step in the settling run
  stopped with "Timestep too small" at 45.9 ns (plain ngspice, tt 500 MHz deck of f0f6577): not kept.
  Further trials on the same deck, cut to 70 ns and run side by side (this session): gear at 2 ps
  1.28 times faster and gear at 5 ps 1.47 times, but VCTL moved by 1.1-1.6 mV (2 ps) and 5.5-7.9 mV
  (5 ps) against trap at 1 ps at 10-69 ns, so neither is kept; 3 ps gear stopped at 43.7 ns; KLU in place
  of the sparse solver (303 s against 303 s for 30 ns) and saving only the written vectors (430 s
  against 423 s) gave nothing. The cost is the devices' evaluation at each 1 ps step (about 8.8 ms).
  Tolerance trials (2026-12-21, the tt 500 MHz settling deck of b6c472b cut to 12 ns, ngspice with
  `rusage`): 3.18 Newton iterations a time point, nine tenths of the time in device loading;
  abstol 1e-10 with vntol 1e-5 saved 10 %, reltol 2e-3 8 %, chgtol 1e-15 6 %, each at about the
  same iterations a time point (3.12-3.19). Not taken: too little for the accuracy given up.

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

- **The duty read took CMP inverted in order 1, so the trim never ran** (issue "The duty read takes CMP
  inverted in the second comparator order, so the trim never runs"). Symptom: gc_logic around a plant
  whose comparator acts as the transistors do kept TRIM at 16 at every frequency, with STATUS.TRIM_INVALID
  set and DUTY_OK false. Cause: gc_dcm_cmp's output mux takes the other latch rail when SWAP is high, so
  CMP is high when the average is above the tap in both orders (rig cmp_sense at tt, ss and ff, design
  runs of d1261fd: 1 in both orders 10 mV above the code-64 tap, 0 in both 10 mV below); gc_dcm_read
  read "above" as CMP xor SWAP, so order 1 ran to an end code and every read was invalid. The model's
  comparator (model.plant.Monitor.cmp) swapped its inputs without the mux's inversion, so the logic bench
  agreed with the RTL; the monitor and doubler benches run their SAR in ngspice and keep a code on OUT
  high, so they agreed with the transistors, and no bench put the two together. Shown by: the model's
  comparator set to the transistors' (held to tests/cases/cmp_sense.txt by tests/test_model.py) and two
  new Icarus cases feeding gc_dcm_read the transistors' decisions (dcm_read_transistor_sense;
  dcm_read_monitor_bench, the 108 reads of the monitor design runs of d1261fd): the logic bench on the
  RTL of 66f2454 failed 11 of 38 cases (cold_437, cold_500, cold_562, boundary_5_6, boundary_7_8,
  divider_illegal_start with DUTY_CODE 0 and trim 16; trim_end_low, trim_end_high,
  monitor_offset_cancels; tt 50 % summed to 190 against 126; monitor bench seed 1, tt, 50 % 7 GHz to 198,
  invalid, against cA 71 + cB 56). Fix: `above = cmp` (f49f230); the offset still cancels, since it sits
  behind the swap. The logic bench on f49f230 passed 38 of 38: the cold starts trim to DUTY_CODE 126
  (cold_437: code 9 from a raw 53.35 %), and gc_dcm_read returns cA + cB for all 108 transistor reads,
  whose worst errors are the monitor bench's 0.156 / 0.25 / 0.25 % at tt / ss / ff.
  doc/registers.md gave DUTY_CODE's duty as 30 % + (SUM + 1) x 0.15625 %, a half code below the
  reading the monitor bench uses (SUM + 2); with it the same reads give 0.25 % at tt. Corrected there
  and in rtl/gc_pkg.sv's comment (DUTY_MID2 = 127 is 50.16 %).
  Again on 4fda049, which carries that tree: its sign-off run's logic bench passed 38 of 38, the read of
  before the repair on a copy of 4fda049 failed the same 11 (a design run), and tests/cases/cmp_sense.txt
  and tests/cases/monitor_codes.txt, generated again from the rig cmp_sense and that run's monitor runs, are
  the same but for the commit they name.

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

### M8 the model bench's injection strength and offset on the merged injection path
- Symptom: sign-off run of f0f6577 (clean clone), model at tt and ss: param_beta -1.15 and
  param_delta_ps 34.7 (tt; ss 44.9), where the design run on aae5b96 read 0.991 and 0.80 ps; with
  beta < 0 the noise recursion's error e = (1 - beta) own grows each cycle, overflowed, and
  rj_white_437.5mhz_ps could not be measured, so the bench stopped (rj, cold_lock, loop_bw void).
- Cause: the beta deck put REF's first edge at 1 ns whatever the divider did. The self-correcting
  counter (R17) and the stage-4 replica in gc_refbuf moved the replaced edge, so REF reached the mux
  outside SEL's window: the mux then passed REF's level, not its edge, and the ring slipped about
  50 ps a reference period once INJ_EN rose (the run's own - REF errors: +1.6 ps a period before
  INJ_EN, then -107, -57, -7, +12, +62, +113 ps). The deck measured a ring that never injected.
- Fix: a probe run of the same deck with INJ_EN low finds the replaced edge (the own edge inside WIN)
  and REF's delay to the mux input, and REF is placed to meet it, as the PLL mode leaves it in the
  loop. Design runs (`signoff sim ... model --corner tt/ff`, working tree on 4991218): beta 0.996,
  delta 0.79 ps at tt; 0.932, 1.87 ps at ff.
- Run: the sign-off run named (model/tt, model/ss command.log); the design runs named.

### M9 no operating point for the model bench's pump deck at ff
- Symptom: sign-off run of f0f6577: model and model_check at ff stopped on pump_dc.sp, "Transient op
  failed, timestep too small ... trouble with node xbup0.enb".
- Cause: the deck found each level's operating point afresh (alter, then op, seven times); at ff,
  -40 C the fourth level (VDD/2) had none from a cold start, while the levels on either side did.
- Fix: one DC sweep of a common level LEV that every VCTL and VZ source hangs from, so each level
  starts from the one before. A second fault showed behind it: the MDLL pump's share into VCTL read
  -2e-9 (zero within the operating point's precision), which made the model's MDLL resistance
  negative and its filter's exp overflow; the share is now held at zero or above and the model's
  filter takes R = 0 as C1 and C2 sharing at once. Design run at ff (same working tree): the model
  bench ran through, rj 0.138 ps, bw 30.5 MHz, lock_us 0.764.
- Run: the sign-off run named (model/ff/pump_dc.log); the design run named.

### M10 model_check at ff: the model's lock point from single pulses (step_err 42.6 %)
- Symptom: model_check at ff (design run, working tree on 4991218 with the M8 and M9 fixes):
  step_err_pct 42.6 (VCTL; the error 10.9 %). The transistor loop's VCTL decayed to its lock value
  (-1.65 mV to -0.22 mV over ten cycles after the step) while the model's crossed zero and ran to
  +0.48 mV; the loop's error before the step was +0.61 ps, the model's lock point -2.7 ps.
- Cause: the model placed the MDLL loop's lock at e_lock = -mismatch t_on with the mismatch of
  isolated 60 ps UP and DN pulses, taken as the worst magnitude over three levels (8.4 % at ff, and
  always of one sign). An isolated pulse carries its switches' edge charge, which a simultaneous UP and
  DN pair, as every cycle at lock has, largely cancels; and the worst magnitude has no sign to place a
  lock point. Offline, the same run's waveforms against the model with mismatch 0 read 3.7 % (error)
  and 10.3 % (VCTL); with the signed single-pulse value at the loop's VCTL (6.8 %), 9.3 / 36.5 %.
- Fix: the pump deck drives what the loop drives: UP and DN together for t_on, then one of them 20 ps
  longer. The pair's net charge over Icp t_on, signed and taken between the levels at the loop's VCTL,
  is the model's mismatch (MDLL pump: +0.41 % tt, +4.19 % ss, -0.57 % ff; pair offsets -0.16, -1.35,
  +0.19 ps); the longer pulse's extra charge over 20 ps is Icp (MDLL 294 / 222 / 406 uA, against 296 /
  222 / 419 from isolated pulses). The same deck shows the PLL pump's UP switch far from on at the
  end of a 32 ps pair: its extra current 12.4 uA against DN's 27.3 uA at tt, and below zero at ss
  (the row `pll_pump_incremental`, closed by M26: the pairs had not settled).
- Result: model_check 14.1 % tt, 21.07 % ss, 10.7 % ff (design runs of e01037b; the sign-off run of
  b6c472b the same). ss still misses: there the transistor VCTL moves about 1.4 times the model's a
  cycle, and the step run ends with the error at 8.7 % of its peak (pending `model_agrees`).
- Run: the design run named (model_check/ff command.log, step_series.txt); the offline re-evaluation
  of its step_series.txt with loop.mdll_response.

### M11 model_check at ss: the pump deck's pulses were not the PFD's (step_err 21.07 %)
- Symptom: model_check at ss, sign-off run of b6c472b: step_err_pct 21.07 (VCTL; the error 2.39 %).
  After the step the transistor loop's VCTL fell 0.09 mV a cycle at an error of about -4 ps, the
  model's 0.055 mV. A straight line through the transistor cycles gives a lock point near -0.4 ps
  and a gain 1.6 times the model's (offline, from that run's printed series).
- Cause: the model bench's pump deck drove the pumps with ideal pulses of 32 ps plus 5 ps edges at
  every corner. The PFD's own reset pulse is 33.2 ps at tt, 44.7 ps at ss and 26.3 ps at ff (the new
  pfd deck, half-supply width of the shorter of UP and DN). Its edges are the kit gates' edges, not
  5 ps. So the deck placed the switches elsewhere on their turn-on, both for the current that an
  error meets and for the pair's net charge that sets the lock point.
- Fix (8f0ec2e): a short deck records gc_pfd's UP, UPB, DN and DNB. REFG comes through a second
  gc_pfd's gate, as gc_refbuf's replica makes it. gc_lockwin loads REFG and FBG, and a gc_cp loads
  the outputs. The deck makes three trains: pairs at FB = REF, then REF 20 ps ahead, then FB 20 ps
  ahead. The pump deck replays those waves into the six pumps from sources. A polyline within
  0.5 mV of the recording carries them, since a corner at every sample would put a breakpoint at
  every picosecond. Icp now comes from each train's charge against its measured pin error: the
  pair's pin error is -0.6 to -0.9 ps, not zero. The lock point is the net charge at zero error
  over Icp. t_on is measured.
- Result (design runs of 8f0ec2e, `signoff sim` of model and model_check at each corner):
  - MDLL Icp: 317 / 242 / 444 uA at tt / ss / ff. Before: 294 / 222 / 406 uA.
  - Pair mismatch at the loop's VCTL: -4.88 / -2.52 / -5.53 %. Before: +0.41 / +4.19 / -0.57 %.
  - step_err_pct: 12.39 / 9.52 / 6.26 %. Before: 14.1 / 21.07 / 10.7 %.
  - rj: 0.160 / 0.217 / 0.138 ps. loop_bw: 23.9 / 19.3 / 32.3 MHz. At ff the worst point is MDLL
    mode, where it was 29.5 MHz. cold_lock: 0.827 / 0.837 / 0.767 us.
  - The offline re-evaluation of the b6c472b series with the new Icp and mismatch alone had given
    12.2 / 10.6 / 6.2 %.
  - tests/cases/step_ss.txt and step_ff.txt are recorded from these runs (tests/make_step_case.py).
    The pytest also rejects the model with its Icp doubled on them.
- Run: the design runs named (model_check/<corner> command.log and step_series.txt, model/<corner>
  command.log).

### M12 the flicker term of rj looked too small (checked; pending `rj_flicker_suspect` closed)
- Symptom: the model bench's rj_flicker was about 1 % of rj_white (0.0015 against 0.149 ps at tt,
  e01037b). The kit notes say flicker sets a ring's noise.
- Check (8f0ec2e): the stage's `.noise` now runs from 1 kHz.
  - The excess over white falls at 1.000 / 1.002 / 1.000 decades a decade at tt / ss / ff (1/f).
    So ngspice reads the devices' flicker through the OSDI model.
  - Its corner (excess equal to white, over the cycle's 8 bias points) is at 0.42 / 0.27 / 0.57 MHz,
    below the 1–250 MHz band that rj integrates.
  - The ISF's mean is 1/16 of its rms at tt (0.021 against 0.339 ps/fC), 1/15 at ss and 1/24 at ff.
    That mean up-converts the flicker in this differential ring.
  - So the term is small for these two reasons, not from a misread. The kit notes' remark holds for
    close-in noise below the corner.
- Run: model bench design runs of 8f0ec2e (cell_flicker_slope_per_decade, cell_flicker_corner_mhz,
  isf_dc_ps_per_fc, isf_rms_ps_per_fc in command.log).

### M13 where the model's PLL margin and MDLL crossover miss the plan (open)
- Symptom: the docs said PLL mode's least margin lay at the highest crossover, "550 MHz, band 3,
  R +20 %, C −20 %". That is the point of the highest crossover. The bench's `bw_pll_pm_deg` is the
  least margin over every point.
  - Since 8f0ec2e, the MDLL crossover at ff is 32.3 MHz (g 0.460, 437.5 MHz, band 14, R and C
    −20 %). That is over the 30 MHz aim of review R1 and R16; it was 29.5 MHz before.
- Cause: the least PLL margin lies where the crossover is lowest: at the slow end of a band, with R
  and C −20 %.
  - tt: 24.5° at 3.0 MHz. ss: 36.4° at 3.4 MHz. ff: 23.3° at 4.4 MHz.
  - There the crossover falls near or below the filter's zero, which is 4.0 MHz nominal and 6.2 MHz
    at −20 %.
  - The ring's K_vco varies 4.8:1 to 10.3:1 over the control window. C1/C2 = 20 holds ≥ 55° only
    over a 7:1 range of crossover.
  - At ff, the model's MDLL Icp from the PFD's own pulses is 444 µA, against 406 µA before (M11).
    That raised the crossover.
- Fix: none in the circuit yet. The docs now place the least margin correctly.
  - An offline study used the model of these runs at all three corners. It tried 48 filters: R 4–12
    kΩ, C1 10 or 15 pF, C2 0.5, 0.2 or 0.1 pF, PLL pump 10 or 20 µA.
  - None gives ≥ 55° with the crossover ≤ 40 MHz. The best gives 57.1° at 42.5 MHz.
  - So the tuning curve's gain spread has to narrow.
- Run: model bench design runs of 8f0ec2e (the same figures in the sign-off run of 953c221);
  pending `pll_margin_spread`, `r16_mdll_bw_ff`.

### M14 the model bench took 27–38 minutes a corner (cost; review R18, R32)
- Symptom: the sign-off run of 953c221 took 1,623–2,267 s a corner for the model bench, against a
  budget of 8 minutes. A design run at tt with every deck's wall time printed (the decks of 9c3416b
  with FORCE already at 200 ns and two pumps) took 954 s with the machine half full.
- Cause: one thread ran the ring sweep, the tuning curve, the ISF, |s|, the beta probe and the beta
  deck one after another (853 s of the 954), while the pool's two workers idled. The beta deck ran
  ten reference periods (421 s for 22 ns of gc_refbuf, gc_ring and gc_div8 at 1 ps) where beta needs
  the cycle before the step, the step and the cycle after it. The FORCE deck ran 1.5 µs against a
  tau of 3.2 ns, and the pump deck drove six pumps where the model reads the pair at the loop's VCTL.
- Fix: every deck runs on a pool of three workers, and the main thread only waits.
  - The ring's bands run in two decks side by side (bands 0–7 and 8–15), and the PFD deck beside them.
    The beta chain and the two ISF decks start as soon as the tuning curve is known.
  - The beta deck stops one period after the cycle that follows the step. INJ_EN still rises at 4 ns,
    and the step comes two REF edges after the first one that INJ_EN meets. The probe stops 1.1
    periods after 2 ns.
  - FORCE runs 200 ns at a 0.2 ns max step and fails when VCTL is not within 5 mV of VMID by then.
  - Two pumps (PLL and MDLL) are driven by the PFD's pulses, held at the loop's VCTL. Before, six
    pumps sat at the window's ends and middle, and the figures were interpolated to that VCTL.
  - The lock-window deck places its pairs 1 ns apart instead of 1.5 ns. |s| runs 12.5 ns, which is
    one ripple period after the 2 ns start.
  - The frequency-only decks (bands, tuning curve) take 80 steps a cycle of their fastest band, not
    1 ps. A deck fails when its ring runs faster than its step allows.
- Three tries failed on the way:
  - A 2.5 ps step over all 16 bands (63 steps a cycle of band 0 at 6.37 GHz) read band 0 0.14 % slow
    against a 1 ps run of the same deck. Trap's phase error grows as the square of step times
    frequency, so 50 steps a cycle cannot hold 0.1 %. At 80 steps a cycle (1.47 ps for bands 0–7,
    2.27 ps for bands 8–15) the worst band is 0.039 % off the 1 ps run (band 9, tt).
  - Two pulses a train in the PFD and pump decks (12 ns instead of 19 and 20) moved the PLL pump's
    Icp from 20.90 to 21.70 µA, its pair offset from −6.4 to −15.5 ps and loop_bw from 23.89 to 24.76
    MHz at tt. The PLL pump does not repeat from its first to its second pulse. The three-pulse trains
    from 2 ns are kept. The 13 ns pump deck of that try also stopped at its stop time with "Timestep
    too small" (tt).
  - Taking the free-running period from the probe moved delta from 0.85 to 0.03 ps at tt. The ring's
    period over the probe's span differs from the one before INJ_EN in the beta deck, so the
    period is read there again as before.
- Result (design runs, `signoff sim signoff/gerbera.toml model`, commit e9e2f43, ff on a9834a1 with
  the same bench, the machine loaded with 8–9 ngspice runs of three workers on 8 cores):

  | corner | elapsed | decks' sum (cost_wall_s) | longest chain |
  |---|---|---|---|
  | tt | 809 s | 2,008 s | PFD 342 s, then the pump 183 s |
  | ss | 717 s | 1,862 s | beta probe 144 s, then the beta deck 348 s |
  | ff | 753 s | 1,907 s | beta probe 153 s, then the beta deck 365 s |

  The rows of these runs are rj 0.163 / 0.214 / 0.144 ps, loop_bw 23.94 / 19.34 / 32.33 MHz and
  cold_lock 0.791 / 0.830 / 0.766 µs at tt / ss / ff. The sign-off run of 953c221 read 0.160 / 0.217 /
  0.138 ps, 23.9 / 19.3 / 32.3 MHz and 0.827 / 0.837 / 0.767 µs. beta reads 0.976 / 1.009 / 0.942
  (0.991 / 1.010 / 0.932 in the step cases of tests/cases/).

  The beta chain (probe 144 s, deck 325 s) and the PFD chain (342 s and 183 s) are each about 8
  minutes on this machine, so the budget of 8 minutes is not met with the machine this full (pending
  `cost_model`).
- The bench's decks after this change, as simulated time, max step and count (model_check runs the ring,
  pump, PFD and beta decks, then its own):

  | deck | circuit | simulated | max step |
  |---|---|---|---|
  | ring_bands_fast, ring_bands_slow | gc_bias, gc_ring, 8 bands each at VMID | 2 × 10.6 ns | 1.47 / 2.27 ps |
  | ring_curve | the 500 MHz band at 9 VCTL levels | 11.8 ns | 2.08 ps |
  | pfd_pulses | two gc_pfd, gc_lockwin, gc_cp, gc_bias | 19 ns | 1 ps |
  | pump | two gc_cp with their gc_bias, the recorded pulses | 20 ns | 1 ps |
  | pump_dc | four gc_cp, DC sweep at 7 levels | op | — |
  | beta_probe, beta | gc_bias, gc_refbuf, gc_ring, gc_div8 | 4.2 ns + 12–14 ns | 1 ps |
  | force | gc_bias, gc_cp, gc_lpf | 200 ns | 0.2 ns |
  | lockwin | gc_lockwin, 41 pairs | 42 ns | 1 ps |
  | supply_s | the ring, 10 mV at 100 MHz on VDD | 12.5 ns | 1 ps |
  | isf, isf_clean | the ring with and without 20 kicks | 2 × 18.2 ns | 1 ps |
  | noise_cell | one stage at 8 bias points | .noise | — |

- Run: the design runs named (model/<corner> command.log, `deck NAME: wall` lines); the 1 ps comparison
  deck was the bench's ring_bands.sp at tt with its max step set to 1 ps, run beside the bench.

### M15 the model bench's cost measured in CPU seconds (cost; pending `cost_model`)
- Symptom: the model bench took 18 minutes a corner in the sign-off run of 7986841, with 2,609–2,890 s
  of ngspice wall time on three workers, against a budget of 8 minutes with the machine full.
- Cause: design runs of a55a53b with the CPU time of each deck (the runner now reaps ngspice itself for
  its rusage, because ngspice's own "Total analysis time" and "Total elapsed time" are both wall time)
  show 517.7 / 527.5 / 503.6 s of CPU at tt / ss / ff. The longest chain (ring_bands_fast,
  ring_curve, beta_probe, beta) is 173 / 181 / 171 s of it, and the runs took 214 / 210 /
  224 s with a load average of 4 to 7 on the machine. So on a quiet machine the bench is within
  its aim of 5 minutes. In the sign-off run its three decks share the cores with the other benches'
  runs, so there its CPU sum sets its time. Two decks ran longer than their figures need. supply_s ran at 1 ps,
  although |s| comes from the ring's period modulation, which is a frequency. The beta deck ran 0.75
  of a reference period past its last REF edge, although the own edge it reads comes within half a
  ring period of REF's arrival at the mux. One worker also idled from the end of ring_bands_slow until
  the tuning curve was known, and the pump deck, which waits only for the PFD deck, ran last.
- Fix:
  - supply_s runs at 80 steps a cycle of 6.0 GHz (2.08 ps), like the tuning curve, and fails when its
    ring runs faster. It reads 0.157749 / 0.226508 / 0.208976 against 0.157640 / 0.226445 / 0.209744
    (+0.069 / +0.028 / −0.366 %). The fit's standard error of |s| from its residuals is 2.1 / 1.6 /
    1.6 % in both runs, and the mean period reads 0.035 % longer. The deck's CPU time fell from
    40.1 s to 23.9 s at tt.
  - The beta deck stops one ring period after the last REF edge reaches the mux (10.9 / 12.8 / 10.9 ns
    in place of 12.0 / 14.0 / 12.1 ns). beta, inj_delta_ps, the printed cycle errors and every other
    figure of the decks that model_check shares are unchanged to the printed digits at all three
    corners. lock_ripple_vctl_min_v and lock_ripple_vctl_max_v moved by at most 2 µV with |s|.
  - The lock-window deck is queued behind the two band decks, so it takes the worker that
    ring_bands_slow frees, and the pump deck is queued right behind isf_clean. model_check's decks
    run in their old order.
- Tried and not kept: the band deck ring_bands_fast at ff run at 50 and 60 steps a cycle of 8.5 GHz
  (plain ngspice on the deck that the ff run of a55a53b wrote) read every band within 0.087 % and 0.042 % of
  the 80-step run and took 25.5 s and 27.0 s of CPU, against 29.2 s and 31.3 s in the two bench
  runs at ff at 80 steps.
  model_check shares the band decks, and its results are to stay the same, so the step is kept.
- Result (design runs of a55a53b with the CPU print added, and of 26d3e38, `signoff sim
  signoff/gerbera.toml model`; the load average is the one read at each run's end):

  | corner | CPU a55a53b | CPU 26d3e38 | elapsed a55a53b | elapsed 26d3e38 | longest chain, CPU |
  |---|---|---|---|---|---|
  | tt | 517.7 s | 477.6 s | 213.9 s (load 5–6) | 179.6 s (load 7–8) | 173 → 160 s |
  | ss | 527.5 s | 499.7 s, 497.2 s | 210.2 s (load 4–5) | 238.8 s (load 10–12), 207.3 s (load 7–9) | 181 → 175, 173 s |
  | ff | 503.6 s | 493.3 s | 224.0 s (load 5–7) | 195.4 s (load 7–9) | 171 → 167 s |

  The rows read as before: rj 0.162774 / 0.214275 / 0.144111 ps, loop_bw 23.9357 / 19.3351 / 32.3275
  MHz and cold_lock 0.791061 / 0.829714 / 0.765685 µs. The same deck's CPU time varies by up to 10 %
  with the machine's load (beta_probe at tt 38.7 s and 34.5 s), so compare the sums.
- Open: 330 s of the CPU at ss are decks that model_check shares (bands, curve, PFD, pump, probe, beta).
  Each transient deck also starts with its 2 ns optran at 1 ps. The bench's decks cut to a 10 ps
  transient (plain ngspice, the ss decks of a55a53b) took 4.6 s (ring), 10.3 s (beta circuit), 7.0 s
  (PFD), 3.9 s (pump) and 1.2 s (lock window), about 60 s of every run and 30 s of its longest chain.
- Run: the design runs named above, and the 50- and 60-step decks beside them.

### L13 the monitor bench took 25 minutes a corner (cost)
- Symptom: sign-off run of f0f6577: monitor 1,467-1,533 s a corner, 36 SAR runs of 14 transients
  each at a 1 ps max step (about 40 s a run).
- Cause: the step was the ring decks' (a ring edge needs it), not the SAR's: each trial's latch
  resolves an input of at least half a ladder step within about 0.1 ns of CK and is read at 0.7 ns.
- Fix: the SAR transients run at a 2 ps max step. At tt every one of the 72 codes is the same as at 1 ps
  (seeds 1-6, 44/50/56 %, 7/9 GHz; read_err_pct 0.1562 % both) and the run took 873 s against 1,533 s
  (design run, working tree on 4991218, beside other runs); at ss and ff too every code is the same
  (read_err_pct 0.1562 % and 0.25 %), 735 s and 809 s against 1,467 s and 1,529 s.
- Run: `signoff sim signoff/gerbera.toml monitor --corner tt/ss/ff`, against the sign-off run of f0f6577.

### L14 the sign-off run of 953c221 took 7,010 s (cost)
- Symptom: `.ci/run` of 953c221 on a clean clone took 7,010 s, against 6,483 s for b6c472b and CI's
  7,200 s cut. Identical decks ran slower late in the run:
  - model_check's step run at ff: 17.3 against 14.0 min.
  - The char_cp runs of the planted cp fault, which run alone after the spec: 3.8–7.2 against
    3.0–5.1 min.
  - The last loop run: 54 against 47 min.
- Cause, in part: 8f0ec2e added to each model bench a PFD deck from the start (a third deck at once)
  and a pump deck that takes more steps (23,200 against 20,150 time points). The rest is this
  machine's speed late in that run, which the faults' lone runs show. The largest avoidable cost
  found: char_cp, which the faults rerun at three corners after the spec, spent four fifths of its
  time on a 1.3 ns transient at a 0.25 ps max step.
  - That transient gives pulse charges that no row judges.
  - A run of char_cp at tt, alone on the machine: op 17 s, DC sweep 30 s, transient 195 s.
- Fix: char_cp's transient at a 1 ps max step, the plan's rule for transients.
  - Its run at tt alone: 1.7 min against 4.0 min.
  - The pulse charges moved by less than 1 %: q_up 0.477 against 0.480 fC; pair mismatch −1.59 %
    against −1.46 %.
  - `pll_icp` is the same at each corner: 19.63 / 19.21 / 19.80 uA (`signoff sim` of char_cp at tt,
    ss and ff).
  - `signoff run --only faults` on that commit ran the cp fault's three char_cp runs in 1.2–3.2 min,
    against 3.8–7.2 min in the run of 953c221. Each read Iup 58–76 uA at 0.35 V, outside pll_icp's
    10–40 uA.
  - That command then began a clean spec run of its own. It was stopped there, so it printed no
    verdict.
- Run: the sign-off run of 953c221 (its build folder's file times and each bench's command.log); the
  char_cp runs named.

### L12 the whole-IP run at ff, 437.5 MHz did not finish in the bench's 60 minutes (open)
- Symptom: sign-off run of f0f6577: loop at ff, 437.5 MHz settled (settle_align 0.40 ps) but its
  whole-IP deck wrote nothing after 16:46 and the bench was stopped at its 60-minute time-out.
- Cause: not isolated (the other ff points ran: 500 MHz 55 min, 562.5 MHz 59.8 min).
- Fix: open, not reproduced: in the sign-off run of b6c472b (time-out 75 min) the same point ran
  through in 3,020 s (align 1.19 ps, spur -33.1 dBc), so the cause of the earlier stall is not known.
- Run: the sign-off run named (loop/ff_fref_437500000.0); the sign-off run of b6c472b.


## Bench cost: osc, supply, monitor (issue "The sign-off within its time")

Runs named "here" were `signoff sim` runs on this machine beside two other design runs (load 4 to 6
on 8 cores). The sign-off run of 953c221 had 8 runs at once, yet ran osc at ss 125 °C in 773 s
against 1,069 s here, so a wall time here is about 1.4 times that run's.

### C1 osc: every frequency after a VCTL step was read while the ring still drifted
- Symptom: with the tuning run reordered (every band at the low end, then every band at the high end),
  every high-end frequency at ss 125 °C read 0.47–0.82 % below the run of 9c3416b and most low-end ones
  0.04–0.29 % above it.
- Cause: after VCTL steps, the ring's period keeps moving for more than a nanosecond (ss 125 °C, band 0
  after a step to the high end: 180.3, 180.5, 180.7, 181.1, 181.3 ps over five periods). The old
  order stepped VCTL across the whole window between every two levels and measured from 0.42 ns after
  the step, so each high-end figure was read fast and each low-end one slow. A band step alone upsets
  only the next 0.2–0.3 ns.
- Fix: VCTL steps once. The first reordered run gave 0.15 ns after a band step, and band 8 and band 12
  at the low end (four and three band bits switching) read 0.67 % and 0.55 % slow, since the half
  period that began 0.2 ns after the step was still 1.6 % long. Now 0.25 ns after a band step, 1.2 ns
  after the VCTL step, and a window that holds at least two crossings of the slowest band at ss 125 °C.
- Result: at ss 125 °C (0.15 ns) fmin 1.340 against 1.336 GHz, fmax 5.491 against 5.521 GHz,
  overlap 67.7 against 68.0 %, drift_margin_pct −0.47 against −0.50 %. At ff −40 °C (fca051b) fmin
  2.824, fmax 8.593 GHz, overlap 86.8 % and drift_margin_pct −8.13 %, against −7.80 % in the sign-off
  runs of b6c472b and 953c221.
- Run: `signoff sim ... osc --corner ss --at temp=125` on 9c3416b and on the working tree before
  fca051b with 0.15 ns (tuning_curves.txt compared band by band); `signoff sim ... osc --corner ff
  --at temp=-40` on fca051b.

### C2 osc: a 2 ps max step reads the fastest band 0.15 % slow
- Symptom: the reordered tuning deck (0.15 ns after a band step) at ff −40 °C, run once at a 1 ps and once at a 2 ps max step
  (same deck otherwise): every band within 0.1 % except band 0 at the high end, 8.60 GHz, 0.149 % slow
  (58 steps a cycle), and band 1 at the high end, 8.08 GHz, 0.100 % slow. The mean over the 32 levels
  is 0.041 % slow. The 2 ps run took 514 s against 840 s.
- Cause: trap integration shortens a cycle's phase by about (2π/N)²/12 at N steps a cycle.
- Fix: none; 2 ps is kept, which gives at least 50 steps a cycle up to 10 GHz, and the bench fails if
  a band runs faster. No row reads a figure that close to its limit (ring_fmax 5.49 GHz at ss 125 °C
  against 4.5 GHz).
- Run: design runs of osc.tuning on the cells and ff −40 °C header that signoff wrote (build/exp).

### C3 monitor: the 14 ns tracking run left the held sample 0.5–0.6 mV short at ss
- Symptom: phase 1 at ss (56 % at 7 GHz and 44 % at 9 GHz), tracking from 0 V, held 10 mV short at 8 ns
  and still moving at 14 ns; started at the input's mean level (`.ic` on the averager's nodes), it held
  0.97 / 0.75 mV (6 ns) and 0.74 / 0.58 mV (8 ns) above the 14 ns run.
- Cause: the averager's slowest mode has a time constant of 2.1 ns at ss (fitted to the four runs of
  each input). Extrapolated, the 14 ns run from 0 V held 0.60 / 0.47 mV (a quarter of a ladder step)
  below the settled level, and the runs from the mean level 0.37 / 0.28 mV (6 ns) and 0.14 / 0.11 mV
  (8 ns) above it.
- Fix: phase 1 starts the averager at the input's mean level and samples at 7 ns (about 0.2 mV at ss,
  less at tt and ff where the mode is faster). The monitor's own settling from a cold start is
  char_monitor's `avg_settle_ns`.
- Run: design runs of monitor.phase1 on the cells and ss header that signoff wrote (build/exp), on the
  working tree before 3a483bb.

### C4 monitor: each SAR trial spent half its time before CK and after the decision
- Symptom: a SAR run of 14 trials took 41–45 s here (ss, seed 1, 56 % at 7 GHz and 44 % at 9 GHz).
- Cause: CK rose 0.2 ns into each 0.7 ns trial, stayed high 0.3 ns and OUT was read 0.19 ns after
  CK fell, so 0.4 ns of every trial decided nothing. Each trial also finds its own operating point
  (about a third of its iterations), which the trial length does not change.
- Fix: CK rises at 0.05 ns and OUT is read at 0.35 ns, at the end of CK's 0.3 ns high phase, which is
  as long as the StrongARM had before CK fell in the old trial. Run back to back with the old trial,
  0.35 ns trials (CK at 0.1 ns) took 26–27 s against 41–45 s, with the same codes (90/75 and 51/36).
  Later, at a lighter load, the final timing took 16–17 s at 2 ps and 13–14 s at a 4 ps max step, all
  with the same codes. 4 ps is not taken without the 72 codes compared at every corner.
- Result: monitor at ss 557 s of ngspice here; read_err_pct 0.25 % against 0.156 % (sign-off run of
  953c221). The worst read is seed 4 at 56 % (cA 82, cB 84, read 56.25 %); the held sample now sits
  about 0.6 mV higher (C3). Whether the trial timing moved any code as well was not separated.
- Run: design runs of monitor.phase2 (build/exp); `signoff sim signoff/gerbera.toml monitor --corner ss`
  on 3a483bb's code.

### C5 supply: over its 10-minute budget at ss after the change (open)
- Symptom: supply at ss 437.5 MHz took 1,208 s of ngspice here (20.2 min wall), about 14 min in the
  sign-off run's terms, against 10.
- Cause: the band sweep and control run now run at 2 ps (349 s), but the ripple run (the jitter
  figure, 435 s), the two lock runs that hold the ring within 0.02 % of 8 fref (160 s) and the two
  |s| runs (152 s) keep a 1 ps step, and each of the eight decks pays about 2 ns of transient for its
  operating point.
- Fix: open (signoff/pending, `cost_supply`). At ss 562.5 MHz the run took 1,075 s (18.1 min wall),
  pj_pp_ps 11.22 and s_ring 0.096; at 437.5 MHz pj_pp_ps 17.63 (17.6 in the sign-off run of 953c221)
  and s_ring 0.205.
- Run: `signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6` and `--at fref=562.5e6`
  on 9a37824's code; the deck times from the run folders' file times.

### C6 monitor: 17–24 min a run in the sign-off run against an 8-minute budget
- Symptom: the bench ran its 42 decks one after another and took 17–24 min a run in the last sign-off
  run. The planned monitor fault reruns it at every corner.
- Cause: the decks are independent once phase 1 has held its six samples, but they ran in one queue. A
  SAR deck (ss, seed 1, 44 % at 9 GHz) took 7.2 s of ngspice analysis time (7.18 s of user time), 5.3 s
  of it in the 14 transients and about 1.9 s in the 14 operating points. In this deck each operating
  point spends 100 Newton iterations on a direct solve that does not converge, and then dynamic gmin
  stepping finds it. Parsing the deck and loading the OSDI models took 0.03 s, so fewer ngspice
  start-ups would not help.
- Fix: the tracking decks and then the SAR decks run two at a time, one ngspice process and one
  thread each. The decks are unchanged byte for byte apart from the run folder's path, and all 72
  codes matched the one-at-a-time run at tt, ss and ff.
- Not taken: `.options noopiter` (straight to gmin stepping) cut the same deck to 6.1 s of user
  time and a 4 ps max step cut it to 5.0 s, both with the same codes. Each was tried on that one deck only, and
  neither is needed for the budget.
- Run: `signoff sim signoff/gerbera.toml monitor --corner tt|ss|ff` on a55a53b's code (one at a time:
  326, 282 and 346 s) and on 5f84ad4's code (two at a time: 190, 149 and 181 s), load average 5–13 on
  8 cores. The single-deck timings are plain `ngspice -b` runs of that deck with `rusage all`.

### C7 osc: the tuning run was one 28.9 ns deck on one core (cost)
- Symptom: osc took 9–13 min a run in the sign-off run of 7986841 against its 8-minute budget. A
  design run at ff −40 °C on a55a53b spent 191 s in the tuning deck and 49 s in the drift deck.
- Cause: the max step sets the cost. The tuning deck wrote 15,810 time points for 28.9 ns at 2 ps,
  so almost every point is a full step, and the deck ran on one core. Each deck also pays about 15 s
  for its operating point (optran).
- Fix: the two window ends run as two decks side by side with VCTL held in each, so the 1.2 ns VCTL
  settle is gone from the tuning run. The low-end deck takes 3 ps, which gives its fastest band
  (5.73 GHz at ff −40 °C) the 58 steps a cycle that band 0 gets at the high end at 2 ps. The drift run
  stays one deck at 2 ps, because splitting it saved 4–10 s of wall time for 25–30 s more ngspice time.
- The high-end deck measures its first band from 3.0 ns. With 1.25 ns, as at the low end (ed51014),
  it read band 15 at ss −40 °C at 2.31341 against 2.27067 GHz (+1.88 %, band 14 +0.17 %). Started at
  the high end, the ring's period there is 2.4 % short at 1.3 ns and comes within 0.1 % of its
  settled value only at 3.0 ns. A 6 ns run of band 15 alone reads 2.27022 GHz from 3.0 ns and
  2.2705 GHz settled. At the four other points where ed51014 ran, its band 15 at the high end was
  within 0.032 % of a55a53b.
- START stays 1 ns for the low end. At ss 125 °C the ring's period still rises by 0.15 % over the
  first nanosecond there (252.36 to 252.75 ps), although at ff and tt −40 °C it is steady within
  0.02 % from the first period.
- Result (e433c54 against a55a53b, every figure at the six points): every band frequency is within
  0.085 %. The low end reads 0.001–0.085 % slower at ff −40 °C (band 0 the most, from the 3 ps step)
  and −0.064 to +0.006 % at the other points. The high end is within −0.060 to +0.029 %. fmin moves by
  at most 0.013 % and fmax by 0.029 %, overlap_pct by 0.11 and span_min_pct by 0.14 points, and the
  two VCTL figures by 0.15 mV. drift_margin_pct and the three drift bands are the same at every point,
  since the drift deck is unchanged. A run took 125–167 s of wall time against 178–240 s (ff −40 °C
  167 against 240 s) and 184–257 s of ngspice time (cost_wall_s) against 178–240 s, at load
  averages of 5–11.
- Run: `signoff sim signoff/gerbera.toml osc` at the six points on a55a53b and e433c54, at all but
  ff 125 °C on ed51014, and with a split drift run at ff −40 °C and ss 125 °C on the working tree
  before ed51014. The band 15 run was the ss −40 °C high-end deck of ed51014 with the band held.
  Deck times are from ngspice's `rusage` in each deck's log, whose analysis time is wall time.

### C8 supply: decks waited for each other, and the start phase repeated the last lock run
- Symptom: supply at ss 437.5 MHz on a55a53b took 372 s of ngspice here at a load of about 6 on 8
  cores, with the figures of the 1,208 s run of C5 (pj_pp_ps 17.63, s_ring 0.205). Every deck ran
  after the one before it: band sweep 54 s, control run 39 s, two lock runs 48 s, two |s| runs 49 s,
  start phase 35 s and ripple run 145 s.
- Cause: the |s| runs need only the lock value, yet ran before the start phase and the ripple run.
  The start-phase deck is the last lock deck with a longer stop and three more vectors (lock_1 and
  start_phase of that run read the same 3,499,869,389.787 Hz over 1.2–3 ns). The ripple run injected
  from the second aligned REF edge only, so it ran free for one reference period more than REF's
  placement needs.
- Fix: every lock run stops at the start phase's probe time and saves its vectors, so the run that
  meets the 0.02 % tolerance also places REF (a separate start-phase run remains only when three lock
  runs miss). The two |s| runs run beside the ripple run on a second ngspice process. The ripple run
  injects from the first aligned REF edge and starts the ripple one reference period before 6 ns,
  so the REF edges and injections meet the ripple at the same phases as before. The measured span
  (two ripple periods from 0.5 ns after the ripple starts) and the TIE are unchanged.
- Result: every figure is unchanged except pj_pp_ps 17.6276 → 17.6240 (ss 437.5 MHz), 7.5688 →
  7.5689 (tt 562.5 MHz) and 10.9647 → 10.9647 (ff 562.5 MHz), and pj_rms_ps by 0.0011 ps at most.
  The tt 562.5 MHz run had its |s| runs at 2 ps (see below), so its s_ring is not the committed
  bench's; the 1 ps |s| decks are the old decks unchanged.
  A run took 295 s against 372 s at ss 437.5 MHz and 372 s against 483 s at ff 562.5 MHz, and its
  ngspice time fell from 371 s of wall (the old run kept each deck on a core of its own) to 345 s of
  CPU, and from 452 to 424 s of CPU. At ff 562.5 MHz three lock runs make it the slowest of these
  points.
- Not taken: the |s| runs at 2 ps moved s_ring from 0.20464 to 0.20480 at ss 437.5 MHz, inside the
  0.0025 by which moving the measuring window moves it, but from 0.07263 to 0.07330 at tt 562.5 MHz,
  where that spread is 0.0003. Off the critical path they would save only about 8 s of CPU each.
  A band sweep split into two decks side by side saves about 18 s of wall but costs about 10 s more
  CPU, which a full machine pays, and the first band of the second deck (band 10 alone from 1 ns)
  read 0.052 % fast against 0.023 % at most for the others.
- Caveat: the first injection is at ref_delay, between 2.5 ns and 2.5 ns + Tref, and the measured span
  starts at 6.5 ns − Tref. At 437.5 MHz a ref_delay above 4.21 ns would put the first injection inside
  the span, as it would have with the ripple at 6 ns and injection a period later. The points run here
  had ref_delay 2.88, 2.94 and 3.00 ns (ss, tt, ff at 437.5 MHz) and 4.19, 4.00 and 4.02 ns (ss, tt, ff
  at 562.5 MHz), so the first injection led the span by 1.33, 1.28, 1.22, 0.53, 0.72 and 0.70 ns. In the ripple run
  of a55a53b at ss 437.5 MHz, CLKOUT's TIE stayed within 0.25 ps from one ring period after the first
  injection until the ripple moved it.
- Run: `signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6`, `--corner tt --at
  fref=562.5e6` and `--corner ff --at fref=562.5e6` on a55a53b and on 6dd46be (tt 562.5 MHz on the
  working tree before 6dd46be, whose |s| runs were at 2 ps), and the other three points (tt and ff at
  437.5 MHz, ss at 562.5 MHz) on 6dd46be only. Per-deck CPU from each ngspice child's rusage in the new
  runs, and from /proc in the old runs at tt and ff.

### L15 the settling run at 1 ps could not fit 8 minutes (cost; design review R19, R27)
- Symptom: the settling run took 18-25 min (80 reference periods, 146-183 ns) at a 1 ps max step, set
  by the behavioural ring's four stages oscillating at the ring rate; at ss it was not settled in 80
  periods (L5).
- Fix: a phase-domain stand-in (spice/behavioural/gc_ring.sp and gc_div8.sp). The ring is one phase
  that turns once a reference period at the fitted f(VCTL)/8; FB (T4N), WIN and SEL are functions of
  it with one edge each a reference period; REF pulls the phase to its own edge, clipped to SEL's
  half-supply points as the whole IP's lock-point runs measure them, so a REF edge earlier than SEL's
  opening is pulled only to the opening (design review R29). The run's length comes from the pump,
  filter, curve and lock window measured at the corner (`settle_est_*`), not a fixed count.
- Two failures on the way, dev decks at tt, 500 MHz:
  - At a 10 ps max step the run stopped with "timestep too small" at the first FB or WIN edge on the
    transistor PFD, at every step size down to 1e-23 s. The edges came from ideal B-sources. With
    2 k and 2 fF on T4N, T2N and WIN and trtol 3 it runs; trtol 7 still stopped there, and chgtol
    1e-15 or 1e-14 stopped earlier. trtol 1 also ran, with 30 % more time points.
  - The stand-in's timer ramped to 1,000 ps while REF was high and was reset with a 20 ps time
    constant, so the solver took 1-2 ps steps for 200 ps after every REF fall. The timer now stops at
    100 ps and resets with 100 ps.
- Check against 1 ps, same deck, 20 ns cut (tt, 500 MHz, VCTL from the fitted lock level, REF a
  quarter ring period ahead, INJ_EN from the fifth period): the error at the mux of every REF edge
  within 0.6 ps of the 1 ps run, at the PFD pins within 0.81 ps, VCTL within 0.059 mV. Wall 99 s
  against 275 s at 1 ps (3,684 against 20,218 time points), beside other runs.
- Run: dev decks on the working tree after 9c3416b, the tt corner's header and cells.

### L16 frequency-only decks at 50 steps a cycle read 0.14 % slow
- Symptom: the band sweep at 2.5 ps (63 steps a cycle of band 0, 6.37 GHz at tt) read band 0 0.14 %
  below the 1 ps run (band 6 0.06 %); the tuning curve at 3.8 ps (50 steps a cycle at 1.3 times band
  6's VMID frequency) read 0.14 % low at the window's top.
- Cause: the trapezoidal rule's phase error, which grows with the square of the step.
- Fix: the ring-alone decks at a 2 ps max step. The tuning curve then reads within 0.035 % of the
  1 ps run (46 s against 79 s). The whole IP at VMID, which also places REF for the lock-point and
  whole-IP runs, takes 50 steps a cycle of the output (2.4 ps at 500 MHz).
- Run: dev decks of band_sweep and vctl_6 at tt, 500 MHz against the 1 ps decks of the loop bench on
  9c3416b.

### L17 the whole-IP run leaves its lock point when the pump is enabled (open)
- Symptom: loop at tt, 500 MHz, run 2 started at the lock point that the two held-VCTL runs gave
  (0.3449 V; pair offset 1.61 ps; errors +8.15 ps at 0.3433 V and -16.45 ps at 0.3493 V, each steady
  from the first period after the first injection). Its PFD-pin error read -0.45 ps at the first REF
  edge and +1.11 ps at the second, then -4.16, -5.44, -4.64 ... -1.71 ps: not settled in 10 periods
  (align 5.07 ps, drift 3.37 ps). The earlier run 2 from the settling run's VCTL had the same shape
  (L9).
- The same at ss, 562.5 MHz: the held-VCTL runs read -5.44 ps at 0.3358 V and -20.82 ps at 0.3418 V
  (the second with REF earlier than SEL's opening, -13.8 ps, where the pull is partial, so the line
  between them is not the MDLL's own), the pump's pair offset -7.59 ps, lock point 0.3366 V. Run 2 read
  -8.4 to -11.0 ps over its last 8 periods (mean -9.69 ps, VCTL falling 0.87 mV): align 11.0 ps, drift
  1.0 ps, not settled.
- Cause: VCTL held at 0.3450 V until the second REF edge, the first with the pump enabled (CP_EN rises
  Tref/8 after the first), and then stepped by about +1.3 mV in one period, while that edge's error
  (+1.11 ps against the pair offset 1.61 ps) asks for almost no charge. So the pump's first pulses after
  CP_EN rises carry about 13 fC of their own, likely the charge its source nodes held while disabled
  (not isolated). The MDLL loop then removes it at about 0.2 a period.
- Fix: open. The pump must be enabled before the run's first measured comparison without a long PFD
  pulse (the PFD holds DN from the FBG edge before the first REF edge), or that first pulse's charge
  measured and left out of the start level. The settling run does not show it: its pump runs from the
  first REF edge, 64 periods before the hand-over. A trial deck (run 2's deck with CP_EN high from
  t = 0 and REF from the first FBG edge, 0.6 ns) is not usable: VCTL left the operating point at 416 mV
  and the first REF edge met FBG 107 ps off.
- Run: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6` on the working tree of
  f405e40 before the pump-pair deck (whole_ip.txt, lock_point_0.txt, lock_point_1.txt).
- Taken for the sign-off run (2b92edb): run 2 lasts 16 periods, as it did before the lock-point start
  (L9), so its last 8 follow the pump's disturbance after it has decayed by about 0.2 a period for 8
  periods. This costs 6 periods of the whole IP (about 12 ns at 500 MHz) and does not remove the cause.

### L19 settle_g reads noise where the PLL hands over already in lock
- Symptom: settle_g 0.206 (tt, 500 MHz) and 0.272 (ss, 562.5 MHz) against 0.144 and 0.046 from the
  measured K_T, MDLL pump current and filter (`settle_est_g`).
- Cause: in both runs the PLL had pulled the error to within about 1 ps of the MDLL's own lock point
  before the hand-over (ss: settled from period 78, hand-over at 82), so after the injection's
  transient the PFD-pin error moves by 0.2-0.8 ps over the rest of the run; a one-pole fit of that
  reads its noise.
- Fix: open (pending loop_settle_g). The fit now leaves out the two periods of the injection's
  transient; a measurable g needs an error that the MDLL loop has to remove, for example a hand-over
  with an error near the lock window.
- Run: the two design runs of L18.

### L18 the loop bench against its 25-minute budget (cost)
- Budget (plan, Sign-off cost): 25 min a run at its slowest point with the machine full, fits 3, settling
  run 8, whole IP 14.
- Arithmetic of a run: ring alone 20.2 + 8.4 ns at a 2 ps max step; whole IP at VMID in the chosen band
  LOCK_START + Tref + 0.3 ns (3.8-4.1 ns) at 50 steps a cycle of the output; pump pairs 10.5 ns and lock
  window 62.5 ns of small decks beside them; two lock-point runs of the whole IP side by side, each
  about 1.5 ns + Tref + 3 Tref + 0.3 ns (8-9.7 ns); the settling run of N periods (its estimate plus
  20 % and 8 measured; 88 at tt 500 MHz, 100 at ss 562.5 MHz) beside run 2 of about 1.5 ns + Tref +
  10 Tref (22-27 ns).
- Measured, design runs with the machine full (load average 8-9 on 8 cores, the other sessions'
  runs), wall time:

  | part | tt 500 MHz | ss 562.5 MHz | budget |
  |---|---|---|---|
  | fits | 962 s (model bench's pump decks, 14 min; 331 s with the pump-pair deck) | 331 s | 180 s |
  | lock-point runs (2 at once) | 442 s | 500 s | |
  | run 2, beside the settling run | 843 s | 782 s | |
  | whole IP (lock point + run 2) | 1,285 s | 1,282 s | 840 s |
  | settling run (with its start-phase probe) | 601 s for 180 ns | 586 s for 181 ns | 480 s |
  | the bench, start to end | 41.5 min | 26.9 min | 25 min |

- ss 437.5 MHz (f405e40) was stopped before its settling run and run 2 ended, at the session's end:
  fits 272 s, lock-point runs 463 s (+5.60 ps at 0.3094 V, -21.75 ps at 0.3154 V, lock point 0.3122 V,
  SEL -54.5 / +72.7 ps); its settling run's estimate was a hand-over at period 86, g 0.092 and 16
  MDLL periods, so 132 periods (302 ns, about 17 min at 3.3 s a ns).
- The whole IP ran at 50-55 s of wall time a simulated ns in these runs (22-34 s in the sign-off run
  of 953c221), so its part is over the budget by that factor; the settling run ran 3.3 s a ns, 5.6
  times faster than the 1 ps run on the same machine (L15) but, at its needed length, over 8 min.
- Run: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6` (working tree of f405e40
  before the pump-pair deck) and `--corner ss --at fref=562.5e6` (f405e40).


### L20 the phase-domain loop bench in a whole sign-off run: no time saved, two points stopped
- Symptom: in the sign-off run of 2b92edb (clean clone, the bench of f405e40 with run 2 of 16 periods)
  the nine loop runs took 52-60 min each where they finished, with the machine at a load of 14-18 on 8
  cores, against 38-55 min for the bench of 9c3416b in the sign-off run of 953c221. Its settling runs
  took 1,001-1,621 s. At tt 437.5 MHz the bench stopped ("lock_point_0: 3 injected reference edges,
  fewer than 4"), and at ff 437.5 MHz the whole-IP fit in band 15 stopped with "Timestep too small" on
  gc_bias's enable node at 1.08 ns. Where it finished, run 2 was settled at ff 500 and 562.5 MHz only
  (drift 0.02 and 0.05 ps). Align was 1.58 / 1.76 ps at tt 500 / 562.5 MHz, 1.43 / 1.43 ps at ff and
  6.08 / 7.53 / 8.99 ps at ss.
- Cause: each run keeps two ngspice decks going at once (the two lock-point runs, then the settling
  run beside run 2), so eight runs loaded the machine twice over. The lock-point runs add about 18 ns
  of the whole IP at 1 ps to what the settling run saves. The lock-point runs at 437.5 MHz end before
  a fourth injected edge. The fit deck at 50 steps a cycle has no fallback when its operating point
  fails.
- Fix: the loop bench is set back to the bench of 9c3416b in d3f9445, and the phase-domain bench stays
  in the history (f405e40, 43800b8, 5c6c2bf) for the next attempt. It is not retried here because a
  whole sign-off run takes about two hours.
- Run: the sign-off run of 2b92edb (`.ci/run` on a clean clone with an empty HOME).
- Also in that run: the supply bench at tt 437.5 MHz was stopped by its default 30-minute time-out in
  its ripple run (it started at 13:02 beside the loop runs; the other supply runs took 17-20 min). The
  supply and model benches now have a 45-minute time-out, which changes no check.

### L21 the lock-point run missed SEL's window at 437.5 MHz
- Symptom: at tt and ff 437.5 MHz the first REF edge of the lock-point run came 270 ps and 172 ps from
  the own edge that SEL selected, so the injection never acted (tt: SEL high 5.07-5.21 ns, REF at mux A
  5.42 ns, FBG 270 ps before REFG). The sign-off run of 2b92edb stopped at tt 437.5 MHz for the same
  reason ("3 injected reference edges, fewer than 4").
- Cause: REF is placed from the whole-IP fit at VMID, scaled to the held level's frequency from t = 0.
  The divider's first FB edge after reset came one ring edge earlier in the held run (0.58 ns against
  0.82 ns in the fit at tt), because the ring's first edges race the reset release and the held level
  moved them. At ff the fit ran 28 mV away from the held level, and the scaling from t = 0 left 160 ps.
- Fix: every whole-IP deck holds VCTL at VMID until 0.3 ns, after the reset's race is decided, and the
  fit runs at 1 ps like the others, so all decks share the same first count. REF is scaled from 0.3 ns
  only. A run whose first REF edge still misses SEL's window is run once more with REF moved by the
  miss (`lock_point_moved_ps`).
- Run: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=437.5e6` and `--corner ff` on
  4dd2513 (lock_point.txt).

### L22 run 2 left its lock point when the hold was released
- Symptom: run 2 held VCTL at the lock point through its first three periods. At tt 500 MHz VCTL rose
  by 1.5 mV in the period after the release, and the PFD-pin error went from +1.9 ps to -3.2 ps and
  decayed at about 0.15 a period (align 2.83 ps, drift 0.60 ps, not settled). With C1's node held as
  well the jump fell to 0.4 mV, but at ss 562.5 MHz the error still moved from -7.4 ps toward -5.2 ps
  over the measured periods, with VCTL falling 0.13 mV a period (align 7.52 ps, drift 2.34 ps).
- Cause: the MDLL pump charges C1 directly, so a hold on VCTL alone left the charge of the pump's
  first pulses on C1. The lock point itself was interpolated to the pump's pair offset from a separate
  deck. That offset leaves out the pump's static current between pulses, about 0.8 uA at ss, which
  moves the real lock point by about 4 ps.
- Fix: the lock-point run enables the pump and holds VCTL and C1's node with ideal sources. The level
  where the charge the two sources take in over a reference period is zero is the lock point, and
  the pair offset is printed beside it. Run 2 holds both nodes there through two periods with a 0.1 S
  conductance.
- Run: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6` and `--corner ss --at
  fref=562.5e6` on 4dd2513 and its working tree (whole_ip.txt).

### L23 the whole-IP decks spent their time at the 1 ps cap (cost)
- Symptom: the whole IP at 1 ps is the largest part of the loop bench and of model_check. A 3.8 ns
  deck of the whole IP at VMID (fit_ip, tt 500 MHz) took 3,832 time points, one a picosecond, with
  3.4 Newton iterations each, so the simulator's own error control never asked for a finer step.
- Cause: the cap, not the edges, set the step. At 2 ps the same deck took 2,011 time points and 7,641
  iterations against 12,859, and its frequency read 0.033 % lower (4.03573 against 4.03707 GHz), with
  the FBG edges 0.3 and 1.0 ps later after 0.6 and 2.6 ns.
- Fix: every whole-IP deck of the loop bench (fit_ip, the lock-point run, run 2) and model_check's
  probe and step run take a 2 ps max step, 62 steps a cycle of the 8 GHz CLKOUT. At tt 500 MHz every
  figure of run 2 moved by less than its own noise: align 1.179 against 1.183 ps, pattern 2.574
  against 2.571 ps, spur -33.37 against -33.42 dBc, power 1.4697 against 1.4692 mW, SEL's points
  -56.60 / +57.80 against -56.71 / +57.70 ps, the lock point 0.34528 against 0.34514 V. At ss 562.5
  MHz the decks ran to their end (no step too small) and printed align 15.77 ps and spur -28.68 dBc,
  as the 1 ps runs of 7986841 did (15.6 ps, -28.8 dBc). model_check at tt read step_err 15.04 %
  against 14.75 % at 1 ps (1c126a6).
- Not taken: a 10 ps step for the operating point's 2 ns pseudo-transient, which failed to converge.
- In the sign-off runs of 3f25dc0 and 421a4ac a loop run took 15.0–19.5 min with the machine full,
  against the plan's 25 (36–43 min for 7986841 on the slower machine of the last landings).
- Run: plain `ngspice -b` of the fit_ip_6 deck at 1 and 2 ps; `signoff sim signoff/gerbera.toml
  loop --corner tt --at fref=500e6` on a55a53b and on its working tree with the 2 ps step, the same at
  ss 562.5 MHz, and `signoff sim ... model_check --corner tt`.

### L24 the lock point at ss came from a pump that was still starting
- Symptom: at ss 562.5 MHz run 2 started at the held run's lock point (PFD-pin error -15.8 ps) and
  drifted by 4.2 ps over its 8 measured periods, with VCTL falling 1.8 mV (not settled,
  r28_lock_point_ss). Measured at each level's third reference edge in place of the second, the
  charge at the lower level fell from +11.2 to +2.8 fC and the lock point moved to -10.3 ps, and
  run 2 still drifted by 2.8 ps.
- Cause: the bench enabled the pump half a period before the first REF edge, together with the
  injection. While CP_EN is low the MDLL pump's sources are off, so its balance loop (OTA3 on the
  pump's dump node) starts from off and its net charge settles over several reference periods. The
  sequencer enables the pump in PLL mode, long before the hand-over, so the IP never sees that start.
- Fix: the lock-point run and run 2 enable the pump from the start, while VCTL and C1's node are
  held. At ss 562.5 MHz the charge at the two levels became -1.35 and -4.99 fC, the lock point 0.33355
  V (error +0.26 ps), and run 2 settled there (align 1.41 ps, drift 0.19 ps, correction of the right
  sign). At tt 500 MHz nothing moved (lock point 0.34528 V, align 1.180 ps, spur -33.34 dBc). At the
  settled ss point the spur reads -19.6 dBc and the stage-1 pattern 10.7 ps, against -28.7 dBc and
  4.8 ps at the drifting -15 ps point, because SEL opens only 13 ps before the replaced edge there
  (r11_sel_points, the injection path's repair waits for review R23 and R24). In the sign-off run of
  421a4ac run 2 settled at all nine points (drift 0.01–0.26 ps) and row lock was met everywhere.
- Run: `signoff sim signoff/gerbera.toml loop --corner ss --at fref=562.5e6` and `--corner tt --at
  fref=500e6` on 3262486 with N_LOCK = 3, and with the pump enabled from the start.

### M18 model_check, the tail of the sign-off run (cost)
- Symptom: in the sign-off run of 3f25dc0 model_check was dispatched last and took 13.1 / 15.0 min
  at ss / tt, the last of them alone on the machine for about 9 minutes. Its step run enabled the
  pump an eighth of a period after the first REF edge, so the MDLL pump's balance loop started from
  off (L24) while the seven periods before the step went by.
- Fix: the step run enables the pump from the start and holds VCTL and C1's node at the start value
  with a 0.1 S conductance until half a period after the first REF edge, as the loop bench's run 2
  does. The step comes after four periods in place of seven, and the run lasts two periods beyond what
  the model with the typical pump and injection asks, in place of four. The model still answers from
  the state before the step, so the loop's own settling is in both.
- Result: step_err 15.21 / 13.64 / 6.88 % at tt / ss / ff against 15.04 / 8.38 / 6.88 % before. At ss
  the error before the step is still -4.0 ps, and the model's answer to that settling and to the step
  together differs more than the step alone did. A run took 519 / 455 / 590 s of wall time with nine
  ngspice processes on the machine, and 781 / 724 / 862 s of CPU against 1,000 / 925 s at tt / ss in
  the sign-off run.
- Run: `signoff sim signoff/gerbera.toml model_check --corner tt|ss|ff` on the working tree after
  3f25dc0, the three at once.

### M19 the beta deck read its steady state before the first injection (tt, ff)
- Symptom: the model bench on branch mc2 at tt (run mc2-m1-tt, REF placed from a probe at VMID) read
  beta 0.765 and inj_delta_ps 7.66, where main's deck read 0.975 and 1.37 ps (run mc2-base-tt on
  44bb20f). In both runs the own edge less REF rose by the same amount at each of the three edges
  before the step (−0.37, 0.34, 1.11 ps on main, 7.69, 9.08, 10.55 ps on mc2), and after the step the
  ring sat at 0.34 and 1.02 ps. A ring that is pulled each period does not drift like that.
- Cause: INJ_EN rises at 4 ns and the deck counted the REF edge 0.53 ns later as the first injected
  one, but the divider does not inject that edge. So the error read as the steady state e_ss was the
  free ring's, one period before its first pull, and beta = 1 − (e_1 − e_ss)/(e_0 − e_ss) carried the
  difference. At ss on main the counted edge was injected (the next error fell from 0.12 to −2.00 ps),
  and beta read 1.009.
- Fix: the first injected edge is the first REF edge a whole period after INJ_EN (2.0–2.5 ns with the
  decks' REF delays). In every pull deck of the runs below the error after that edge was the pulled
  steady state.
- Result: beta 0.997 / 1.011 / 0.930 and inj_delta_ps 0.70 / −1.48 / 1.81 at tt / ss / ff, against
  0.975 / 1.009 / 0.942 and 1.37 / −1.39 / 1.32 before. At ff the Tr/8 step (31.25 ps) lies beyond
  the late clip (M21), so beta stays below 1 there. rj_ps moved by −0.57 % at tt (0.1628 → 0.1619).
- Run: `signoff sim signoff/gerbera.toml model --corner tt|ss|ff` on 44bb20f (mc2-base-*) and on
  d3dd925 (mc2-m5-*).

### M20 model_check from the MDLL lock point, REF early by the lock window (review R29, R30)
- Symptom: model_check started the whole IP at the curve's VCTL with the start held, stepped REF late
  by Tr/8 after four periods, and compared the model with one injection strength. A late step is the
  side that SEL's late close covers, and the held start was not the loop's own lock point.
- Fix: model_check finds the whole IP's MDLL lock point as the loop bench does (its fit run at VMID and
  its lock-point run, imported from benches/loop.py), starts the step run there as the loop bench's run
  2 does, and steps REF early by the corner's lock window one period after the hold is released. The
  model's injection holds the pull at both signs with its clips (M21).
- Result: step_err_pct 7.66 / 15.71 / 3.87 at tt / ss / ff (VCTL; the error 1.87 / 6.46 / 2.74 %),
  against 15.21 / 13.64 / 6.88 in the sign-off run of 421a4ac. The lock point lay at 0.3452 /
  0.3306 / 0.3655 V, and SEL opened 57.8 / 34.5 / 70.2 ps before the replaced edge and closed 56.9 /
  70.9 / 46.5 ps after it. At ss the run has 9 periods after the step, where the model with the
  measured blocks asks 12 (the run's length comes from the typical pump), and the transistor error
  stays within 5 % of its peak from period 7.
- Run: `signoff sim signoff/gerbera.toml model_check --corner tt|ss|ff` on d3dd925 (mc2-c4-*), the
  machine at a load of 6–10. tests/cases/step_*.txt come from these runs. The runs on e2f40fa
  (mc2-c3-*, the PFD-pulse deck at 2 ps) read 7.79 / 15.81 / 4.85 %.

### M21 one injection strength misses the ss step (review R29)
- Symptom: with one strength in the model (beta 1.011 from the Tr/8 late step), model_check's ss
  case reads 29.8 % (error) and 27.1 % (VCTL), and 25.8 % with the mean of both signs' strength. The
  transistor loop kept 10.3 ps of the 44.5 ps step one period later, which a model with one strength
  pulls whole.
- Cause: SEL opens 34.5 ps before the replaced edge at ss and 500 MHz, so an earlier REF edge is pulled
  only as far as SEL's opening. The pull decks at ss read 18.65 ps of a 20.12 ps early step (beta_early
  0.927) but only 34.27 ps of a 43.99 ps one, and late steps in full (22.63 of 22.31 ps and 44.70 of
  44.71 ps). At ff SEL closes 46.5 ps after the edge, and the late lock-window step was pulled 25.60 of
  26.49 ps.
- Fix: the model's injection leaves r(e) = e − beta_sign min(|e|, clip_sign) of an error, with each
  sign's strength from the half-window step and its clip from the lock window's
  (model.plant.injection_residual): clip_early 36.97 ps at ss, clip_late 25.62 ps at ff. The MDLL step
  and response and the cold start's plant use it.
- Result: 15.71 % at ss with both signs and clips, 21.50 % with both signs and no clips. With one
  strength (beta) tt reads 7.93 % and ff 6.87 %, against 7.66 % and 3.87 % with the pull at both signs.
- Run: as M20; the other models were evaluated on tests/cases/step_ss.txt (and step_tt, step_ff) with
  the pull lines changed.

### M22 the PFD-pulse and pump decks at 2 ps (both kept at 1 ps)
- Symptom: with the pump deck at a 2 ps max step, the model bench and model_check at ss stopped with
  "Timestep too small; time = 2e-08, timestep = 2.5e-24: trouble with node vcm1#branch", after the
  deck had reached its stop time. At tt and ff it ran through. The PFD-pulse deck at 2 ps ran at every
  corner and moved the tt and ss pump figures by 1.3 % or less, but at ff icp_mdll_up_dn_mismatch_pct read
  2.98 against 2.17 at 1 ps, pair_offset_mdll_ps 1.561 against 1.485, pair_mismatch_mdll_at_vctl_pct
  −5.94 against −5.64, icp_mdll_ua 442.2 against 444.1 and bw_mhz 32.19 against 32.33.
- Cause: not isolated. The pump deck with its stop at 19.5 ns stopped in the same way at 19.5 ns, and
  at a 1.9 ps max step it ran through. The pump deck replays the PFD deck's recorded edges, which are
  fastest at ff.
- Fix: both decks keep 1 ps. The beta-probe, pull and lock-window decks take 2 ps (M23).
- Run: `signoff sim signoff/gerbera.toml model --corner ss` and `model_check --corner ss` on 3738af4
  (mc2-m2-ss, mc2-c2-ss), the pump deck run alone with ngspice (mc2-pumpexp), and `model --corner ff`
  on 44bb20f (mc2-base-ff) and 05f0e05 (mc2-m4-ff).

### M23 the ISF decks at 2 ps read the flicker term 3.2 times larger (ss)
- Symptom: at ss with the ISF decks at 2 ps, flicker_a_s2_per_hz read 2.25e-39 against 7.00e-40 at
  1 ps, isf_dc_ps_per_fc −0.048 against −0.034, and rj_ps 0.2161 against 0.2142 ps.
- Likely cause (not isolated): a kick shifts the edges by a fraction of a picosecond, and at 2 ps the
  interpolated crossings of the kicked and the clean ring can differ by as much.
- Fix: the ISF decks keep 1 ps. The decks that take 2 ps moved the ss figures as follows against the
  same code at 1 ps: beta +0.07 %, inj_delta_ps −1.46 → −1.48, beta_early 0.939 → 0.927 (the early
  half-window pull 19.04 → 18.65 ps), clip_early_ps 36.89 → 36.97, beta_late +0.05 %, clip_late_ps
  44.02 → 44.06, and lockwin_ps stayed at 27 / 45 / 33 (ff / ss / tt, against main). With the 1 ps
  pulls the ss step case reads step_err_pct 15.80 against 15.81, and its error part 7.29 against 6.45 %.
- Run: `signoff sim signoff/gerbera.toml model --corner ss` on 3738af4 with every deck at 1 ps
  (mc2-ab1ps-ss) and with the ISF, PFD-pulse, beta-probe, pull and lock-window decks at 2 ps (mc2-m3-ss).

### M24 the model bench and model_check after the pull decks (cost; review R30)
- Symptom: the model bench on d3dd925 took 605 / 678 / 704 s of CPU and 235 / 254 / 269 s of wall time
  at tt / ss / ff, against 489 / 512 / 533 s and 183 / 188 / 217 s on 44bb20f, at a similar load (the
  unchanged pump and ISF decks took 0–6 % more CPU). model_check took 1,255 / 1,075 / 1,404 s of CPU
  and 816 / 604 / 934 s of wall time, against 781 / 724 / 862 s and 519 / 455 / 590 s in the runs of
  M18.
- Cause: the two pull decks (24.9 and 16.9 ns at 2 ps) cost 178–230 s of CPU, where the beta deck they
  replace cost 79–93 s. Of the decks tried at 2 ps, the lock-window deck (31 → 19 s, lockwin_ps
  unchanged) and the beta probe (35 → 26 s at tt) stay there. The PFD-pulse, pump and ISF decks did not (M22, M23). In
  model_check the whole IP's fit run (3.8 ns) and lock-point run (9.6 ns) come before the step run, and
  the three are its longest chain (564–884 s of wall time).
- Fix: open. The model bench stays over its 8-minute budget (pending `cost_model`). The pull decks run
  beside each other on the chain after the tuning curve, and one deck with all five steps would save
  about 20 s of CPU but lengthen the chain by 12 ns.
- Run: `signoff sim signoff/gerbera.toml model --corner tt|ss|ff` on 44bb20f (mc2-base-*) and d3dd925
  (mc2-m5-*), and model_check on d3dd925 (mc2-c4-*).
- Sign-off run of c6c3b01: the model bench took 9.4–10.1 min a corner (687–729 s of CPU) and
  model_check 13.8–16.3 min (1,095–1,268 s of CPU) with the machine full.

### M25 model_check with REF late by the lock window (review R38)
- Symptom: model_check at ss with REF late by the lock window (45 ps) in place of early read step_err
  22.8 %. The error series agreed within 1.3 %, but the first period's VCTL step was −0.700 mV on
  transistors against −0.880 mV in the model, 80 % of icp_mdll × 44 ps. The early step showed the same
  (0.693 against 0.849 mV, run mc_base_ss on 091ec3f), and the transistor VCTL caught up in the next period
  (0.993 against 0.970 mV).
- Cause: mostly not the pump. Measured against the PFD's own pulses out to 50 ps at both signs, the MDLL
  pump at ss moves 99–107 % of Icp e beyond its pair charge (233.2 µA for DN and 236.7 µA for UP out to
  the lock window). The MDLL pump puts its charge on C1's node (mdll_share_into_vctl 5.8e-5), and VCTL
  follows through R with the bypass across it (1.09 kΩ at ss, tau 0.62 ns). The model had folded the
  share into r_mdll, which left 0.06 Ω and VCTL stepping at once. So it missed the lag that VCTL's
  window still reads and the smaller correction that the ring sees in the period after a pulse. A
  second miss showed on the late step: the ss pull deck had removed 44.70 of a 44.71 ps late step, and
  with beta_late 1.015 the fit read that as a clip at 44.06 ps, so the model left −3.0 ps after the
  46.6 ps late step where the transistor loop left 0.04 ps.
- Fix: the pump deck measures each pump's charge a reference period at errors of 0, ±15, ±30 and ±50 ps
  (model.plant.pump_charge), and the MDLL step and response use that charge. Bandwidth and margins take
  each sign's current out to the lock window. The model keeps R with the bypass (r_mdll) apart from the
  MDLL pump's share at VCTL (share_mdll), and the charge on C1's node lags at VCTL
  (model.loop.mdll_kick, kick_tail, and the plant's filter). A lock-window step pulled to within 0.5 ps
  of its whole error is no clip (the pulls move by up to 0.39 ps between 1 and 2 ps steps, M23).
  model_check steps REF early by the lock window and, once settled, late by it, and step_err_pct is
  the worse of the two.
- Result: at ss the early step read 11.90 % and the late one 17.23 % with the charge and the lag
  (f1a3a36, run mc1_ss, the late clip still 44.06 ps). With the fit of the late pull and the pair charge
  of M26 (d947767) step_err_pct reads 12.40 / 13.46 / 12.66 % at tt / ss / ff, the worse of REF early
  7.56 / 13.46 / 4.03 % and REF late 12.40 / 13.37 / 12.66 % (the error parts 2.16 / 4.85 / 2.68 % and
  3.03 / 2.03 / 4.89 %). The first period's VCTL step after the late step is −0.998 / −0.791 / −1.480 mV
  in the model against −0.963 / −0.746 / −1.414 mV on transistors. Because r_mdll now holds R with the
  bypass, the filter term of rj rose from 0.064 / 0.059 / 0.083 to 0.130 / 0.140 / 0.136 ps, and rj_ps
  reads 0.194 / 0.245 / 0.178 ps. loop_bw reads 23.7 / 17.7 / 32.8 MHz. model_check took 1,137 / 1,078 /
  1,315 s of CPU and the model bench 627 / 668 / 671 s, with the step run 45.5–53.5 ns in place of
  27.5–31.5 ns and the pump deck 36 ns in place of 20 ns.
- Run: `signoff sim signoff/gerbera.toml model_check --corner tt|ss|ff` on 091ec3f (mc_base_ss),
  f1a3a36 (mc1_ss) and d947767 (mc2_tt, mc2_ss, mc2_ff), and `signoff sim signoff/gerbera.toml model
  --corner tt|ss|ff` on d947767 (m2_tt, m2_ss, m2_ff). The other models were evaluated offline on the
  series of mc_base_ss and mc1_ss. tests/cases/step_*_early.txt and step_*_late.txt come from the runs
  of d947767. The planted fault cp_mirror_x4, applied to a copy of 45b3241 (the same bench and model),
  still fails loop_bw in the model bench at ss: 51.07 MHz, with the PLL pump's I+ / I− at 52.5 / 56.7 µA.

### M26 the PLL pump's pair charge read before the pump settled (pll_pump_incremental)
- Symptom: the pump deck read the PLL pump's extra current for 20 ps more UP as 15.6 µA against 26.3 µA
  for DN at tt, and −3.6 against 37.8 µA at ss (design runs of 8f0ec2e). In the pump deck of run
  mc1_ss the PLL pump's pair charge was 0.935, 0.558 and 0.201 fC at the first three pulses. The two
  pulses of the first UP train after them differed by 0.08 fC, and those of every later train by 0.02 fC
  or less.
- Cause: the pairs came first, so they met the pump's state from its operating point, and the deck
  took the second and third of them as the pump's charge at e = 0. Every UP current was read against a
  pair charge too high, and every DN current against the same, so the two signs split.
- Fix: three pairs start the deck and are left out, and the pair train comes after the DN trains.
- Result: out to the lock window the PLL pump moves I+ / I− = 20.6 / 20.2 µA at tt, 15.5 / 15.3 µA at ss
  and 28.5 / 27.8 µA at ff, so its gain does not depend on the error's sign, and the row
  pll_pump_incremental is closed. Its pair charge at ss reads −0.068 fC against 0.379 fC. The MDLL
  pump's pair charge moved from −0.528 to −0.561 fC at ss.
- Run: model_check at ss on f1a3a36 (mc1_ss) and on d947767 (mc2_ss), and the model bench on d947767.

### M27 the half-window pull read against the first injection's residual (ff, model_agrees)
- Symptom: model_agrees missed at ff, step_err 21.14 % (sign-off run of 29f4da4) and 21.06 % (model_check
  design run on fb5d380's tree with the lock-point repair of F31), while tt and ss read 10.34 / 15.79 %.
  REF stepped early by the lock window: the transistor loop's error one period after the step read
  −6.10 ps, the model's −0.15 ps. beta_early read 0.79 at ff against 1.02 for the whole-window step.
- Cause: the pull decks step REF at the second injected edge and read each step against the error one
  edge before it. At ff the first injection leaves −4.19 ps at that edge against a steady −0.21 ps
  (pull_half cycles 0–4: 61.07, −4.19, 13.45, −0.53, −0.21 ps), so the half-window step read an error of
  17.64 ps pulled by 13.98 ps, in place of 13.66 ps pulled by 13.98 ps. With beta_early 0.79 the model
  left 21 % of the step's error for the next edge, which cancelled the VCTL move's −6 ps. At ss the first
  injection settles in one edge (−2.445 against −2.447 ps), so ss read right; the same slow start as F31.
- Fix: the first step comes at the third injected edge (PULL_FIRST = 3), one reference period more in
  each pull deck.
- Result (design runs on 6d63023's tree with the fix, six benches at once): beta_early 1.019 / 0.971 /
  1.024 at tt / ss / ff; step_err 11.33 / 15.93 / 5.38 %, so model_agrees is met at every corner. The model
  bench's rows: rj 0.182 / 0.232 / 0.198 ps, loop_bw 26.14 / 19.75 / 36.23 MHz, cold_lock 0.823 / 0.856 /
  0.753 µs. model_check took 1,909–2,196 s and the model bench 988–1,075 s of CPU a run with the machine
  full (pending `cost_budgets`).
- Sign-off run of da779fd: the same figures (step_err 11.33 / 15.93 / 5.38 %), model_check 1,579–1,880 s
  and the model bench 772–831 s of CPU a run.
- Run: `signoff sim signoff/gerbera.toml model_check --corner C` and `... model --corner C` at tt, ss and
  ff on fb5d380's tree (ff, N_LOCK (3, 3)) and on 6d63023's tree with PULL_FIRST = 3.

### C9 supply: the lock runs and the ripple run at the 1 ps cap (cost)
- Symptom: in the sign-off run of 3f25dc0 a supply run took 480-490 s of CPU, most of it in the ripple
  run and the lock runs at 1 ps.
- Fix: the lock runs, the start phase and the ripple run take a 2 ps max step, as the loop bench's
  whole-IP decks do (L23). They share the step, so the lock value is the ripple run's own ring's. The
  |s| runs stay at 1 ps (C8).
- Result: pj_pp_ps 17.619 against 17.624 ps at ss 437.5 MHz and 10.929 against 10.965 ps at ff 562.5
  MHz, pj_rms_ps 3.865 against 3.870 and 2.263 against 2.277 ps, vctl_lock_v 0.310912 against 0.310789 V
  at ss. s_ring read 0.2042 against 0.2046 at ss, because its runs sit at the new lock value, within the
  0.0025 spread of its window.
- Run: `signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6` and `--corner ff --at
  fref=562.5e6` on the working tree after 3f25dc0, beside the three model_check runs.

### C10 monitor: 342–413 s of CPU a corner (cost)
- Symptom: design runs of 44bb20f took 342 s of CPU at ff (176 s wall), 342 s at ss (182 s) and
  369–413 s at tt (195–243 s, load average 10–12). One SAR deck (ff, seed 1, 44 % at 9 GHz) took
  13,964 Newton iterations, 6,793 of them in its 14 operating points and 7,171 in its 3,234 time
  points. Each tracking deck took 4.3–4.5 s for 8,158 time points.
- Cause: every operating point first spent 100 direct Newton iterations that never converge and then
  about 385 in dynamic gmin stepping. From zero, a direct solve fails on any of the kit's devices that
  a source does not hold (a diode-connected nmos fed by 10 uA alone needs gmin stepping). The tracking
  decks ran at a 1 ps max step.
- Fix: the SAR decks skip the direct solve and let gmin stepping divide gmin by up to 20 a step in
  place of 10 (`.options noopiter gminfactor=20`). On six decks at ff, run side by side with their old
  versions, the Newton iterations fell by 20 % and the CPU time by 14 %. The tracking decks run at 2 ps
  (1.9 s a deck), which moved each held sample by at most 0.0010 % of VDD (7 uV at ff). The tracked
  mean did not move in its fourth decimal.
- With CK low the comparator's NOR latch is bistable, and the state that the solver leaves it in at a
  trial's operating point changed in 173, 336 and 362 of the 504 trials at ff, ss and tt. Every other
  node stayed within 0.31 mV, the largest at the StrongARM's tail node T, which floats while CK is low.
  The StrongARM sets the latch in every trial. With the latch's start state forced by `.ic` to each of
  its two states in six ff decks (both orders), every code was unchanged.
- Result: every one of the 72 codes at tt, ss and ff is the same as in 44bb20f. read_err_pct is
  0.1562 / 0.25 / 0.25 % and monitor_invalid_reads 0 as before. CPU 308 / 294 / 298–312 s and wall 162
  / 153 / 158–166 s at tt / ss / ff, so the 250 s aim is not met. What remains is 504 operating points of
  about 250 iterations each and 504 trials of about 230 time points at 2 ps.
- Not taken:
  - A 4 ps max step in the SAR changed codes in 3 of the 36 decks at ff (seed 2 at 50 %, 7 GHz: cA 65
    to 64; seed 4 at 56 %, both frequencies: cB 82 to 81), and one deck (seed 6 at 50 %, 9 GHz) stopped
    with "timestep too small" at VBC during the decision. A 3 ps step moved seed 4 at 56 %, 7 GHz too
    (cB 82 to 81). The 4 ps result of C4 held on one deck only.
  - The clock into the held averager written as a behavioural source with the pulse's waveform
    (equal within 2e-15 V at the pulse's own time points) removes the step cut at each clock corner
    and cut the CPU to 245 / 271 / 253 s at ff / ss / tt (against 298–312 / 294 / 308 s). It moved one code at ss
    (seed 5 at 50 %, 9 GHz: cB 61 to 60) and one at tt (seed 3 at 44 %, 9 GHz: cA 43 to 42). A 1 ps
    run of the ss deck reads 61 with either source, so the corners' time points are needed.
  - A `.nodeset` of a trial's own operating point lets the solve converge in 4 iterations, but one
    taken from another trial code falls back to gmin stepping or fails, and a trial's own point is not
    known before it is solved.
  - gminfactor 15 cost about the same as 20 and 30 cost more, on three decks at ff.
- Run: `signoff sim signoff/gerbera.toml monitor --corner tt|ss|ff` on 44bb20f and on the working tree
  on 44bb20f with this change, beside other design runs (load average 6–12 on 8 cores). The 4 ps, 3 ps,
  behavioural-clock, latch and gminfactor trials are design runs of the same bench or of its decks
  from those runs.

### C11 supply: a third lock run, the 1 ps operating point and the free-running start (cost)
- Symptom: in the sign-off run of b14887a a supply run took 445-920 s of wall time and 379-558 s of
  CPU. Its slowest point, ff 562.5 MHz, ran three lock runs where the other points ran two. A design
  run here at that point took 366 s of CPU and 307 s of wall time.
- Cause: three parts of the simulated time did not serve a figure.
  - The first lock correction used the tuning curve's chord slope (5.97 GHz/V at ff 562.5 MHz), while
    the two lock runs showed 8.18 GHz/V at the lock value, so the second run overshot to −0.025 %.
  - Every deck's operating point is a 2 ns pseudo-transient at 1 ps (about 12 s of CPU a deck at ff).
    Its end state is a point on the ring's start-up, not a DC point, so its step does not have to be
    finer than the 2 ps of the decks that follow it.
  - REF was placed on a replaced edge after 2.5 ns, yet VBP is within 0.02 mV of its final value at
    2.0 ns (ss 437.5 MHz, the slowest corner for VBP).
- Fix: the first lock correction takes its slope from a parabola through the three curve levels
  nearest the start value, and later ones from the last two lock runs. Every deck runs its
  pseudo-transient at 2 ps. REF may be placed on a replaced edge from 2.0 ns. When that edge comes
  before 2.5 ns, the ripple and the measured span move one reference period earlier with it. The
  ripple therefore meets REF and the injections at the same phases, and the span keeps its two
  ripple periods. The lock runs stop 0.5 ns earlier.
- Check of the operating point: the ss 437.5 MHz lock deck of b14887a run to 6 ns with the
  pseudo-transient at 1 ps and at 2 ps read the same lock frequency (−0.00280 % over 1.2-3 ns) and
  VBP to 0.01 mV from 0 to 6 ns, and its replaced edges 0.08 ps apart. A 1 ns pseudo-transient at
  2 ps was not taken, because it left VBP at 0.343 V against 0.269 V and read the lock frequency
  +0.162 %.
- Result: ff 562.5 MHz runs two lock runs, and its ripple run is 22.94 ns in place of 24.72 ns. The
  old and new decks run two at a time on the loaded machine (load 6-9) took ripple 130.3 → 115.4 s,
  band sweep 76.6 → 78.9 s and 90.3 → 85.3 s (42,487 against 44,179 Newton iterations), tuning run
  54.9 → 49.7 s, lock run 44.7 → 32.5 s and |s| run 37.8 → 31.9 s of CPU. Summed over the run that
  is 372.8 against 471.5 s, or about 289 s against the 366 s of the baseline run here, and about
  240 s of wall time against 307 s.
- Figures (b14887a's sign-off run, or the baseline run here at ff 562.5 MHz, against the new run):
  | point | pj_pp_ps | pj_rms_ps | s_ring | vctl_lock_v | ring_err_pct |
  |---|---|---|---|---|---|
  | ff 562.5 MHz | 10.9293 → 10.9394 | 2.2628 → 2.2655 | −0.23172 → −0.23168 | 0.369304 → 0.369247 | 0.0092 → −0.0020 |
  | ss 437.5 MHz | 17.6189 → 17.6203 | 3.8655 → 3.8654 | 0.20422 → 0.20419 | 0.310912 → 0.310916 | −0.0028 → −0.0020 |
  | tt 562.5 MHz | 7.5317 → 7.5643 | 1.6610 → 1.6704 | 0.07184 → 0.07227 | 0.340185 → 0.340105 | 0.0098 → −0.0092 |
  | ff 437.5 MHz | 5.1179 → 5.1428 | 1.2338 → 1.2326 | 0.02950 → 0.02953 | 0.324298 → 0.324294 | −0.0164 → −0.0180 |
  | ss 562.5 MHz | 11.2269 → 11.2350 | 2.4871 → 2.4806 | 0.09537 → 0.09530 | 0.337490 → 0.337563 | −0.0122 → −0.0011 |

  The band, vctl_curve_v and kvco_ghz_per_v are unchanged to 0.01 %, and every band's frequency at
  VMID is within 0.014 %. pj_pp_ps moved by 0.001-0.033 ps, about what the 2 ps step moved it at
  ff 562.5 MHz (C9). s_ring at tt 562.5 MHz moved by 0.6 % because its runs sit at the new lock value,
  0.08 mV lower and still inside the 0.02 % tolerance. Its |s| decks rerun with the 1 ps
  pseudo-transient at that value read 0.07221 against 0.07227.
- Run: `signoff sim signoff/gerbera.toml supply --corner ff --at fref=562.5e6` on 44bb20f
  (/work/runs/sup2-base-ff562) and on the working tree after it (sup2-b-ff562), and on that tree
  at ss 437.5, tt 562.5, ff 437.5 and ss 562.5 MHz (sup2-b-ss437, sup2-b-tt562, sup2-b-ff437,
  sup2-b-ss562), at a load of 7 to 12. The deck pairs are the ff 562.5 MHz decks of
  the two runs rerun with plain `ngspice -b` (sup2-exp-pair), and the start-up check the ss
  437.5 MHz lock deck of b14887a (sup2-exp-settle).
- Sign-off run of c6c3b01: 6.0–10.6 min a run with the machine full and 316–383 s of CPU. ff 562.5 MHz
  took 637 s of wall time for 383 s of CPU beside the model benches, over the 10-minute budget
  (pending `cost_supply`).

### C12 char_cp: three operating points of 22 pumps at ff (cost)
- Symptom: char_cp took 101 / 117 / 245 s at ss / tt / ff in the sign-off run of b14887a. A run at ff
  here took 15,863 Newton iterations: 3,191 for the operating point, 5,587 for the DC sweep and 7,085
  for the transient.
- Cause: the op, the DC sweep's first point and the transient's start each solve all 22 pumps from
  scratch, and each needs gmin stepping (a singular matrix at the first iteration). At ff that costs
  about 3,200 iterations an operating point, against 641 at tt and 484 at ss.
- Fix: the transient runs first, and every DC figure reads its first point, which is the same
  operating point, so the separate op is gone. Gmin stepping takes a factor of 1000 in place of 10:
  the ff operating point took 2,254 iterations for the same currents to 7 digits (tt 534, ss 320).
  The 0.35 V pair is gone as well: the window sweep pair sits at 0.35 V at the operating point, in the
  same connection, so the 0.35 V figures (pll_icp's iup_ua_035 among them) read that pair. The
  transient, the DC sweep and every measured span are unchanged.
- Not taken:
  - A shorter transient (0.85 ns) or an earlier pulse (150 ps). The pulse charges integrate the
    pump's idle current over the whole 100 ps to 1.3 ns window (0.81 nA at ss), so at ss a 0.85 ns
    run read q_mm_pct −0.488 against −0.333 and q_both_fc 14 % larger. The earlier pulse moved q_dn_fc
    by 0.5 % at ff.
  - The DC sweep over 0.08-0.68 V. Every edge read the same, but its first point's operating point
    took more iterations than the old one at 0.02 V, so the run was no shorter.
  - Gmin factors of 1e5 and above. The op alone at ff took 1,423 iterations at 1e5, but the DC sweep's
    first point then took about 2,000 more than at 1000.
- Result: at ff the old deck and the new one with the 0.35 V pair still in, run side by side, took
  211 and 166 s of wall time (load about 9). Beside that deck, the deck with 20 pumps took 148 s against
  167 s (load 4 to 8), and tt and ss run together took 71 and 63 s. Every figure at the three corners
  equals the old run's within 0.5 % (iup_ua_035 19.6289 / 19.21089 / 19.8037 µA at tt / ss / ff as
  before), except the idle and leakage currents below 50 pA. Those moved by up to 1.1 pA (idle_na at
  tt −45.3 against −46.4 pA, leak_mdll_en_low_na_022 at ff 5.7 against 6.2 pA), about the
  simulator's 1 pA current tolerance. At ff q_mm_pct reads −1.963 against −1.959 % and
  win_hi_margin_mv 94.169 against 94.138.
- Open: at ff a design run here still takes about 2.5 minutes, over the 2 asked for. Scaled from the
  245 s of the sign-off run by 148 / 211, a run at ff with the machine full would take about 170 s,
  just inside the 3-minute budget.
- Run: `signoff sim signoff/gerbera.toml char_cp --corner ff` on 44bb20f (/work/runs/sup2-cpbase-ff),
  and at tt, ss and ff on the working tree after it, with the 0.35 V pair (sup2-cpg-*, sup2-cph-ff)
  and without it (sup2-cpi-*), against the runs of b14887a's sign-off at tt and ss. The side-by-side
  runs and iteration counts are plain `ngspice -b` runs of the same decks, some with `rusage all`
  (sup2-exp-cpbase, sup2-exp-cp, sup2-exp-gf, sup2-exp-gfb, sup2-exp-x2).
- Sign-off run of c6c3b01: 129 / 146 / 181 s at ss / tt / ff with the machine full, against 101 / 117 /
  245 s in the run of b14887a and the 3-minute budget (pending `cost_char_cp`).

### C13 the sign-off's last deck, and a 2 ps operating point in every deck (cost)
- Symptom: the landing of issue "The doubler bench within its budget, and the model at both signs of the
  step" took 5,106 s of `.ci/run` (85.1 min) against its 75 minutes, with the same decks that took
  4,292 s in the sign-off run of 446b86e. Runs start in the order of the rows that read them, eight at a
  time, so model_check's three runs start last, and each ended with one 53.5 ns step deck on one core
  (574 s of CPU at tt) while the other cores had nothing left to run.
- Fix: model_check's two steps are two runs from the lock point at once (doc/benches.md, model_check):
  the bench's elapsed time fell from 807 to 605 s at tt for 170 s more CPU, and the late step read
  11.73 % against 12.47 % after the early step (design runs of 331480f and of the split, beside each other).
- Not taken: every deck's operating point at 2 ps steps, as the rig's, in place of 1 ps. The model
  bench at ff and the loop at ss 562.5 MHz read the same figures (rj 0.1776 ps, loop_bw 32.77 MHz; align
  1.408 ps, spur −19.65 dBc), but at ff 437.5 MHz the loop bench's settle_phase deck stopped with
  "Timestep too small" at 3.36 ns (trouble with node xbias.enb), after an operating point that had
  converged. A settling-run step of 20 ps in place of 10 ps stopped the same way at tt 500 MHz at 1.85 ns.
- Run: `signoff sim signoff/gerbera.toml model_check --corner tt` on 331480f and on the split; `signoff
  sim ... loop --corner ss --at fref=562.5e6`, `... loop --corner ff --at fref=437.5e6` and `... model
  --corner ff` on the branch op-step (not merged); the settle deck of `... loop --corner tt --at
  fref=500e6` rerun by hand at 20 ps.

### C14 the sign-off run of 7119e4b: the doubler at ff stopped at 60 minutes (cost, open)
- Symptom: the clean-clone `.ci/run` of 7119e4b took 11,359 s (spec part 10,067 s, faults 1,271 s) and
  ended SIGNOFF FAIL: the doubler runs at ff 437.5 and 562.5 MHz were stopped at the bench's 60 minutes
  (6 and 13 SAR decks done), so duty_raw, duty_trimmed and range_bottom_seeds had no ff figure. Every row
  that ran printed the same figure as the run of da779fd.
- Cause: the machine, not the decks. No circuit or transistor bench changed since da779fd, and every
  bench took 2.0-2.3 times its CPU a run (loop 2,373-2,937 s against 1,065-1,351 s, osc 758-1,010 s against
  398-511 s, monitor 537-624 s against 275-292 s). Alone, with four ngspice processes on eight cores, the
  doubler at ff still took 2,972-3,113 s of CPU a run against 1,272-1,870 s in the run of da779fd, so a
  CPU-second here is about half as fast as then; with the sign-off's sixteen processes the ff runs took
  over 60 minutes of wall time (tt 40-44, ss 51-59).
- Fix: none here. The benches' CPU budgets (pending `cost_budgets`) and the CI time (`ci_time`) stay open.
- Run: the `.ci/run` of 7119e4b on a clean clone with an empty HOME; then `signoff sim signoff/gerbera.toml
  doubler --corner ff --at fref=437.5e6` and `--at fref=562.5e6` at once on the tree of 1b0b807 (21 min,
  duty_raw 3.48 / 4.66 %, duty_trimmed 0.83 / 0.68 %, band 15's bottom 2.957 GHz).

### C15 sixteen to twenty ngspice runs on eight cores, and decks simulated twice (cost, open)
- Symptom: the submission of 2dc6946 did not land: CI stopped it at 7,200 s. Here the monitor bench at tt
  took 511 s of CPU alone (a design run on the tree of 2dc6946), against 275–292 s in the sign-off run of
  da779fd and 537–624 s in that of 7119e4b, so the machine was still in the slow state of C14.
- Cause, part 1: the sign-off runs eight benches at once and most run two or three decks in threads, so
  sixteen to twenty ngspice processes shared eight cores. One whole-IP deck (the loop's lock-point deck at
  tt 562.5 MHz cut to its operating point, a plain `ngspice -b` run) took 8.7 s of CPU alone, 11.9 s as one
  of eight processes and 15.1 s as one of sixteen: at sixteen the machine did the same work about 20 %
  slower than at eight. A second try a few minutes later read 13.1 / 12.0 / 11.5 / 12.7 s as one of four,
  six, eight and ten, so the machine's own load moves these figures by as much.
- Cause, part 2: decks that two runs simulate alike. model_check repeats the model bench's block decks
  of its corner (1,340 s of CPU at tt in a design run of 2dc6946's tree, 39 % of that run: lock window, ring
  bands and curve, injection probe, PFD pulses, pull and pump decks), and the loop's three runs of a corner
  each run the same ring sweep, pump pairs and lock window (365 s at tt).
- Fix: every deck waits for a core of its own, in the order asked (gcsim.CoreSlots), and a deck that
  another run of the same sign-off simulates alike is simulated once (gcsim.SharedDecks; doc/benches.md,
  "Cores and shared decks"). Neither changes a deck: a shared deck's log and output are the other run's.
- Not enough: the circuits' decks themselves are what cost (BSIM-CMG's evaluation is three quarters of
  ngspice's time in `perf`, and a whole-IP deck at a 3 or 4 ps step in place of 2 ps took 6,135 or 5,479
  time points against 8,143 but only 9 % less CPU, because each step then took more Newton iterations).
  The kit's model compiled again with the OpenVAF on this machine ran no faster (9.8 s against 8.7 s).
- Run: the `.ci/run` of 70fa960 on a clean clone with an empty HOME: 9,518 s (spec part 8,255 s, faults
  1,246 s, SIGNOFF OPEN, every row at da779fd's figure), against 11,359 s (spec part 10,067 s) for 7119e4b.
  64 decks were taken from another run (7,321 s of CPU simulated once), and the spec part's decks took
  63,844 s of CPU. The timing decks are plain `ngspice -b` runs of the loop bench's lock-point deck (a
  design run on the tree of 2dc6946, tt 562.5 MHz) in copies side by side, and the model and model_check
  figures come from design runs at tt on the same tree; `perf record` on one of them.

### C16 the faults' reruns, the idle monitor in whole-IP decks, and model_check's second lock point (cost, open)
- Symptom: after C15 the `.ci/run` of 70fa960 still took 9,518 s. Its faults took 1,246 s: the pump fault
  reran the model bench at three corners, two at a time, 621–627 s each. 33 of the fault's 45 decks do not
  reach gc_cp. They were the spec part's decks over again, about 1,000 s of CPU a corner. The monitor
  fault's reruns took 264–408 s each, with two SAR decks at a time. Every whole-IP deck (fit_ip, lock_point,
  whole_ip, and model_check's probe, lock point and steps: 17,700 s of CPU in that run) carried the idle
  monitor's ladder and comparator. Those are 172 of gerbera_top's 997 transistors. model_check estimated its
  lock point from the model's ring fit, 0.5 mV from the loop's estimate at 500 MHz. So the same
  lock-point run was simulated twice at every corner, 1,240 s of CPU, and 412 s more where it moved REF.
- Cause: what the decks simulate, not the circuits. The faults' reruns and model_check's lock point were
  each a second simulation of a deck that already existed. The ladder and comparator reach no loop node.
- Fix: a fault's rerun keeps its decks in the spec part's store (gcsim.SharedDecks.default_folder). A deck
  that reaches the patched cell gets a key of its own and is simulated. The others are the spec part's decks.
  The monitor bench runs four SAR decks at once; gcsim.CoreSlots still keeps the sign-off at one a core. The
  whole-IP decks take the ladder's and comparator's stand-ins, with their idle draw measured alone
  (monitor_idle, 0.035 mW at tt) and added to power. Their operating point's pseudo-transient runs at 2 ps,
  and the settling run keeps 1 ps (C13). model_check takes the loop's tuning curve of the band (the vctl
  deck), so its lock-point deck is the loop's 500 MHz one. Against the sign-off run of 70fa960, the loop's
  figures moved by 0.01 ps of align, 0.2 dB of spur and 0.9 dB of the half-rate spur at most: align 0.7446 / 0.3925 / 0.4558 ps (was
  0.7447 / 0.4016 / 0.4575) and spur -41.78 / -53.23 / -22.74 dBc (was -41.78 / -53.41 / -22.74) at tt
  500, ff 437.5 and ss 562.5 MHz. Power read 1.642 / 2.108 / 1.253 mW (was 1.635 / 2.097 / 1.249).
  model_check at tt read step_err 11.55 % (was 11.33 %), from a lock point 0.03 mV away.
- Measured, not taken: ngspice's KLU solver. Beside Sparse, it took 206 against 224 s on an 8 ns cut of
  run 2 (six runs at once), 50.2 against 51.0 s on the 2 ns operating point, and 85.4 against 88.1 s on a
  30 ns cut of the settling run. That is within this machine's spread, as the plan found. Looser
  tolerances (reltol 2e-3, or vntol 1e-5 with abstol 1e-10) took 4–5 % fewer Newton iterations. The 2 ns
  operating point of a whole-IP deck took 51 s of CPU at 1 ps and 30 s at 2 ps. Run 2 takes 3.8 Newton
  iterations a time point, and model evaluation is 90 % of its time (`rusage`).
- Not enough: the `.ci/run` of 8ae69f0 took 9,083 s (spec part 7,876 s, faults 1,189 s, SIGNOFF OPEN, all three
  faults caught). The spec part's decks took 59,081 s of CPU against 63,844 s, and 77 decks were shared
  against 64. The pump fault's reruns took 31 of their 43 decks from the spec part. But each still
  simulated the PFD-pulse deck and then the pump deck that replays its pulses (264 and 299–305 s of CPU
  at tt and ss), so they took 544–660 s each. The ff rerun starts only when tt or ss has ended, so the
  faults still took 1,189 s. The monitor fault's reruns took 154–262 s (264–408 s before). Apart from lock,
  spur, power and model_agrees, every row printed the figures of 70fa960's run. Those four moved as the
  design runs did: lock 0.39–0.98 ps, power 1.661 mW at tt 562.5 MHz, model_agrees 15.70 %.
- Run: design runs of 8ae69f0's tree (`signoff sim ... loop --corner tt --at fref=500e6`, `ff` at 437.5 MHz,
  `ss` at 562.5 MHz, and model_check at tt, all four with one store), against the sign-off run of 70fa960.
  Then the `.ci/run` of 8ae69f0 on a clean clone with an empty HOME. The solver and step timings are
  plain `ngspice -b` runs of the loop's run-2 and settling decks from the sign-off run of 70fa960 (tt 500 MHz).
- Later: the `.ci/run` of 4fda049, the same decks, took 5,260 s (spec part 4,575 s and 34,768 s of CPU,
  faults 674 s) with the machine back in the faster state of da779fd's run (osc 390-543 s of CPU a run against
  667-883 s). Every row printed the same figure as the run of 8ae69f0.

## Characterisation and crossings runs (make char, make crossings; design review R22)
- Sign-off run of c6c3b01: 4.3–5.2 min a corner with the machine full and 301–306 s of CPU, within
  the 8-minute budget (5.6–8.4 min and 401–476 s in the run of b14887a).

### X1 char_cp at ss, −40 °C, 0.665 V: no operating point (open)
- Symptom: char_cp at the ss_cold crossing printed no figure. Its log shows a singular matrix at the
  internal nodes of gc_cp's off switches from the first Newton step (NMBP and NMBN between VCTL and VZ,
  NMFP and NMFZP between VCTL or VZ and VMID). Dynamic gmin, true gmin and source stepping then fail,
  and ngspice's pseudo-transient fallback (100 ns steps over 10 µs) runs for about 9 minutes before
  "Transient op failed, timestep too small", after which every node, VDD too, reads NaN. The deck
  looks for an operating point for its op, its DC sweep and its transient, so the run spends that
  time more than once.
- Cause: the operating point of the whole deck does not converge, although the circuit has one. Each
  of the deck's 22 gc_cp instances converges by dynamic gmin stepping when it is alone in the same
  deck at the same corner. Some groups of 6 and 9 instances converge and some groups of 3 do not, so
  no single instance is at fault. The whole deck converges at ss −30 °C and −20 °C (0.665 V). A single
  gc_cp at −40 °C still hits a singular matrix at NMBP's internal node with spice3 gmin stepping from
  1.1 S on every diagonal, which suggests that the device evaluation of these switches fails, not the
  matrix's conditioning. The count of singular steps for that one instance is 0 at 25 °C, 1 at −20 °C,
  2 at −30 °C and 6 at −40 °C.
- Tried on op-only copies of the deck, none of which converged the whole deck: gmin 1e-11 and 1e-10
  (1e-14 on a group of three), gshunt 1e-12 and 1e-11, pivtol down to 1e-30 with pivrel 1e-5 or
  1e-9, KLU, itl1 1000, itl2 500, itl6 200, noopiter, gminfactor 2 with or without 40 spice3 steps,
  0.4 V nodesets on the 22 bias nodes, and a DC temperature sweep from 25 °C (ngspice restarts each
  temperature from scratch).
- Not taken: `gshunt=1e-10` converges, but it moved the deck's idle and leakage currents to 0.35–0.80 nA
  against 0.002–0.09 nA from the single-instance solutions, and held-off stack nodes by up to 0.585 V.
  A pseudo-transient with 1 ns steps over 10 µs converged after about 6 minutes, but it ended 55 mV
  off the DC point at the stack nodes of the MDLL pump's gate drivers (xgd, xgv) and with 25 nA still
  flowing into VCTL. Neither keeps the figures' meaning. Splitting the op part of char_cp into smaller
  decks would, and it is the next step. The deck of C12 (no separate op, gmin factor 1000) fails in
  the same way there: singular matrices from the first Newton step, then a failed pseudo-transient
  after 397 s.
- Run: `signoff sim` of char_cp at ss_cold on 44bb20f (/work/runs/cross2-cp-sscold), op-only copies of
  its deck under /work/runs/cross2-cpdbg, the crossings run of 8807c7a (1,189 s for the three
  failed operating points), and `signoff sim` of char_cp at ss_cold on c6c3b01 (/work/runs/lead-cp-sscold).

### X2 cp_mismatch at ff (−40 °C): seed 3 has no operating point (open)
- Symptom: `make char` on 44bb20f ran cp_mismatch at tt and ss, but its ff run stopped at seed 3's DC
  deck with NaN on every node. The log shows the same singular matrix at NMBP's internal nodes as X1,
  then failed gmin and source stepping and "Transient op failed, timestep too small".
- Cause: as in X1, at −40 °C with the seed's delvtrand offsets. The DC decks of seeds 1, 2 and 4–7
  converged at ff by dynamic gmin stepping, and the bench stops at the first deck that fails.
- Fix: none yet. The run before (fca051b) had not reached ff either.
- Run: `make char` on 44bb20f, build/char/cp_mismatch.ff.

## Loop under mismatch (make loop-mismatch; design review R12)
The loop bench at ss 562.5 MHz on the cells with delvtrand N(0, 15 mV) on every transistor line, seeds
1-8 on 61d625b and the nominal devices on 70b46a0 (the same loop bench, cells and levels), in
/work/runs/mfault-loopmm; the figures are in doc/loop_mismatch.md.

### LM1 the ring does not run at seeds 4 and 5: gc_bias's VBP (open)
- Symptom: the band sweep stops the bench with "ring does not oscillate" (seed 4 in band 0, seed 5 in
  band 2). Seed 4's ring runs in no band at VMID, and seed 5's only at 0.7-1.2 GHz in bands 0, 1 and 5.
- Cause: the ring's head bias. A plain ngspice transient of gc_bias alone with each seed's cells (EN
  high, 20 ns) settles VBP at 0.517 V (seed 4) and 0.475 V (seed 5) against 0.270 V nominal, so the
  heads see only 0.15-0.19 V of gate drive. Over seeds 1-8 VBP spreads from 0.038 to 0.517 V, because
  it is set by the difference of the Vgs/R sink and the supply injector. VMID spreads from 0.298 to
  0.374 V (0.319 V nominal). Copies of seed 4's band-sweep deck show it: with gc_bias's draws removed,
  the ring runs in all 16 bands (4.80 to 1.65 GHz), while with gc_delay_cell's or gc_inj_mux's draws
  removed, or with each ring stage given its own draws, it still stops.
- Fix: none yet. The VBP reference needs far less spread under device offsets (larger devices in
  the sink, injector and mirror, or a reference that does not rest on a difference of two currents),
  and its supply compensation must then be measured again (D8, F14).
- Run: make loop-mismatch on 61d625b; gc_bias decks and band-sweep copies in /work/runs/mfault-exp (plain
  ngspice design runs).

### LM2 the settling run loses the ring at seed 6 (open)
- Symptom: "settling run: only 60 reference edges with a ring edge near them". The lock point and the
  whole IP's run 2 ran, but the bench stops before it reports them.
- Cause: not analysed yet. VBP is 0.269 V at this seed, near nominal.
- Run: make loop-mismatch on 61d625b, seed 6.

### LM3 run 2 does not settle at seeds 1, 2 and 8 (open)
- Symptom: align 5.21 / 2.01 / 3.67 ps with drift 1.42 / 2.77 / 0.07 ps over the measured periods
  (settled 0; the lock row's bars are 3 ps and 0.5 ps). These seeds have the largest MDLL pair offsets (-17.3, -23.4, -17.1 ps against -7.6 ps
  nominal), and their spur and pattern are those of a loop still moving.
- Cause: not analysed yet. Run 2 starts at the lock point where the pump's net charge a period is zero
  (L22, L24), so a large pair offset is already part of the start.
- Run: make loop-mismatch on 61d625b.

### LM4 the loop under mismatch with gc_bias drawn (d92c6f6)
- Result: seeds 2, 3, 4, 5, 7 and 8 ran to the end and met ref_spur (−36.97 to −46.20 dBc, stage-1
  pattern 2.33–3.41 ps), every one with run 2 unsettled (F31). The nominal run reads −33.62 dBc and 3.14 ps.
  LM1's stopped rings at seeds 4 and 5 are gone, because gc_bias's own draws no longer move VBP far.
- Seed 1: the settling run's transient operating point failed ("Timestep too small", initial timepoint).
  Seed 6: the settling run found only 59 reference edges with a ring edge near them, as in LM2.
- Run: `make loop-mismatch` on d92c6f6 (run three and five at a time), `make loop-mismatch-doc`;
  doc/loop_mismatch.md.

## Doubler bench (benches/doubler.py; branch dbl)

### B1 a mismatched gc_bias leaves no band at 8 fref (ss, open)
- Symptom: in the first doubler runs, with delvtrand N(0, 15 mV) on every transistor of the cells, the
  seed 1 curve deck at ss, 437.5 MHz ran CLKOUT at 4.4 GHz instead of 7 GHz. Its ring ran at 2.18 GHz
  at the nominal netlist's band and lock value (3.5 GHz nominal). With mismatch on gc_bias alone the
  ring ran at 2.01 GHz, and with mismatch on every cell but gc_bias at 3.09 GHz (−12 %). Each seed's
  own band sweep then found the fastest band at VMID at 2.98 GHz (seed 1) and 2.43 GHz (seed 2),
  against 5.02 GHz nominal, and several slow bands did not oscillate within their windows.
- Cause: VBP comes from gc_bias's supply-compensated reference, and 15 mV on its devices moves VBP far
  enough to slow every band by 40–50 %. The band search cannot make up for that.
- Fix: none in the circuit yet. The doubler bench leaves gc_bias nominal and puts the mismatch on every
  other cell. Each seed finds its own band and lock value, because the rest of the mismatch still moves
  the ring by up to 12 % (signoff/pending, `bias_mismatch_bands`).
- Run: `signoff sim signoff/gerbera.toml doubler --corner ss --at fref=437.5e6` on the working tree
  before 64a4d98 (seeds 1–3), and decks of seed 1 run by hand in that folder.
- Since a1a4298 the bench draws gc_bias too, from a stream of its own seeded as `benches/bias_study.py
  --seeds` seeds it, so the other cells keep their draws. With the landed gc_bias and those draws, band 0
  at VCTL = VDD − 0.22 V at ss read 2.75 and 4.10 GHz at seeds 1 and 6, and the ring stopped at seeds 2, 5,
  7 and 8 (the bench's range decks run by hand with a 2 ns operating point and 3.05 ns, a1a4298's draws).
  The bench therefore stops at ss until a head bias that holds under its draws lands. With F19's candidate
  copied in as gc_bias, every seed locked at ss 562.5 MHz and ff 437.5 MHz (doubler design runs of
  a1a4298, doc/benches.md).

### B2 the read deck's averager did not settle
- Symptom: a read deck started the averager's nodes with `.ic` at the curve's level (318 mV at ss,
  437.5 MHz, seed 3), but VAVG started at 275 mV. With 8.5 ns of tracking from the operating point the
  reads sat 0.23–0.55 % (tt) and 0.77–1.55 % (ss) below CLKOUT's duty, and VAVG still moved by up to
  2.69 mV over the last nanosecond at ss 562.5 MHz.
- Cause: every rig deck finds its operating point with `optran`, and ngspice then ignores `.ic`. An RC
  test deck kept its `.ic` without optran and lost it with optran. With `uic` it kept the `.ic` node but
  started every other node at 0 V. The averager's slowest mode is 2.1 ns at ss, and its start was
  78–233 mV away from its end value.
- Fix: a chain deck a seed, where a switch holds the averager's four nodes at the curve's mean level for
  each code while TRIM steps, then opens. At ss 562.5 MHz the held sample then sat within 0.20 % of VDD
  of its preset, VAVG moved by at most 0.51 mV over the last 0.5 ns, and the reads sat 0.1–0.3 % below
  CLKOUT's mean level. The rest of the gap to the duty at VDD/2 is B4.
- Run: `signoff sim signoff/gerbera.toml doubler --corner ss --at fref=562.5e6` on 64a4d98
  (/work/runs/dbl-ss-562) and on the chain bench with shared draws (/work/runs/dbl2-ss-562).

### B3 doubler: 25–33 min a run against the plan's 15 (cost; within 1,500 s of CPU after B9)
- Symptom: the read-deck bench took 25.0 / 28.1 / 33.1 min at tt 437.5 / ss 562.5 / ss 437.5 MHz with
  three ngspice at once (4,212–4,917 s of CPU).
- Cause: the walk moves one code a read, and a code moves the duty by 0.3–0.7 %, so the eight walks read
  42–44 codes. Each read deck was 8.8 ns of the whole rig (about 59 s of CPU at tt). The per-seed band
  and lock search (B1) adds 800 s and the curve decks 591 s.
- Fix (part): the chain deck of B2 reads a code in 2.8–3.3 ns of the rig in place of 8.8 ns, and the
  chain runs one code past the predicted crossing. At ss 562.5 MHz with shared draws the bench took
  3,413 s of CPU against 4,706 s. The per-seed lock search is still a quarter of the cost
  (signoff/pending, `cost_doubler`).
- Fix (part 2): the walk's reads that the curve decides with margin are not simulated (doc/benches.md,
  doubler), the lock search runs lock runs of 3.05 ns from the nominal curve in place of a tuning curve
  and 4.1–4.6 ns lock runs a seed (B6, B7), and each chain starts at REF's first edge in place of one REF
  period later. The first version took the read error as the reads' distance from the curve itself.
  The reads sit 0.15–0.37 % above the curve's mean level at tt 437.5 MHz, so the margin grew to 1.14 %
  and the walks ran 16 chain decks for 23 reads (2,031 s of CPU, cbc0292). With the curve moved by each
  seed's mean read offset, the same walks kept the same codes from 12 chain decks and 18 reads
  (1,699 s). The runs of d7c3926 at tt took 1,699 s (437.5 MHz) and 1,601 s (562.5 MHz) against
  3,598 and 3,142 s, and neither was within 1,500 s. In the tt 437.5 MHz run the nominal decks took
  87 s, the 22 lock runs 317 s, the curve decks 516 s, the chains 653 s and the 18 SAR decks the rest.
- Fix (part 3, B9): the decks carry only the monitor's parts that act, the lock runs are shorter and
  fewer, and at tt and ff every deck's operating point is a 1 ns pseudo-transient.
- Run: `signoff sim signoff/gerbera.toml doubler` at every point on cbc0292 (tt 437.5 MHz only) and on
  d7c3926.

### B4 the monitor reads CLKOUT's mean level, not its duty at VDD/2 (open)
- Symptom: at ss 562.5 MHz (9 GHz out) every settled read sat 0.8–1.1 % below CLKOUT's duty at VDD/2,
  so the walk kept codes whose duty was 51.0–51.7 % (duty_trim_err_pct 1.73 %).
- Cause: the averager settles to CLKOUT's mean level. At 9 GHz and ss, CLKOUT's rising and falling edges
  differ in shape, and its mean level lies 0.78–1.06 % of VDD below its duty at VDD/2 (from the read
  decks' CLKOUT of the run of 64a4d98, over two REF periods each). The monitor bench drives the
  averager with 10 ps edges, where the two agree.
- Fix: none yet. The averager could read a sharpened copy of CLKOUT (an inverter pair sized for fast,
  equal edges), or the ladder's mid code could take the offset at the corner. The offset uses half of
  duty_trimmed's 2 % at ss 562.5 MHz.
- Run: as B2.

### B5 every instance of a cell drew the same offsets
- Symptom: the first doubler runs gave a raw duty of 46.4–52.8 % at ss 562.5 MHz. With each ring stage,
  tap and divider flop given its own draws, seed 3 alone reads 56.2 %.
- Cause: gcsim.with_mismatch writes a draw on each device line of a subcircuit, so every instance of
  gc_delay_cell, gc_tap and gc_inj_mux carried the same offsets. The four stages then matched each other
  and I and Q kept their nominal skew.
- Fix: gcsim.per_instance gives every instance inside gc_ring and gc_div8 a copy of its cell before the
  draws. The loop-mismatch runs (make loop-mismatch) still use shared draws (doc/loop_mismatch.md).
- Run: `signoff sim signoff/gerbera.toml doubler --corner ss --at fref=562.5e6` on a4a412f
  (/work/runs/dbl3-ss-562) against /work/runs/dbl2-ss-562.

### B6 lock runs from the nominal curve: every seed fell back to its own tuning curves
- Symptom: in the first design run of the lock search that starts from the nominal curve (tt,
  562.5 MHz, seeds 1 and 4), no seed ran a lock run of its own. Both went straight to their own tuning
  curves (s1_vctl_4, s4_vctl_4) and the old lock runs, which the bench keeps for a seed outside the
  nominal band's window.
- Cause: the nominal curve was fitted with one cubic through its seven levels, and that cubic did not
  rise over the whole control window. The bench refuses a fit that does not rise, so it took the
  fallback for every seed.
- Fix: a monotone piecewise cubic (scipy's PchipInterpolator) through the seven levels. At the same
  point the seeds then locked in 3 and 4 lock runs, and in 2 to 4 runs in every later run.
- Run: `signoff sim signoff/gerbera.toml doubler --corner tt --at fref=562.5e6` on the working tree
  before cbc0292, in a copy of the bench cut to seeds 1 and 4.

### B7 REF placed from a lock run that stops at 3.05 ns
- Symptom: design runs at tt and ss, 437.5 MHz, stopped after the lock runs with
  `s1_lockrun_2: replaced edges [] ring cycles apart, 0 to go` (seed 2 the same at ss).
- Cause: the lock runs now stop once the frequency is measured (3.05 ns). At 437.5 MHz the first
  replaced edge after 2 ns came at 2.93–2.96 ns, inside a WIN pulse that was still open at the run's end.
  gcsim.replaced_edges pairs each rise of WIN with a fall, so it did not list that edge, and eight ring
  cycles had already passed since the last edge it listed (0.65–0.74 ns).
- Fix: the bench counts eight crossings of the stage-1 B input on from the last listed replaced edge and
  takes that crossing, or extrapolates at the measured frequency when it lies past the run's end. The
  curve deck checks that REF's first edge falls inside a WIN pulse, and in the runs of cbc0292 it fell
  80–110 ps after WIN opens.
- Run: as B6, at tt (seeds 1, 3) and ss (seeds 2, 6), 437.5 MHz.

### B8 the ring's frequency over an odd count of half-periods
- Symptom: the same lock run read its ring frequency differently over different spans. At tt 437.5 MHz,
  seed 4's first lock run read 0.170 % higher over 1.2–3.0 ns than over 2.0–3.0 ns, and over the 49 lock
  runs at tt and ff 437.5 MHz the spans 1.0–2.0, 1.2–2.4, 0.8–2.0, 2.0–3.0 and 1.2–2.0 ns differed from
  1.2–3.0 ns by up to 0.44 %, against the 0.02 % that a lock run must reach.
- Cause: gcsim.ring_freq counted the stage-1 differential crossings of both directions and divided their
  count less one by the span. With an odd count of half-periods it counts one more rise-to-fall than
  fall-to-rise half-period, or the other way, and a mismatched stage's two half-periods differ by several
  ps. So a "lock" within 0.02 % could be 0.1–0.4 % off whenever the final run's span held an odd count.
- Fix: ring_freq drops the last crossing when the count of half-periods is odd, so it measures whole
  periods (two crossings, half a period, stay the least for the slowest bands). The same runs then read
  within 0.0021 % over every one of those spans. Every bench that measures a ring frequency takes the new
  function; the nominal netlists' two half-periods are nearly equal, so their figures move little.
- Run: the lock runs of `signoff sim signoff/gerbera.toml doubler --corner tt|ff --at fref=437.5e6` on
  0c329d7, read again over the six spans.

### B9 the doubler bench's fixed cost a deck, and REF on the divider's first window
- Symptom: after part 2 of B3 the bench still took 1,467 s (tt 437.5 MHz) and 1,618 s (ff 437.5 MHz) of
  CPU on 0c329d7. Of each rig deck, ngspice's own `rusage` showed 13.3 s of a 61.0 s curve deck in the
  operating point alone (the 2 ns pseudo-transient at 2 ps), and each deck also waits 2–3.5 ns for REF.
  The monitor's ladder (130 transistors) and comparator (42) sat in every curve deck, where nothing reads
  them, and the ladder in every read deck.
- Cause: the cost is the devices' evaluation at every 2 ps step, so it falls only with fewer devices,
  fewer decks or shorter ones.
- Fix: the curve deck carries the averager alone on CLKOUT (CLKOUT sees its 25 kOhm input and nothing
  behind it), and the read decks the averager and the comparator with an ideal source at the ladder's
  code-64 tap; the SAR deck still converts with the whole monitor. The first lock run holds the nominal
  estimate and then a level 3 % away, so the secant has the seed's own gain after one run, and lock runs
  end once the frequency has been measured over whole periods (B8). At tt and ff the operating point is a
  1 ns pseudo-transient and the lock runs measure over 1.0–1.8 ns: 46 lock runs at 437.5 MHz read there
  within 0.0057 % (tt) and 0.0026 % (ff) of the settled ring. At ss the ring settles slower (after 1 ns,
  0.44 % off), so ss keeps 2 ns and measures over 2.2–3.0 ns.
- Not taken: REF from the first replaced edge after 1.2 ns with RSTB released whole ring cycles later, so
  that a window comes soon after 1.2 ns. That put REF on the divider's first window after its release, and
  the first REF period then read 0.27 % of duty above the steady one (tt, seed 1: 50.454 % against
  50.183 % from the second period on, with INJ_EN rising at 0.24, 0.45, 0.80 or 1.00 ns alike), while REF
  on the second window read the steady duty from its first period. REF now never starts on the divider's
  first window after the release, which lies at 0.5–0.8 ns, so it starts at the second, 2.6–3.4 ns.
- Result: see the results table in doc/benches.md (doubler).
- Run: `signoff sim signoff/gerbera.toml doubler --corner tt|ff --at fref=437.5e6` on 0c329d7, the
  ngspice decks of its run folder rerun by hand with a 1 ns operating point, a 3 ps step or a constant
  TRIM, and the design runs of 88d6079.
