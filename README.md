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

Sign-off rows, worst over every point each row is judged at, from the sign-off run of commit 953c221
(`.ci/run` on a clean clone with an empty HOME, 2026-12-21, 7,010 s on this machine's 8 cores; figures
read from the run's `spec/table.md` and each bench's `command.log`). The run ended `SIGNOFF OPEN`:
every failure is on the pending list; the spec passed 14 of 22 items and both planted faults were
caught. Status words are the rows'; `signoff/pending` gives each miss its figure and reason.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ring_fmin | ≤ 3.5 GHz | 2.82 | ff −40 °C | met, 6 of 6 |
| ring_fmax | ≥ 4.5 GHz | 5.52 | ss 125 °C | met, 6 of 6 |
| band_overlap | ≥ 10 % | 68.0 | ss 125 °C | met, 6 of 6 |
| lock_typical | ≤ 3 ps | 1.82 | tt 500 MHz | met |
| lock | ≤ 3 ps | 10.5 | ss 562.5 MHz | missed at ss (3.12 / 3.83 / 10.5 ps at 437.5 / 500 / 562.5 MHz); tt 1.16 / 1.82 / 2.37 ps; ff 1.19 / 1.77 / 1.60 ps |
| ref_spur | ≤ −30 dBc | −29.02 | ff 562.5 MHz | missed at ff 500 and 562.5 MHz (−29.69, −29.02; 437.5 MHz −33.1); tt −36.2 / −36.6 / −38.1 dBc, ss −46.3 / −41.1 / −36.9 dBc |
| halfrate_spur (stretch) | ≤ −30 dBc | −46.8 | ff 562.5 MHz | met, 9 of 9 |
| power (stretch ≤ 9) | ≤ 12 mW | 1.48 | tt 562.5 MHz | met (and the stretch) |
| supply_jitter | ≤ 45 ps | 17.6 | ss 437.5 MHz | met, 6 of 6 |
| duty_raw, duty_trimmed | ≤ 6, ≤ 2 % | — | — | not built (the doubler bench, next issue) |
| monitor_accuracy | ≤ 1 % | 0.25 | ff | met, 3 of 3 (0.156 % tt and ss) |
| rj, rj_stretch | ≤ 3 (2.5) ps | 0.217 | ss, fref 437.5 MHz | met, 3 of 3 (an estimate: 0.160 tt, 0.138 ff) |
| loop_bw | ≤ 40 MHz | 32.3 | ff (MDLL mode, 437.5 MHz, R, C −20 %) | met, 3 of 3 (23.9 tt, 19.3 ss) |
| cold_lock | ≤ 1.5 µs | 0.837 | ss | met, 3 of 3 (0.827 tt, 0.767 ff) |
| model_agrees | ≤ 20 % | 12.4 | tt | met, 3 of 3 (9.52 ss, 6.26 ff; 21.07 % at ss in the sign-off run of b6c472b, before the pump deck took the PFD's own pulses: doc/failures.md M11) |
| logic_bench | 0 | 0 | tt | met: 27 of 27 cases, lint clean, no latch |
| logic_setup, logic_hold, logic_drc | | — | — | not built (the flow issue) |
| lockwin_window (project) | 25–55 ps | 28 / 47 | ff / ss | met, 3 of 3 |
| band_drift (project) | ≥ 0 % | −7.80 | ff −40 °C | missed at 4 of 6 points (tt −40 °C −3.80, ss −40 °C −1.81, ss 125 °C −0.50 %; next issue) |
| pll_icp (project) | 10–40 µA | 19.2 | ss | met: 19.6 / 19.2 / 19.8 µA tt / ss / ff (char_cp) |

The model rows (rj, loop_bw, cold_lock, model_agrees) printed the same figures as the design runs of
8f0ec2e, whose pump deck is driven by the PFD's own pulses (doc/failures.md M11); every other row
printed what the sign-off run of b6c472b printed. The model rows had no value in the sign-off run of
f0f6577 (M8, M9); e01037b repaired the model bench.

Figures the rows do not judge, same run: whole-IP power 1.02–2.17 mW over the loop points (ff
highest); stage-1 period pattern 0.95–3.75 ps (worst ff 500 MHz, the ff spur); SEL's half-supply
points against the replaced edge in the whole IP, opening −44.5 / −21.2 / −55.0 ps and closing +54.0 /
+59.3 / +47.4 ps at 562.5 MHz tt / ss / ff (±Tr/4 = ±55.6 ps); ring |s| 0.073–0.12 tt, 0.096–0.20
ss, 0.030–0.23 ff (supply bench); supply pk-pk 5.1–17.6 ps. The settling run handed over at period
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

Each bench states its simulated time in its header and prints `cost_wall_s` and `cost_sim_ns`
(D9). Measured in the sign-off run of 953c221 on this machine (8 cores, 8 runs at once; the model
benches run up to three decks each beside them):

| bench | runs | simulated a run | wall a run | note |
|---|---|---|---|---|
| loop | 9 (3 corners × 3 fref) | fits: ring alone 30 ns at a 2 ps max step, whole IP at VMID about 4 ns, pump pairs 10.5 ns, lock window 62.5 ns; two whole-IP lock-point runs of about 9 ns side by side; then the settling run (phase-domain ring and divider at a 10 ps max step, its length from the corner's measured pump, filter, curve and lock window: 88 periods at tt 500 MHz) beside the whole IP from its lock point, about 1.5 ns + 10 periods | 2,307–3,273 s | settling run 18–25 min and whole IP 22–34 s a simulated ns in that run; the design runs of this bench are in doc/failures.md (L15–L18); time-out 75 min |
| osc | 6 (3 corners × 2 temperatures) | 39.4 ns + the drift check of the chosen bands, 8.2 ns | 696–773 s | since fca051b 28.9 ns + at most 8.1 ns at 2 ps: 703 s at ff −40 °C in a `signoff sim` beside other runs (doc/benches.md) |
| supply | 6 (3 corners × 2 fref) | about 70 ns of the ring rig | 684–1,089 s | since 9a37824 the band sweep and control run at 2 ps: 1,208 s at ss 437.5 MHz in a `signoff sim` beside other runs, over budget (doc/benches.md) |
| monitor | 3 | 6 × 14.5 ns + 36 SAR runs (the SAR transients at a 2 ps max step, L13) | 930–1,075 s | 1,467–1,533 s at 1 ps (f0f6577), the same 72 codes; since 3a483bb 6 × 7.5 ns and 0.35 ns SAR trials: 557 s at ss in a `signoff sim` beside other runs (doc/benches.md) |
| model | 3 | 1.5 µs of a small FORCE deck + about 210 ns of blocks, three decks at once | 1,623–2,267 s | 1,200–1,297 s in the run of b6c472b, before the PFD deck (M11); the decks on three workers, about 190 ns of blocks and 200 ns of FORCE, took 717–809 s in the design runs of e9e2f43, ff on a9834a1 with the same bench (M14) |
| model_check | 3 | the blocks + the whole IP 3 ns + 7 + 8 to 11 + 1 periods | 2,757–2,976 s | 1,634–1,870 s in the run of b6c472b |
| logic | 1 | lint, synthesis, 27 cocotb and Icarus cases | about a minute | |
| char_lockwin, char_cp | 3 each | short decks | 2 min; char_cp 7–10 min | rows `lockwin_window`, `pll_icp`; the two planted faults rerun logic and char_cp (430 s); char_cp's transient at 1 ps since, see below |

The whole `.ci/run` of 953c221 took 7,010 s (117 min) on a clean clone, of which the sign-off run's
spec part 6,571 s and the faults 430 s: over the plan's 90 minutes (pending `cost_loop`,
`cost_model_check`; doc/failures.md L8, L11, L13, L14), under CI's 120 with little room. The same
decks ran slower late in that run than in the run of b6c472b (6,483 s): the last loop run 54 against
47 min, model_check's unchanged step run at ff 17.3 against 14.0 min, and the char_cp runs of the
planted fault, alone on the machine, 3.8–7.2 against 3.0–5.1 min. The pump deck that 8f0ec2e added to
the model benches and their third deck from the start add to the load. After that run char_cp's
transient went from a 0.25 ps to a 1 ps max step (L14): 4.0 against 1.7 min at tt alone, the same
`pll_icp` at every corner (`signoff sim` of char_cp at tt, ss and ff). The planted cp fault reruns
char_cp: `signoff run --only faults` ran its three char_cp runs in 1.2–3.2 min against 3.8–7.2
(stopped after them, in the clean spec run that command starts). No whole `.ci/run` was made of that
commit. The nine loop runs alone are about 410 core-minutes; the last of
them (ff 562.5 MHz, started when the first loop run ended) and the three model_check runs end the run.
The cp fault is now aimed at `loop_bw`, so the faults rerun the model bench at every corner (12–14 min
a run in the design runs named in doc/failures.md M14) instead of char_cp. On a copy with the patch,
the model bench read a PLL pump of 77.6 / 57.7 / 107.1 µA and loop_bw 70.6 / 51.7 / 88.0 MHz at tt / ss /
ff, missed at each corner (`signoff sim` of the bench of e9e2f43, 643 / 559 / 623 s).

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
  `signoff/char.toml.in` the characterisation decks that no row reads.
- `doc/` datasheet, register map (`registers.md`), review table (`review.md`), the osc, supply and
  monitor benches and their cost (`benches.md`), the characterisation record (`characterisation.md`),
  design failures (`failures.md`), the second review's cases (`design_review.rst`), plots and their generators.
