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
