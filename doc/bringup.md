# Bring-up: the loop closed on stand-ins, then swapped to transistors one block at a time

The loop bench (`benches/loop.py`) was first run with every leaf replaced by its behavioural stand-in
(`spice/behavioural/`, same ports; `--stand-in`), then with one more leaf in transistors at each step,
in the order below. Each step is the loop bench at tt, 500 MHz, run by `signoff sim` of a design
configuration (bench `sNN`, a `loop.py --stand-in ...` command) on the working tree of the time; the
bench itself changed between steps (noted), so a row is comparable with its neighbours only where
the bench was the same. align_ps: worst |ring edge − REF edge| at the stage-1 mux inputs over the last
8 reference periods (the lock row's figure, limit 3 ps).

| step | block now in transistors | align_ps | align_pfd_ps | spur_dbc | note |
|---|---|---|---|---|---|
| s00 | (none: every leaf a stand-in but gc_lpf) | 0.24 | 5.07 | -49.1 | first bench (before 2ec9848) |
| s01 | gc_cp | 0.29 | 5.07 | -47.7 | F5 (chgtol) fixed first |
| s02 | gc_bias | 0.61 | 6.07 | -43.4 |  |
| s03 | gc_refbuf | 2.50 | 4.51 | -31.9 | REFG through the transistor tap against the stand-in FB path: an expected offset |
| s04 | gc_pfd | 0.51 | 0.61 | -55.1 |  |
| s05 | gc_lockwin | 0.50 | 0.63 | -55.6 |  |
| s06 | gc_div8 | 0.44 | 0.88 | -57.8 | from here the bench with optran and start values (2ec9848) |
| s07 | gc_tap | 0.87 | 0.77 | -55.4 |  |
| s08 | gc_inj_mux | 0.85 | 2.68 | -47.3 |  |
| s09 | gc_delay_cell (whole ring now transistors) | 10.74 | 10.90 | -29.0 | start 0.3 % off 8 fref: PLL mode had no time to pull it in; start VCTL refined on the closed-loop circuit (673af4d) |
| s10 | gc_doubler | 5.90 | 6.06 | -43.7 | F8: MDLL held the ring's own edge 5.9 ps off REF (mux slew) |
| s11 | gc_outbuf | 5.89 | 6.06 | -43.2 | F8 |
| s12 | gc_dcm_avg | 5.89 | 6.06 | -43.1 | F8 |
| s13 | gc_dcm_ladder | 5.89 | 6.06 | -43.1 | F8 |
| s14 | gc_dcm_cmp: every leaf in transistors; gc_refbuf with the replica delay cell (481b69c) | 0.33 | 0.76 | -39.3 | the product bench: `signoff sim signoff/gerbera.toml loop --corner tt --at fref=500e6` |
