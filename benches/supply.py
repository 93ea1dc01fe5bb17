"""Supply jitter bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, figure, ring_freq  # noqa: E402
from measure.edges import bad_edges, crossings  # noqa: E402
from measure.jitter import tie_jitter  # noqa: E402

RIPPLE_V, RIPPLE_F, RIPPLE_AT = 10e-3, 100e6, 6e-9
START_AFTER = 2.5e-9   # the ripple keeps its phase to the first aligned REF edge after this
S_STEP = 0.02
# Lock runs, start phase and ripple run share one step, so the lock value is the ripple run's own ring's.
TIME_STEP = gcsim.TIME_STEP
# Every deck's operating point, a 2 ns pseudo-transient, takes this step as well. At 1 ps it cost about 5 s
# more a deck for the same VBP and ring frequency.
P1, N1 = gcsim.RIG_P1, gcsim.RIG_N1


def main():
    began = time.monotonic()
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref = args.fref
    run = gcsim.Runner(args)
    pool = ThreadPoolExecutor(max_workers=2)
    vdd, per = run.vdd, 1.0 / fref
    ring = [P1, N1]
    rig = partial(gcsim.rig, run, fref=fref)
    band, v0, ref_delay = gcsim.rig_lock(run, fref)

    # An edge before START_AFTER moves the ripple one REF period earlier with it, so the ripple meets REF
    # and the injections at the phases of a start from the first aligned edge after START_AFTER.
    early = per if ref_delay + 7.5e-12 <= START_AFTER else 0.0

    # run the ripple deck with the two |s| decks beside it
    # Injection starts at the first aligned REF edge and the ripple one REF period before RIPPLE_AT. The ripple
    # then meets the same REF edges and injections as a 6 ns start with injection from the second aligned edge.
    ripple_at = RIPPLE_AT - per - early
    stop = ripple_at + 2.05 / RIPPLE_F
    ripple = pool.submit(rig, band=band, vctl=v0, ref_delay=ref_delay, inj_at=ref_delay - per / 2,
                         ripple=(RIPPLE_V, RIPPLE_F, ripple_at), stop=stop, save=["v(CLKOUT)"], name="ripple",
                         step=TIME_STEP)
    free = [pool.submit(rig, band=band, vctl=v0, ref_delay=1e-9, vdd_scale=scale, stop=gcsim.VCTL_STOP,
                        save=ring, name=f"s_{k}") for k, scale in enumerate((1 - S_STEP, 1 + S_STEP))]

    # measure |s| of the free-running ring
    fs = [ring_freq(*job.result(), gcsim.VCTL_FROM, gcsim.VCTL_STOP, P1, N1) for job in free]
    s = (fs[1] - fs[0]) / np.mean(fs) / (2 * S_STEP)
    figure("s_ring", s)
    figure("abs_s_ring", abs(s))

    # count CLKOUT's bad edges under the ripple
    t, w = ripple.result()
    judged, period = ripple_at + 0.05 / RIPPLE_F, 1.0 / (16 * fref)
    bad = bad_edges(t, w["v(CLKOUT)"], vdd, period, start=judged)
    for edge in bad:
        print(f"CLKOUT {edge.kind} edge at {edge.time_s * 1e9:.4f} ns", flush=True)
    count = {kind: sum(edge.kind == kind for edge in bad) for kind in ("lost", "doubled", "runt")}
    for kind, n in count.items():
        figure(f"clkout_{kind}_edges", n)
    figure("clkout_bad_edges", len(bad))

    # measure CLKOUT's TIE under the ripple
    # A lost or doubled edge leaves no period to measure TIE against, so the jitter figures are left
    # out and the jitter rows fail for want of them.
    if count["lost"] or count["doubled"]:
        print(f"supply: pj_pp_ps and pj_rms_ps not measured: CLKOUT has {count['lost']} lost and "
              f"{count['doubled']} doubled edges from {judged * 1e9:.3f} ns", flush=True)
    else:
        clk = crossings(t, w["v(CLKOUT)"], vdd / 2, "rise")
        jit = tie_jitter(clk[clk >= judged], period=period)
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
