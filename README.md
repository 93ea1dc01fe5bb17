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
 gc_bias: IBN (pumps), VBP (supply-compensated ring head bias), VBC, VMID (class-AB follower)
 gc_logic: gc_seq, gc_band_search, gc_freq_count, gc_lock_det, gc_dcm_read, gc_qtrim, gc_selftest,
           gc_regs; constants in gc_pkg (BAND, TRIM, INJ_EN, CP_EN, FORCE, RSTB, DCM_* ◀─ INWIN, CMP, DIV)
```

PLL mode (INJ_EN low) pulls frequency and phase; MDLL mode (INJ_EN high) injects REF in place of
the ring's eighth edge while the MDLL pump trims the period, with the filter's R shorted. Blocks,
ports and budgets: the plan (architecture); one subcircuit a file in `spice/`; levels `gc_ring`,
`gc_monitor`, `gerbera_top`; one SystemVerilog module a file in `rtl/`; the model in `model/`.

## Results

Sign-off rows, worst over every point each row is judged at. This commit runs two sets of benches
that were each measured in a clean-clone sign-off run (`.ci/run` with an empty HOME on this
machine's 8 cores), and the table takes each row from the run of its bench:

- The loop rows (lock_typical, lock, ref_spur, halfrate_spur, power) come from the sign-off run of
  953c221. Its loop bench is the one this commit runs.
- The other rows come from the sign-off run of 2b92edb, which ran this commit's osc, supply,
  monitor, model, model_check, logic, char_cp and char_lockwin benches. Its loop bench, the
  phase-domain one, was set back after that run (doc/failures.md L20).

No `.ci/run` of this commit was measured. The run of 2b92edb took 7,392 s for its spec part alone, and
it ended with an error: its supply run at tt 437.5 MHz hit the default 30-minute time-out (L20). Status words are the rows', and `signoff/pending` gives each miss its figure and reason.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ring_fmin | ≤ 3.5 GHz | 2.82 | ff −40 °C | met, 6 of 6 (2b92edb) |
| ring_fmax | ≥ 4.5 GHz | 5.49 | ss 125 °C | met, 6 of 6 (2b92edb) |
| band_overlap | ≥ 10 % | 67.7 | ss 125 °C | met, 6 of 6 (2b92edb) |
| lock_typical | ≤ 3 ps | 1.82 | tt 500 MHz | met (953c221) |
| lock | ≤ 3 ps | 10.5 | ss 562.5 MHz | missed at ss (3.12 / 3.83 / 10.5 ps at 437.5 / 500 / 562.5 MHz); tt 1.16 / 1.82 / 2.37 ps; ff 1.19 / 1.77 / 1.60 ps (953c221) |
| ref_spur | ≤ −30 dBc | −29.02 | ff 562.5 MHz | missed at ff 500 and 562.5 MHz (−29.69, −29.02; 437.5 MHz −33.1); tt −36.2 / −36.6 / −38.1 dBc, ss −46.3 / −41.1 / −36.9 dBc (953c221) |
| halfrate_spur (stretch) | ≤ −30 dBc | −46.8 | ff 562.5 MHz | met, 9 of 9 (953c221) |
| power (stretch ≤ 9) | ≤ 12 mW | 1.48 | tt 562.5 MHz | met, and the stretch (953c221) |
| supply_jitter | ≤ 45 ps | 17.6 | ss 437.5 MHz | met at 5 of 6 points: 7.57 / 11.2 / 5.10 / 11.0 ps at tt 562.5, ss 562.5, ff 437.5 and ff 562.5 MHz; tt 437.5 MHz stopped at the default time-out, 45 min now (2b92edb, L20) |
| duty_raw, duty_trimmed | ≤ 6, ≤ 2 % | — | — | not built (the doubler bench, next issue) |
| monitor_accuracy | ≤ 1 % | 0.25 | ss, ff | met, 3 of 3: 0.156 % tt (2b92edb) |
| rj, rj_stretch | ≤ 3 (2.5) ps | 0.214 | ss | met, 3 of 3, an estimate: 0.163 tt, 0.144 ff (2b92edb) |
| loop_bw | ≤ 40 MHz | 32.3 | ff (MDLL mode) | met, 3 of 3: 23.9 tt, 19.3 ss (2b92edb) |
| cold_lock | ≤ 1.5 µs | 0.830 | ss | met, 3 of 3: 0.791 tt, 0.766 ff (2b92edb) |
| model_agrees | ≤ 20 % | 14.3 | tt | met, 3 of 3: 9.13 ss, 6.99 ff (2b92edb) |
| logic_bench | 0 | 0 | tt | met: 27 of 27 cases, lint clean, no latch (2b92edb) |
| logic_setup, logic_hold, logic_drc | | — | — | not built (the flow issue) |
| lockwin_window (project) | 25–55 ps | 28 / 47 | ff / ss | met, 3 of 3 (2b92edb) |
| band_drift (project) | ≥ 0 % | −8.13 | ff −40 °C | missed at 4 of 6 points: tt −40 °C −4.40, ss −40 °C −2.36, ss 125 °C −0.47 % (2b92edb; next issue) |
| pll_icp (project) | 10–40 µA | 19.2 | ss | met: 19.6 / 19.2 / 19.8 µA tt / ss / ff (2b92edb) |

The phase-domain loop bench read these figures in the sign-off run of 2b92edb. align was 1.58 /
1.76 ps at tt 500 / 562.5 MHz, 1.43 / 1.43 ps at ff 500 / 562.5 MHz, and 6.08 / 7.53 / 8.99 ps at ss.
The spur was −36.3 / −37.0 dBc at tt, −29.8 / −29.1 dBc at ff and −34.5 / −33.6 / −31.8 dBc at ss. Both
437.5 MHz runs at tt and ff stopped (L20).

Figures the rows do not judge, from the loop bench of the sign-off run of 953c221: whole-IP power 1.02–2.17 mW over the loop points (ff
highest); stage-1 period pattern 0.95–3.75 ps (worst ff 500 MHz, the ff spur); SEL's half-supply
points against the replaced edge in the whole IP, opening −44.5 / −21.2 / −55.0 ps and closing +54.0 /
+59.3 / +47.4 ps at 562.5 MHz tt / ss / ff (±Tr/4 = ±55.6 ps); ring |s| 0.073–0.12 tt, 0.096–0.20
ss, 0.030–0.23 ff (supply bench, the same in the run of 2b92edb); supply pk-pk 5.1–17.6 ps. The settling run handed over at period
69–79 at tt, 35–71 at ss (none in 80 periods at 437.5 MHz) and 41–64 at ff. The MDLL loop gain from
measured currents: 0.116 tt, 0.069 ss, 0.164 ff (gc_lpf header, branch cp design runs).

Plots: `doc/lock_transient.png` (the loop bench's settling run: PLL pull-in from the preset,
hand-over at period 69, MDLL settled; tt, 500 MHz, design run 5b28ddb), `doc/phase_noise.png`
(model bench, tt, design run of 8f0ec2e: an estimate; the flicker term lies about 35–40 dB below white over 1–250 MHz
because the stage's flicker corner is at 0.3–0.6 MHz and the ISF's mean is 1/15–1/24 of its rms,
doc/failures.md M12), `doc/tuning_curves.png` (osc bench, tt, first landing). Datasheet:
`doc/datasheet.md`; register map: `doc/registers.md`.

## Commands

Two commands do all the set-up on a fresh machine of this project's kind and then run:

    make signoff     # the main job: the whole sign-off run (every bench at every corner)
    make test        # the tests: pytest (extractors, runner, model), then the whole sign-off run

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing (benches that take a
reference frequency want `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6`).
`make rig RIG=inject CORNER=ss FREF=562.5e6` runs a design rig that no row reads (the injection
pattern at the MDLL lock point; `signoff/rigs.toml.in`), kept out of the sign-off run for its cost.
`make char` runs the characterisation decks that no row reads (`signoff/char.toml.in`) at tt, ss and
ff, two runs at once, and writes every figure they print, with its run, to `doc/characterisation.md`
(generated by `doc/characterisation.py`). It takes about an hour.
`make crossings` runs each block's shortest bench once where the specification's ranges cross (ss
devices cold, ff devices hot at low supply, and the passives at the opposite end to the transistors;
`signoff/crossings.toml.in`), three runs at once, and writes every figure to `doc/crossings.md`
(generated by `doc/crossings.py`).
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

Each bench prints `cost_wall_s`, and its decks and their steps are described in doc/benches.md and
doc/failures.md. The table gives the wall time of one run with the machine full. "Before" is the
sign-off run of 953c221 (8 runs at once). "After" is the sign-off run of 2b92edb, where the machine
ran at a load of 14–18 for its first hour because each phase-domain loop run kept two decks going, or
the design run named.

| bench | runs | budget a run | before | after | note |
|---|---|---|---|---|---|
| loop | 9 | 25 min | 38–55 min | 52–60 min (phase-domain bench; 2 of 9 stopped) | this commit runs the bench of 953c221 again (L20); pending `cost_loop` |
| osc | 6 | 8 min | 12–13 min | 10–14 min | ring-alone decks at a 2 ps step, one VCTL step (C1, C2); pending `cost_osc` |
| supply | 6 | 10 min | 11–18 min | 17–20 min (one stopped at 30) | band sweep and control run at 2 ps; pending `cost_supply` |
| monitor | 3 | 8 min | 16–18 min | 12–13 min | averager preset, 0.35 ns SAR trials (C3, C4) |
| model | 3 | 8 min | 27–38 min | 11–15 min | decks on three workers, FORCE 200 ns (M14); pending `cost_model` |
| model_check | 3 | 25 min | 46–50 min | 34–38.5 min | pending `cost_model_check` |
| logic | 1 | 1 min | about 1 min | unchanged | |
| char_cp, char_lockwin | 3 each | 3 min | 2–10 min | unchanged | rows `pll_icp`, `lockwin_window` |

The characterisation decks that no row reads are in `make char`, outside the sign-off run. The
planted pump fault reruns char_cp at every corner and the logic fault reruns the logic bench.

The whole `.ci/run` of 953c221 took 7,010 s, and the last three landings took 6,685–6,847 s in CI.
The loop bench sets that time. Its nine runs of 38–55 min do not fit eight cores at once, so the
ninth starts only when the first run ends, and the three model_check runs come after it. The
phase-domain loop bench (f405e40) ran its settling run at a 10 ps step in 17–27 min on a machine
loaded twice over, against 18–25 min at a 1 ps step with the machine full. Its lock-point runs added 18 ns of the whole IP at 1 ps,
so it saved no time, and it is set back (L20). The whole-IP transient at 1 ps, 22–34 s a simulated ns,
is what every loop and model_check run spends most on (L11). No `.ci/run` time was measured for this
commit. The spec part of the sign-off run of 2b92edb took 7,392 s, and its model_check runs started only
after 84 minutes.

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
