# gerbera-clock datasheet (first cut, pre-layout, ASAP7 schematics)

Forwarded-clock multiplying DLL: REF 437.5–562.5 MHz in, CLKOUT 7–9 GHz out into a 15 fF clock-driver
load; 0.7 V ±5 %, −40 to 125 °C. All figures are simulations of the schematics (ideal R and C with
±20 % corner spread, 0.15 fF on every local net); none is a layout figure.

## Sign-off rows

The table of every row of the specification, worst over the points run, is in the README (generated
by `doc/results.py` from the sign-off runs it names). `signoff/pending` lists what is not met or not
built, with the figure.

## Interface

| pin | dir | meaning |
|---|---|---|
| REF | in | reference, full swing, 437.5–562.5 MHz |
| CLKOUT | out | 7–9 GHz clock, 15 fF load |
| B3..B0 | in | band code (0 fastest, 15 slowest) |
| T4..T0 | in | doubler duty trim, 16 = mid code |
| INJ_EN | in | high: MDLL mode (REF replaces every eighth ring edge); low: PLL mode |
| CP_EN, FORCE | in | pump on; FORCE ties VCTL to VMID (band search) |
| RSTB | in | low resets the divider |
| SAMPLE, D6..D0, SWAP, CMPCK | in | duty monitor: sample the averager, ladder code, input order, comparator clock |
| DIV, INWIN, CMP | out | ring/8 to the frequency counter, lock-window flag, comparator output |
| VCTL | analog | control voltage (test) |

gc_refbuf's ports grew VCTL VBP B0..B3 against the plan's table (its REF drive is a replica of the
ring's delay cell: doc/failures.md, F8).

## Loop (as designed, tt)

- Icp 20 µA (two units of the 10 µA IBN reference). Filter R 4 kΩ, C1 10 pF, C2 0.5 pF (ideal,
  ±20 %). Ring gain at tt, band 7 mid window: Kvco 6.1 GHz/V, ring period slope 484 ps/V
  (char_ring, tt, design run before 682579c); the loop bench measured 5.1 GHz/V at its band (6).
- PLL mode: crossover about 10 MHz at tt, zero 4 MHz, C2 pole 84 MHz, phase margin about 60°
  (hand calculation from those figures; the model bench that sweeps corners and spread is not built).
- MDLL mode: the integral path moves the period by 8 K_T Icp / C1 ≈ 0.8 % of the error a cycle
  (about 0.6 MHz); the injection, not the loop, holds the phase.

## Blocks (characterisation decks; design runs before the block's commit, tt unless named)

| block | figure | value |
|---|---|---|
| ring (char_ring, 682579c) | stage (mux + cell), band 7, VCTL 0.35 V | 33.6 ps (3.72 GHz) |
| | ring power (cells, muxes, taps) | 0.79 mW tt, 0.56 ss, 1.14 ff |
| | band span over the window | 43–46 % tt, 26–59 % over corners |
| gc_bias | |s| of the ring, VCTL held, band 7 mid window | 0.23 tt, 0.54 ss 125 °C, 0.42 ff −40 °C |
| gc_cp (char_cp, 2a8eb0d) | Iup/Idn mismatch over 0.22 V..VDD−0.22 V | ≤ 0.34 % tt, ≤ 1.05 % ss, ≤ 0.20 % ff |
| | window where mismatch ≤ 3 % | 0.148–0.551 V tt, 0.174–0.477 ss, 0.137–0.609 ff |
| gc_div8 (char_div8, aef42bd) | SEL around the replaced CK edge, 4 GHz | −45 / +76 ps tt |
| | power at 4 GHz | 0.013 mW |
| gc_pfd (char_pfd, 63be4e7) | minimum pulse, offset | 31.9 ps, 0.07 ps tt; 42.3 ps ss; 25.5 ps ff |
| gc_lockwin (char_lockwin, 63be4e7) | effective window | 35 ps tt, 47 ss, 28 ff |
| gc_doubler + gc_outbuf (char_doubler, aef42bd) | duty at mid code, 3.5–4.5 GHz | 50.20–50.25 % tt |
| | trim range code 0 / 31 at 3.5 GHz | −4.95 / +4.84 % tt |
| | output edge 20–80 % | 10.7 / 9.1 ps tt |
| gc_monitor (char_monitor, 682579c) | ladder step | 0.3125 % mean |
| | averager ripple at 8 GHz | 0.031 % tt, 0.111 % ff |

## Plots

- `lock_transient.png`: VCTL and the ring's own edge against REF at the mux, loop bench, tt, 500 MHz.
- `tuning_curves.png`: the 16 bands at both window ends, osc bench, tt, −40 and 125 °C.
