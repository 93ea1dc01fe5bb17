# gerbera-clock datasheet (first cut, pre-layout, ASAP7 schematics)

Forwarded-clock multiplying DLL: REF 437.5–562.5 MHz in, CLKOUT 7–9 GHz out into a 15 fF clock-driver
load; 0.7 V ±5 %, −40 to 125 °C. All figures are simulations of the schematics (ideal R and C with
±20 % corner spread, 0.15 fF on every local net); none is a layout figure.

## Sign-off rows

The table of every row of the specification, worst over the points run, is in the README, from the
sign-off run it names. `doc/results.py` prints the worst of each row from run folders. `signoff/pending` lists what is not met or not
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
| DIV, INWIN | out | ring/8 to the frequency counter, lock-window flag |
| CMP | out | duty monitor's comparator, latched at CMPCK's rise: high when the averaged CLKOUT is above the ladder tap, in both SWAP orders (SWAP changes only the sign of the comparator's offset) |
| VCTL | analog | control voltage (test) |

gc_refbuf's ports grew VCTL VBP B0..B3 against the plan's table (its REF drive is a replica of the
ring's stage 4: doc/failures.md, F8 and I4). gc_cp's ports grew INJ_EN and VZ (C1's node, which the MDLL
pump charges without R) and gc_lpf's VZ, as the plan allows. The logic's register map, reset values and
access are in `doc/registers.md`.

## Loop (as designed and as measured)

- PLL mode (INJ_EN low): Icp 20 µA (two units of the 10 µA IBN reference) into R 4 kΩ, C1 10 pF,
  C2 0.5 pF (ideal, ±20 %). Crossover 10.1 MHz with 61.6° margin at tt, 5.0 MHz / 56° at ss,
  16.8 MHz / 62° at ff (gc_lpf header: char_cp currents and char_ring's K_T, design runs, branch cp,
  bef0921). Over fref, every band holding 8·fref and R, C ±20 %, the least margin is 24.5° at tt
  (500 MHz, band 8 at VCTL 0.477 V, R and C −20 %: the ring's gain is lowest there and the 3.0 MHz
  crossover falls near the filter's zero; model bench design run of 8f0ec2e; plan ≥ 55°: pending
  `pll_margin_spread`).
- MDLL mode (INJ_EN high): a second pump of 300 µA (30 IBN units) charges C1's node VZ directly, a gate
  shorts R (0.70–0.95 kΩ tt), and the PLL pump is off, so R's kick is gone (review R10). VCTL follows VZ
  through the shorted R with a time constant of 0.2–0.6 ns, which the model holds (doc/failures.md M25). Per reference
  cycle g = 8 K_T I_M / (C1 + C2): 0.116 tt, 0.069 ss, 0.164 ff (K_T 485 / 479 / 401 ps/V, char_ring band
  7); roots 0.881 and 0.025 at tt; crossover g·fref/2π 8.1–10.4 MHz tt. Its up/down balance is held at
  its own dump node by a resistor-loaded amplifier, not by a replica (review R12; cp_mismatch).
- FORCE ties VCTL and VZ to VMID (class-AB follower in gc_bias): settled to ±5 mV in 11.0 ns tt,
  19.5 ns ss, 5.9 ns ff (char_force, 43cae4f). The logic waits FORCE_SETTLE = 40 REF cycles (≥ 5
  measured time constants at every corner) before its first count.
- Hand-over: INJ_EN rises after LOCK_COUNT = 32 reference cycles in a row with INWIN high (rtl/gc_pkg.sv).
- Locked (loop bench, sign-off run of 4fda049): the own edge at the stage-1 mux within 0.39–0.98 ps
  of REF at every corner over 437.5–562.5 MHz, settled (drift at most 0.32 ps over 8 periods of run 2,
  which starts at the whole IP's MDLL lock point, doc/failures.md F31). The reference spur is −39.0 to
  −44.9 dBc at tt, −40.1 to −53.2 dBc at ff, −40.7 / −32.3 dBc at ss 437.5 / 500 MHz, and −22.7 dBc at
  ss 562.5 MHz, where the injected stage-1 period is 8.3 ps short (design review R24; pending `ref_spur`).
  Whole-IP power 1.17–2.44 mW over the nine points (ff highest), of which the idle monitor's ladder and
  comparator draw 0.035 mW at tt (measured alone; the whole-IP decks hold them as stand-ins). From the preset (VCTL at VMID, REF a
  quarter ring period ahead) the settling run's hand-over counter handed over and the error at the mux
  settled within 3 ps at all nine points.

## Model (phase-domain, from the blocks measured at each corner; model bench design runs of d947767, model_check from the sign-off run of 6468314)

| figure | tt | ss | ff |
|---|---|---|---|
| rj, 1–250 MHz, worst over fref (estimate) | 0.194 ps | 0.245 ps | 0.178 ps |
| of which white / flicker / filter | 0.151 / 0.0003 / 0.130 ps | 0.208 / 0.0004 / 0.140 ps | 0.122 / 0.0008 / 0.136 ps |
| worst crossover, both modes and both signs of the pumps' current, fref and R, C ±20 % | 23.7 MHz (PLL) | 17.7 MHz (PLL) | 32.8 MHz (MDLL) |
| PLL margin where the logic runs PLL mode: the search's pick / a hop band / a preset band | 53.6° / 44.5° / 23.3° | 53.9° / 29.7° / 57.3° | 47.6° / 42.0° / 17.4° |
| MDLL crossover over the whole control window (drift after lock) | 34.7 MHz | 27.5 MHz | 43.9 MHz |
| MDLL g at its worst point; largest \|root\| at the bands holding 8 fref | 0.233; 0.987 | 0.106; 0.984 | 0.469; 0.975 |
| cold start to lock, worst over the fine fref grid, with and without ripple | 0.796 µs | 0.839 µs | 0.763 µs |
| injection strength β (REF late by Tr/8), injected-path offset δ | 0.997, 0.70 ps | 1.011, −1.48 ps | 0.930, 1.81 ps |
| pull of an error of half the lock window, REF early / late | 1.009 / 1.010 | 0.927 / 1.015 | 1.009 / 0.999 |
| where the pull stops, REF early / late (lock window 33 / 45 / 27 ps) | none / none | 37.0 ps / none | none / 25.6 ps |
| the PFD's own pulse t_on (shorter of UP and DN at FB = REF) | 33.0 ps | 44.3 ps | 26.4 ps |
| MDLL pump, charge a period out to the lock window: I+ / I−; lock point (FB − REF) | 317.5 / 312.3 µA; +1.57 ps | 236.7 / 233.2 µA; +1.32 ps | 453.0 / 445.9 µA; +1.46 ps |
| PLL pump, the same: I+ / I− | 20.6 / 20.2 µA | 15.5 / 15.3 µA | 28.5 / 27.8 µA |
| MDLL pump's path: R with the bypass across it; share of its charge at VCTL | 0.79 kΩ; 7e-7 | 1.09 kΩ; 6e-5 | 0.55 kΩ; 0 |
| model against the transistor loop from the MDLL lock point, REF early / late by the lock window, a run each (model_check, sign-off run of 4fda049) | 8.10 / 11.55 % | 15.70 / 13.91 % | 5.32 / 4.33 % |
| stage flicker: slope of the excess over white; corner | 1.000 dec/dec; 0.42 MHz | 1.002; 0.27 MHz | 1.000; 0.57 MHz |

The MDLL pump moves 98–107 % of Icp e beyond its pair charge at every point out to ±50 ps, so its charge
is nearly straight at both signs. The PLL pump is too, except that at ss it moves 135 % of Icp e at
+14 ps. The filter term of rj rose from 0.059–0.083 ps once the model kept R with the bypass between VCTL
and C1's node, where it had held the MDLL pump's share at VCTL in its place (doc/failures.md M25).
The flicker term is small because the stage's corner lies below 1 MHz and the ISF's mean is 1/15–1/24
of its rms (doc/failures.md M12). Before 8f0ec2e the pump deck used ideal 32 ps pulses at every corner,
and model_check read 21.07 % at ss (M11).

## Blocks (characterisation decks; design runs before the block's commit, tt unless named)

The figures below are the design runs that each block was sized from. `make char` runs the same decks
at tt, ss and ff, and doc/characterisation.md lists every figure they printed in its run of fca051b.

| block | figure | value |
|---|---|---|
| ring (char_ring, 682579c) | stage (mux + cell), band 7, VCTL 0.35 V | 33.6 ps (3.72 GHz) |
| | ring power (cells, muxes, taps) | 0.79 mW tt, 0.56 ss, 1.14 ff |
| | band span over the window | 43–46 % tt, 26–59 % over corners |
| gc_bias, replica head bias (bias_study, d92c6f6) | ring s, VCTL held, band 7, 0.35 V | +0.567 tt 25 °C, +0.604 tt −40 °C, +0.462 tt 125 °C, +0.653 ss 125 °C, +0.831 ss −40 °C, +0.397 ff −40 °C, +0.293 ff 125 °C (plan: ≤ 0.3; F29) |
| | bias power | 0.210 mW tt 25 °C, 0.161 ss −40 °C, 0.272 ff 125 °C, 0.293 ff −40 °C |
| | VBP within 1 % of its final value from EN | 0.73 ns tt 25 °C, 1.00 ss −40 °C, 0.49 ff 125 °C |
| | ring at band 7, VCTL = VDD/2, seeds 1–16 on gc_bias alone | −2.41 … +3.23 % ff −40 °C, −2.84 … +3.93 % ff 125 °C, every seed running (the osc bench's row bias_spread at every corner and temperature end) |
| | range ends, nominal | band 0 top 7.06 / 6.01 GHz ss −40 / 125 °C, band 15 bottom 2.91 / 2.89 GHz ff −40 / 125 °C |
| | VMID − VDD/2 (char_force, 43cae4f) | −9.0 mV tt, −13.7 ss, −5.2 ff |
| | FORCE: VCTL and VZ to VMID ± 5 mV (char_force, 43cae4f) | 18.3 ns tt, 32.3 ss, 9.8 ff (time constant ≤ 6.7 / 12.5 / 3.3 ns) |
| gc_cp (char_cp, bef0921) | PLL Iup/Idn mismatch over 0.22 V..VDD−0.22 V | ≤ 0.34 % tt, ≤ 0.99 % ss, ≤ 0.20 % ff |
| gc_cp MDLL pump (char_cp_mdll, bef0921) | Iup / Idn at 0.35 V | 332 / 296 µA tt, 301 / 292 ss, 324 / 299 ff |
| | static offset of a 30 ps up+down pair over the window | −1.18 … +1.94 ps tt |
| | pair offset over seeds 1–8 at 0.35 V (cp_mismatch) | −3.5 … +3.2 ps tt, −1.9 … +4.0 ss, −8.3 … +4.4 ff |
| | gc_cp power | 264 µW tt |
| | window where mismatch ≤ 3 % | 0.148–0.551 V tt, 0.174–0.477 ss, 0.137–0.609 ff |
| gc_div8 (char_div8 on a real gc_inj_mux load, ea7b9aa / 86b593b / aebfac9) | SEL half-supply points around the replaced CK edge, 4 GHz | −61.9 / +55.2 ps tt, −42.1 / +69.9 ss, −74.8 / +45.5 ff (target ±62.5) |
| | SEL 10–90 % rise | 9.75 ps tt, 13.5 ss, 7.6 ff |
| | from an illegal state to the legal cycle | 4–5 CK periods at tt, ss, ff |
| | power at 4 GHz | 0.037 mW tt |
| gc_pfd (char_pfd, 63be4e7) | minimum pulse, offset | 31.9 ps, 0.07 ps tt; 42.3 ps ss; 25.5 ps ff |
| gc_lockwin (char_lockwin, 63be4e7) | effective window | 35 ps tt, 47 ss, 28 ff |
| gc_doubler + gc_outbuf (char_doubler, aef42bd) | duty at mid code, 3.5–4.5 GHz | 50.20–50.25 % tt |
| | trim range code 0 / 31 at 3.5 GHz | −4.95 / +4.84 % tt |
| | output edge 20–80 % | 10.7 / 9.1 ps tt |
| gc_monitor (char_monitor, 682579c) | ladder step | 0.3125 % mean |
| | averager ripple at 8 GHz | 0.031 % tt, 0.111 % ff |

## Plots

- `lock_transient.png`: the loop bench's settling run (VCTL and the per-cycle error from the preset start through PLL pull-in,
  the hand-over and MDLL settling), tt, 500 MHz; its title names the run.
- `phase_noise.png`: phase noise by source, model bench, tt (title names the run).
- `tuning_curves.png`: the 16 bands at both window ends, osc bench, tt, −40 and 125 °C.
