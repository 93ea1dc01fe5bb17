#!/usr/bin/env python3
"""Doubler duty bench

Ring, div8, doubler and output buffer with VCTL held and injection on, CLKOUT into 15 fF and the whole
gc_monitor, as supply.py's rig. Seeds 1-8 put delvtrand N(0, 15 mV) on every transistor except gc_bias's,
and every ring stage, tap and divider flop gets a copy of its cell of its own, so that each instance
draws its own offsets (stage-to-stage mismatch is what skews I against Q). Each seed finds its own band
and lock VCTL (tuning curve from the nominal band at VMID, then lock runs to 0.02 %) and its REF start
phase, because the mismatch moves the ring by up to 12 %, far outside the injection's pull.

A curve deck steps TRIM through 16, 0 and 31, each code held SETTLE and then one REF period, over which
CLKOUT's duty (crossings at VDD/2) and its mean level are measured. The trim walk is gc_qtrim's
(model.qtrim.walk, which the logic bench holds to the RTL), and each of its reads is the monitor on
transistors. One chain deck a seed runs the codes the walk is expected to read, from 16 to one code past
the curve's crossing of 50 %. At each code TRIM steps while a switch holds the averager's four nodes at
the curve's level for that code (ngspice's optran ignores .ic), then the averager tracks CLKOUT for a REF
period and TRACK_MORE, and SAMPLE holds it for HOLD. The SAR deck of the monitor bench then converts the
held sample in both comparator orders. A code the chain did not run gets a chain of its own. The RTL
dwells TRIM_DWELL = 8 REF cycles a code; the chain's shorter track is enough because the averager starts
within about 0.2 % of VDD of its end value, and every read prints VAVG's move over its last 0.5 ns.

Cost a run at gcsim.TIME_STEP (2 ps): the nominal band sweep (14.5 ns), then per seed one or two tuning
curves (9.4 ns each), one to three lock runs (4.1 ns each), the curve deck (about 10 ns), the chain
(2.4 ns and 2.8-3.3 ns a code) and a SAR deck (14 x 0.35 ns) a code read, 3 ngspice at once.
"""

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcm  # noqa: E402
import gcsim  # noqa: E402
from gcsim import BenchError, figure  # noqa: E402
from measure.duty import duty as measure_duty  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from model.pkg import PKG  # noqa: E402
from model.qtrim import walk  # noqa: E402

SEEDS = list(range(1, 9))
SIGMA = 0.015
CURVE_CODES = [PKG.TRIM_MID, 0, (1 << PKG.TRIM_BITS) - 1]
SETTLE = 0.5e-9
TRACK_MORE = 0.3e-9      # track past one REF period
HOLD = 0.2e-9
PRESET_R = 50            # preset switch on-resistance (ohm)
CHAIN_MARGIN = 1         # codes past the predicted crossing in each read chain
WORKERS = 3
LADDER_MID = 64
AVG_NODES = ["xmon.vavg"] + [f"xmon.xavg.{n}" for n in dcm.AVG_NODES]
AVG_SAVE = [f"v({node})" for node in AVG_NODES]


def monitor_lines(sample, preset=None):
    """gc_monitor on CLKOUT: SAMPLE's source, the ladder at mid code, SWAP and CK low. preset: (level PWL,
    switch PWL) that hold the averager's four nodes at the level while the switch source is high."""
    lines = [f"vsmp SAMPLE 0 {sample}", "vsw SWAP 0 0", "vck CK 0 0",
             "xmon CLKOUT SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK CMP VBC VDD 0 gc_monitor"]
    lines += [f"vd{bit} D{bit} 0 {'{vdd}' if LADDER_MID >> bit & 1 else 0}" for bit in range(7)]
    if preset:
        lines += [f"vpre PRESET 0 {preset[0]}", f"vpresw PRESW 0 {preset[1]}",
                  f".model preset_sw sw vt={{vdd/2}} vh=0 ron={PRESET_R} roff=1e12"]
        lines += [f"spre{k} PRESET {node} PRESW 0 preset_sw" for k, node in enumerate(AVG_NODES)]
    return lines


def period_window(t, clk, vdd, begin, fref):
    """The 16 CLKOUT periods of one REF period from CLKOUT's first rise after `begin`: (first rise, end)."""
    rises = crossings(t, clk, vdd / 2, "rise")
    rises = rises[rises >= begin]
    if not rises.size:
        raise BenchError(f"no CLKOUT rise after {begin:g} s")
    return rises[0], rises[0] + 1.0 / fref


def period_duty(t, clk, vdd, begin, fref):
    """CLKOUT's duty (%) over the 16 output periods of one REF period from its first rise after `begin`."""
    out = 1.0 / (16 * fref)
    first, _ = period_window(t, clk, vdd, begin, fref)
    got = measure_duty(t, clk, vdd=vdd, t_from=first - out / 4, t_to=first + 1.0 / fref + out / 4)
    if got.cycles_pct.size != 16:
        raise BenchError(f"{got.cycles_pct.size} CLKOUT periods in the REF period from {first:g} s, not 16")
    return got.mean_pct


def period_level(t, clk, vdd, begin, fref):
    """CLKOUT's mean level over the same REF period, in % of VDD (what the averager settles to)."""
    first, last = period_window(t, clk, vdd, begin, fref)
    inside = (t >= first) & (t <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points in the REF period from {first:g} s")
    return float(np.trapezoid(clk[inside], t[inside]) / (t[inside][-1] - t[inside][0]) / vdd * 100)


def main():
    began = time.monotonic()
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref, corner = args.fref, os.environ.get("SIGNOFF_CORNER", "?")
    run = gcsim.Runner(args)
    vdd, per, out = run.vdd, 1.0 / fref, 1.0 / (16 * fref)
    run.slots = threading.Semaphore(WORKERS)
    print(f"# corner {corner}, fref {fref / 1e6:.1f} MHz, settle {SETTLE * 1e9:.2f} ns, track "
          f"{(per + TRACK_MORE) * 1e9:.2f} ns, hold {HOLD * 1e9:.2f} ns a read", flush=True)

    # one cells file a seed, gc_bias left nominal
    # A mismatched gc_bias moves VBP and with it every band: at ss, seeds 1 and 2 left the fastest band at
    # 2.98 and 2.43 GHz at VMID, short of 8 fref, so no band search could lock them.
    # Give each ring stage, tap and divider flop its own copy of its cell, so that each draws its own offsets.
    net_text = gcsim.per_instance(Path(run.cells).read_text() + "\n" + (run.levels / "gc_ring.sp").read_text(),
                                  ("gc_ring", "gc_div8"))
    names = {line.split()[1] for line in net_text.splitlines() if line.lower().startswith(".subckt")}
    mismatched = tuple(sorted(name for name in names if not name.startswith("gc_bias")))
    cells = {}
    for seed in SEEDS:
        text, devices = gcsim.with_mismatch(net_text, seed, SIGMA, cells=mismatched)
        cells[seed] = run.dir / f"cells_seed{seed}.spice"
        cells[seed].write_text(text)
    print(f"# delvtrand N(0, {SIGMA * 1e3:.0f} mV) on {devices} transistors of {', '.join(mismatched)}, seeds {SEEDS}",
          flush=True)

    # the nominal band at VMID, where each seed's tuning curves start
    start_band = gcsim.rig_band(run, fref)

    def curve(seed, base, ref_delay):
        segment = SETTLE + per + 1.5 * out
        starts = [ref_delay + k * segment for k in range(len(CURVE_CODES))]
        steps = [(0.0 if k == 0 else starts[k], code) for k, code in enumerate(CURVE_CODES)]
        stop = starts[-1] + segment
        t, w = base(trim=steps, extra=monitor_lines("{vdd}"), stop=stop,
                    save=["v(CLKOUT)"], name=f"curve_s{seed}", cells=cells[seed])
        clk = w["v(CLKOUT)"]
        return ({code: period_duty(t, clk, vdd, start + SETTLE, fref) for code, start in zip(CURVE_CODES, starts)},
                {code: period_level(t, clk, vdd, start + SETTLE, fref) for code, start in zip(CURVE_CODES, starts)})

    def chain(seed, base, ref_delay, codes, level, tag):
        """One deck through `codes`: at each, TRIM steps while the averager is preset to level(code) for SETTLE,
        then it tracks for a REF period and TRACK_MORE and holds for HOLD. Returns {code: read}."""
        track = per + TRACK_MORE
        segment = SETTLE + track + HOLD
        starts = [ref_delay + per + k * segment for k in range(len(codes))]
        stop = starts[-1] + segment
        trim = [(0.0, codes[0])] + [(start, code) for start, code in zip(starts[1:], codes[1:])]
        preset = gcsim.pwl([(0.0, level(codes[0]) / 100 * vdd)] +
                           [(start, level(code) / 100 * vdd) for start, code in zip(starts[1:], codes[1:])])
        closed, sample = [(0.0, vdd)], [(0.0, vdd)]
        for k, start in enumerate(starts):
            if k:
                closed.append((start, vdd))
                sample.append((start, vdd))
            closed.append((start + SETTLE, 0.0))
            sample.append((start + SETTLE + track, 0.0))
        name = f"chain_s{seed}_{tag}"
        t, w = base(trim=trim, extra=monitor_lines(gcsim.pwl(sample), (preset, gcsim.pwl(closed))),
                    stop=stop, save=["v(CLKOUT)"] + AVG_SAVE, name=name, cells=cells[seed])
        out_reads = {}
        for code, start in zip(codes, starts):
            hold_end = start + segment - 10e-12
            held = {"vavg": float(np.interp(hold_end, t, w["v(xmon.vavg)"]))}
            held.update({n: float(np.interp(hold_end, t, w[f"v(xmon.xavg.{n})"])) for n in dcm.AVG_NODES})
            sampled = start + SETTLE + track
            vavg = w["v(xmon.vavg)"]
            move = abs(float(np.interp(sampled, t, vavg) - np.interp(sampled - 0.5e-9, t, vavg)))
            true = period_duty(t, w["v(CLKOUT)"], vdd, start + SETTLE, fref)
            area = period_level(t, w["v(CLKOUT)"], vdd, start + SETTLE, fref)
            out_reads[code] = {"held": held, "true": true, "area": area, "move": move,
                               "preset": level(code), "from": name}
        return out_reads

    def seed_job(seed):
        band, vctl, ref_delay = gcsim.rig_lock(run, fref, cells[seed], prefix=f"s{seed}_", band=start_band)
        print(f"# seed {seed}: band {band}, VCTL {vctl:.4f} V, REF from {ref_delay * 1e9:.4f} ns", flush=True)
        base = partial(gcsim.rig, run, fref=fref, band=band, vctl=vctl, ref_delay=ref_delay, inj_at=ref_delay - per / 2,
                       step=gcsim.TIME_STEP)
        duties, levels = curve(seed, base, ref_delay)
        print(f"# seed {seed} duty against trim code: " +
              ", ".join(f"{code} {duties[code]:.3f} % (level {levels[code]:.3f} %)" for code in sorted(duties)),
              flush=True)

        # averager preset: CLKOUT's mean level, linear in the code between the curve's codes
        known = sorted(levels)

        def level(code):
            return float(np.interp(code, known, [levels[c] for c in known]))

        # plan a chain from mid code to past the predicted crossing of 50 %
        up = levels[PKG.TRIM_MID] < 50
        top = (1 << PKG.TRIM_BITS) - 1
        side = [c for c in (range(PKG.TRIM_MID + 1, top + 1) if up else range(PKG.TRIM_MID - 1, -1, -1))]
        past = [c for c in side if (level(c) >= 50) == up]
        reach = side.index(past[0]) + 1 + CHAIN_MARGIN if past else len(side)
        reads = chain(seed, base, ref_delay, [PKG.TRIM_MID] + side[:reach], level, "a")
        extra = iter("bcdefgh")
        sar_done = {}

        def monitor(code):
            if code not in reads:
                step = 1 if code > PKG.TRIM_MID else -1
                more = list(range(code, top + 1 if step > 0 else -1, step))[:CHAIN_MARGIN + 1]
                reads.update(chain(seed, base, ref_delay, more, level, next(extra)))
            if code not in sar_done:
                r = reads[code]
                sar_done[code] = dcm.sar(run, f"sar_s{seed}_c{code}", dcm.clock_source(r["true"], 16 * fref, vdd),
                                         r["held"], cells[seed], f"seed {seed}, trim {code}, held from {r['from']}")
            code_a, code_b = sar_done[code]
            r = reads[code]
            r.update(a=code_a, b=code_b, valid=0 < code_a < 127 and 0 < code_b < 127)
            return code_a + code_b, r["valid"]

        return duties, reads, walk(monitor)

    pool = ThreadPoolExecutor(len(SEEDS))
    try:
        results = dict(zip(SEEDS, pool.map(seed_job, SEEDS)))
    finally:
        pool.shutdown(cancel_futures=True)

    # per seed: raw duty, the walk's reads, the kept code and its duty
    raw_err, trim_err, invalid, move, miss = 0.0, 0.0, 0, 0.0, 0.0
    low, high = [], []
    for seed, (duties, reads, done) in results.items():
        raw = duties[PKG.TRIM_MID]
        raw_err = max(raw_err, abs(raw - 50))
        low.append(duties[0] - raw)
        high.append(duties[31] - raw)
        for code in done.reads:
            r = reads[code]
            move = max(move, r["move"])
            miss = max(miss, abs(r["preset"] - r["held"]["vavg"] / vdd * 100))
            print(f"# seed {seed} read trim {code}: cA {r['a']} cB {r['b']} sum {r['a'] + r['b']} reads "
                  f"{dcm.read_pct(r['a'], r['b']):.3f} %, true {r['true']:.3f} %, level {r['area']:.3f} %, "
                  f"preset {r['preset']:.3f} %, held {r['held']['vavg'] / vdd * 100:.3f} %, last 0.5 ns "
                  f"{r['move'] * 1e3:.3f} mV ({r['from']}){'' if r['valid'] else ' INVALID'}")
        kept = reads[done.code]["true"]
        trim_err = max(trim_err, abs(kept - 50))
        invalid += int(done.invalid)
        print(f"seed {seed}: raw {raw:.3f} %, codes read {done.reads}, chosen {done.code}, duty there {kept:.3f} %"
              f"{' (walk stopped on an invalid read)' if done.invalid else ''}", flush=True)
    figure("trim_span_low_pct", max(low))
    figure("trim_span_high_pct", min(high))
    figure("read_move_last_half_ns_mv", move * 1e3)
    figure("read_preset_miss_pct", miss)
    figure("trim_invalid_walks", invalid)
    figure("duty_raw_err_pct", raw_err)
    figure("duty_trim_err_pct", trim_err)
    figure("bench_elapsed_s", time.monotonic() - began)
    run.cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, OSError) as err:
        sys.exit(f"doubler: {err}")
