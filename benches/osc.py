"""Oscillator bench"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BANDS, WINDOW, BenchError, control, diff_cross, figure, ring_freq  # noqa: E402

START = 1.0e-9
# Started at the window's high end, the ring at ss -40 C needs 3 ns to settle (period within 0.1 %),
# against 1 ns at the low end, so the high-end deck waits longer.
START_HIGH = 2.75e-9
# After a VCTL step the period drifts for over a nanosecond, after a band step for 0.2-0.3 ns, so the
# tuning run holds VCTL in each of its two decks and the drift run steps it once.
BAND_SETTLE = 0.25e-9
VCTL_SETTLE = 1.2e-9
WINDOW_BAND0 = 0.3e-9
PERIOD_GROWTH = 0.13    # the slowest corner's period grows about 13 % a band code (ss 125 C: 253 to 749 ps)
MAX_STEP = 2e-12
# The low-end deck takes the same 2 ps step as the high end: at 3 ps the ff -40 C deck stopped with
# "Timestep too small" at gc_bias's ENB once the replica head bias landed (doc/failures.md F31).
LOW_END_STEP = 2e-12
STEPS_PER_CYCLE = 50
TRIM_MID = 16
VDD_NOMINAL = 0.70      # the specification's supply; +-5 % are its ends
P1, N1 = "v(xring.o1p)", "v(xring.o1n)"
# bias spread: the ring at band 7, VCTL = VDD/2, delvtrand N(0, 15 mV) on gc_bias alone
SPREAD_BAND = 7
SPREAD_SEEDS = range(1, 17)
SPREAD_SIGMA = 0.015
# Each deck takes a 1 ns operating point and reads 1.0-2.5 ns, all at a 2 ps step, so the window opens
# 2 ns after the bias starts. With bias_replica.sp run to 3 ns (seeds 0-3 at ff and ss -40 C, 0-1 at ss
# 125 C) this read within 0.002 % of a 2 ns operating point and any 0.5 ns from 0.5 ns on agreed to
# 0.011 %. A 2 ps step moved seeds 1-3's offsets by at most 0.003 % against 1 ps at ff -40 C. The
# slowest point, ss -40 C at 2.76 GHz, makes four periods in the window. The 17 decks took 96-134 s of
# CPU a run with the machine loaded (ss -40 C to ff -40 C), where one 4 ns deck at 1 ps took 18 s.
SPREAD_SETTLE = 1.0e-9
SPREAD_STOP = 2.5e-9
SPREAD_STEP = 2e-12
SPREAD_OP_TIME = "1n"
SPREAD_MIN_PERIODS = 2


def schedule(levels, start):
    """(began, settled from, end) of each (band, VCTL) level in turn, the first from time zero."""
    spans, t = [], start
    for k, (b, v) in enumerate(levels):
        settle = VCTL_SETTLE if k and v != levels[k - 1][1] else BAND_SETTLE
        end = t + settle + WINDOW_BAND0 * (1 + PERIOD_GROWTH * b)
        spans.append((t, t + settle, end))
        t = end
    return spans


def levels_deck(run, name, vdd, levels, header, step, start=START):
    """One deck through the given (band, VCTL) levels: the ring frequency of each level in Hz."""
    spans = schedule(levels, start)
    stop = spans[-1][2]
    times = [0.0] + [began for began, _, _ in spans[1:]]
    vctl = [(t, v) for t, (_, v) in zip(times, levels)]
    if len({v for _, v in levels}) == 1:
        vctl = float(levels[0][1])
    lines = [f"vdd VDD 0 {vdd:.6f}", f"vrstb RSTB 0 pwl(0 0 100p 0 120p {vdd:.6f})", "vinj INJ_EN 0 0", "vrefg REFG 0 0"]
    lines += gcsim.sources(vdd, [(t, b) for t, (b, _) in zip(times, levels)], vctl, TRIM_MID)
    lines += [
        "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
        "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
        "vrefp REFP 0 0", f"vrefn REFN 0 {vdd:.6f}",
        "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
        "xpfd REFG T4N WIN UP UPB DN DNB FBG VDD 0 gc_pfd",
        "xlw REFG FBG INWIN VDD 0 gc_lockwin",
        "xdbl T1P T1N T3P T3N T0 T1 T2 T3 T4 DBL VDD 0 gc_doubler",
        "xob DBL CLKOUT VDD 0 gc_outbuf",
        "cload CLKOUT 0 15f",
        f".ic v(xring.o1p)={vdd:.6f} v(xring.o1n)=0",
        control(stop, name, [P1, N1], step, usage=True),
    ]
    print(f"osc: {name} started, {len(levels)} levels, {stop * 1e9:.2f} ns at {step * 1e12:g} ps", file=sys.stderr, flush=True)
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",), header=header)
    t, w = run.table(name, [P1, N1])
    f = [ring_freq(t, w, settled, end, P1, N1) for _, settled, end in spans]

    # check the step against the deck's fastest band
    if max(f) * step * STEPS_PER_CYCLE > 1:
        raise BenchError(f"{name}: {max(f) / 1e9:.3f} GHz gets fewer than {STEPS_PER_CYCLE} steps a cycle at {step:g} s")
    print(f"osc: {name} done in {run.seconds[name][0]:.0f} s", file=sys.stderr, flush=True)
    return f


def tuning(run, name, vdd, header=None, bands=tuple(range(BANDS)), side_by_side=True):
    """The given bands (default every band) at both window ends: f[band, 0 = low end, 1 = high end] in Hz,
    at supply vdd; bands not run are NaN. The low end runs in band order, the high end in reverse.
    side_by_side: the two ends as two decks at once with VCTL held in each; otherwise one deck at 2 ps
    in which VCTL steps once (cheaper for a few bands, since each deck pays for its operating point)."""
    lo, hi = WINDOW, vdd - WINDOW
    low = [(b, lo) for b in bands]
    high = [(b, hi) for b in reversed(bands)]
    if side_by_side:
        with ThreadPoolExecutor(max_workers=2) as pool:
            low_run = pool.submit(levels_deck, run, f"{name}_lo", vdd, low, header, LOW_END_STEP)
            high_run = pool.submit(levels_deck, run, f"{name}_hi", vdd, high, header, MAX_STEP, START_HIGH)
            measured = low_run.result() + high_run.result()
    else:
        measured = levels_deck(run, name, vdd, low + high, header, MAX_STEP)
    f = np.full((BANDS, 2), np.nan)
    for (b, v), value in zip(low + high, measured):
        f[b, int(v == hi)] = value
    run_bands = list(bands)
    if np.any(f[run_bands, 1] <= f[run_bands, 0]):
        raise BenchError(f"{name}: a band's frequency does not rise across the control window")
    return f


def chosen_band(f, target, vdd):
    """The band the logic would settle in: the one whose VCTL for the target lies nearest the window's middle."""
    inside = [b for b in range(BANDS) if f[b, 0] <= target <= f[b, 1]]
    if not inside:
        return None
    mid = (WINDOW + vdd - WINDOW) / 2
    return min(inside, key=lambda b: abs(WINDOW + (target - f[b, 0]) / (f[b, 1] - f[b, 0]) * (vdd - 2 * WINDOW) - mid))


def main():
    args = gcsim.arguments(__doc__.split("\n")[0])
    run = gcsim.Runner(args)
    vdd = run.vdd
    lo, hi = WINDOW, vdd - WINDOW
    f = tuning(run, "tuning", vdd)
    for b in range(BANDS):
        figure(f"f_b{b}_lo_ghz", f[b, 0] / 1e9)
        figure(f"f_b{b}_hi_ghz", f[b, 1] / 1e9)
    figure("fmin_ghz", f[:, 0].min() / 1e9)
    figure("fmax_ghz", f[:, 1].max() / 1e9)
    span = f[:, 1] - f[:, 0]
    figure("span_min_pct", np.min(f[:, 1] / f[:, 0] - 1) * 100)
    order = np.argsort(f[:, 0])  # slowest band first, whatever the code order
    overlaps = [(min(f[a, 1], f[b, 1]) - max(f[a, 0], f[b, 0])) / min(span[a], span[b]) for a, b in zip(order[:-1], order[1:])]
    figure("overlap_pct", min(overlaps) * 100)
    for name, ghz in (("vctl_3g5_v", 3.5), ("vctl_4g5_v", 4.5)):
        b = chosen_band(f, ghz * 1e9, vdd)
        if b is None:
            print(f"note: {ghz} GHz lies in no band at this corner", file=sys.stderr)
            continue
        figure(name, lo + (ghz * 1e9 - f[b, 0]) / span[b] * (hi - lo))
    np.savetxt(run.dir / "tuning_curves.txt", np.column_stack([np.arange(BANDS), f / 1e9]),
               header=f"generated by benches/osc.py: band f_lo_ghz f_hi_ghz at vctl {lo:.3f} and {hi:.3f} V")
    drift(run, f, vdd)
    bias_spread(run, vdd)
    run.cost()


def drift(run, f, vdd):
    """Second review, case 1: a band chosen here must still hold the target inside its window after
    the drift to the other temperature end and the other supply end (-40 C with +5 %, 125 C with -5 %).
    Prints drift_margin_pct: the least distance of 3.5, 4.0 and 4.5 GHz from the chosen band's window
    ends after the drift, as a share of the target (negative: outside, the loop would lose lock)."""
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if temp not in (-40.0, 125.0):
        raise BenchError(f"the drift check needs the run at -40 or 125 C, not {temp}")
    other_temp, other_vdd = (125.0, VDD_NOMINAL * 0.95) if temp < 0 else (-40.0, VDD_NOMINAL * 1.05)
    text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {other_temp:g}", run.header.read_text())
    text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={other_vdd:.6f}", text)
    header = run.dir / "header_drift.spice"
    header.write_text(text)
    chosen = {}
    for ghz in (3.5, 4.0, 4.5):
        chosen[ghz] = chosen_band(f, ghz * 1e9, vdd)
        if chosen[ghz] is None:
            raise BenchError(f"{ghz} GHz lies in no band at this corner")
    # rerun only the chosen bands (at most three)
    g = tuning(run, "drift", other_vdd, header=header, bands=tuple(sorted(set(chosen.values()))), side_by_side=False)
    margins = []
    for ghz, b in chosen.items():
        margins.append(min(g[b, 1] - ghz * 1e9, ghz * 1e9 - g[b, 0]) / (ghz * 1e9) * 100)
        figure(f"drift_{int(ghz * 10)}_band", b)
    figure("drift_margin_pct", min(margins))


def bias_spread(run, vdd, seeds=SPREAD_SEEDS, stop=SPREAD_STOP, step=SPREAD_STEP, settle=SPREAD_SETTLE):
    """Design review R33: the ring at a fixed band and VCTL with delvtrand drawn on gc_bias alone, seed by seed,
    against the nominal netlist. Prints bias_spread_pct (the largest |offset|) and its signed ends."""
    nominal_text = Path(run.cells).read_text()
    cells = {}
    for seed in seeds:
        text, devices = gcsim.with_mismatch(nominal_text, seed, SPREAD_SIGMA, cells=("gc_bias",))
        cells[seed] = run.dir / f"cells_bias_seed{seed}.spice"
        cells[seed].write_text(text)
    print(f"osc: bias spread, {devices} gc_bias devices drawn N(0, {SPREAD_SIGMA * 1e3:g} mV) at seeds "
          f"{seeds[0]}-{seeds[-1]}, band {SPREAD_BAND}, VCTL {vdd / 2:.4f} V", file=sys.stderr, flush=True)

    # nominal and seeds, two decks at once
    def one(seed):
        name = "spread_nominal" if seed is None else f"spread_seed{seed}"
        t, w = spread_deck(run, name, vdd, None if seed is None else cells[seed], stop, step)
        inside = (t >= settle) & (t <= stop)
        return settled_freq(t, w, settle, stop), float(np.mean(w["v(VBP)"][inside]))

    # Cancel the decks not yet started when one fails, because the bench fails with it.
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        measured, vbp = zip(*pool.map(one, [None, *seeds]))
    finally:
        pool.shutdown(cancel_futures=True)
    nominal, moved = measured[0], measured[1:]
    if nominal is None:
        raise BenchError(f"spread_nominal: the ring makes fewer than {SPREAD_MIN_PERIODS} periods in "
                         f"{settle * 1e9:g}-{stop * 1e9:g} ns")
    if max(f for f in measured if f is not None) * step * STEPS_PER_CYCLE > 1:
        raise BenchError(f"spread: the fastest seed gets fewer than {STEPS_PER_CYCLE} steps a cycle at {step:g} s")

    # one line a seed
    offsets = spread_offsets(nominal, moved)
    print(f"osc: spread nominal {nominal / 1e9:.4f} GHz, VBP {vbp[0]:.4f} V", file=sys.stderr, flush=True)
    for seed, f, offset, level in zip(seeds, moved, offsets, vbp[1:]):
        if f is None:
            print(f"osc: spread seed {seed}: stopped or fewer than {SPREAD_MIN_PERIODS} periods in "
                  f"{settle * 1e9:g}-{stop * 1e9:g} ns, counted as {offset:+.2f} %, VBP {level:.4f} V",
                  file=sys.stderr, flush=True)
        else:
            print(f"osc: spread seed {seed}: {f / 1e9:.4f} GHz, {offset:+.2f} %, VBP {level:.4f} V",
                  file=sys.stderr, flush=True)
    figure("bias_spread_pct", max(abs(x) for x in offsets))
    figure("bias_spread_min_pct", min(offsets))
    figure("bias_spread_max_pct", max(offsets))
    return nominal, moved


def spread_deck(run, name, vdd, cells=None, stop=SPREAD_STOP, step=SPREAD_STEP, op_step=SPREAD_STEP, op_time=SPREAD_OP_TIME):
    """The ring of four with gc_bias alone at band SPREAD_BAND and VCTL = VDD/2: (t, {vector: values})."""
    lines = [f"vdd VDD 0 {vdd:.6f}", "vrefp REFP 0 0", f"vrefn REFN 0 {vdd:.6f}", "vsel SEL 0 0", f"vselb SELB 0 {vdd:.6f}"]
    lines += gcsim.sources(vdd, SPREAD_BAND, vdd / 2, TRIM_MID)
    lines += [
        "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
        "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
        *(f"cl{k}{side} T{k}{side.upper()} 0 0.5f" for k in range(1, 5) for side in "pn"),
        f".ic v(xring.o1p)={vdd:.6f} v(xring.o1n)=0",
        control(stop, name, [P1, N1, "v(VBP)"], step, op_step=f"{op_step:.4e}", op_time=op_time),
    ]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",), cells=cells)
    return run.table(name, [P1, N1, "v(VBP)"])


def settled_freq(t, w, settle, stop):
    """The ring's frequency over [settle, stop] in Hz, or None where it makes fewer than SPREAD_MIN_PERIODS periods."""
    both = diff_cross(t, w[P1], w[N1], "both")
    if np.count_nonzero((both >= settle) & (both <= stop)) < 2 * SPREAD_MIN_PERIODS + 1:
        return None
    return ring_freq(t, w, settle, stop, P1, N1)


def spread_offsets(nominal, seeds):
    """Each seed's offset from the nominal frequency in %, a stopped seed (None) as -100."""
    return [-100.0 if f is None else (f / nominal - 1) * 100 for f in seeds]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"osc: {err}")
