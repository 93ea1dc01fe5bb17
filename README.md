# gerbera-clock

Forwarded-clock IP for a chiplet die-to-die link: a multiplying DLL on ASAP7 (7 nm predictive
FinFET, BSIM-CMG) that turns a 437.5–562.5 MHz reference into a 7–9 GHz clock sent beside the data
lanes. A four-stage current-starved differential ring runs at 8·fref; every eighth ring edge is
replaced by the reference (the injection resets the ring's accumulated jitter, which is what rejects
the shared rail's ripple); a quadrature-mixing doubler gives 2× the ring frequency. A charge-pump
loop trims the ring's delay so that its own edge meets the reference. Pre-layout, 0.7 V ±5 %,
−40 to 125 °C. Hand-written SPICE, measurement in Python.

## Block diagram

```
 REF ─▶ gc_refbuf ─┬─ REFP/REFN ──────────────────────────▶ mux A (stage 1)
                   └─ REFG (FB-gate replica) ─┬──▶ gc_pfd ─UP/DN─▶ gc_cp ─▶ gc_lpf ─┐ VCTL
 FB = stage-4 tap ───────── AND WIN ─ FBG ────┼──▶                                  │
                                              └─▶ gc_lockwin ─ INWIN ─▶ logic       │
 ┌──────────────────────── gc_ring ─────────────────────────────────────────────────▼─┐
 │ 4 × [gc_inj_mux → gc_delay_cell (band bank B[3:0], tail VCTL, head VBP) → gc_tap]    │
 └─┬ T4N ───────────┬ T2N ─────────┬ T1 = I, T3 = Q ──────────────────────────────────┘
   ▼                ▼              ▼
 gc_div8 (CK = T4N, CKQ = T2N): SEL (−Tr/4..+Tr/4 around the replaced edge, INJ_EN),
 WIN (one period, gates FB), DIV       gc_doubler (TRIM[4:0]) ─▶ gc_outbuf ─▶ CLKOUT (15 fF)
 gc_bias: IBN (pump), VBP (supply-tracking ring head bias), VBC, VMID      gc_monitor ◀─┘
```

PLL mode (INJ_EN low) pulls frequency and phase; MDLL mode (INJ_EN high) injects REF in place of
the ring's eighth edge while the loop trims the period. Blocks, ports and budgets: the plan
(architecture); one subcircuit a file in `spice/`; levels `gc_ring`, `gc_monitor`, `gerbera_top`.

## Results

RESULTS_TABLE

## Commands

Two commands do all the set-up on a fresh machine of this project's kind and then run:

    make signoff     # the main job: the whole sign-off run (every bench at every corner)
    make test        # the tests: the extractors' tests (pytest), then the whole sign-off run

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing (benches that take a
reference frequency want `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6`).
`make wire2x` is the doubled-wire study, `make plots` redraws the datasheet's plots from a run.

The project needs these tools, which are on the machine and are not installed by `make`:
`signoff` (the project's sign-off command), ngspice 45 with OSDI, and the ASAP7 kit under
`$PDK_ROOT`. `make setup` installs the pinned Python packages (`requirements.txt`) and fails if any
of the three is missing. **Only `SIGNOFF PASS` on the last line of `signoff run` is signed off**;
`SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which CI prints.

## Benches and their cost

BENCH_COST

## Files

- `spice/` leaf subcircuits (one a file), levels, and `spice/behavioural/` stand-ins with the same
  ports (used to close the loop before the transistors; never listed as cells).
- `benches/` command benches (`loop.py`, `osc.py`, `supply.py`, `monitor.py`, on `gcsim.py`) and
  block characterisation decks (`char_*.sp`).
- `measure/` extractors: edge times, duty, spur, jitter; `tests/` their tests and the generator of
  `tests/cases/`.
- `signoff/gerbera.toml` configuration, `signoff/gerbera.limits.toml` the locked limits (an equal
  copy), `signoff/pending` what is not met or not built yet.
- `doc/` datasheet, review table (`review.md`), design failures (`failures.md`), the second review's
  cases (`design_review.rst`), plots and their generator.
