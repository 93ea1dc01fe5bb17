#!/usr/bin/env python3
"""Doubler duty bench

Ring, div8, doubler and output buffer with VCTL held and injection on, CLKOUT into 15 fF and gc_monitor, as
supply.py's rig. Seeds 1-8 put delvtrand N(0, 15 mV) on every transistor, gc_bias's included, and every ring
stage, tap and divider flop gets a copy of its cell of its own, so that each instance draws its own offsets
(stage-to-stage mismatch is what skews I against Q). The other cells' draws alone move the ring by up to 12 %,
far outside the injection's pull, so each seed finds its own lock VCTL and REF start phase. At each seed the
free-running ring is also measured at the range's ends, band 0 at VCTL = VDD - WINDOW at ss and band 15 at
VCTL = WINDOW at ff, each in a short deck of its own. The band sweep and one tuning curve run once on the
nominal netlist. Each seed then runs lock runs from the nominal lock estimate: the first holds it and then a
level 3 % away, so the seed's own gain is known after one run, and later runs step VCTL by
the secant against the nominal curve until the ring is within 0.02 % of 8 fref (seed_lock). REF starts on the
first replaced edge after REF_FROM that is not the divider's first window after RSTB's release, and the curve
deck checks that REF's edge falls inside WIN.

A curve deck steps TRIM through 16, 0 and 31, each code held SETTLE and then one REF period, over which
CLKOUT's duty (crossings at VDD/2) and its mean level are measured. The trim walk is gc_qtrim's
(model.qtrim.walk, which the logic bench holds to the RTL), and each read that decides a step is the
monitor on transistors. The seed's simulated reads give its mean offset from the curve's mean level. A
read is left to the curve when the curve, moved by that offset, lies more than MARGIN_TIMES read errors
from the decision (cA + cB = 127). The read error is the larger of the monitor bench's read_err_pct and
the farthest simulated read from the moved curve. The two last reads of a walk are always simulated,
except at an end code where the walk stops on the sign of a read alone. A chain deck runs the codes that
the curve leaves open, from the first of them to the moved curve's crossing of the decision.
At each code TRIM steps while a switch holds the averager's four nodes at the curve's level for that code
(ngspice's optran ignores .ic), then the averager tracks CLKOUT for a REF period and TRACK_MORE, and
SAMPLE holds it for HOLD. The SAR deck of the monitor bench then converts the held sample in both
comparator orders with the whole monitor. The RTL dwells TRIM_DWELL = 8 REF cycles a code; the chain's
shorter track is enough because the averager starts within about 0.2 % of VDD of its end value, and every
read prints VAVG's move over its last 0.5 ns.

Cost a run at gcsim.TIME_STEP (2 ps): the nominal band sweep (14.5 ns) and tuning curve (9.4 ns), then per
seed a range deck at ss (0.85 ns) or ff (1.45 ns) after a 1 ns operating point, a two-level lock run (3.05 ns,
4.3 ns at ss) and one or two more (1.85 ns, 3.05 ns at ss), the curve deck (REF's start and 3 x 3.0 ns at
437.5 MHz), a chain (REF's start and 2.8-3.3 ns a code) and a SAR deck (14 x 0.35 ns) a simulated read, 3
ngspice at once. Every rig deck first pays its operating point, a pseudo-transient at 2 ps (OP_TIME,
RANGE_OP_TIME).
"""

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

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
CHAIN_MARGIN = 0         # codes past the curve's crossing in each read chain
MARGIN_TIMES = 3         # a read is left to the curve beyond this many read errors from the decision
# the monitor bench's read_err_pct at each corner, the least read error a margin is taken from
MONITOR_ERR_PCT = {"tt": 0.1562, "ss": 0.25, "ff": 0.25}
DECIDE_PCT = dcm.read_pct(PKG.DUTY_MID2, 0)   # the read at cA + cB = DUTY_MID2
CURVE_END_CODES = 16     # a read left to the curve keeps cA + cB this far from both end codes
LOCK_RUNS = 5
# Lock runs measure the ring over whole periods (gcsim.ring_freq) over LOCK_SPAN and end there, and every deck of a
# seed finds its operating point by an OP_TIME pseudo-transient. Against the settled ring (2.2-3.0 ns after a 2 ns
# operating point), lock runs of design runs at 437.5 MHz (the bench of 0c329d7, whole periods as in B8) read at
# 1.0-1.8 ns after a 1 ns operating point within 0.0057 % at tt (22 runs) and 0.0026 % at ff (24 runs), against
# the 0.02 % a lock needs, so REF may meet a replaced edge from 1.2 ns. At ss gc_bias's VBP settles slower: after
# a 2 ns operating point 1.0-1.8 ns read up to 0.098 % and 1.2-3.0 ns 0.021 % off (after 1 ns, 0.44 %), so ss
# keeps the 2 ns operating point, measures over 2.2-3.0 ns, and starts REF from 2.0 ns (gcsim.RIG_SETTLED). The
# first run then steps VCTL and measures the second level after 0.4 ns (the tuning curve leaves 0.36 ns) for 0.8 ns.
OP_TIME = {"tt": "1n", "ff": "1n", "ss": gcsim.OP_TIME}
LOCK_SPAN = {"tt": (1.0e-9, 1.8e-9), "ff": (1.0e-9, 1.8e-9), "ss": (2.2e-9, 3.0e-9)}
REF_FROM = {"tt": 1.2e-9, "ff": 1.2e-9, "ss": gcsim.RIG_SETTLED}
WORKERS = 3
# the range's ends each corner measures: its rows judge the fastest band's top at ss and the slowest band's bottom at ff
RANGE_ENDS = {"tt": (), "ss": ("top",), "ff": ("bottom",)}
# Range decks take a 1 ns operating point at every corner and measure from 0.4 ns, two periods or more at the
# slowest end. At ss, with benches/ring_cells/bias_replica.sp as gc_bias (b704660), band 0's top over 0.4-0.8 ns
# read within 0.014 % of the same seed over 2.2-3.0 ns, after a 1 or a 2 ns operating point.
RANGE_OP_TIME = "1n"
RANGE_SPAN = {"top": (0.4e-9, 0.8e-9), "bottom": (0.4e-9, 1.4e-9)}
LADDER_TAP = 0.30 + (64 + 0.5) * 0.4 / 128   # gc_dcm_ladder's VREF at code 64, a share of VDD
AVG_NODES = ["xmon.vavg"] + [f"xmon.xavg.{n}" for n in dcm.AVG_NODES]
AVG_SAVE = [f"v({node})" for node in AVG_NODES]


def monitor_lines(sample, preset=None):
    """gc_monitor's track path on CLKOUT as instance xmon: the averager (gc_dcm_avg) and, for a read, the
    comparator (gc_dcm_cmp) idle with SWAP and CK low. The read decks hold the averager's sample, which the
    SAR deck converts with the whole monitor (dcm.sar); while the averager tracks, the ladder only holds the
    comparator's other input, so an ideal source at the ladder's code-64 tap stands in for its 130
    transistors. The curve deck measures CLKOUT alone, which sees the averager's 25 kOhm input and nothing
    behind it, so it carries the averager only. sample: SAMPLE's source; preset: (level PWL, switch PWL)
    that hold the averager's four nodes at the level while the switch source is high, for a read."""
    if preset is None:
        lines = [".subckt dbl_mon_curve CLK SAMPLE VDD VSS",
                 "xavg CLK SAMPLE VAVG VDD VSS gc_dcm_avg",
                 ".ends dbl_mon_curve",
                 f"vsmp SAMPLE 0 {sample}",
                 "xmon CLKOUT SAMPLE VDD 0 dbl_mon_curve"]
        return lines
    lines = [".subckt dbl_mon_read CLK SAMPLE VREF SWAP CK OUT VBC VDD VSS",
             "xavg CLK SAMPLE VAVG VDD VSS gc_dcm_avg",
             "xcmp VAVG VREF SWAP CK OUT VBC VDD VSS gc_dcm_cmp",
             ".ends dbl_mon_read",
             f"vsmp SAMPLE 0 {sample}", "vsw SWAP 0 0", "vck CK 0 0",
             f"vref VREF 0 {{vdd*{LADDER_TAP:.7f}}}",
             "xmon CLKOUT SAMPLE VREF SWAP CK CMP VBC VDD 0 dbl_mon_read",
             f"vpre PRESET 0 {preset[0]}", f"vpresw PRESW 0 {preset[1]}",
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


def seed_lock(run, fref, cells, prefix, band, nominal, v_start, corner):
    """The held VCTL that puts a seed's free-running ring within 0.02 % of 8 fref in `band`, and its REF start
    phase, by lock runs alone, each measured over the corner's LOCK_SPAN. The first run holds the nominal lock
    estimate v_start and then steps to a level 3 % faster on the nominal curve (slower at the window's top),
    measured from 0.4 ns after the step for 0.8 ns, so the seed's own gain is known after one run. Every later
    run holds one level, on the line through the last two levels against the nominal curve's frequency (a
    secant that keeps the curve's bend). Returns (vctl, ref_delay, runs, how REF was placed), or None when a
    step leaves the control window or LOCK_RUNS do not lock."""
    vdd, target = run.vdd, 8 * fref
    fit = PchipInterpolator(nominal["levels"], nominal["f"])
    grid = np.linspace(gcsim.WINDOW, vdd - gcsim.WINDOW, 4001)
    along = fit(grid)

    def level_for(goal):
        return float(np.interp(goal, along, grid, left=np.nan, right=np.nan))

    save = [gcsim.RIG_P1, gcsim.RIG_N1, "v(xring.o4n)", "v(xring.o4p)", "v(WIN)"]
    (lock_from, lock_to), ref_from = LOCK_SPAN[corner], REF_FROM[corner]
    step_at = lock_to + 0.05e-9
    second_from, second_to = step_at + 0.4e-9, step_at + 1.2e-9
    vctl, tried = v_start, []
    for k in range(LOCK_RUNS):
        second = None
        if k == 0:
            second = level_for(1.03 * float(fit(vctl)))
            if np.isnan(second):
                second = level_for(0.97 * float(fit(vctl)))
        held = vctl if second is None else [(0.0, vctl), (step_at, vctl), (step_at + 20e-12, second)]
        stop = step_at if second is None else second_to + 0.05e-9
        t, w = gcsim.rig(run, fref=fref, band=band, vctl=held, ref_delay=1e-9, stop=stop, save=save,
                         name=f"{prefix}lockrun_{k}", step=gcsim.TIME_STEP, cells=cells, op_time=OP_TIME[corner])
        f = gcsim.ring_freq(t, w, lock_from, lock_to, gcsim.RIG_P1, gcsim.RIG_N1)
        print(f"# {prefix}lockrun_{k}: VCTL {vctl:.6f} V, ring {f / 1e9:.6f} GHz ({(f / target - 1) * 100:+.4f} %)",
              flush=True)
        if abs(f / target - 1) <= 2e-4:
            break
        tried.append((vctl, f))
        if second is not None:
            f2 = gcsim.ring_freq(t, w, second_from, second_to, gcsim.RIG_P1, gcsim.RIG_N1)
            print(f"# {prefix}lockrun_{k}: then VCTL {second:.6f} V, ring {f2 / 1e9:.6f} GHz "
                  f"({(f2 / target - 1) * 100:+.4f} %)", flush=True)
            tried.append((second, f2))
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (v1, f1), (v2, f2) = tried[-2:]
            gain = (f2 - f1) / float(fit(v2) - fit(v1))
            goal = float(fit(v2)) + (target - f2) / gain
        else:
            goal = target * float(fit(vctl)) / f
        vctl = level_for(goal)
        if not gcsim.WINDOW <= vctl <= vdd - gcsim.WINDOW:
            return None
    else:
        return None
    figure(f"{prefix}band", band)
    figure(f"{prefix}ring_err_pct", (f / target - 1) * 100)
    figure(f"{prefix}vctl_lock_v", vctl)
    figure(f"{prefix}lock_runs", k + 1)

    # place REF on the stage-1 B input's first replaced edge after ref_from, from the run's edges at the held
    # level (before the first run's step). An edge beyond them is counted on from the last one seen: eight ring
    # cycles a REF period, from the last B input crossing at the measured frequency, which the 0.02 % bounds to
    # 0.5 ps.
    held_to = step_at if k == 0 else t[-1]
    # The divider's first window after RSTB's release is left out: REF started there left the first REF period
    # 0.27 % of duty off the steady one at tt, and REF one window later did not (doc/failures.md B9).
    seen = gcsim.replaced_edges(t, w, vdd, 0.0)
    seen = seen[seen < held_to]
    replaced = seen[1:][seen[1:] >= ref_from]
    if replaced.size:
        edge, how = replaced[0], "on a replaced edge of the lock run"
    else:
        own = gcsim.diff_cross(t, w["v(xring.o4n)"], w["v(xring.o4p)"])
        own = own[own < held_to]
        if not seen.size:
            raise BenchError(f"{prefix}lockrun_{k}: no ring edge inside WIN")
        between = [int(np.count_nonzero((own > a) & (own <= b))) for a, b in zip(seen[:-1], seen[1:])]
        if any(n != 8 for n in between):
            raise BenchError(f"{prefix}lockrun_{k}: replaced edges {between} ring cycles apart, not 8")
        last = int(np.argmin(np.abs(own - seen[-1])))
        index = last + 8
        while (own[index] if index < own.size else own[-1] + (index - own.size + 1) / f) < ref_from:
            index += 8
        if index < own.size:
            edge, how = own[index], "on the lock run's edge in the WIN pulse open at its end"
        else:
            edge = own[-1] + (index - own.size + 1) / f
            how = f"{index - own.size + 1} ring cycles past the lock run's last B input edge"
    return vctl, edge - 7.5e-12, k + 1, how


def range_end(run, fref, cells, prefix, end, corner):
    """The seed's free-running ring at one end of the range, band 0 at VCTL = VDD - WINDOW ("top") or band 15 at
    VCTL = WINDOW ("bottom"), measured over whole periods in RANGE_SPAN: (band, VCTL, Hz)."""
    band, vctl = (0, run.vdd - gcsim.WINDOW) if end == "top" else (gcsim.BANDS - 1, gcsim.WINDOW)
    span_from, span_to = RANGE_SPAN[end]
    t, w = gcsim.rig(run, fref=fref, band=band, vctl=vctl, ref_delay=1e-9, stop=span_to + 0.05e-9,
                     save=[gcsim.RIG_P1, gcsim.RIG_N1], name=f"{prefix}range_{end}", step=gcsim.TIME_STEP, cells=cells,
                     op_time=RANGE_OP_TIME)
    f = gcsim.ring_freq(t, w, span_from, span_to, gcsim.RIG_P1, gcsim.RIG_N1)

    # check the step against the ring's frequency
    if f * gcsim.TIME_STEP * gcsim.RIG_STEPS_PER_CYCLE > 1:
        raise BenchError(f"{prefix}range_{end}: {f / 1e9:.3f} GHz gets fewer than {gcsim.RIG_STEPS_PER_CYCLE} steps "
                         f"a cycle at {gcsim.TIME_STEP:g} s")
    return band, vctl, f


class Undecided(Exception):
    """A read that the curve does not decide: the codes to simulate next."""

    def __init__(self, codes):
        super().__init__(codes)
        self.codes = codes


def main():
    began = time.monotonic()
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref, corner = args.fref, os.environ.get("SIGNOFF_CORNER", "?")
    run = gcsim.Runner(args)
    vdd, per, out = run.vdd, 1.0 / fref, 1.0 / (16 * fref)
    run.slots = threading.Semaphore(WORKERS)
    if corner not in MONITOR_ERR_PCT:
        raise BenchError(f"no monitor read error for corner {corner}")
    print(f"# corner {corner}, fref {fref / 1e6:.1f} MHz, settle {SETTLE * 1e9:.2f} ns, track "
          f"{(per + TRACK_MORE) * 1e9:.2f} ns, hold {HOLD * 1e9:.2f} ns a read", flush=True)

    # one cells file a seed, every cell drawn
    # Give each ring stage, tap and divider flop its own copy of its cell, so that each draws its own offsets.
    # gc_bias draws from a stream of its own, seeded as benches/bias_study.py --seeds seeds it, because drawn in
    # file order its lines would shift every other cell's draws away from those of the runs before it took any.
    net_text = gcsim.per_instance(Path(run.cells).read_text() + "\n" + (run.levels / "gc_ring.sp").read_text(),
                                  ("gc_ring", "gc_div8"))
    names = {line.split()[1] for line in net_text.splitlines() if line.lower().startswith(".subckt")}
    others = tuple(sorted(name for name in names if not name.startswith("gc_bias")))
    cells = {}
    for seed in SEEDS:
        text, devices = gcsim.with_mismatch(net_text, seed, SIGMA, cells=others)
        text, bias_devices = gcsim.with_mismatch(text, seed, SIGMA, cells=("gc_bias",))
        cells[seed] = run.dir / f"cells_seed{seed}.spice"
        cells[seed].write_text(text)
    print(f"# delvtrand N(0, {SIGMA * 1e3:.0f} mV) on {devices} transistors of {', '.join(others)} and {bias_devices} of "
          f"gc_bias, seeds {SEEDS}", flush=True)

    # the nominal band and its tuning curve, where each seed's lock runs start
    sweep, at_vctl, dwell = gcsim._rig_decks(run, fref, None)
    nominal = {}
    start_band, start_vctl, _ = gcsim.band_and_vctl(sweep, at_vctl, 8 * fref, vdd, gcsim.RIG_P1, gcsim.RIG_N1,
                                                     curve=nominal, band_dwell=dwell)

    def curve(seed, base, ref_delay):
        segment = SETTLE + per + 1.5 * out
        starts = [ref_delay + k * segment for k in range(len(CURVE_CODES))]
        steps = [(0.0 if k == 0 else starts[k], code) for k, code in enumerate(CURVE_CODES)]
        stop = starts[-1] + segment
        t, w = base(trim=steps, extra=monitor_lines("{vdd}"), stop=stop,
                    save=["v(CLKOUT)", "v(WIN)"], name=f"curve_s{seed}", cells=cells[seed])
        clk = w["v(CLKOUT)"]

        # check that REF's first edge falls inside a WIN pulse
        opens = crossings(t, w["v(WIN)"], vdd / 2, "rise")
        shuts = crossings(t, w["v(WIN)"], vdd / 2, "fall")
        edge = ref_delay + 7.5e-12
        inside = [(a, b) for a in opens for b in shuts[shuts > a][:1] if a <= edge <= b]
        if not inside:
            raise BenchError(f"curve_s{seed}: REF's first edge at {edge:g} s falls outside every WIN pulse")
        print(f"# seed {seed}: REF's first edge {(edge - inside[0][0]) * 1e12:.1f} ps after WIN opens and "
              f"{(inside[0][1] - edge) * 1e12:.1f} ps before it shuts", flush=True)
        return ({code: period_duty(t, clk, vdd, start + SETTLE, fref) for code, start in zip(CURVE_CODES, starts)},
                {code: period_level(t, clk, vdd, start + SETTLE, fref) for code, start in zip(CURVE_CODES, starts)})

    def chain(seed, base, ref_delay, codes, level, tag):
        """One deck through `codes`: at each, TRIM steps while the averager is preset to level(code) for SETTLE,
        then it tracks for a REF period and TRACK_MORE and holds for HOLD. Returns {code: read}."""
        track = per + TRACK_MORE
        segment = SETTLE + track + HOLD
        starts = [ref_delay + k * segment for k in range(len(codes))]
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
        # the range's ends at this seed
        range_hz = {}
        for end in RANGE_ENDS[corner]:
            end_band, end_vctl, range_hz[end] = range_end(run, fref, cells[seed], f"s{seed}_", end, corner)
            print(f"# seed {seed}: band {end_band} at VCTL {end_vctl:.3f} V, the range's {end}, runs at "
                  f"{range_hz[end] / 1e9:.4f} GHz", flush=True)

        band, locked = start_band, seed_lock(run, fref, cells[seed], f"s{seed}_", start_band, nominal, start_vctl, corner)
        op_time = OP_TIME[corner]
        if locked:
            vctl, ref_delay, runs, how = locked
            how = f"{runs} lock runs from the nominal curve, REF {how}"
        else:
            # out of the nominal band's window: tuning curves from the nominal band, as supply does, whose decks
            # take the 2 ns operating point, so this seed's decks keep it too (REF's phase follows it)
            band, vctl, ref_delay = gcsim.rig_lock(run, fref, cells[seed], prefix=f"s{seed}_", band=start_band)
            how, op_time = "tuning curves and lock runs (gcsim.rig_lock)", gcsim.OP_TIME
        print(f"# seed {seed}: band {band}, VCTL {vctl:.4f} V, REF from {ref_delay * 1e9:.4f} ns, {how}", flush=True)
        base = partial(gcsim.rig, run, fref=fref, band=band, vctl=vctl, ref_delay=ref_delay, inj_at=ref_delay - per / 2,
                       step=gcsim.TIME_STEP, op_time=op_time)
        duties, levels = curve(seed, base, ref_delay)
        print(f"# seed {seed} duty against trim code: " +
              ", ".join(f"{code} {duties[code]:.3f} % (level {levels[code]:.3f} %)" for code in sorted(duties)),
              flush=True)

        # averager preset: CLKOUT's mean level, linear in the code between the curve's codes
        known = sorted(levels)

        def level(code):
            return float(np.interp(code, known, [levels[c] for c in known]))

        top = (1 << PKG.TRIM_BITS) - 1
        reads, sar_done, tags = {}, {}, iter("abcdefghijklmnop")

        def offset():
            gaps = [dcm.read_pct(*sar_done[code]) - level(code) for code in sar_done]
            return float(np.mean(gaps)) if gaps else 0.0

        def read_error():
            return max((abs(dcm.read_pct(*sar_done[code]) - level(code) - offset()) for code in sar_done), default=0.0)

        def margin():
            return MARGIN_TIMES * max(read_error(), MONITOR_ERR_PCT[corner])

        def predicted(code):
            return level(code) + offset()

        def plan(code, up):
            """The chain from `code` along the walk's direction to CHAIN_MARGIN codes past the curve's crossing."""
            codes, past = [], 0
            while 0 <= code <= top and past <= CHAIN_MARGIN:
                if code not in reads:
                    codes.append(code)
                if (predicted(code) > DECIDE_PCT) == up:
                    past += 1
                code += 1 if up else -1
            return codes

        def sar_read(code):
            if code not in sar_done:
                r = reads[code]
                sar_done[code] = dcm.sar(run, f"sar_s{seed}_c{code}", dcm.clock_source(r["true"], 16 * fref, vdd),
                                         r["held"], cells[seed], f"seed {seed}, trim {code}, held from {r['from']}")
            code_a, code_b = sar_done[code]
            r = reads[code]
            r.update(a=code_a, b=code_b, valid=0 < code_a < 127 and 0 < code_b < 127)
            return code_a + code_b, r["valid"]

        # walk on simulated reads, and on the curve where it lies beyond the margin from the decision
        # The two last reads decide the kept code by their values, so they are simulated, except at an end
        # code where the walk stops on the sign of its read alone.
        while True:
            limit, shift, by_curve, asked, used = margin(), offset(), {}, [], {}

            def monitor(code):
                asked.append(code)
                if code in reads:
                    used[code] = sar_read(code)[0]
                    return sar_read(code)
                expect = level(code) + shift
                total = round(2 * ((expect - 30.0) / dcm.STEP_PCT - 1.0))
                far = abs(expect - DECIDE_PCT) > limit
                if far and CURVE_END_CODES <= total / 2 <= 127 - CURVE_END_CODES:
                    total = max(total, PKG.DUTY_MID2 + 1) if expect > DECIDE_PCT else min(total, PKG.DUTY_MID2 - 1)
                    by_curve[code] = (total, level(code), expect)
                    used[code] = total
                    return total, True
                up = expect < DECIDE_PCT if len(asked) == 1 else code > asked[-2]
                raise Undecided(plan(code, up))

            try:
                done = walk(monitor)
            except Undecided as need:
                reads.update(chain(seed, base, ref_delay, need.codes, level, next(tags)))
                continue
            ends = done.reads[-1] in (0, top) and done.code == done.reads[-1] and len(done.reads) > 1
            if ends and (used[done.reads[0]] > PKG.DUTY_MID2) == (used[done.reads[-1]] > PKG.DUTY_MID2):
                last = []
            else:
                last = [code for code in done.reads[-2:] if code not in reads]
            if last:
                reads.update(chain(seed, base, ref_delay, last, level, next(tags)))
                continue
            if margin() != limit or offset() != shift:
                continue
            return duties, reads, done, by_curve, limit, shift, range_hz

    pool = ThreadPoolExecutor(len(SEEDS))
    try:
        results = dict(zip(SEEDS, pool.map(seed_job, SEEDS)))
    finally:
        pool.shutdown(cancel_futures=True)

    # per seed: raw duty, the walk's reads, the kept code and its duty
    raw_err, trim_err, invalid, move, miss = 0.0, 0.0, 0, 0.0, 0.0
    low, high = [], []
    simulated, decided, worst_error, widest = 0, 0, 0.0, 0.0
    for seed, (duties, reads, done, by_curve, limit, shift, _) in results.items():
        raw = duties[PKG.TRIM_MID]
        raw_err = max(raw_err, abs(raw - 50))
        low.append(duties[0] - raw)
        high.append(duties[31] - raw)
        widest = max(widest, limit)
        for code in done.reads:
            if code in by_curve:
                decided += 1
                print(f"# seed {seed} read trim {code}: decided by the curve, level {by_curve[code][1]:.3f} % "
                      f"{shift:+.3f} % = {by_curve[code][2]:.3f} % against {DECIDE_PCT:.3f} %, margin {limit:.3f} %, "
                      f"cA + cB taken as {by_curve[code][0]}")
                continue
            r = reads[code]
            simulated += 1
            move = max(move, r["move"])
            miss = max(miss, abs(r["preset"] - r["held"]["vavg"] / vdd * 100))
            worst_error = max(worst_error, abs(dcm.read_pct(r["a"], r["b"]) - r["preset"] - shift))
            print(f"# seed {seed} read trim {code}: simulated, cA {r['a']} cB {r['b']} sum {r['a'] + r['b']} reads "
                  f"{dcm.read_pct(r['a'], r['b']):.3f} %, true {r['true']:.3f} %, level {r['area']:.3f} %, "
                  f"curve {r['preset']:.3f} %, held {r['held']['vavg'] / vdd * 100:.3f} %, last 0.5 ns "
                  f"{r['move'] * 1e3:.3f} mV ({r['from']}){'' if r['valid'] else ' INVALID'}")
        kept = reads[done.code]["true"] if done.code in reads else duties[done.code]
        trim_err = max(trim_err, abs(kept - 50))
        invalid += int(done.invalid)
        print(f"seed {seed}: raw {raw:.3f} %, codes read {done.reads} "
              f"(simulated {[c for c in done.reads if c not in by_curve]}, by the curve {sorted(by_curve)}, "
              f"reads {shift:+.3f} % from the curve, margin {limit:.3f} %), chosen {done.code}, duty there {kept:.3f} %"
              f"{' (walk stopped on an invalid read)' if done.invalid else ''}", flush=True)
    figure("trim_span_low_pct", max(low))
    figure("trim_span_high_pct", min(high))
    figure("read_move_last_half_ns_mv", move * 1e3)
    figure("read_preset_miss_pct", miss)
    figure("trim_invalid_walks", invalid)
    figure("reads_simulated", simulated)
    figure("reads_by_curve", decided)
    figure("read_curve_err_pct", worst_error)
    figure("curve_margin_pct", widest)
    figure("duty_raw_err_pct", raw_err)
    figure("duty_trim_err_pct", trim_err)

    # the range's ends over the seeds
    labels = {"top": "band0_top", "bottom": "band15_bottom"}
    for seed, result in results.items():
        range_hz = result[-1]
        print(f"seed {seed}: " + ", ".join(f"{labels[end]} {range_hz[end] / 1e9:.4f} GHz" for end in RANGE_ENDS[corner]),
              flush=True)
        for end in RANGE_ENDS[corner]:
            figure(f"s{seed}_{labels[end]}_ghz", range_hz[end] / 1e9)
    if "top" in RANGE_ENDS[corner]:
        figure("band0_top_min_ghz", min(result[-1]["top"] for result in results.values()) / 1e9)
    if "bottom" in RANGE_ENDS[corner]:
        figure("band15_bottom_max_ghz", max(result[-1]["bottom"] for result in results.values()) / 1e9)
    figure("range_cpu_s", sum(cpu for name, cpu in run.cpu.items() if "_range_" in name))
    figure("bench_elapsed_s", time.monotonic() - began)
    run.cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, OSError) as err:
        sys.exit(f"doubler: {err}")
