"""Supply jitter bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, control, figure, ring_freq  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.jitter import tie_jitter  # noqa: E402

RIPPLE_V, RIPPLE_F, RIPPLE_AT = 10e-3, 100e6, 6e-9
START_AFTER = 2.5e-9   # the ripple keeps its phase to the first aligned REF edge after this
SETTLED = 2.0e-9       # VBP within 0.02 mV of its end value (ss 437.5 MHz): REF may meet a ring edge from here
S_STEP = 0.02
TRIM_MID = 16
FREQ_STEP = 2e-12       # band sweep and control run: they measure frequency
# Lock runs, start phase and ripple run share one step, so the lock value is the ripple run's own ring's.
TIME_STEP = gcsim.TIME_STEP
# Every deck's operating point, a 2 ns pseudo-transient, takes this step as well. At 1 ps it cost about 5 s
# more a deck for the same VBP and ring frequency.
STEPS_PER_CYCLE = 50
BAND_SETTLE = 0.25e-9
WINDOW_BAND0 = 0.3e-9
PERIOD_GROWTH = 0.13    # the slowest corner's period grows about 13 % a band code (ss 125 C)
P1, N1 = "v(xring.o1p)", "v(xring.o1n)"


def rig(run, *, fref, band, vctl, ref_delay, inj_at=None, ripple_at=None, vdd_scale=1.0, stop, save, name, step=1e-12):
    vdd, per = run.vdd, 1.0 / fref
    supply = (f"vdd VDD 0 sin({vdd * vdd_scale:.6f} {RIPPLE_V} {RIPPLE_F:.6e} {ripple_at:.6e})" if ripple_at
              else f"vdd VDD 0 {vdd * vdd_scale:.6f}")
    edge = 15e-12
    lines = [
        supply,
        f"vrefp REFP 0 pulse(0 {{vdd}} {ref_delay:.6e} {edge:.3e} {edge:.3e} {per / 2 - edge:.6e} {per:.6e})",
        f"vrefn REFN 0 pulse({{vdd}} 0 {ref_delay:.6e} {edge:.3e} {edge:.3e} {per / 2 - edge:.6e} {per:.6e})",
        f"vrstb RSTB 0 pwl(0 0 100p 0 120p {{vdd}})",
        f"vinj INJ_EN 0 pwl(0 0 {inj_at:.6e} 0 {inj_at + 20e-12:.6e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0",
    ]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines += [
        "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
        "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
        "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
        "xdbl T1P T1N T3P T3N T0 T1 T2 T3 T4 DBL VDD 0 gc_doubler",
        "xob DBL CLKOUT VDD 0 gc_outbuf",
        "cload CLKOUT 0 15f",
        ".ic v(xring.o1p)={vdd} v(xring.o1n)=0",
        control(stop, name, save, step, op_step=f"{TIME_STEP:.4e}"),
    ]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    wall, _ = run.seconds[name]
    print(f"deck {name}: wall {wall:6.1f} s, cpu {run.cpu[name]:6.1f} s, simulated {stop * 1e9:5.2f} ns", flush=True)
    return run.table(name, save)


def main():
    began = time.monotonic()
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref = args.fref
    run = gcsim.Runner(args)
    pool = ThreadPoolExecutor(max_workers=2)
    vdd, per, target = run.vdd, 1.0 / fref, 8 * fref
    ring = [P1, N1]

    def sweep(name, stop, steps):
        return rig(run, fref=fref, band=steps, vctl=vdd / 2, ref_delay=1e-9, stop=stop, save=ring, name=name, step=FREQ_STEP)

    def at_vctl(name, stop, band, steps):
        return rig(run, fref=fref, band=band, vctl=steps, ref_delay=1e-9, stop=stop, save=ring, name=name, step=FREQ_STEP)

    dwell = [(BAND_SETTLE, WINDOW_BAND0 * (1 + PERIOD_GROWTH * b)) for b in range(gcsim.BANDS)]
    curve = {}
    band, v0, slope = gcsim.band_and_vctl(sweep, at_vctl, target, vdd, P1, N1, curve=curve, band_dwell=dwell)

    # check the frequency decks' step against their fastest band
    fastest = max(curve["vmid_hz"].max(), curve["f"].max())
    if fastest * FREQ_STEP * STEPS_PER_CYCLE > 1:
        raise BenchError(f"{fastest / 1e9:.3f} GHz gets fewer than {STEPS_PER_CYCLE} steps a cycle at {FREQ_STEP:g} s")

    # refine the held VCTL until the free-running ring is within 0.02 % of 8 fref
    # Each lock run doubles as the start-phase deck at its VCTL, so the run that meets the tolerance also
    # places REF. The lock figure reads 1.2-3 ns only, and the longer stop leaves that span unchanged.
    # The first correction takes its slope from a parabola through the three curve levels nearest v0, and
    # later ones from the last two lock runs, because the curve's chord slope (its kvco figure) can be a
    # quarter low at the lock value and leave a third lock run.
    probe = SETTLED + per + 0.3e-9
    phase_save = ring + ["v(xring.o4n)", "v(xring.o4p)", "v(WIN)"]
    middle = min(max(int(np.argmin(np.abs(curve["levels"] - v0))), 1), gcsim.VCTL_POINTS - 2)
    near = slice(middle - 1, middle + 2)
    parabola = np.polyfit(curve["levels"][near], curve["f"][near], 2)
    local = float(np.polyval(np.polyder(parabola), v0))
    slope = local if local > 0 else slope
    tried = []
    for k in range(3):
        t, w = rig(run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, stop=probe, save=phase_save, name=f"lock_{k}",
                   step=TIME_STEP)
        f0 = ring_freq(t, w, gcsim.VCTL_FROM, gcsim.VCTL_STOP, P1, N1)
        if abs(f0 / target - 1) <= 2e-4:
            break
        tried.append((v0, f0))
        if len(tried) > 1:
            secant = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = secant if secant > 0 else slope
        v0 += (target - f0) / slope
    else:
        t, w = rig(run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, stop=probe, save=phase_save, name="start_phase",
                   step=TIME_STEP)
    figure("ring_err_pct", (f0 / target - 1) * 100)
    figure("vctl_lock_v", v0)

    # place REF on the stage-1 B input's (o4n - o4p) first replaced edge after SETTLED
    replaced = gcsim.replaced_edges(t, w, vdd, SETTLED)
    if not replaced.size:
        raise BenchError("start phase: no ring edge inside WIN")
    ref_delay = replaced[0] - 7.5e-12  # REFP/REFN cross half-way through their 15 ps edge
    while ref_delay > SETTLED + per:
        ref_delay -= per

    # An edge before START_AFTER moves the ripple one REF period earlier with it, so the ripple meets REF
    # and the injections at the phases of a start from the first aligned edge after START_AFTER.
    early = per if ref_delay + 7.5e-12 <= START_AFTER else 0.0

    # run the ripple deck with the two |s| decks beside it
    # Injection starts at the first aligned REF edge and the ripple one REF period before RIPPLE_AT. The ripple
    # then meets the same REF edges and injections as a 6 ns start with injection from the second aligned edge.
    ripple_at = RIPPLE_AT - per - early
    stop = ripple_at + 2.05 / RIPPLE_F
    ripple = pool.submit(rig, run, fref=fref, band=band, vctl=v0, ref_delay=ref_delay, inj_at=ref_delay - per / 2,
                         ripple_at=ripple_at, stop=stop, save=["v(CLKOUT)"], name="ripple", step=TIME_STEP)
    free = [pool.submit(rig, run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, vdd_scale=scale, stop=gcsim.VCTL_STOP,
                        save=ring, name=f"s_{k}") for k, scale in enumerate((1 - S_STEP, 1 + S_STEP))]

    # measure |s| of the free-running ring
    fs = [ring_freq(*job.result(), gcsim.VCTL_FROM, gcsim.VCTL_STOP, P1, N1) for job in free]
    s = (fs[1] - fs[0]) / np.mean(fs) / (2 * S_STEP)
    figure("s_ring", s)
    figure("abs_s_ring", abs(s))

    # measure CLKOUT's TIE under the ripple
    t, w = ripple.result()
    clk = crossings(t, w["v(CLKOUT)"], vdd / 2, "rise")
    clk = clk[clk >= ripple_at + 0.05 / RIPPLE_F]
    jit = tie_jitter(clk, period=1.0 / (16 * fref))
    figure("pj_pp_ps", jit.pkpk_s * 1e12)
    figure("pj_rms_ps", jit.rms_s * 1e12)
    pool.shutdown()
    figure("bench_elapsed_s", time.monotonic() - began)
    run.cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"supply: {err}")
