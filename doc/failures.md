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
  crossing with SEL low minus SEL high 5.71 ps without the dummy, 0.00 ps with 80 fins (ss 0.08, ff
  -0.05). After the fix, inject at tt 562.5 MHz (86b593b's circuits): pattern 2.38 ps, align 1.10 ps,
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
