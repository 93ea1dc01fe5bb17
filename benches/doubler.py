#!/usr/bin/env python3
"""Doubler duty bench

Ring, div8, doubler and output buffer with VCTL held and injection on, CLKOUT into 15 fF and the whole
gc_monitor (SAMPLE high), as supply.py's rig. Seeds 1-8 put delvtrand N(0, 15 mV) on every transistor
of the cells except gc_bias. Each seed finds its own band and lock VCTL (tuning curves from the nominal
band at VMID, then lock runs to 0.02 %) and its REF start phase, because the mismatch moves the ring by
up to 12 %, far outside the injection's pull. A curve deck then steps TRIM through 16, 0 and 31, each
code held SETTLE and then one REF period, over which CLKOUT's duty is measured. The trim walk is
gc_qtrim's (model.qtrim.walk, which the logic bench holds to the RTL). Each read is a read deck of the
rig at that code, tracking for TRACK and then holding, followed by the monitor bench's SAR deck on the
held sample. The read deck also measures CLKOUT's duty over its last whole REF period before the hold.

The RTL dwells TRIM_DWELL = 8 REF cycles after a step. Here each read deck starts afresh at its code,
so no dwell is needed, and the curve deck's 0.5 ns settle covers the doubler's switched caps (behind
4 kOhm) and the injection realigning the ring. The averager cannot be started at the curve's level,
because ngspice's optran operating point ignores .ic, so it starts from that operating point (about
40 mV below its end value) and tracks for 8.5 ns. At ss 437.5 MHz VAVG was then within 0.11 mV
(0.016 % of VDD, a twentieth of a ladder step) of its value at 10 ns. Every read deck prints VAVG's
move over its last nanosecond.

Cost a run at gcsim.TIME_STEP (2 ps): the nominal band sweep (14.5 ns), then per seed one or two tuning
curves (9.4 ns each), one to three lock runs (4.6 ns each), the curve deck (about 12 ns) and one read
deck (8.8 ns) with its SAR deck (14 x 0.35 ns) for every code the walk reads, 3 ngspice at once.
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
TRACK = 8.5e-9
HOLD = 0.3e-9
WORKERS = 3
LADDER_MID = 64
AVG_SAVE = ["v(xmon.vavg)"] + [f"v(xmon.xavg.{n})" for n in dcm.AVG_NODES]


def monitor_lines(sample):
    """gc_monitor on CLKOUT: SAMPLE's source, the ladder at mid code, SWAP and CK low."""
    lines = [f"vsmp SAMPLE 0 {sample}", "vsw SWAP 0 0", "vck CK 0 0",
             "xmon CLKOUT SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK CMP VBC VDD 0 gc_monitor"]
    lines += [f"vd{bit} D{bit} 0 {'{vdd}' if LADDER_MID >> bit & 1 else 0}" for bit in range(7)]
    return lines


def period_duty(t, clk, vdd, begin, fref):
    """CLKOUT's duty (%) over the 16 output periods of one REF period from its first rise after `begin`."""
    out = 1.0 / (16 * fref)
    rises = crossings(t, clk, vdd / 2, "rise")
    rises = rises[rises >= begin]
    if not rises.size:
        raise BenchError(f"no CLKOUT rise after {begin:g} s")
    first = rises[0]
    got = measure_duty(t, clk, vdd=vdd, t_from=first - out / 4, t_to=first + 1.0 / fref + out / 4)
    if got.cycles_pct.size != 16:
        raise BenchError(f"{got.cycles_pct.size} CLKOUT periods in the REF period from {first:g} s, not 16")
    return got.mean_pct


def main():
    began = time.monotonic()
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref, corner = args.fref, os.environ.get("SIGNOFF_CORNER", "?")
    run = gcsim.Runner(args)
    vdd, per, out = run.vdd, 1.0 / fref, 1.0 / (16 * fref)
    run.slots = threading.Semaphore(WORKERS)
    print(f"# corner {corner}, fref {fref / 1e6:.1f} MHz, track {TRACK * 1e9:.2f} ns, settle {SETTLE * 1e9:.2f} ns", flush=True)

    # one cells file a seed, gc_bias left nominal
    # A mismatched gc_bias moves VBP and with it every band: at ss, seeds 1 and 2 left the fastest band at
    # 2.98 and 2.43 GHz at VMID, short of 8 fref, so no band search could lock them.
    net_text = Path(run.cells).read_text()
    names = {line.split()[1] for line in net_text.splitlines() if line.lower().startswith(".subckt")}
    mismatched = tuple(sorted(names - {"gc_bias"}))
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
        return {code: period_duty(t, w["v(CLKOUT)"], vdd, start + SETTLE, fref)
                for code, start in zip(CURVE_CODES, starts)}

    def read(seed, base, code):
        stop = TRACK + HOLD
        sample = f"pwl(0 {{vdd}} {TRACK:.6e} {{vdd}} {TRACK + 20e-12:.6e} 0)"
        name = f"read_s{seed}_c{code}"
        t, w = base(trim=code, extra=monitor_lines(sample), stop=stop, save=["v(CLKOUT)"] + AVG_SAVE,
                    name=name, cells=cells[seed])
        true = period_duty(t, w["v(CLKOUT)"], vdd, TRACK - per - 2 * out, fref)
        held = {"vavg": float(w["v(xmon.vavg)"][-1])}
        held.update({n: float(w[f"v(xmon.xavg.{n})"][-1]) for n in dcm.AVG_NODES})
        drift = abs(float(np.interp(TRACK, t, w["v(xmon.vavg)"]) - np.interp(TRACK - 1e-9, t, w["v(xmon.vavg)"])))
        code_a, code_b = dcm.sar(run, f"sar_s{seed}_c{code}", dcm.clock_source(true, 16 * fref, vdd), held, cells[seed],
                             f"seed {seed}, trim {code}, held from {name}")
        valid = 0 < code_a < 127 and 0 < code_b < 127
        return {"a": code_a, "b": code_b, "valid": valid, "true": true, "start": float(w["v(xmon.vavg)"][0]), "held": held["vavg"],
                "drift": drift}

    def seed_job(seed):
        band, vctl, ref_delay = gcsim.rig_lock(run, fref, cells[seed], prefix=f"s{seed}_", band=start_band)
        print(f"# seed {seed}: band {band}, VCTL {vctl:.4f} V, REF from {ref_delay * 1e9:.4f} ns", flush=True)
        base = partial(gcsim.rig, run, fref=fref, band=band, vctl=vctl, ref_delay=ref_delay, inj_at=ref_delay - per / 2,
                       step=gcsim.TIME_STEP)
        duties = curve(seed, base, ref_delay)
        print(f"# seed {seed} duty against trim code: " +
              ", ".join(f"{code} {duties[code]:.3f} %" for code in sorted(duties)), flush=True)
        reads = {}

        def monitor(code):
            if code not in reads:
                reads[code] = read(seed, base, code)
            r = reads[code]
            return r["a"] + r["b"], r["valid"]

        return duties, reads, walk(monitor)

    pool = ThreadPoolExecutor(len(SEEDS))
    try:
        results = dict(zip(SEEDS, pool.map(seed_job, SEEDS)))
    finally:
        pool.shutdown(cancel_futures=True)

    # per seed: raw duty, the walk's reads, the kept code and its duty
    raw_err, trim_err, invalid, drift = 0.0, 0.0, 0, 0.0
    low, high = [], []
    for seed, (duties, reads, done) in results.items():
        raw = duties[PKG.TRIM_MID]
        raw_err = max(raw_err, abs(raw - 50))
        low.append(duties[0] - raw)
        high.append(duties[31] - raw)
        for code in done.reads:
            r = reads[code]
            drift = max(drift, r["drift"])
            print(f"# seed {seed} read trim {code}: cA {r['a']} cB {r['b']} sum {r['a'] + r['b']} reads "
                  f"{dcm.read_pct(r['a'], r['b']):.3f} %, true {r['true']:.3f} %, VAVG from {r['start'] * 1e3:.2f} mV "
                  f"to {r['held'] * 1e3:.2f} mV, last ns {r['drift'] * 1e3:.3f} mV{'' if r['valid'] else ' INVALID'}")
        kept = reads[done.code]["true"]
        trim_err = max(trim_err, abs(kept - 50))
        invalid += int(done.invalid)
        print(f"seed {seed}: raw {raw:.3f} %, codes read {done.reads}, chosen {done.code}, duty there {kept:.3f} %"
              f"{' (walk stopped on an invalid read)' if done.invalid else ''}", flush=True)
    figure("trim_span_low_pct", max(low))
    figure("trim_span_high_pct", min(high))
    figure("read_drift_last_ns_mv", drift * 1e3)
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
