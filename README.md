# gerbera-clock

Forwarded-clock IP for a chiplet die-to-die link: a multiplying DLL on ASAP7 (7 nm predictive
FinFET, BSIM-CMG) that turns a 437.5–562.5 MHz reference into a 7–9 GHz clock sent beside the data
lanes. A four-stage current-starved differential ring runs at 8·fref; every eighth ring edge is
replaced by the reference (the injection resets the ring's accumulated jitter, which is what rejects
the shared rail's ripple); a quadrature-mixing doubler gives 2× the ring frequency. A charge-pump
loop trims the ring's delay so that its own edge meets the reference: in PLL mode a 20 µA pump into
a series-RC filter, in MDLL mode a 300 µA pump straight into the integrating capacitor. SystemVerilog
logic runs it (start-up, band search, PLL→MDLL hand-over, lock and loss of lock, duty trim, self-test,
registers), and a phase-domain model in NumPy and SciPy predicts its jitter, bandwidth and cold
start from blocks measured at each corner. Pre-layout, 0.7 V ±5 %, −40 to 125 °C. Hand-written
SPICE, measurement and model in Python.

## Block diagram

```
 REF ─▶ gc_refbuf ─┬─ REFP/REFN (replica of stage 4) ─────────────────────▶ mux A (stage 1)
                   └─ REFG (FB-path replica) ─┬──▶ gc_pfd ─UP/DN─▶ gc_cp ─┬─ PLL pump ─▶ VCTL ┐
 FB = stage-4 tap ───────── AND WIN ─ FBG ────┼──▶                        └─ MDLL pump ─▶ VZ  │ gc_lpf
                                              └─▶ gc_lockwin ─ INWIN ─▶ gc_logic (rtl/)       │ R, C1 (VZ), C2
 ┌──────────────────────── gc_ring ─────────────────────────────────────────────────────────▼─┐
 │ 4 × [gc_inj_mux (with input-load dummies) → gc_delay_cell (band bank B[3:0], tail VCTL,     │
 │       head VBP) → gc_tap]                                                                    │
 └─┬ T4N ───────────┬ T2N ─────────┬ T1 = I, T3 = Q ──────────────────────────────────────────┘
   ▼                ▼              ▼
 gc_div8 (CK = T4N; self-correcting): SEL/SELB tapered for the mux load (INJ_EN), WIN (gates FB), DIV
                    gc_doubler (TRIM[4:0]) ─▶ gc_outbuf ─▶ CLKOUT (15 fF) ─▶ gc_monitor
 gc_bias: IBN (pumps), VBP (replica head bias with a supply feed), VBC, VMID (class-AB follower)
 gc_logic: gc_seq, gc_band_search, gc_freq_count, gc_lock_det, gc_dcm_read, gc_qtrim, gc_selftest,
           gc_regs; constants in gc_pkg (BAND, TRIM, INJ_EN, CP_EN, FORCE, RSTB, DCM_* ◀─ INWIN, CMP, DIV)
```

PLL mode (INJ_EN low) pulls frequency and phase; MDLL mode (INJ_EN high) injects REF in place of
the ring's eighth edge while the MDLL pump trims the period, with the filter's R shorted. Blocks,
ports and budgets: the plan (architecture); one subcircuit a file in `spice/`; levels `gc_ring`,
`gc_monitor`, `gerbera_top`; one SystemVerilog module a file in `rtl/`; the model in `model/`.

## Results

Sign-off rows, worst over every point each row is judged at, from the sign-off run of 4fda049
(`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores; verdict SIGNOFF OPEN). Status words
are the rows', and `signoff/pending` gives each miss its figure and reason. The ring's head bias is
the replica bias of doc/failures.md F29 (issue "A ring bias that holds under mismatch and temperature").
Its spec part ended OPEN with six misses, all pending, and logic_bench 0 of 38 cases failing on the
repaired duty read. Its whole-IP decks hold the idle monitor's ladder and comparator as stand-ins (doc/benches.md,
loop). Its `.ci/run` took 87.7 minutes, within CI's 120 and over the sign-off's 80 (see "Benches and
their cost"). The `.ci/run` of 30b74d7 (the logic cases' shared reset and figure line) printed every row
the same in 92.0 minutes, and that of 396fe06 (documents only after it) in 80.1 minutes.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ring_fmin | ≤ 3.5 GHz | 2.91 | ff −40 °C | met, 6 of 6 |
| ring_fmax | ≥ 4.5 GHz | 6.01 | ss 125 °C | met, 6 of 6 |
| band_overlap | ≥ 10 % | 73.0 | ss 125 °C | met, 6 of 6 |
| lock_typical | ≤ 3 ps | 0.74 | tt 500 MHz | met |
| lock | ≤ 3 ps | 0.98 | ff 562.5 MHz | met, 9 of 9: run 2 settled at every point (0.39–0.98 ps, drift 0.01–0.32 ps over its 8 periods) once the lock point is read after the injection's start has passed (doc/failures.md F31) |
| ref_spur | ≤ −30 dBc | −22.7 | ss 562.5 MHz | missed at ss 562.5 MHz, met at the other eight: −44.9 / −41.8 / −39.0 tt, −40.7 / −32.3 / −22.7 ss, −53.2 / −43.4 / −40.1 ff at 437.5 / 500 / 562.5 MHz. At the lock point the injected stage-1 period is 8.3 ps short at ss 562.5 MHz (review R24's offset, after the specification is built); the −33.6 dBc of 29f4da4 was read off lock (F31) |
| halfrate_spur (stretch) | ≤ −30 dBc | −40.6 | ss 562.5 MHz | met, 9 of 9 |
| power (stretch ≤ 9) | ≤ 12 mW | 1.66 | tt 562.5 MHz | met, and the stretch (2.44 mW at ff) |
| supply_jitter | ≤ 45 ps | 39.2 | ss 437.5 MHz | met, 6 of 6 at each corner's own temperature: 33.99 / 25.40 ps tt, 39.24 / 29.86 ps ss 125 °C, 33.98 / 17.69 ps ff −40 °C, no bad CLKOUT edge |
| supply_jitter_ends_cold, _hot (project) | ≤ 45 ps | 53.9 | ss −40 °C 437.5 MHz | missed at ss −40 °C 437.5 MHz (53.90 ps), met at the other seven: 38.46 ps ss −40 °C 562.5 MHz, 36.66 / 26.17 ps tt −40 °C, 28.34 / 21.13 ps tt 125 °C, 20.86 / 14.20 ps ff 125 °C; no bad CLKOUT edge at any of the eight |
| duty_raw | ≤ 6 % | 5.48 | ss 562.5 MHz | met, 6 of 6 with gc_bias drawn: 4.20 / 4.73 % tt, 4.63 / 5.48 % ss, 3.48 / 4.66 % ff |
| duty_trimmed | ≤ 2 % | 1.49 | ss 562.5 MHz | met, 6 of 6: 0.59 / 0.91 % tt, 0.95 / 1.49 % ss, 0.83 / 0.68 % ff. The bench's reads keep a code while CMP is high in both orders, as gc_dcm_read does (logic case dcm_read_monitor_bench), and its walk is gc_qtrim's (the qtrim cases) |
| range_top_seeds, range_bottom_seeds (project) | ≥ 4.5 / ≤ 3.5 GHz | 5.78 / 2.96 | ss / ff | met at every seed |
| monitor_accuracy | ≤ 1 % | 0.25 | ss, ff | met, 3 of 3: 0.156 % tt. gc_dcm_read fed the decisions of all 108 transistor reads (`tests/cases/monitor_codes.txt`, from the monitor runs of the sign-off run of 4fda049, the same 0.156 / 0.25 / 0.25 %) returns cA + cB for each, so the logic's DUTY_CODE reads within the same 0.156 / 0.25 / 0.25 % (logic case dcm_read_monitor_bench) |
| rj | ≤ 3 ps (stretch 2.5) | 0.23 | ss | met, 3 of 3: 0.18 / 0.23 / 0.20 ps tt / ss / ff |
| loop_bw | ≤ 40 MHz | 36.2 | ff | met, 3 of 3: 26.1 / 19.8 / 36.2 MHz |
| cold_lock | ≤ 1.5 µs | 0.86 | ss | met, 3 of 3: 0.82 / 0.86 / 0.75 µs |
| model_agrees | ≤ 20 % | 15.7 | ss | met, 3 of 3: 11.55 / 15.70 / 5.32 % tt / ss / ff (21.14 % at ff in 29f4da4, whose pull deck read ff's injection strength against the first injection's residual, M27) |
| logic_bench | 0 | 0 | tt | met: lint clean, no latch, every cocotb case passes (38 cases; sign-off run of 4fda049; 11 fail with the read of before the repair, `above = cmp ^ swap`, in a design run on a copy of 4fda049) |
| logic_setup, logic_hold, logic_drc | | — | — | not built (the flow issue) |
| lockwin_window (project) | 25–55 ps | 28 / 47 | ff / ss | met, 3 of 3 (35 ps tt) |
| band_drift (project) | ≥ 0 % | −2.34 | ff −40 °C | missed at 1 of 6 points: tt −40 °C +1.97, tt 125 °C +9.64, ss −40 °C +6.93, ss 125 °C +8.76, ff 125 °C +15.6 % |
| bias_spread (project) | ≤ 5 % | 3.93 | ff 125 °C | met, 6 of 6: 2.26 / 2.97 % tt, 1.36 / 1.90 % ss, 3.22 / 3.93 % ff at −40 / 125 °C |
| pll_icp (project) | 10–40 µA | 19.2 | ss | met, 3 of 3: 19.63 / 19.21 / 19.80 µA |

The three planted faults run after the rows; in the sign-off run of 4fda049 all three were caught (logic_bench 19
failures, monitor_accuracy 2.44–2.5 %, loop_bw 55.8–95.8 MHz; 674 s).

With the replica head bias the stage-1 period at REF's fall lies 0.24–0.38 ps short of the median of the
six periods that end at neither REF's fall nor the injected edge at every loop point (`ref_fall_dip_ps`,
design review R35 and R43, 0.5 ps), and the stage-1 pattern is 0.47–3.05 ps, except 7.47 ps at ss 562.5
MHz, where the injected period is short (R24). The settling run and run 2 settled at all nine points.

Figures the rows do not judge, from the same run: whole-IP power 1.17–2.44 mW over the loop points (ff
highest); ring s in the supply bench 0.55–0.63 at tt, 0.60–0.63 at ss 125 °C and 0.40–0.62 at ff −40 °C. gc_bias draws 0.210 mW at tt (benches/bias_study.py on
d92c6f6's circuit).

Plots: `doc/lock_transient.png` (the loop bench's settling run: PLL pull-in from the preset,
hand-over at period 64, MDLL settled; tt, 500 MHz, sign-off run of 421a4ac), `doc/phase_noise.png`
(model bench, tt, design run of 8f0ec2e: an estimate; the flicker term lies about 35–40 dB below white over 1–250 MHz
because the stage's flicker corner is at 0.3–0.6 MHz and the ISF's mean is 1/15–1/24 of its rms,
doc/failures.md M12), `doc/tuning_curves.png` (osc bench, tt at −40 and 125 °C, sign-off run of 421a4ac). Datasheet:
`doc/datasheet.md`; register map: `doc/registers.md`.

## Commands

Two commands do all the set-up on a fresh machine of this project's kind and then run:

    make signoff     # the main job: the whole sign-off run (every bench at every corner)
    make test        # the tests: pytest (extractors, runner, model), then the whole sign-off run

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing (benches that take a
reference frequency want `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6`).
`make rig RIG=inject CORNER=ss FREF=562.5e6` runs a design rig that no row reads
(`signoff/rigs.toml.in`), kept out of the sign-off run for its cost. The rigs are inject (the injection
pattern at the MDLL lock point), loop_logic (the loop bench with gc_logic's RTL in the settling run
in place of the hand-over counter) and cmp_sense (CMP in both SWAP orders on the transistor monitor, about
a minute a corner, which `tests/make_cmp_sense.py` turns into `tests/cases/cmp_sense.txt`).
`make char` runs the characterisation decks that no row reads (`signoff/char.toml.in`) at tt, ss and
ff, two runs at once, and writes every figure they print, with its run, to `doc/characterisation.md`
(generated by `doc/characterisation.py`). It took 35 minutes at 44bb20f.
`make crossings` runs each block's shortest bench once where the specification's ranges cross (ss
devices cold, ff devices hot at low supply, and the passives at the opposite end to the transistors;
`signoff/crossings.toml.in`), in two queues of one run each that keep three ngspice processes, and
writes every figure to `doc/crossings.md` (generated by `doc/crossings.py`). It took 61 minutes at
8807c7a.
`make loop-mismatch` runs the loop bench at ss and 562.5 MHz on the nominal devices and once for each of seeds 1–8 of delvtrand
N(0, 15 mV) on every transistor (`benches/loop_mismatch.py`, the rig `loop_mismatch`), one run after another,
and writes their spur, period pattern and pump pair offsets to `doc/loop_mismatch.md` (generated by
`doc/loop_mismatch.py`). It fails when a run fails. A run that reaches its end took 8.2-10.2 minutes,
and seeds 1-8 took 61 minutes at 61d625b, with three of them stopped early (doc/failures.md LM1, LM2).
`make -C rtl lint synth` lints the logic (Verilator, `-Wall`) and synthesises it with Yosys
(`read_slang`), failing on a latch. `make wire2x` is the doubled-wire study, `make plots` redraws the
datasheet's plots from a run.

The project needs these tools, which are on the machine and are not installed by `make`:
`signoff` (the project's sign-off command), ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
and for the logic Verilator 5, Icarus Verilog and Yosys with `read_slang`. `make setup` installs the
pinned Python packages (`requirements.txt`: numpy, scipy, matplotlib, pytest, cocotb) and fails if
any of those tools is missing. **Only `SIGNOFF PASS` on the last line of `signoff run` is signed
off**; `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which CI prints.

## Benches and their cost

Each bench prints `cost_cpu_s` (the CPU seconds of its ngspice runs) beside `cost_wall_s`, and its
decks and their steps are described in doc/benches.md and doc/failures.md. Budgets are CPU seconds of one
run at its slowest point (the plan's Sign-off cost table), since a later machine may have fewer cores;
wall time follows the machine's load. "da779fd" is the sign-off run of da779fd, with the machine full, on
its earlier state; "now" is the sign-off run of 4fda049, with the machine back in that faster state, with one
ngspice run a core and decks shared between runs (doc/benches.md, "Cores and shared decks"; C15, C16). A run
that takes a shared deck does not count its CPU; the run that simulated it does, so model and model_check
share their block decks' cost in whichever order they ran.

| bench | runs | budget, CPU a run | CPU a run, da779fd | CPU a run, now | wall a run, now | what changed |
|---|---|---|---|---|---|---|
| loop | 9 | 1,250 s | 1,065–1,351 s | 862–1,290 s | 12.7–18.4 min | lock point read at the fifth and eighth edge, run 2 of 12 periods (F31); ring sweep, pump pairs and lock window shared by the three runs of a corner (C15); the idle monitor's ladder and comparator as stand-ins in whole-IP decks, their operating point at 2 ps (C16) |
| model_check | 3 | 1,500 s | 1,579–1,880 s | 621–1,050 s | 6.9–10.1 min | REF stepped early and late by the lock window (R38), in two runs at once from the lock point (C13); the model bench's block decks shared (C15); the lock point from the loop's tuning curve, its deck the loop's (C16) |
| model | 3 | 750 s | 772–831 s | 879–1,036 s | 10.9–13.6 min | warm-up pairs, the pump trains out to ±50 ps (M25, M26); one more period in each pull deck (M27) |
| osc | 6 | 600 s | 398–511 s | 390–543 s | 5.6–13.4 min | the bias-spread deck (R33) |
| supply | 14 | 400 s | 278–389 s | 334–482 s | 6.0–9.8 min | both temperature ends of every corner (R34); the nominal band sweep and curve shared with the doubler at a corner's own temperature (C15) |
| monitor | 3 | 320 s | 275–292 s | 324–355 s | 13.1–13.8 min | four SAR decks at once (C16) |
| doubler | 6 | 1,500 s | 1,272–1,870 s | 1,433–2,098 s | 21.8–36.2 min | the monitor's acting parts only, shorter and fewer lock runs, 1 ns operating points at tt and ff (B8, B9); gc_bias drawn and the range decks (R40) |
| char_cp, char_lockwin | 6 | 180 s | 90–180 s (c6c3b01) | — | char_cp 1.5–2.6 min, char_lockwin 1.0–1.3 min (signoff runs these decks itself) | rows `pll_icp`, `lockwin_window` |
| logic | 1 | 60 s | — | — | 1.0 min | gc_dcm_read against the transistor monitor's decisions (two cases on Icarus) |

The whole `.ci/run` of 4fda049 took 5,260 s (87.7 min) on a clean clone here with an empty HOME: 4,575 s
for the spec part and 674 s for the three faults (all caught), within CI's 120-minute cut and over the
sign-off's 80 minutes (85 with the flow); its verdict was SIGNOFF OPEN, every failing row pending. Its spec
part's decks took 34,768 s of CPU, and 76 decks were taken from another run. Eight runs go at once in the
order of the rows, and the last spec runs (supply at the temperature ends, char_cp) ended 76 minutes in.
The loop, model, supply and monitor runs at their slowest points and five of the six doubler runs exceed
their CPU budgets (pending `cost_budgets`, `ci_time`).
The `.ci/run` of 30b74d7, whose decks are the same, took 5,521 s (92.0 min; spec part 4,852 s and
36,434 s of CPU, faults 656 s, all three caught) on a clean clone with an empty HOME, every row as in the
run of 4fda049. Its decks took 5 % more CPU in all, and its first runs up to 38 % more (osc 478–747 s a
run against 390–543 s): the machine's speed, not the decks.

The same decks, committed as 8ae69f0 in a session whose submission did not land, took 9,083 s (151.4 min;
spec part 7,876 s and 59,081 s of CPU, faults 1,189 s) on the slower state of doc/failures.md C14: loop
1,521–2,514 s, model_check 923–1,618 s, model 1,428–1,797 s, osc 667–883 s, supply 620–814 s, monitor
512–554 s and doubler 2,278–3,371 s of CPU a run, the doubler at ff within 54–57 of its 60 minutes
(doc/failures.md C16). Every row printed the same figure in both runs.

The whole `.ci/run` of 7119e4b (also of a submission that did not land) took 11,359 s (189 min) on a clean clone here with an empty HOME: 10,067 s
for the spec part and 1,271 s for the three faults (all caught), over CI's 120-minute cut, and its verdict
was SIGNOFF FAIL. On that state of the machine every bench took 2.0–2.3 times the CPU a run of da779fd's
on the same circuits (loop 2,373–2,937 s, model_check 3,473–4,101 s, model 1,747–1,865 s, osc 758–1,010 s,
supply 605–899 s, monitor 537–624 s, doubler 2,710–3,672 s at tt and ss), and the doubler runs at ff
437.5 and 562.5 MHz were stopped at the bench's 60 minutes (tt took 40–44 min, ss 51–59 min). Run alone
afterwards (design runs on the tree of 1b0b807, the two points at once), the doubler at ff took 21 min
and 2,972–3,113 s of CPU a run and printed da779fd's figures: duty_raw 3.48 / 4.66 %, duty_trimmed
0.83 / 0.68 %, band 15's bottom 2.957 GHz at 437.5 / 562.5 MHz (doc/failures.md C14). Pending
`ci_time`, `cost_budgets`.

The whole `.ci/run` of da779fd took 5,276 s (87.9 min) on a clean clone here with an empty HOME: 4,629 s
for the spec part, 639 s for the three faults and the rest for set-up and pytest, against the 85 minutes
of issue "A ring bias that holds under mismatch and temperature" (pending `ci_time`). Loop, model_check,
model and doubler runs exceed their CPU budget on this run (pending `cost_budgets`). The `.ci/run` of
7685ee8 took 6,084 s (spec part 5,280 s, faults 794 s) with the lock point of before F31.

The whole `.ci/run` of 6468314 took 4,041 s (67.3 min) on a clean clone here with an empty HOME: 3,508 s
for the spec part, 525 s for the three faults and the rest for set-up and pytest, against the 75 minutes
of issue "The doubler bench within its budget, and the model at both signs of the step". Runs start in
the order of the rows that read them, eight at a time, so model_check starts last; its two steps now run
at once from the lock point (doc/failures.md C13), and it ended 3,508 s into the spec part. A second clean-clone `.ci/run`, of d28663c (documents and the step cases regenerated from the first), took 3,878 s (64.6 min): spec part 3,351 s, faults 518 s, doubler 1,034–1,357 s and model_check 1,133–1,343 s of CPU a run. Earlier
clean-clone runs of the same decks took 4,292 s (446b86e), 5,210 s (73d3058) and 5,106 s (the landing of
331480f): the machine's speed varies by 17–38 % in every bench from one run to the next. In the run of
6468314 the doubler at ff 437.5 MHz (1,474 s) and model_check at ff (1,486 s) sit within 2 % of their
1,500 s, so on the slower of those states both would exceed their budget. The landing that added the
doubler bench took 5,795 s, and the sign-off run of c6c3b01 3,271 s before the doubler bench existed. A run's wall time is from its start to its end (the run folder's
first and last file); the benches' own `cost_wall_s` adds up the wall time of decks that run side by side.

## Files

- `spice/` leaf subcircuits (one a file), levels, and `spice/behavioural/` stand-ins with the same
  ports (the loop bench's settling run uses the fitted ring and divider; never listed as cells).
- `rtl/` the logic, one module a file, `gc_pkg.sv` the one source of its timing constants; its
  Makefile lints and synthesises it.
- `model/` the phase-domain model: `params.py` (one record of measured parameters a corner),
  `plant.py` (the blocks a reference period at a time, which the logic bench drives), `loop.py`
  (loop equations, roots, crossovers, step response), `noise.py`, `coldstart.py` (the RTL's band
  search), `pkg.py` (reads `rtl/gc_pkg.sv`).
- `benches/` command benches (`loop.py`, `osc.py`, `supply.py`, `monitor.py`, `model.py`,
  `logic.py`, `cp_mismatch.py`, `inject.py`, on the one runner `gcsim.py`) and block
  characterisation decks (`char_*.sp`).
- `measure/` extractors: edge times, duty, spur, jitter; `tests/` their tests, the runner's and the
  model's tests, the generators of `tests/cases/`, the logic's cocotb cases (`tests/logic/`), and the
  planted faults (`tests/faults/`, each a patch whose first lines say it is a deliberate test bug).
- `signoff/gerbera.toml` configuration, `signoff/gerbera.limits.toml` the locked limits (an equal
  copy), `signoff/pending` what is not met or not built yet, `signoff/rigs.toml.in` the design rigs,
  `signoff/char.toml.in` the characterisation decks that no row reads, `signoff/crossings.toml.in` the
  corners' crossings.
- `doc/` datasheet, register map (`registers.md`), design review table with the second review's cases
  (`design_review.rst`), the osc, supply and monitor benches and their cost (`benches.md`), the
  characterisation and crossings records (`characterisation.md`, `crossings.md`), design failures
  (`failures.md`), plots and their generators.
