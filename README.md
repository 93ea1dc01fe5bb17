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

Sign-off rows, worst over every point each row is judged at, from the sign-off run of c6c3b01
(`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores). Its code differs from the
commit you have only in cdb4e69, which merges two copies of the lock-point search into one, and the
sign-off run of cdb4e69 printed the same figures. Status words are the rows', and `signoff/pending` gives
each miss its figure and reason.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ring_fmin | ≤ 3.5 GHz | 2.82 | ff −40 °C | met, 6 of 6 |
| ring_fmax | ≥ 4.5 GHz | 5.49 | ss 125 °C | met, 6 of 6 |
| band_overlap | ≥ 10 % | 67.8 | ss 125 °C | met, 6 of 6 |
| lock_typical | ≤ 3 ps | 1.18 | tt 500 MHz | met, settled |
| lock | ≤ 3 ps | 1.41 | ss 562.5 MHz | met and settled at all nine points: tt 1.05 / 1.18 / 1.30, ss 1.30 / 1.24 / 1.41, ff 1.13 / 1.34 / 1.40 ps at 437.5 / 500 / 562.5 MHz |
| ref_spur | ≤ −30 dBc | −19.6 | ss 562.5 MHz | missed at ss 500 and 562.5 MHz (−29.55, −19.64 dBc) and ff 562.5 MHz (−29.18); met at tt (−34.5 / −33.3 / −33.0), ss 437.5 (−36.0), ff 437.5 and 500 MHz (−33.2, −30.05) |
| halfrate_spur (stretch) | ≤ −30 dBc | −37.5 | ss 562.5 MHz | met, 9 of 9 |
| power (stretch ≤ 9) | ≤ 12 mW | 1.48 | tt 562.5 MHz | met, and the stretch |
| supply_jitter | ≤ 45 ps | 17.6 | ss 437.5 MHz | met, 6 of 6: 10.9 / 7.56 ps tt, 11.2 ps ss 562.5 MHz, 5.14 / 10.9 ps ff |
| duty_raw | ≤ 6 % | 6.21 | ss 562.5 MHz | missed at 1 of 6 (seed 3); 4.63 / 5.09 % tt, 5.05 % ss 437.5 MHz, 4.43 / 5.20 % ff (design runs of a4a412f) |
| duty_trimmed | ≤ 2 % | 1.69 | ss 562.5 MHz | met, 6 of 6: 0.63 / 0.78 % tt, 1.11 % ss 437.5 MHz, 1.43 / 1.26 % ff (design runs of a4a412f) |
| monitor_accuracy | ≤ 1 % | 0.25 | ss, ff | met, 3 of 3: 0.156 % tt |
| rj, rj_stretch | ≤ 3 (2.5) ps | 0.214 | ss | met, 3 of 3, an estimate: 0.162 tt, 0.145 ff |
| loop_bw | ≤ 40 MHz | 32.3 | ff (MDLL mode) | met, 3 of 3: 23.9 tt, 19.3 ss |
| cold_lock | ≤ 1.5 µs | 0.830 | ss | met, 3 of 3: 0.791 tt, 0.766 ff |
| model_agrees | ≤ 20 % | 15.7 | ss | met, 3 of 3: 7.66 tt, 3.87 ff (from the MDLL lock point, REF early by the lock window: 33 / 45 / 27 ps) |
| logic_bench | 0 | 0 | tt | met: lint clean, no latch, every cocotb case passes |
| logic_setup, logic_hold, logic_drc | | — | — | not built (the flow issue) |
| lockwin_window (project) | 25–55 ps | 28 / 47 | ff / ss | met, 3 of 3: 35 ps tt |
| band_drift (project) | ≥ 0 % | −8.13 | ff −40 °C | missed at 4 of 6 points: tt −40 °C −4.40, ss −40 °C −2.36, ss 125 °C −0.47 % (next issue) |
| pll_icp (project) | 10–40 µA | 19.2 | ss | met: 19.6 / 19.2 / 19.8 µA tt / ss / ff |

Both planted faults were caught. Aimed at loop_bw, the pump-mirror fault (four times the PLL mirror)
moved it to 70.6 / 51.7 / 88.0 MHz at tt / ss / ff, and the logic bench counted the LOL slip's
failures (19). The monitor fault (gc_dcm_cmp's swap select tied to VSS, design review D4) came after
that run: monitor design runs on its patched copy of 4f6fd5a read 2.5 / 2.5 / 2.44 % at tt / ss / ff
against monitor_accuracy's 1 %, and no sign-off run has run it yet.

The model's injection pulls an error by a strength that depends on its sign, and no further than
SEL's window reaches. The model bench measures both signs up to the lock window. At ss the early
pull is 0.927 and stops at 37.0 ps, because SEL opens only 34.5 ps before the replaced edge. At ff
the late pull stops at 25.6 ps. With one strength the ss step would read 29.8 % (doc/failures.md M21).

The loop bench's settling run settled at all nine points. It lasted 70–132 reference periods, the
length that the corner's measured pump, filter, curve and lock window ask for, and handed over at
period 36–95. Run 2 starts at the whole IP's own MDLL lock point, found with the pump enabled from the
start as the sequencer enables it, and settled at all nine points (drift 0.01–0.26 ps over its
measured 8 periods, doc/failures.md L24). At ss 500 and 562.5 MHz SEL opens only 34 and 13 ps before
the replaced edge, so the mux switches while the edge passes: the stage-1 period pattern there is
4.32 and 10.7 ps, and the spur misses (pending `r11_sel_points`).

Figures the rows do not judge, from the same run: whole-IP power 1.02–2.17 mW over the loop points
(ff highest); stage-1 period pattern 2.44–2.74 ps at tt and at 437.5 MHz, 3.37–3.44 ps at ff 500 and
562.5 MHz, 4.32 and 10.7 ps at ss 500 and 562.5 MHz; SEL's half-supply points against the replaced
edge in run 2, opening −43.1 / −13.1 / −55.0 ps and closing +57.6 / +70.9 / +47.3 ps at 562.5 MHz tt /
ss / ff (±Tr/4 = ±55.6 ps); ring |s| 0.072–0.12 tt, 0.095–0.20 ss, 0.029–0.23 ff (supply bench). The
model bench's PLL margin at the search's pick is 54.1° / 55.7° / 47.9° tt / ss / ff, 45.1° / 31.2° /
42.4° at a band a timeout hops to, and 23.7° / 58.9° / 17.6° at another band that holds 8·fref, against
the plan's 55° (pending `pll_margin_spread`). Its MDLL gain at the worst point is g = 0.233 / 0.109 /
0.460, with roots 0.767 / 0.891 / 0.540 and a second root at zero.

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
pattern at the MDLL lock point) and loop_logic (the loop bench with gc_logic's RTL in the settling run
in place of the hand-over counter).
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
decks and their steps are described in doc/benches.md and doc/failures.md. The table gives the wall
time of one run, from its start to its end, with the machine full. "Before" is the sign-off run of
7986841 on the machine of the last landings. The other columns are sign-off runs on this machine,
which runs the same decks about twice as fast (a 3.8 ns deck of the whole IP takes 80 s of CPU here
against about 183 s there).

| bench | runs | budget a run | before | 421a4ac | c6c3b01 | CPU a run, c6c3b01 | what changed |
|---|---|---|---|---|---|---|---|
| loop | 9 | 25 min | 36–43 min | 16.0–19.5 min | 15.8–19.8 min | 953–1,246 s | whole-IP decks at 2 ps (L23), the pump enabled from the start (L24) |
| model_check | 3 | 25 min | 36–45 min | 9.6–12.6 min | 13.8–16.3 min | 1,095–1,268 s | from the MDLL lock point with REF early by the lock window, and the pull decks (M20, M24) |
| model | 3 | 8 min | 18 min | 8.2–8.6 min | 9.4–10.1 min (over) | 687–729 s | the pull decks at both signs (M24); pending `cost_model` |
| osc | 6 | 8 min | 9–13 min | 4.5–6.2 min | 5.7–7.6 min | 308–435 s | the tuning run's two window ends side by side (C7) |
| supply | 6 | 10 min | 19–32 min | 6.3–12.8 min | 6.0–10.6 min (over at ff 562.5 MHz) | 316–383 s | two lock runs, 2 ps operating points, REF from 2.0 ns (C11); pending `cost_supply` |
| monitor | 3 | 8 min | 17–24 min | 5.0–7.2 min | 4.3–5.2 min | 301–306 s | SAR operating points by gmin stepping, tracking decks at 2 ps (C10) |
| doubler | 6 | 15 min | — | — | 39–53 min in design runs of a4a412f (over) | 2,923–4,521 s | new: a read chain a seed with the averager preset (B3); pending `cost_doubler` |
| char_cp | 3 | 3 min | about 2 min | about 1 min | 2.2–3.0 min (181 s at ff) | — | no separate op, gmin factor 1000 (C12); pending `cost_char_cp` |
| char_lockwin | 3 | 3 min | about 2 min | about 1 min | 1.5–1.8 min | — | row `lockwin_window` |
| logic | 1 | 1 min | 1 min | 0.8 min | 0.9 min | — | |

The whole `.ci/run` of c6c3b01 took 3,271 s (55 min) on a clean clone here: 2,992 s for the spec part
and 271 s for the two faults, with the pump fault aimed at `loop_bw` (review R20), where it reruns the
model bench at every corner. CI ran the landing of 44bb20f in 3,217 s. Earlier runs here took 3,074 s
(421a4ac) and 3,435 s (b14887a), and the same decks vary by up to about 15 % of CPU between runs.
The sign-off run of cdb4e69, with the same decks, took 3,637 s (61 min): 3,332 s for the spec part and
296 s for the faults, with about 10 % more CPU in every bench. Its char_cp runs took 105–166 s, and
its model runs 10.3–10.6 min and supply runs 6.4–11.7 min. The plan's 70 minutes before the doubler
bench and the flow are met in both runs.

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
