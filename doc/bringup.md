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
SWAP_ROWS
