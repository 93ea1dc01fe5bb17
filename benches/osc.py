"""osc bench: the ring's tuning range with all its real loads, every band at both ends of the window.

Circuit: gc_bias, gc_ring, and on the taps everything the product hangs there: gc_div8 (CK = T4N,
CKQ = T2N, running, INJ_EN low: PLL mode), gc_pfd (FB = T4N), gc_lockwin, gc_doubler (I = T1,
Q = T3) with gc_outbuf and its 15 fF load. VCTL from an ideal source.

Cost: the corner's run, 1 ns + 16 bands x 2 control voltages x 1.2 ns = 39.4 ns of the ring and its
loads, and the drift check's of the (at most three) chosen bands, 1 ns + 6 x 1.2 ns = 8.2 ns;
max step 1 ps, trap; one run a corner and temperature (signoff's `at`).

Prints, from the ring's stage-1 differential crossings in the last 65 % of each step:
  f_b<k>_lo_ghz, f_b<k>_hi_ghz  band k at the window's low and high end (VDD_low = WINDOW, high = VDD - WINDOW)
  fmin_ghz      slowest band at the low end;  fmax_ghz  fastest band at the high end
  overlap_pct   least overlap of adjacent bands, as a share of the narrower band's span
  span_min_pct  least band span (f_hi / f_lo - 1)
  vctl_3g5_v, vctl_4g5_v  VCTL for 3.5 and 4.5 GHz in the band that holds each nearest its
                window's middle (straight line between the window ends)
  drift_margin_pct  second review, case 1: the bands chosen here for 3.5, 4.0 and 4.5 GHz, run again
                at the other temperature end and the other supply end (a second tuning run), keep
                each target this far inside their window (least of the three, % of the target)
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BANDS, WINDOW, BenchError, control, figure, ring_freq  # noqa: E402

STEP = 1.2e-9
START = 1.0e-9
TRIM_MID = 16
VDD_NOMINAL = 0.70      # the specification's supply; +-5 % are its ends
P1, N1 = "v(xring.o1p)", "v(xring.o1n)"


def tuning(run, name, vdd, header=None, bands=tuple(range(BANDS))):
    """The given bands (default every band) at both window ends: f[band, 0 = low end, 1 = high end] in Hz,
    at supply vdd; bands not run are NaN."""
    lo, hi = WINDOW, vdd - WINDOW
    steps = [(b, v) for b in bands for v in (lo, hi)]
    times = [t for t, _ in gcsim.staircase(steps, START, STEP)]
    stop = START + len(steps) * STEP
    lines = [f"vdd VDD 0 {vdd:.6f}", f"vrstb RSTB 0 pwl(0 0 100p 0 120p {vdd:.6f})", "vinj INJ_EN 0 0", "vrefg REFG 0 0"]
    lines += gcsim.sources(vdd, [(t, b) for t, (b, _) in zip(times, steps)], [(t, v) for t, (_, v) in zip(times, steps)], TRIM_MID)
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
        control(stop, name, [P1, N1]),
    ]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",), header=header)
    t, w = run.table(name, [P1, N1])
    f = np.full((BANDS, 2), np.nan)
    for k, (b, v) in enumerate(steps):
        f[b, int(v == hi)] = ring_freq(t, w, START + (k + 0.35) * STEP, START + (k + 1) * STEP, P1, N1)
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
    # only the chosen bands are run again (at most three, 8.2 ns against 39.4 ns for all sixteen)
    g = tuning(run, "drift", other_vdd, header=header, bands=tuple(sorted(set(chosen.values()))))
    margins = []
    for ghz, b in chosen.items():
        margins.append(min(g[b, 1] - ghz * 1e9, ghz * 1e9 - g[b, 0]) / (ghz * 1e9) * 100)
        figure(f"drift_{int(ghz * 10)}_band", b)
    figure("drift_margin_pct", min(margins))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"osc: {err}")
