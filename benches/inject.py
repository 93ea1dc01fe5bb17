"""inject bench: the injection pattern at the MDLL lock point, without the loop's slow settling.

Circuit (transistors): gc_bias, gc_refbuf, gc_ring (muxes, cells, taps), gc_div8 and gc_pfd, INJ_EN
high, VCTL from an ideal source (no pump or filter); the PFD's FB gate carries FBG, REFG comes from
gc_refbuf's replica, each loaded by a twin of the other's flop pin (the PFD holds both flops).

Steps, at one corner and reference frequency:
 1. band and VCTL for 8 fref as the logic finds them (gcsim.band_and_vctl: the ring alone at VMID over
    the 16 bands, then the rig with VCTL stepped across the window);
 2. start phase: the rig with injection off finds the replaced edge (the ring's o4n - o4p rising edge
    inside WIN) and delays REF so that REFP/REFN cross there;
 3. MDLL runs with VCTL held: injection on from the second reference edge; the PFD error
    e = t(FBG) - t(REFG) (the loop's error) is read on the last reference period (it repeats every
    period: each injection restarts the ring on REF). A secant search on VCTL finds e = 0, the lock
    point that the loop's integrator settles to (up to SECANT_RUNS runs, |e| <= E_TOL);
 4. at that VCTL, the last reference period of the last run:
  pattern_ps   worst |stage-1 period - mean of the eight| over the eight stage-1 periods (o1p - o1n
               rising) of one reference period: the injection pattern that sets the reference spur
  align_ps     |t(ring's own edge at the mux B input, o4n - o4p) - t(REFP - REFN)| at the replaced edge
  align_pfd_ps |e| at the PFD pins, the residual of the search
  lock_search_converged  1 when |e| <= E_TOL at the end of the search, else 0 (then no figure here is
               the lock point's); mdll_settle_ps: |change of e over the last period| of the last run
  sel_open_ps, sel_close_ps  SEL's half-supply points against the replaced edge (o4n - o4p rising)
  selb_skew_ps |SELB's half-supply crossing - SEL's| at both edges
  vctl_lock_v, lock_search_runs, and the per-run (VCTL, e) on stderr

Cost: band sweep 20.2 ns of the ring alone; control run 7 ns, start phase about 5 ns, MDLL runs
about 2.5 ns + 3.5 reference periods each (at most SECANT_RUNS): 30-50 ns of the rig; max step 1 ps,
trap; each deck's operating point by a 2 ns pseudo-transient. Measured: 894 s at tt, 562.5 MHz (three
MDLL runs) with 6-8 runs sharing the machine's 8 cores, before the dwell was cut from 1.2 to 0.8 ns.
Without a point (SIGNOFF_FREF unset) the bench runs 562.5 MHz only, the end where the first landing's
disturbance was largest (design review R3); `--at fref=437.5e6` runs the other end.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, control, diff_cross, figure, nearest  # noqa: E402
from measure.edges import crossings  # noqa: E402

START_AFTER = 2.5e-9   # the first aligned REF edge comes after the bias has settled
VCTL_POINTS = 5        # control run: VCTL levels across the window (the MDLL runs refine the VCTL)
N_INJ = 3              # reference periods of an MDLL run after injection starts (the error repeats
                       # from the second injection on: each injection restarts the ring on REF)
SECANT_RUNS = 5
E_TOL = 0.3e-12        # |PFD error| at which the search stops
TRIM_MID = 16
P1, N1 = "v(xring.o1p)", "v(xring.o1n)"


def rig(run, *, fref, band, vctl, ref_delay, inj_at=None, stop, save, name):
    vdd, per = run.vdd, 1.0 / fref
    lines = [
        "vdd VDD 0 {vdd}",
        f"vref REF 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
        "vrstb RSTB 0 pwl(0 0 100p 0 120p {vdd})",
        f"vinj INJ_EN 0 pwl(0 0 {inj_at:.6e} 0 {inj_at + 20e-12:.6e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0",
    ]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines += [
        "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
        "xref REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD 0 gc_refbuf",
        "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
        "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
        "xpfd REFG T4N WIN UP UPB DN DNB FBG VDD 0 gc_pfd",
        "cup UP 0 1f", "cupb UPB 0 1f", "cdn DN 0 1f", "cdnb DNB 0 1f",
        ".ic v(xring.o1p)={vdd} v(xring.o1n)=0",
        control(stop, name, save),
    ]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    return run.table(name, save)


DEFAULT_FREF = 562.5e6


def pfd_errors(t, w, vdd, per, stop):
    """PFD error t(FBG) - t(REFG) at the last reference edge before `stop` and at the one before it."""
    refg = crossings(t, w["v(REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(FBG)"], vdd / 2, "rise")
    last = refg[refg > stop - per][0]
    prev = refg[refg < last - per / 2][-1]
    return nearest(fbg, last, per / 8) - last, nearest(fbg, prev, per / 8) - prev


def main():
    """At signoff's `at` point (SIGNOFF_FREF or --fref), or else at DEFAULT_FREF."""
    import os
    given = os.environ.get("SIGNOFF_FREF")
    if "--fref" in sys.argv:
        k = sys.argv.index("--fref")
        given = sys.argv[k + 1]
        del sys.argv[k:k + 2]
    args = gcsim.arguments(__doc__.split("\n")[0])
    run = gcsim.Runner(args)
    fref = float(given) if given else DEFAULT_FREF
    figure("fref_mhz", fref / 1e6)
    point(run, fref, "")
    run.cost()


def point(run, fref, tag):
    """Steps 1-4 at one reference frequency; prints the figures with `tag` appended, returns them."""
    vdd, per, target = run.vdd, 1.0 / fref, 8 * fref
    out = {}

    def fig(name, value):
        out[name] = value
        figure(name + tag, value)
    ring = [P1, N1]

    def sweep(name, stop, steps):
        return rig(run, fref=fref, band=steps, vctl=vdd / 2, ref_delay=1e-9, stop=stop, save=ring, name=name + tag)

    def at_vctl(name, stop, band, steps):
        return rig(run, fref=fref, band=band, vctl=steps, ref_delay=1e-9, stop=stop, save=ring, name=name + tag)

    # the band search's figures are named by point; its control run has fewer VCTL levels for this bench
    # only (the MDLL runs below refine the VCTL, so the tuning curve only has to bracket it). The band
    # dwell stays gcsim's: at 0.8 ns the slowest band at ss gave one crossing (inject, ss, 562.5 MHz).
    saved = gcsim.figure, gcsim.VCTL_POINTS
    gcsim.figure = lambda name, value, unit="": saved[0](name + tag, value)
    gcsim.VCTL_POINTS = VCTL_POINTS
    try:
        band, v0, slope = gcsim.band_and_vctl(sweep, at_vctl, target, vdd, P1, N1)
    finally:
        gcsim.figure, gcsim.VCTL_POINTS = saved

    # start phase: the replaced edge, injection off
    probe = START_AFTER + 2 * per + 0.5e-9
    save = ring + ["v(xring.o4n)", "v(xring.o4p)", "v(WIN)", "v(REF)", "v(REFP)", "v(REFN)"]
    t, w = rig(run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, stop=probe, save=save, name="start_phase" + tag)
    replaced = gcsim.replaced_edges(t, w, vdd, START_AFTER)
    if not replaced.size:
        raise BenchError("start phase: no ring edge inside WIN")
    ref_up = crossings(t, w["v(REF)"], vdd / 2, "rise")
    refp_up = diff_cross(t, w["v(REFP)"], w["v(REFN)"])
    d_ref = refp_up[refp_up > ref_up[0]][0] - (ref_up[0] - 10e-12)  # pulse start to REFP crossing
    ref_delay = replaced[0] - d_ref
    while ref_delay > START_AFTER + per:
        ref_delay -= per
    fig("refbuf_delay_ps", d_ref * 1e12)

    # MDLL runs with VCTL held: secant search for a zero PFD error
    save = ring + ["v(xring.o4n)", "v(xring.o4p)", "v(REFP)", "v(REFN)", "v(REFG)", "v(FBG)", "v(SEL)", "v(SELB)"]
    inj_at = ref_delay + per / 2
    stop = ref_delay + (1 + N_INJ) * per + per / 4
    dedv = -8.0 / target ** 2 * slope  # de/dV from the tuning curve: e = 8 T(V) - Tref

    def mdll(k, v):
        t, w = rig(run, fref=fref, band=band, vctl=float(v), ref_delay=ref_delay, inj_at=inj_at, stop=stop, save=save,
                   name=f"mdll_{k}{tag}")
        e, e_prev = pfd_errors(t, w, vdd, per, stop)
        settle.append(e - e_prev)
        print(f"inject: run {k} vctl {v:.6f} V pfd error {e * 1e12:+.3f} ps (one period earlier "
              f"{e_prev * 1e12:+.3f} ps)", file=sys.stderr)
        return e, t, w

    vs, es, settle = [v0], [], []
    e, t, w = mdll(0, v0)
    es.append(e)
    while abs(es[-1]) > E_TOL and len(vs) < SECANT_RUNS:
        if len(vs) == 1:
            v = vs[-1] - es[-1] / dedv
        else:
            v = vs[-1] - es[-1] * (vs[-1] - vs[-2]) / (es[-1] - es[-2])
        vs.append(v)
        e, t, w = mdll(len(vs) - 1, v)
        es.append(e)
    # a search that ends outside E_TOL, or a run whose error still moves from one period to the next,
    # has not found the lock point: the figures below are then not the lock point's, and say so
    fig("lock_search_converged", float(abs(es[-1]) <= E_TOL))
    fig("mdll_settle_ps", abs(settle[-1]) * 1e12)
    fig("lock_search_runs", len(vs))
    fig("vctl_lock_v", vs[-1])

    # the last reference period of the last run
    refp = diff_cross(t, w["v(REFP)"], w["v(REFN)"])
    fbmux = diff_cross(t, w["v(xring.o4n)"], w["v(xring.o4p)"])
    stage1 = diff_cross(t, w[P1], w[N1])
    a, b = refp[refp > inj_at + per][-2:]
    if b - a < 0.9 * per:
        raise BenchError("reference edges at the mux are not one period apart")
    ups = stage1[(stage1 > a - per / 16) & (stage1 <= b + per / 16)]
    if ups.size != 9:
        raise BenchError(f"{ups.size - 1} stage-1 periods in one reference period, not 8")
    periods = np.diff(ups)
    print("inject: stage-1 periods (ps) " + " ".join(f"{p * 1e12:.2f}" for p in periods), file=sys.stderr)
    own = nearest(fbmux, b, per / 16)
    sel_up = crossings(t, w["v(SEL)"], vdd / 2, "rise")
    sel_dn = crossings(t, w["v(SEL)"], vdd / 2, "fall")
    selb_dn = crossings(t, w["v(SELB)"], vdd / 2, "fall")
    selb_up = crossings(t, w["v(SELB)"], vdd / 2, "rise")
    so = nearest(sel_up, own, per / 16)
    sc = nearest(sel_dn, own, per / 16)
    fig("pattern_ps", np.max(np.abs(periods - periods.mean())) * 1e12)
    fig("ring_period_mean_ps", periods.mean() * 1e12)
    fig("align_ps", abs(own - b) * 1e12)
    fig("align_signed_ps", (own - b) * 1e12)
    fig("align_pfd_ps", abs(es[-1]) * 1e12)
    fig("sel_open_ps", (so - own) * 1e12)
    fig("sel_close_ps", (sc - own) * 1e12)
    fig("selb_skew_ps", max(abs(nearest(selb_dn, so, 30e-12) - so), abs(nearest(selb_up, sc, 30e-12) - sc)) * 1e12)
    fig("tr_quarter_ps", per / 32 * 1e12)
    return out


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"inject: {err}")
