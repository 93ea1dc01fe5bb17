# Loop, oscillator, supply, monitor and doubler benches

These command benches run in the sign-off run through `benches/gcsim.py`, which writes each
deck with the corner's header, the cells and the options, runs ngspice with one thread and checks
that every transient reached its end. You can run one of them at one point while you work:

    signoff sim signoff/gerbera.toml osc --corner ss --at temp=125 --out build/sim-osc
    signoff sim signoff/gerbera.toml supply --corner ss --at fref=437.5e6 --out build/sim-supply
    signoff sim signoff/gerbera.toml monitor --corner ss --out build/sim-monitor
    signoff sim signoff/gerbera.toml doubler --corner ss --at fref=437.5e6 --out build/sim-doubler
    signoff sim signoff/gerbera.toml loop --corner ss --at fref=562.5e6 --out build/sim-loop

For design work the same scripts run outside signoff with `--dir`, `--header` and `--netlist`, and
`--stand-in` puts the behavioural blocks of spice/behavioural/ in place of the named leaves.

Every run prints `cost_wall_s` (the wall seconds of its ngspice runs, added up), `cost_cpu_s` (their
CPU seconds) and `cost_sim_ns`.
The osc tuning run's two decks run at once, so its run takes less wall time than `cost_wall_s`.

## Cores and shared decks

A sign-off runs eight benches at once, and most of them run two or three decks in threads, so up to twenty
ngspice runs asked for the machine's eight cores. Every deck now waits for a core of its own
(gcsim.CoreSlots): a lock on one of eight slot files in the temporary folder, which the kernel frees when
the holder ends however it ends, taken in the order the decks asked for one. Each deck prints the seconds it
waited (`waited ... s for a core`) and each run their sum, `cost_core_wait_s`. The wall time a deck prints
is its simulation's alone, not its wait.

Within one sign-off run a deck that another run simulates alike is simulated once (gcsim.SharedDecks).
Its key is the SHA-256 of what ngspice reads: the deck with every `.include` written in, without comments,
the output file's name, a `.param` that nothing reads (the header's `fref` where the deck has no REF at
fref) and the subcircuits that the deck does not instantiate, and then the run folder's `.spiceinit` and the
OSDI model's bytes. The first run that asks for a key simulates it while it holds the key's lock and stores
the log and the output table beside the run folders (`spec/shared-decks/` of the sign-off's output, which
every sign-off run empties first); a run that asks later waits on the lock and copies them, and prints
`shared: the same deck as RUN/DECK, N s of CPU there`. A deck that failed is stored by nobody, so every run
that needs it simulates it and reports its own failure. The decks so shared are the model bench's block decks
of a corner that model_check repeats (ring bands and curve, the injection probe, lock window, PFD pulses,
pull and pump decks), the loop's ring sweep, pump pairs and lock window, which are the same at its three
reference frequencies, and the nominal band sweep and tuning curve that the supply and doubler runs at a
corner's own temperature both take. A shared deck adds nothing to the run's `cost_cpu_s`; the run that
simulated it counts it. A planted fault's rerun (`faults/FAULT/run/spec/...` of the output) keeps its decks
in the same store as the spec part: a deck that reaches the patched cell has its own key and is simulated
again, and one that does not reach it is the spec part's deck. So the pump fault's model reruns simulate the
decks that hold gc_cp (pump, PFD pulses, pump DC point and FORCE) and take the ring, injection, ISF and
pull decks from the spec part; the monitor fault, whose comparator is in every monitor deck, takes none.
`GERBERA_DECK_STORE` names another store for design runs, and `off` turns it off; outside a
sign-off the store is off unless named.

## Time steps

Trap integration is used everywhere. A deck whose figure is a time (an edge, a jitter) runs at a
1 ps max step. The whole-IP decks of the loop bench, model_check and supply's lock and ripple runs
take 2 ps (gcsim.TIME_STEP), because at 1 ps the cap and not the edges set every step (L23). The
monitor's tracking decks run at 2 ps, which moves each held sample by at most 0.001 % of VDD against
1 ps (C10). A deck that only measures frequency (the band sweeps and tuning
curves of osc and supply) runs at 2 ps, which is at least 50 steps a cycle of the fastest band at
every corner (8.6 GHz at ff, −40 °C). The bench stops with an error if a measured band is faster than
that. Against a 1 ps run of the same tuning deck at ff, −40 °C, every band reads within 0.1 % except
the fastest (8.60 GHz, 0.149 % slow); the mean is 0.041 % slow (doc/failures.md C2). The osc tuning
run's low-end deck takes 3 ps, because a band runs there at about two thirds of its high-end
frequency, so its fastest band (5.73 GHz at ff, −40 °C) gets the same 58 steps a cycle. The monitor's SAR
trials run at 2 ps, since a trial's figure is a decision, not an edge time (L13). Every deck finds its operating point by a 2 ns pseudo-transient at 1 ps steps (optran), because
the kit's flops and the TSPC divider defeat gmin and source stepping at ff. The supply bench's decks run it at
2 ps (C11), and so do the whole-IP decks of the loop bench and model_check (C16); the settling run keeps 1 ps,
because its probe deck stopped with "Timestep too small" at ff 437.5 MHz after a 2 ps one (C13).

## osc

The ring (gc_bias, gc_ring) carries every real load on its taps: gc_div8 running in PLL mode, gc_pfd,
gc_lockwin, and gc_doubler with gc_outbuf into 15 fF. VCTL comes from an ideal source. The tuning run
is two decks that run side by side, each with VCTL held from the start. One steps through the bands
in code order at the window's low end (0.22 V), and the other in reverse order at its high end
(VDD − 0.22 V). After a VCTL step the ring's period drifts by up to 0.5 % over the next nanosecond,
while a band step upsets only the next 0.2–0.3 ns. Each band therefore gets 0.25 ns to settle and a
measuring window of 0.3 ns × (1 + 0.13 k) for band code k, which holds at least two crossings of the
slowest band at ss, 125 °C. The low-end deck measures its first band from 1.25 ns and the high-end
deck from 3.0 ns, because at ss, −40 °C the ring started at the high end takes 3 ns to settle
within 0.1 %.

The drift check runs the chosen bands (at most three) at the other temperature and supply end in one
deck at 2 ps. It steps every chosen band at the low end and then in reverse at the high end, and the
first high-end level gets 1.2 ns to settle. Two decks saved 4–10 s of wall time there in a trial run
but cost 25–30 s more ngspice time, because every deck pays about 15 s for its operating point.

The bias-spread check (design review R33) runs the ring of four with gc_bias alone, at band 7 with
VCTL held at VDD/2 and 0.5 fF on each tap. It runs the nominal netlist and then seeds 1–16 with
delvtrand N(0, 15 mV) written on gc_bias's transistors only, every other cell nominal, two decks at
once. Each deck finds its operating point by a 1 ns pseudo-transient at 2 ps and reads the ring over
1.0–2.5 ns at 2 ps, so the window opens 2 ns after the bias starts, about twice the time VBP needs
to settle. A seed whose ring stops, or makes fewer than two periods in the window, counts as −100 %, and
the run log says so for that seed. A deck that fails stops the bench. The 17 decks cost 96–134 s of
CPU a run with the machine loaded.

| figure | meaning |
|---|---|
| f_b*k*_lo_ghz, f_b*k*_hi_ghz | band k at the window's low and high end |
| fmin_ghz, fmax_ghz | slowest band at the low end, fastest band at the high end |
| overlap_pct | least overlap of adjacent bands, as a share of the narrower band's span |
| span_min_pct | least band span (f_hi / f_lo − 1) |
| vctl_3g5_v, vctl_4g5_v | VCTL for 3.5 and 4.5 GHz in the band that holds each nearest its window's middle |
| drift_margin_pct | least margin of 3.5, 4.0 and 4.5 GHz inside the chosen bands' windows after the drift to the other temperature and supply end (a second tuning run of the chosen bands only) |
| bias_spread_pct | largest \|f_seed / f_nominal − 1\| over seeds 1–16 with offsets on gc_bias alone, in % (a stopped seed counts as 100) |
| bias_spread_min_pct, bias_spread_max_pct | the seeds' least and greatest signed offsets |

## supply

The rig contains gc_bias, gc_ring, gc_div8, gc_doubler and gc_outbuf with its 15 fF load, an ideal
differential REF into the stage-1 mux and VCTL held at its lock value. The band is chosen from a
sweep at VMID and the VCTL from a 7-level tuning curve in that band, both at the 2 ps step. The lock
value is then refined at the same step until the free-running ring is within 0.02 % of 8 fref, so the
coarse curve only sets the starting point. The first correction takes its slope from a parabola
through the three curve levels nearest the start value, and every later one the slope between the
last two lock runs. Each lock run has injection off and runs on until the WIN pulse around the first
replaced edge after 2.0 ns has closed, so the run that meets the tolerance also gives the edge that
REF is placed on. The lock figure is read from 1.2 to 3 ns only, so the longer stop does not change it.

In the ripple run injection starts at the first aligned REF edge, and 10 mV at 100 MHz is added on
VDD for two ripple periods from one reference period before 6 ns. The ripple therefore meets the same
REF edges as a 6 ns start with injection from the second aligned edge, and the run is one reference
period shorter. When REF is placed on an edge before 2.5 ns, the ripple and the measured span start
one more reference period earlier, so they keep their phase to REF and the injections. The ring's
supply sensitivity comes from two free-running runs at 1 ps at VDD − 2 % and + 2 %, which run beside
the ripple run on a second ngspice process. Every deck finds its operating point by the 2 ns
pseudo-transient at a 2 ps step, which leaves VBP and the lock figure as the 1 ps one does.

Before the jitter is measured, CLKOUT's edges over the same span are checked against the expected
period T = 1/(16 fref), and each bad edge is printed with its time and kind. An interval between
rising crossings of VDD/2 longer than 1.5 T counts as lost edges, one for each period it misses, and
one shorter than 0.5 T as a doubled edge. The span's start and end count as edges, so a clock that
stops reads as lost edges to the end of the run. A runt is a high phase that stays below 80 % of VDD,
or a low phase that stays above 20 %, between two VDD/2 crossings. With a lost or doubled edge the TIE
has no period to be measured against, so pj_pp_ps and pj_rms_ps are not printed and the jitter rows
fail for want of a figure.

| figure | meaning |
|---|---|
| pj_pp_ps, pj_rms_ps | TIE of CLKOUT's rising edges against the ideal 16 fref clock over two ripple periods |
| clkout_lost_edges, clkout_doubled_edges, clkout_runt_edges | CLKOUT's lost, doubled and runt edges over the same span |
| clkout_bad_edges | the sum of the three |
| s_ring, abs_s_ring | (df/f)/(dV/V) of the free-running ring with VCTL held |
| band, vctl_lock_v, ring_err_pct | the chosen band, the lock value and the ring's remaining error |

## monitor

Phase 1 tracks each input (44, 50 and 56 % at 7 and 9 GHz) with gc_dcm_avg loaded by a nominal
gc_dcm_cmp, drops SAMPLE at 7 ns and reads the held node voltages 0.5 ns later, at a 2 ps max step.
The averager starts at the input's mean level, because from 0 V its slowest mode (2.1 ns at ss) leaves
the sample short for longer than the run (doc/failures.md C3). Its settling from a cold start is
char_monitor's `avg_settle_ns`. Phase 2 starts gc_monitor from that held sample for each of seeds 1–6
(delvtrand N(0, 15 mV) on every gc_dcm_cmp device) and runs the 7-bit SAR in both comparator orders,
one 0.35 ns transient per trial code at a 2 ps max step. Each trial starts from its own operating
point, CK rises at 0.05 ns and OUT is read at the end of CK's 0.3 ns high phase. The read is
30 % + (mean(cA, cB) + 1) × 0.3125 %, and an end code (0 or 127) in either order counts as a failure.

| figure | meaning |
|---|---|
| read_err_pct | worst \|read − true duty\| over every seed and input |
| monitor_invalid_reads | reads that hit an end code |

Each trial's operating point is found by dynamic gmin stepping alone, with gmin divided by up to 20
a step (`.options noopiter gminfactor=20`), because a direct Newton solve from zero never converges on
the kit's devices. With CK low the comparator's output latch is bistable, so the state it starts a
trial in follows the solver's path. The StrongARM sets the latch in every trial, and forcing its start
state either way changed no code (doc/failures.md C10).

The six tracking decks and then the 36 SAR decks run two at a time, each in its own ngspice process
with one thread. As each SAR deck ends, the bench prints its two codes (at tt,
`# p2_s1_d44_f7 done: cA 51 cB 37`), so you can follow a run in command.log. The line that counts the
runs gives the bench's own time and the CPU time of the tracking and SAR decks. Note that
`cost_wall_s` adds up the wall time of every ngspice run, which is about twice the bench's own time
with two runs at once.

| corner | cost_cpu_s before | cost_cpu_s after | wall before | wall after | read_err_pct | invalid reads |
|---|---|---|---|---|---|---|
| tt | 369 s | 308 s | 195 s | 162 s | 0.1562 | 0 |
| ss | 342 s | 294 s | 182 s | 153 s | 0.25 | 0 |
| ff | 342 s | 298 s | 176 s | 158 s | 0.25 | 0 |

"Before" is 44bb20f and "after" is this bench, both `signoff sim signoff/gerbera.toml monitor` runs on
this machine beside other design runs (load average 6–12 on 8 cores), with the wall time taken from
start to end of the command. Every one of the 72 codes at each corner is the same in both runs, and
each held sample moved by at most 0.001 % of VDD.

## doubler

The doubler bench judges CLKOUT's duty before and after the trim on the supply bench's rig: gc_bias,
gc_ring, gc_div8, gc_doubler and gc_outbuf into 15 fF, with gc_monitor on CLKOUT as its real load. REF is ideal, VCTL is held and injection is on from the first aligned REF edge. Seeds 1–8 put
delvtrand N(0, 15 mV) on every transistor, one cells file a seed. gc_bias draws from a stream of its own,
seeded as `benches/bias_study.py --seeds` seeds it, so every other cell keeps the draws it had before gc_bias
took any. Every ring stage,
tap and divider flop gets a copy of its cell of its own (gcsim.per_instance), so each instance draws its
own offsets and the stages differ from each other as they would on silicon. Every deck runs at the
2 ps step (gcsim.TIME_STEP).

Each seed finds its own lock value, because the mismatch moves the free-running ring by up to 12 % at
ss, far beyond what the injection pulls in. The bench sweeps the bands and runs one tuning curve on the
nominal netlist. Each seed then runs lock runs, which end once the ring's frequency has been measured over
whole periods (doc/failures.md B8): over 1.0–1.8 ns at tt and ff, where every deck of a seed takes a 1 ns
operating point, and over 2.2–3.0 ns at ss, where gc_bias's VBP settles slower and the decks keep the 2 ns
one (B9). The first run holds the nominal lock estimate and then steps VCTL to a level 3 % faster on the
nominal curve, measured from 0.4 ns after the step, so the seed's own gain is known after one run. Later
runs follow the line through the last two levels against the nominal curve. The search stops when the ring
is within 0.02 % of 8 fref, which took 2 or 3 runs a seed. A seed whose step leaves the control window falls
back to its own tuning curves (gcsim.rig_lock), which no seed needed in the runs below. REF starts on the
first replaced edge after 1.2 ns at tt and ff and after 2.0 ns at ss that is not the divider's first window
after RSTB's release (B9). When that edge lies past the lock run's end, it is counted on eight crossings of
the stage-1 B input from the last replaced edge (B7), and the curve deck checks that REF's first edge falls
inside a WIN pulse.

Each seed also measures the free-running ring at the range's ends, in a deck of its own with a 1 ns
operating point: band 0 at VCTL = VDD − 0.22 V at ss, over 0.4–0.8 ns, and band 15 at VCTL = 0.22 V at ff,
over 0.4–1.4 ns. band0_top_min_ghz is the least top over the seeds and band15_bottom_max_ghz the largest
bottom, which the rows range_top_seeds (at least 4.5 GHz at ss) and range_bottom_seeds (at most 3.5 GHz at
ff) judge (design review R40). tt measures neither end, to save its CPU. With the landed gc_bias drawn, the
ring stops at band 0's top at ss at four of the eight seeds and runs under 4.5 GHz at two more, so the bench
stops there until a head bias that holds under its draws lands (doc/failures.md B1).

The curve deck carries the averager alone on CLKOUT, since CLKOUT sees its 25 kΩ input and nothing behind
it. The read decks below carry the averager and the comparator, with an ideal source at the ladder's
code-64 tap in place of the ladder, which only holds the comparator's other input while the averager
tracks; the SAR deck converts with the whole monitor.

The curve deck holds TRIM at 16, 0 and 31 in turn. Each code gets 0.5 ns to settle and then one REF
period, over which the duty (crossings at VDD/2) and the mean level of CLKOUT are measured, so the
injected cycle is counted once. duty_raw_err_pct is the worst |duty − 50 %| at code 16 over the seeds,
and the codes 0 and 31 give the trim's range at both ends (design review D10, R9).

The trim then walks as gc_qtrim does (model.qtrim.walk). The logic bench runs gc_qtrim on Verilator
against the same function with nine read tables and checks that the RTL reads the same codes in the
same order and keeps the same code. Each read decides one step by the sign of cA + cB − 127, and the
last two reads also decide which of their codes is kept. A read is simulated unless the curve decides
it with margin. The curve's mean level, linear in the code between 0, 16 and 31 and moved by the seed's
mean read offset, must lie further from the decision than three read errors. The read error is the
larger of the monitor bench's read_err_pct at the corner (0.156 % tt, 0.25 % ss and ff) and the
farthest of the seed's simulated reads from the moved curve. The last two reads are always simulated,
except when the walk stops at code 0 or 31 on the sign of a read alone. The bench repeats the walk
until no read changes side, so every read left to the curve holds at the final margin.

A chain deck runs the codes that the curve leaves open, from the first of them to the moved curve's
crossing of the decision. At each code TRIM steps and a switch holds the averager's four nodes at the
curve's mean level for that code for 0.5 ns, because ngspice's optran operating point ignores `.ic`
(doc/failures.md B2). The averager then tracks CLKOUT for a REF period and 0.3 ns, and SAMPLE holds it
for 0.2 ns. The monitor bench's SAR deck (benches/dcm.py) converts the held sample in both comparator
orders with the seed's mismatch, which gives cA and cB. A read is invalid when either code is an end
code. A code that the walk needs outside the chains gets a chain of its own. The chain also measures
CLKOUT's duty over each code's REF period, and duty_trim_err_pct is the worst |duty − 50 %| of that duty
at the kept code over the seeds (the curve deck's duty where the walk stops at code 0 or 31 on the
curve).

The RTL waits TRIM_DWELL = 8 REF cycles after each step. The chain's shorter track is enough because the
averager starts within about 0.2 % of VDD of its end value (read_preset_miss_pct) and its slowest mode
is 2.1 ns at ss. Each read prints VAVG's move over the last 0.5 ns of its track
(read_move_last_half_ns_mv).

| figure | meaning |
|---|---|
| duty_raw_err_pct | worst \|duty − 50 %\| at code 16 over the seeds |
| duty_trim_err_pct | worst \|duty − 50 %\| at the code the walk keeps, CLKOUT's duty at VDD/2 |
| trim_span_low_pct, trim_span_high_pct | the smallest reach of codes 0 and 31 from code 16 over the seeds |
| trim_invalid_walks | walks that an invalid read stopped |
| reads_simulated, reads_by_curve | the walks' reads, simulated and decided by the curve, over the seeds |
| read_curve_err_pct | the farthest simulated read from its seed's moved curve |
| curve_margin_pct | the widest margin a seed's walk was decided with |
| read_move_last_half_ns_mv | the largest move of VAVG over the last 0.5 ns of a read's track |
| read_preset_miss_pct | the largest distance between a read's preset and its held sample, % of VDD |
| s*k*_band, s*k*_vctl_lock_v, s*k*_ring_err_pct, s*k*_lock_runs | seed k's band, lock value, the ring's remaining error and its lock runs |
| band0_top_min_ghz, s*k*_band0_top_ghz | band 0 at VCTL = VDD − 0.22 V, least over the seeds and at seed k (ss) |
| band15_bottom_max_ghz, s*k*_band15_bottom_ghz | band 15 at VCTL = 0.22 V, largest over the seeds and at seed k (ff) |
| range_cpu_s | the CPU seconds of the range decks, part of cost_cpu_s |

Each seed prints its duty at the three codes, every read of its walk (simulated with cA, cB, the read
duty, the true duty and the mean level, or decided by the curve with its level, offset and margin), the
codes read, the kept code and the duty there. The seeds run in threads that share three ngspice
processes.

| corner | fref | duty_raw_err_pct | duty_trim_err_pct | codes 0 / 31 from 16 | kept at an end code | reads simulated / by the curve | wall | cost_cpu_s (a4a412f) |
|---|---|---|---|---|---|---|---|---|
| tt | 437.5 MHz | 4.63 | 0.62 | −4.58 / +4.40 % | 0 of 8 | 17 / 35 | 10.8 min | 1,262 (3,598) |
| tt | 562.5 MHz | 5.14 | 0.93 | −5.92 / +5.65 % | 0 of 8 | 16 / 33 | 9.7 min | 1,072 (3,142) |
| ss | 437.5 MHz | 5.12 | 1.10 | −7.46 / +6.93 % | 0 of 8 | 18 / 24 | 7.9 min | 1,224 (3,165) |
| ss | 562.5 MHz | 6.20 | 1.67 | −9.85 / +8.69 % | 0 of 8 | 16 / 27 | 7.4 min | 1,164 (2,923) |
| ff | 437.5 MHz | 4.36 | 1.47 | −2.64 / +2.39 % | 3 of 8 | 17 / 55 | 11.5 min | 1,341 (4,521) |
| ff | 562.5 MHz | 5.23 | 1.31 | −3.46 / +3.26 % | 2 of 8 | 20 / 48 | 11.5 min | 1,329 (4,154) |

The runs were made on 88d6079 with `signoff sim`: tt and ff side by side (four runs, twelve ngspice
processes, load about 11 on 8 cores), then ss (two runs, load about 6). "Wall" is the bench's own elapsed
time (bench_elapsed_s). The reads that the curve decided lay at least 0.47 % (tt) and 0.75 % (ss, ff) from
the decision. Seed 3 reads 54.6–56.2 % at code 16 at every point, and duty_raw misses at ss 562.5 MHz. At ff
the trim reaches less than the raw spread, and the walks of seeds 3, 5 and 8 (437.5 MHz) and 3 and 8
(562.5 MHz) end at an end code on the curve (design review R9). At ss 562.5 MHz the kept codes sit above
50 %, because the monitor reads CLKOUT's mean level (doc/failures.md B4). No walk stopped on an invalid read.
Against the runs of a4a412f, duty_raw moved by −0.06 to +0.07 % and duty_trimmed by −0.02 to +0.15 %: the
lock runs now measure whole periods (B8), and at ss over 2.2–3.0 ns. The sign-off run of 446b86e printed the same duty, trim and
read figures at every point, with cost_cpu_s 1,302 / 1,087 (tt), 1,367 / 1,297 (ss) and 1,404 / 1,378 s (ff) and
15.2–24.4 min a run with the machine full.

With gc_bias drawn and the candidate replica bias (`benches/ring_cells/bias_replica.sp`, doc/failures.md
F19) copied over spice/gc_bias.sp, design runs of a1a4298 read as follows. Every seed locked, in 2 or 3 lock
runs.

| corner | fref | duty_raw_err_pct | duty_trim_err_pct | range end over seeds 1–8 | range_cpu_s | cost_cpu_s |
|---|---|---|---|---|---|---|
| ss | 562.5 MHz | 5.37 | 1.41 | band 0 top 5.809–6.112 GHz | 53 | 1,312 |
| ff | 437.5 MHz | 3.80 | 1.17 | band 15 bottom 2.795–2.972 GHz | 80 | 1,794 |

Seed 3 still reads 55.4 % at code 16 at ss 562.5 MHz, since the other cells keep their draws. At ff the walks
of seeds 5 and 8 end at codes 0 and 31, and seed 3's at code 1. The ff run is 294 s over the bench's 1,500 s. Its band sweep
took 81.9 s of CPU in the run and 67.5 s when rerun alone afterwards (66.0 s with the landed gc_bias), so
the machine was slower during that run, but the point sat at 1,474 s before the range decks. Over 0.4–0.8 ns
(ss) and 0.4–1.4 ns (ff) after the 1 ns operating point, the range decks read within 0.014 % and 0.004 % of
the same seeds over 2.2–3.0 ns.

## loop

The loop bench makes the specification's two runs at one corner and reference frequency. Its decks
are the following, in the order they run:

| deck | circuit | max step | what it gives |
|---|---|---|---|
| band_sweep, vctl_*b* | gc_ring and gc_bias, every band at VMID, then a 7-level tuning curve of the chosen band | 2 ps | the band the search picks and the ring's curve |
| pump_pairs, lockwin | gc_pfd, both pumps and gc_lockwin (beside the sweep) | 1 ps | Icp of both modes, their pair offset, the lock window |
| monitor_idle | gc_bias, and the monitor's ladder and comparator on a supply of their own with gerbera_top's idle inputs (beside the sweep) | 2 ps | their idle draw, which power adds |
| fit_ip_*b* | the whole IP at VMID, pump and injection off | 2 ps | the whole IP's frequency against the ring alone's, and where its FBG edge falls |
| lock_point | the whole IP, injection on, pump on from the start, VCTL and C1's node held by ideal sources at two levels 6 mV apart | 2 ps | the MDLL lock point, SEL's points and the tap's delay |
| settle_phase, settle | gc_bias, gc_refbuf, gc_pfd, gc_cp, gc_lpf and gc_lockwin on transistors around the phase-domain ring and divider (spice/behavioural/gc_ring.sp, gc_div8.sp) and the hand-over counter (spice/behavioural/gc_handover.sp) | 10 ps | run 1: PLL pull-in from the preset, the hand-over and MDLL settling |
| whole_ip | the whole IP from its lock point (beside run 1) | 2 ps | run 2: the rows' figures |

In every whole-IP deck (fit_ip, lock_point, whole_ip, and model_check's) the monitor idles: ladder code 0,
SWAP, CMPCK and SAMPLE low. Its ladder and comparator, 172 of gerbera_top's 997 transistors, reach no node
of the loop (the comparator's inputs are the held average and the ladder's tap, and its bias VBC feeds
nothing else), so these decks take their stand-ins from spice/behavioural/ (a tap that follows the code, an
ideal comparator) and run about a sixth faster. The averager stays on transistors as CLKOUT's load.
power_mw is run 2's supply draw over its measured periods (power_whole_ip_deck_mw) plus the two cells' idle
draw from monitor_idle (power_monitor_idle_mw: 0.035 mW at tt).

The lock point is the level where the charge that the two holding sources take in over one
reference period is zero, interpolated between the two levels. It is read at each level's second
reference edge, because the first carries the injection's or the step's transient. The plan
interpolates to the pump's pair offset from the pump-pair deck instead, but that offset leaves out what
the pump does between its pulses in the whole IP, and run 2 then drifted away from it (doc/failures.md
L22). Both runs enable the pump from the start, as the sequencer does in PLL mode, because the MDLL
pump's balance loop needs several reference periods to settle once it is enabled (L24). Run 2 holds
VCTL and C1's node at the lock point with a 0.1 S bench conductance through its first two reference
periods and releases them in mid-period. Its last eight periods are measured. Every whole-IP deck holds VCTL at VMID until 0.3 ns,
so the divider's first count after reset is the same in all of them and REF can be placed from the fit
(L21). A lock-point run whose first REF edge still misses SEL's window is run again once with REF moved
by the miss.

Run 1 starts from the preset: VCTL at VMID and REF a quarter ring period ahead of the feedback edge.
The pump is enabled an eighth of a period after the first REF edge, and the hand-over counter raises
INJ_EN after LOCK_COUNT samples in a row of the transistor lock window's INWIN, taken at REF's fall
(LOCK_COUNT is read from rtl/gc_pkg.sv). The counter is the sign-off run's hand-over. It stands in for
gc_lock_det and gc_seq, and the rig loop_logic below runs the RTL in its place.

Run 1's length is estimated from the measured pump currents, filter, curve and lock window (PLL pull-in
until LOCK_COUNT periods in a row inside the window, then the MDLL decay at g = 8 K_T Icp / (C1 + C2)),
times 1.2, plus the eight measured periods. The phase-domain ring turns once a reference period, so
the reference period is the deck's fastest cycle and a 10 ps max step holds. The deck runs at trtol 3,
because at the default 7 it stopped with "timestep too small" at the ring's FB and WIN edges. On a 20 ns
cut at tt, 500 MHz the error of every REF edge was within 0.6 ps (mux) and 0.81 ps (PFD pins) of a 1 ps
run of the same deck (L15).

The whole-IP decks take a 2 ps max step. At 1 ps the cap, not the edges, set the step, and at tt 500
MHz run 2's figures at 2 ps were within 0.1 ps and 0.05 dB of the 1 ps run (L23).

| figure | meaning |
|---|---|
| align_max_ps, align_drift_ps, settled | run 2: worst \|own edge − REF\| at the stage-1 mux over the last 8 periods, the fitted line's change over them, and 1 when ≤ 3 ps and ≤ 0.5 ps |
| align_ps | the lock rows' figure: align_max_ps, given only when run 2 and the settling run have both settled. Otherwise the bench says which run did not settle and gives no align_ps, so the lock rows fail (review R39) |
| spur_dbc, halfrate_spur_dbc, power_mw, pattern_ps | run 2: sidebands of CLKOUT, power from VDD, worst stage-1 period against the mean of the eight |
| sel_open_ps, sel_close_ps | run 2: SEL's half-supply points against the replaced edge |
| lock_point_vctl_v, lock_point_err_ps, lock_point_*k*_charge_fc | the lock point, the PFD-pin error there, the net charge a period at each level |
| settle_reference_periods, settle_handover_cycle, settle_cycles, settle_settled | run 1: its length, the hand-over, the period from which \|align\| ≤ 3 ps holds, and 1 when its last 8 periods are settled |
| cost_fits_wall_s, cost_lock_point_wall_s, settle_cost_wall_s, cost_run2_wall_s | wall seconds of each part |

### The logic in run 1 (rig loop_logic)

The rig loop_logic runs the loop bench with `--logic`, which puts gc_logic's RTL in run 1 in place of
the counter. It is kept out of the sign-off run because it makes run 1 take 2.2 times as long (382
against 176 ns simulated at tt, 500 MHz, settle_cost_sim_ns of the design runs of 8cd9e0c and
4f6fd5a), and its run 1 alone took 586–800 s of wall time in the design runs below, over the 8
minutes that the settling run may take in the sign-off run. You run it at one corner and point with
`make rig RIG=loop_logic CORNER=tt FREF=500e6`. It adds two decks ahead of run 1, and the other decks
are those of the loop bench.

| deck | circuit | max step | what it gives |
|---|---|---|---|
| logic_build, logic_start | gc_logic in its bench wrapper, built for d_cosim in the run folder (beside the lock point), then run alone from reset with INWIN low | 10 ps | the REF edge at which the logic enters PLL_ACQ |
| settle_phase, settle | as in the loop bench, with gc_logic through d_cosim driving CP_EN and INJ_EN in settle in place of the counter | 10 ps | run 1: the logic's start-up, PLL pull-in from the preset, the hand-over, MDLL settling and LOCKED |

Run 1 starts from VCTL at VDD/2 (VMID's nominal value), with REF a quarter ring period ahead of the
feedback edge at the REF edge where the logic enables the pump. Its length, counted from that edge,
is estimated as in the loop bench with the logic's latency of three periods added to the hand-over.
When the logic's LOCK_COUNT + 3 periods from the hand-over to LOCKED take longer than the MDLL decay,
they set the length instead. The deck runs at trtol 2, because at 3 it stopped with "timestep too
small" at ff, 437.5 MHz, while the logic held the pump off.

The rig runs the RTL of the logic, not a model of it. It builds gc_logic in a thin wrapper
(benches/gc_logic_cosim.sv, which is not part of rtl/ and is never synthesised) into a d_cosim
library in the run folder, `logic_build/gc_logic_cosim.so`, with ngspice's vlnggen script
(Verilator). It stops with an error when Verilator or vlnggen is missing, or when the build fails or
reports a warning. The wrapper has one input vector and one output vector, because vlnggen orders
separate ports its own way. d_cosim takes the nodes of a vector MSB first.

| vector | bits, MSB first | deck nodes |
|---|---|---|
| in[2:0] | REF (the logic's clock), RSTB (its rst_n), INWIN | REF, RSTB and INWIN through adc_bridge at VDD/2 |
| out[12:0] | INJ_EN, CP_EN, FORCE, RSTB, STATUS.LOCK, STATUS.STATE[3:0], BAND[3:0] | INJ_EN and CP_EN drive the divider and the pump; LFORCE, LRSTB, LLOCK, LS3–LS0 and LB3–LB0 are only read |

The adc_bridge and d_cosim delays are set to 1 ps, and the dac_bridge outputs have 20 ps edges like
the deck's sources, because the XSPICE default of 1 ns would move every edge.

Once the logic's reset synchroniser has released it, the wrapper writes BAND.PRESET with the band that
the bench's sweep chose and then CTRL with EN and BAND_PRESET, as a host would (doc/registers.md). From
there the logic runs its own start-up: RESET, BIAS for BIAS_SETTLE cycles, BAND_SEARCH with its RSTB
pulse, the FORCE settle and the preset band in place of the counts, then PLL_ACQ, where it enables the
pump at REF edge 77 after reset (logic_pll_start_edge). It hands over to MDLL mode after LOCK_COUNT
samples in a row of the transistor lock window's INWIN, taken at REF's rise through its two-flop
synchroniser, and reports LOCK after LOCK_COUNT more in MDLL_ACQ. DIV and the monitor's comparator stay
low, because the band is preset and the run ends before the self-test.

The deck's FORCE stays low and the divider's RSTB is the bench's reset pulse. The logic's FORCE and
RSTB are only read (LFORCE, LRSTB). With the pump off, VCTL keeps the preset while the logic runs BIAS
and BAND_SEARCH, and the feedback edges do not move with REF, as they would if the logic's RSTB pulse
at BAND_SEARCH entry restarted the divider at a REF edge. This lets settle_phase (pump off, four
feedback periods) place REF so that the edge at which the logic enables the pump leads the feedback
edge by a quarter ring period, the start that the loop bench's run 1 has with the
counter. The pump's leakage lowers VCTL by about 0.4 mV over the 77 periods at tt, so the feedback
period grows by up to 1.8 ps and the start lands later than aimed (settle_start_err_ps, the PFD-pin
error at the first edge of PLL mode). The logic's FORCE would hold VCTL at the bias's VMID, about 7 mV
below VDD/2 at tt, where the ring runs 1.6 % slow: in a design run with it (tt, 500 MHz, ce1be62) the
hand-over came at period 98 in place of 70, so run 1 keeps the bench's preset of VDD/2.

The rig counts run 1's periods (settle_reference_periods, settle_handover_cycle, settle_cycles) from
the REF edge at which the logic enabled the pump, and settle_handover_cycle is INJ_EN's rise. It adds
these figures:

| figure | meaning |
|---|---|
| logic_state, logic_locked, logic_band, logic_locked_cycle | run 1: the logic's STATUS.STATE and STATUS.LOCK at the end (5 and 1 in LOCKED), the band it drives, and the period of PLL mode at which LOCK rose (−1 if it did not) |
| logic_pll_start_edge, settle_pll_start_edge, settle_start_err_ps | the REF edge at which the logic enters PLL_ACQ, alone and in run 1, and the PFD-pin error at that edge in run 1 |

In its design runs the logic reached LOCKED (logic_state 5) at all three points:

| corner, fref | commit | pump enabled (REF edge) | hand-over (period) | LOCKED (period) | run 1 simulated |
|---|---|---|---|---|---|
| tt, 500 MHz | 8cd9e0c | 77 | 70 | 104 | 382 ns |
| ss, 562.5 MHz | 8cd9e0c | 77 | 82 | 116 | 349 ns |
| ff, 437.5 MHz | b09df29 | 77 | 74 | 108 | 440 ns |

The tt and ss runs were made at trtol 3, before the deck was lowered to trtol 2.

## model

The model bench measures each block of the loop at the corner in short decks of its own and then
runs the phase-domain model (model/) on that record for rj_ps, bw_mhz and lock_us. You can run it at
one corner while you work:

    signoff sim signoff/gerbera.toml model --corner ss --out build/sim-model

The decks run on three workers. The two band decks and the PFD deck start first, and the lock-window
deck takes the worker that the slow bands free. The beta probe is queued behind the tuning curve and
runs at VMID, and the injection decks scale the replaced edge it finds to the ring's period at their
VCTL. Once the curve gives the band and VCTL for 500 MHz, the two pull decks run side by side. The
ISF decks, the pump deck, |s|, the DC pump sweep, FORCE and the noise deck share the workers after
them.

| deck | circuit | simulated | max step |
|---|---|---|---|
| ring_bands_fast, ring_bands_slow | gc_bias, gc_ring, 8 bands each at VMID | 2 × 10.6 ns | 1.47 / 2.27 ps |
| ring_curve | the 500 MHz band at 9 VCTL levels | 11.8 ns | 2.08 ps |
| pfd_pulses | two gc_pfd, gc_lockwin, gc_cp, gc_bias, 17 REF edges 1 ns apart | 19 ns | 1 ps |
| pump | two gc_cp with their gc_bias, the recorded pulses a reference period (2 ns) apart | 36 ns | 1 ps |
| pump_dc | four gc_cp, DC sweep at 7 levels | op | — |
| beta_probe | gc_bias, gc_refbuf, gc_ring, gc_div8, injection off | 4.2 ns | 2 ps |
| pull_half, pull_full | the same, injection on, REF stepped | 24.8–24.9 ns, 16.9–18.8 ns | 2 ps |
| force | gc_bias, gc_cp, gc_lpf | 200 ns | 0.2 ns |
| lockwin | gc_lockwin, 41 pairs | 42 ns | 2 ps |
| supply_s | the ring, 10 mV at 100 MHz on VDD | 12.5 ns | 2.08 ps |
| isf, isf_clean | the ring with and without 20 kicks | 2 × 18.2 ns | 1 ps |
| noise_cell | one stage at 8 bias points | .noise | — |

The band decks, the curve and supply_s only measure frequency, so they take 80 steps a cycle of the
fastest frequency they are set for (8.5, 5.5 and 6.0 GHz), and each fails when its ring runs faster.
The PFD-pulse and pump decks keep 1 ps, because at 2 ps the pump's ss run stopped with "Timestep too
small" at its last time point and the pump figures at ff moved by up to 5 % (doc/failures.md M22). The
ISF decks keep 1 ps, because at 2 ps flicker_a read 3.2 times its 1 ps value at ss (M23).

### The pumps' charge

Each pump is measured as the net charge it moves in a reference period against the PFD's error
e = FB − REF at the pins, at both signs out past the lock window. The PFD deck makes the pulses with
gc_pfd itself: three pairs at FB = REF to start, then two pulses each with REF ahead by 15, 30 and
50 ps, two each with FB ahead by as much, and two pairs. The pump deck replays the recorded UP, UPB,
DN and DNB a reference period apart into a PLL pump and an MDLL pump, each held at the loop's VCTL.
The charge of a pulse is the pump's output current integrated over its reference period, and each
train gives its second pulse, because the first meets the pump's state from the train before. The
three pairs at the start are left out. At ss the PLL pump's pair charge fell from 0.94 to 0.20 fC
over them (doc/failures.md M26).

The model interpolates Q(e) between the seven points and continues it straight beyond the ends
(model.plant.pump_charge). The lock point e_lock is where Q rises through zero. The current at one sign
is the charge out to the lock window w on that side, I± = (Q(±w) − Q(0))/(±w). The MDLL step and
response use Q itself, and the bandwidth, the PLL margins and the MDLL window are read at I+ and at
I− and reported at the worse one. The bench prints each train's charge (charge_pll_up15_fc, ...,
charge_mdll_pair_fc), each pump's icp_*_up_ua and icp_*_dn_ua, their mean icp_*_ua, the lock point as
pair_offset_*_ps and a line a point with the charge beyond Q(0) as a % of Icp e.

The MDLL pump puts its charge on C1's node (mdll_share_into_vctl is 6e-5 or less), and VCTL follows
through R with the bypass across it (bypass_kohm), with tau = r_mdll C1 C2/(C1 + C2), 0.21 / 0.38 / 0.62 ns at ff / tt / ss. So
the ring sees less than the integrator's step in the period after a pulse, and VCTL read in its
window still lags. The model holds both (model.loop.mdll_kick, kick_tail), and the cold start's plant
puts the MDLL charge on C1's node too.

### The injection's pull

The injection pulls the ring's edge onto REF only while SEL is open, and SEL opens closer to the
replaced edge than it closes (at ss and 500 MHz, 34.5 ps before it and 70.9 ps after it). An error up
to the lock window passes the hand-over, so the pull is measured at both signs up to the lock window.
Each pull deck holds VCTL at the curve's value, runs REF at the ring's own rate / 8 and enables the
injection, then steps REF early by a share of the lock window and, three periods later, back by as
much (a late step). pull_half steps by half the lock window and then late by Tr/8, which gives beta
and delta as the model bench has always read them. pull_full steps by the whole lock window.

The first injected edge is the first REF edge a whole period after INJ_EN rises, and the steady state
is read at the edge after it (doc/failures.md M19). Each step's error e_0 and the error one period later
e_1 are read against the error just before the step.

| figure | meaning |
|---|---|
| pull_half_early_err_ps, pull_half_late_err_ps, pull_full_* | the step's error at the mux (own edge − REF) |
| pull_half_early_pull_ps, ... | the part of it that the first injection removed, e_0 − e_1 |
| beta_early, beta_late | pull / error of the half-window steps |
| pull_early_at_lockwin, pull_late_at_lockwin | pull / error of the lock-window steps |
| clip_early_ps, clip_late_ps | the largest error the injection removes on that side, lock-window pull / beta of its sign; 1000 where the lock-window step was pulled by beta, or whole, to within 0.5 ps |
| beta, inj_delta_ps | the Tr/8 late step: 1 − (e_1 − e_ss)/(e_0 − e_ss), and the injected path's offset |

The model's injection leaves r(e) = e − beta_early min(e, clip_early) of an error with REF early (e > 0)
and r(e) = e + beta_late min(−e, clip_late) with REF late (model.plant.injection_residual). The MDLL
step and response (model.loop) and the cold start's plant use it. The noise model keeps the one
strength beta.

### Cost

Every run prints each deck's wall and CPU seconds (`deck NAME: wall ... cpu ...`), bench_elapsed_s,
cost_cpu_s (the CPU seconds of its ngspice runs), cost_wall_s and cost_sim_ns. The CPU time comes
from the runner, because ngspice's own "Total analysis time" is wall time. On a loaded machine
compare cost_cpu_s, since wall times there follow the load.

The runs below were made with `signoff sim` at a load average of 4 to 8, beside other design runs.
The decks that did not change (pump, isf, isf_clean) took 0–6 % more CPU in the later runs.

| corner | code | cost_cpu_s | bench_elapsed_s | run |
|---|---|---|---|---|
| tt | 44bb20f | 489 | 183 | mc2-base-tt |
| tt | d3dd925 | 605 | 235 | mc2-m5-tt |
| ss | 44bb20f | 512 | 188 | mc2-base-ss |
| ss | d3dd925 | 678 | 254 | mc2-m5-ss |
| ff | 44bb20f | 533 | 217 | mc2-base-ff |
| ff | d3dd925 | 704 | 269 | mc2-m5-ff |
| tt | d947767 | 627 | 253 | m2_tt |
| ss | d947767 | 668 | 272 | m2_ss |
| ff | d947767 | 671 | 273 | m2_ff |

The two pull decks take 178 / 230 / 227 s of CPU at tt / ss / ff, where the beta deck that pull_half
took over cost 79 / 93 / 86 s. The lock-window and beta-probe decks at 2 ps saved 20 s at tt. The longest chain is now
the band decks, the curve and pull_half (24.9 ns). The bench is therefore slower than before, and its
budget of 8 minutes in the sign-off is not met (doc/failures.md M24).

On d947767 the PFD deck makes its 17 pulses 1 ns apart (19 ns, 85–103 s of CPU) and the pump deck
replays them a reference period apart (36 ns, 88–116 s), where the two took 92 s and 56 s for 19 and
20 ns before (model_check at ss on 091ec3f).

## model_check

model_check (`--check`) compares the whole transistor loop's answer to a reference phase step with
the model's (D11). It runs the band, curve, PFD, pump, lock-window, beta-probe and pull decks of the
model bench with the same functions, and then whole-IP decks at 500 MHz and a 2 ps max step: the probe,
then the lock point, then two step runs at once (simulated lengths from the sign-off run of 4fda049):

| deck | circuit | simulated | what it gives |
|---|---|---|---|
| top_probe | the whole IP at VMID, pump and injection off (the loop bench's fit run) | 3.8 ns | the whole IP's frequency against the ring alone's, and where its FBG edge falls |
| vctl_*b* | the loop bench's tuning curve of the band (gc_ring and gc_bias) | 9.4 ns | the curve the lock point's estimate comes from |
| lock_point | the loop bench's lock-point run at 500 MHz, VCTL and C1's node held at the estimate ± 3 mV | 17.5–17.6 ns | the MDLL lock point, where the pump's net charge a period is zero |
| step_early | the whole IP from the lock point, REF early by the lock window | 27.5–39.4 ns | the per-cycle error and VCTL |
| step_late | the whole IP from the lock point, REF late by the lock window | 27.5–39.4 ns | the per-cycle error and VCTL |

The lock point is found as the loop bench finds it at 500 MHz, from the loop's tuning curve of the band
scaled by the probe, so its decks (vctl_*b*, top_probe as fit_ip_*b*, lock_point) are the loop run's own and
a sign-off simulates each once for both benches (see "Cores and shared decks"). Each step run
starts as the loop bench's run 2. The pump is enabled from the start, and VCTL and C1's
node are held at the lock point with a 0.1 S conductance for two reference periods and released in
mid-period. One period later REF steps by the lock window. Early is the largest error the hand-over
admits, on the side where SEL's opening is tightest. Late makes the MDLL pump's DN side carry the
correction. Each step lasts two periods longer than the model with the corner's ring and filter and
the typical pump and injection needs to stay within 5 % of its peak, so that the run does not wait for
the pump and pull decks. For each step the model answers from the loop's state in the period before
it, with the measured pumps' charge, filter, curve and the pull at both signs, so the loop's own
settling is in both series. The two steps run at once, because one run with REF early and then, once
settled, late was the sign-off's last deck to end: 574 s of CPU for 53.5 ns at tt (design run of
331480f), while the two runs took 365 and 366 s for 31.5 ns each and the bench's elapsed time fell
from 807 to 605 s, for 170 s more CPU (design run of the split, same machine and load). The late step
read 11.73 % there against 12.47 % after the early step, and the early step the same 8.31 %.
step_err_pct is the worse of the two steps. tests/cases/step_<corner>_early.txt and
step_<corner>_late.txt record the transistor series of these runs (tests/make_step_case.py).

| figure | meaning |
|---|---|
| step_err_pct | the worse of step_err_early_pct and step_err_late_pct |
| step_err_early_pct, step_err_late_pct | for one step, the larger of its _e_pct and _v_pct: the worst \|model − transistors\| over the step's periods, as a % of the transistor series' own peak |
| step_early_delta_ps, step_late_delta_ps | REF's step (negative: early) |
| step_early_prev_err_ps, step_early_vctl_v, step_late_* | the error and VCTL in the period before the step |
| step_early_cycles_run, step_early_cycles_model, step_early_cycles_to_5pct, step_late_* | the run's periods after the step, those the model with the measured blocks needs, and those the transistor error took to stay within 5 % of its peak |
| lock_point_vctl_v, lock_point_err_ps, lock_point_sel_open_ps, lock_point_sel_close_ps | the lock point, the PFD-pin error there and SEL's half-supply points against the replaced edge |
| cost_whole_ip_wall_s, cost_whole_ip_sim_ns | the whole-IP decks |

The runs below were made on d947767 with `signoff sim`, one bench at a time beside other design runs.
Each row gives a step's error and VCTL parts.

| corner | REF early: error / VCTL | REF late: error / VCTL | step_err_pct | lock window | lock point | SEL open / close | bench_elapsed_s | cost_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 2.16 / 7.56 % | 3.03 / 12.40 % | 12.40 % | 33 ps | 0.3452 V | −57.8 / 56.9 ps | 705 | 1,137 |
| ss | 4.85 / 13.46 % | 2.03 / 13.37 % | 13.46 % | 45 ps | 0.3306 V | −34.5 / 70.9 ps | 621 | 1,078 |
| ff | 2.68 / 4.03 % | 4.89 / 12.66 % | 12.66 % | 27 ps | 0.3655 V | −70.2 / 46.5 ps | 862 | 1,315 |

In those runs, with both steps in one run, the step run was the longest deck, 435 / 501 / 629 s of CPU
at ss / tt / ff for 45.5 / 53.5 / 53.5 ns (9 / 11 / 11 periods after each step). In the first period after each step the model's VCTL is within
4.1 % (early) and 6.0 % (late) of the transistors' at ss, where the straight pump without the lag read 22.5 % above it (early, run mc_base_ss; doc/failures.md
M25). Before this change model_check stepped REF early only and took 1,095–1,268 s of CPU in the
sign-off run of c6c3b01 (924 s at ss in run mc_base_ss on 091ec3f, step deck 265 s for 27.5 ns).

## Cost

The budgets are the wall minutes of one run at its slowest point with the machine full: osc 8,
supply 10 and monitor 8. The figures below are `signoff sim` runs on this machine beside two other
design runs, before and after the changes of this issue. The sign-off run of 953c221 (8 runs at once)
ran osc at ss 125 °C in 773 s against 1,069 s here, so a time here is about 1.4 times that run's.

| bench | point | simulated a run | ngspice wall (cost_wall_s) | run |
|---|---|---|---|---|
| osc | ss 125 °C | 39.4 ns + drift 8.2 ns at 1 ps | 1,069 s (tuning 811, drift 258) | 9c3416b |
| osc | ss 125 °C | 26.9 ns + drift 5.6 ns at 2 ps, 0.15 ns band settling | 468 s (tuning 373, drift 95) | working tree before fca051b |
| osc | ff −40 °C | 28.9 ns + drift 8.1 ns at 2 ps | 703 s (tuning 531, drift 172) | fca051b |
| osc | ff −40 °C | as above, load average about 8 | 240 s (tuning 191, drift 49) | a55a53b |
| osc | ff −40 °C | tuning 14.5 ns at 3 ps beside 16.2 ns at 2 ps, drift 8.1 ns at 2 ps, load average about 6 | 257 s (tuning 91 and 116 side by side, drift 51), 167 s of wall time | e433c54 |
| supply | ss 437.5 MHz | band sweep 14.5 ns and control run 9.4 ns at 2 ps; two lock runs, two \|s\| runs of 3 ns, start phase 5.1 ns and ripple run 26.5 ns at 1 ps | 1,208 s | 9a37824 |
| supply | ss 562.5 MHz | as above, start phase 4.6 ns | 1,075 s | 9a37824 |
| monitor | ss | 6 × 7.5 ns at 1 ps, 36 × 14 trials of 0.35 ns at 2 ps | 557 s | 3a483bb |

In the sign-off run of 953c221 the same benches took 696–773 s (osc), 684–1,089 s (supply) and
930–1,075 s (monitor) a run. Each deck also pays for its operating point, a 2 ns pseudo-transient at
1 ps, which costs about as much as 2 ns of its transient.

The supply run at ss 437.5 MHz spent its time as follows: band sweep 209 s, control run 140 s, two lock
runs 160 s, two |s| runs 152 s, start phase 113 s and ripple run 435 s. The ripple run and the 1 ps
lock and |s| runs, which keep their 1 ps step, are 62 % of it, so the bench stays over its
budget (signoff/pending, `cost_supply`). At ss 562.5 MHz the same decks took 158, 101, 128, 151, 90 and
459 s.

| bench | point | figures of the run after the change |
|---|---|---|
| osc | ss 125 °C (0.15 ns band settling) | fmin 1.340, fmax 5.491 GHz, overlap 67.7 %, drift_margin_pct −0.47 % |
| osc | ff −40 °C | fmin 2.824, fmax 8.593 GHz, overlap 86.8 %, drift_margin_pct −8.13 % |
| supply | ss 437.5 MHz | pj_pp_ps 17.63, pj_rms_ps 3.87, s_ring 0.205, band 3, ring_err_pct −0.0037 |
| supply | ss 562.5 MHz | pj_pp_ps 11.22, pj_rms_ps 2.49, s_ring 0.096, band 1, ring_err_pct −0.0155 |
| monitor | ss | read_err_pct 0.25, no invalid read |

### Supply decks side by side

The supply bench now runs its two |s| runs beside the ripple run, and each lock run doubles as the
start phase (doc/failures.md C8). A run prints `bench_elapsed_s`, its wall time from start to end,
and each deck's wall and CPU seconds as it finishes. The runs below were made here at a load of 5 to 12
on 8 cores, and the CPU column is the sum over the run's ngspice processes.

| point | code | decks on the critical path | bench_elapsed_s | ngspice CPU |
|---|---|---|---|---|
| ss 437.5 MHz | a55a53b | all eight, one after another | 372 (sum of deck walls) | about 371 (wall, one core a deck) |
| ss 437.5 MHz | 6dd46be | band sweep 50, control run 37, lock runs 34 and 38, ripple run 135 | 295 | 345 |
| tt 562.5 MHz | a55a53b | all eight, one after another | 454 (sum of deck walls, load 11) | not recorded for the sweep and control run |
| tt 562.5 MHz | working tree before 6dd46be (\|s\| at 2 ps) | band sweep 56, control run 44, lock runs 35 and 35, ripple run 146 | 316 | 353 |
| ff 562.5 MHz | a55a53b | all nine, one after another | 483 (sum of deck walls) | 452 |
| ff 562.5 MHz | 6dd46be | band sweep 73, control run 45, three lock runs of 35, ripple run 147 | 372 | 424 |
| tt 437.5 MHz | 6dd46be | band sweep 57, control run 40, lock runs 38 and 38, ripple run 148 | 320 | 374 |
| ff 437.5 MHz | 6dd46be | band sweep 69, control run 44, lock runs 37 and 39, ripple run 142 | 330 | 384 |
| ss 562.5 MHz | 6dd46be | band sweep 53, control run 38, lock runs 34 and 34, ripple run 142 | 300 | 350 |

The ripple run is now 24.2 ns at 437.5 MHz and 24.7 ns at 562.5 MHz, and it is about half of the
critical path. The three points without an old run here gave pj_pp_ps 10.89 (tt 437.5 MHz), 5.10
(ff 437.5 MHz) and 11.22 (ss 562.5 MHz). Every figure of these runs equals the old run's except pj_pp_ps (17.6276 → 17.6240 at
ss 437.5 MHz, 7.5688 → 7.5689 at tt 562.5 MHz, unchanged at ff 562.5 MHz), pj_rms_ps (by 0.0011 ps
at most) and, in the tt 562.5 MHz run with its |s| runs at 2 ps, s_ring (0.07263 → 0.07330). That
shift is twice the spread from moving the measuring window, so the |s| runs keep 1 ps.

### Supply lock runs and operating points

The first lock correction now uses the curve's local slope, every operating point runs at 2 ps, and
REF may meet a ring edge from 2.0 ns (doc/failures.md C11). The runs below were made here at a load
of 5 to 12, and the same deck took up to a fifth more CPU at the higher loads (the ripple deck of
44bb20f at ff 562.5 MHz: 110 s in its run, 130 s in a pair at load 6 to 9). The old and new ff
562.5 MHz decks run in pairs at equal load summed to 471.5 and 372.8 s of CPU.

| point | decks | bench_elapsed_s | cost_cpu_s | pj_pp_ps |
|---|---|---|---|---|
| ff 562.5 MHz, 44bb20f | three lock runs, ripple run 24.72 ns | 307 | 366 | 10.929 |
| ff 562.5 MHz | two lock runs, ripple run 22.94 ns | 286 (load 7.5), 343 (load 11) | 341, 382 | 10.939 |
| ff 437.5 MHz | two lock runs, ripple run 24.21 ns | 345 | 411 | 5.143 |
| ss 437.5 MHz | two lock runs, ripple run 24.21 ns | 252 | 300 | 17.620 |
| ss 562.5 MHz | two lock runs, ripple run 22.94 ns | 238 | 288 | 11.235 |
| tt 562.5 MHz | two lock runs, ripple run 22.94 ns | 264 | 309 | 7.564 |

## char_cp

char_cp runs its 1.3 ns transient of 20 pumps at a 1 ps max step first, and every DC figure reads
the transient's first point, which is the operating point. The 2 mV window sweep follows. The 0.35 V
figures (row pll_icp) come from the window pair at its 0.35 V start. Gmin stepping uses a factor of
1000, because at ff each operating point of the pumps otherwise took about 3,200 iterations (C12).

## Characterisation decks and crossings

The decks that no row reads are listed in signoff/char.toml.in and run outside the sign-off run.
`make char` runs each of them at tt, ss and ff, two at a time, and then cp_mismatch at each corner
alone, because cp_mismatch runs two ngspice processes of its own. doc/characterisation.py then
writes every figure to doc/characterisation.md.

`make crossings` runs each block's shortest bench once at the four crossings of
signoff/crossings.toml.in, and doc/crossings.py writes every figure and every missed row to
doc/crossings.md. osc and supply run two ngspice processes each and monitor four, so they go one at a time in
one queue, followed by char_monitor and char_force. The other decks go one at a time in a second queue,
which keeps the run at three ngspice processes. osc and supply run at the crossing's own temperature,
and supply runs once at 437.5 MHz and once at 562.5 MHz (the runs supply-437.5e6 and supply-562.5e6).

A run that gives no figure is listed in the generated file with its reason, and the make target
then fails. The wall times below are from the run folders' file times, with the machine shared by
other design runs (load average 7 to 12 on 8 cores).

| deck | block | a run in `make char` (44bb20f) | a run in `make crossings` (8807c7a) |
|---|---|---|---|
| osc | ring, bias, taps and loads | sign-off bench | 161–222 s (cost_cpu_s 229–294) |
| monitor | duty-cycle monitor | sign-off bench | 166–245 s (cost_cpu_s 280–377) |
| supply | ring, bias, divider, doubler and output buffer under supply ripple | sign-off bench | not in that run |
| char_ring | ring and bias | 58–65 s | 69–111 s |
| char_cp | PLL-mode pump, FORCE, R bypass | sign-off bench | 70–193 s, and 1,189 s for the failed run at ss_cold (doc/failures.md X1) |
| char_cp_mdll | MDLL-mode pump | 87–105 s | 94–131 s |
| char_div8 | divider and select | 206–245 s | 240–287 s |
| char_pfd | PFD | 36–37 s | 37–43 s |
| char_lockwin | lock window | sign-off bench | 36–41 s |
| char_doubler | doubler and output buffer | 257–281 s | 224–237 s |
| char_monitor | ladder, averager, comparator | 233–407 s | 227–254 s |
| char_force | FORCE settling, gc_bias | 79–118 s | 79–95 s |
| cp_mismatch | pump balance over 8 seeds | 99–133 s (ff failed, doc/failures.md X2) | not run there |

`make crossings` on 8807c7a took 61 minutes from start to the record. The first queue ended 12
minutes before the second, so the four char_doubler runs were started by hand with the same make
rule in that time, two at once, and the second queue found them done. The longest single run was
char_cp at ss_cold, which spends about 20 minutes on three failed operating points.

## Head bias study

`benches/bias_study.py` is a design script outside the sign-off run. It runs the ring of four at band 7
with its VDD, VCTL and band sources at the seven corner and temperature points (tt at 25, −40 and 125 °C,
ss and ff at both ends), two plain ngspice decks at a time in `build/bias_study`. The head bias is an
ideal one (a 1-fin pmos_lvt diode at a current that you set, with a supply slope and, with
`--resistor-set`, scaled as 1/R) or, with `--bias FILE`, a gc_bias file. It prints the ring frequency
and s from VDD −/+ 2 % at VCTL 0.35 V, or the frequency at VCTL = VDD/2 under a 15 mV diode shift
(`--shift`) or under seeds of delvtrand N(0, 15 mV) on gc_bias (`--seeds N`). A seed whose ring makes
fewer than 7 rises in 3 ns, or whose deck finds no operating point, is listed by number. A deck costs
about 25 s of CPU (8 s for a single run).
