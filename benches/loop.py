"""loop bench: gerbera_top in closed loop at one reference frequency, PLL mode then MDLL mode.

Cost: band sweep 16 x 1.2 ns + 1 ns of the ring alone; of the whole IP: control run 7 x 1.2 ns + 1 ns,
start-phase run about 7.5 ns, closed loop about 3.5 ns + 8 REF periods of PLL mode + 12 of MDLL mode
(43.5 ns at 500 MHz): about 60 ns of the whole IP a corner and reference frequency; max step 1 ps, trap; each deck's operating point by a
2 ns pseudo-transient. One run a corner and reference frequency.

The bench finds its own start, as the logic would, from short runs of the same circuit (D9):
 1. band: the ring alone (gc_ring and gc_bias) with VCTL at VMID; the band code steps 0..15, and the
    band whose ring frequency is nearest 8 fref is tried first (the band search's nearer-of-two rule);
 2. control voltage: the whole IP with the pump off and VCTL driven in 7 steps across the control
    window; the tuning curve gives the VCTL for 8 fref; outside the window, the next band;
 3. start phase: the closed-loop circuit from the same start (.ic on the filter at that VCTL), with
    the pump off, records when the gated feedback edge FBG reaches the PFD; the reference is then
    delayed so that its REFG edge meets it. The ring frequency of that run refines the VCTL (a
    secant step, up to three runs) until the ring is within 0.02 % of 8 fref: the MDLL's integral
    path moves the period by under 1 % of an error a cycle, so the bench starts where the loop would
    have settled and shows that it stays there.
Then the closed loop starts from that VCTL and phase (.ic on the filter) in PLL mode, the pump enabled
just after the first reference edge (as the logic enables it on entering acquisition), hands over to
MDLL mode (INJ_EN high), and is measured over its last 8 reference periods:
  align_ps            worst |t(ring edge at mux B) - t(REF edge at mux A)| at stage 1 (the row; D2)
  align_pfd_ps        the same at the PFD pins (REFG, FBG)
  ring_cycles_per_ref ring cycles between reference edges (8 when locked; D1)
  inj_period_diff_ps  worst |injected ring period - mean of the other seven| (D1)
  spur_dbc            worst sideband at f_out +- k fref, k = 1..7, of CLKOUT's edges
  halfrate_spur_dbc   k = 8 (f_out +- f_out/2)
  power_mw            mean VDD power of the whole IP
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, control, diff_cross, figure, nearest, ring_freq  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spur import ref_spur, whole_ref_periods  # noqa: E402

N_PLL, N_MDLL, N_MEAS = 8, 12, 8
START_AFTER = 2.5e-9   # the first aligned REF edge comes after the bias and pump have settled
START_TRIES, START_TOL = 3, 2e-4  # start-phase runs: refine VCTL until the ring is within 0.02 % of 8 fref
RST_RELEASE = 100e-12
TRIM_MID = 16          # doubler trim code before calibration


def top_deck(run, *, ref_delay, fref, band, vctl=None, cp_en=True, inj_at=None, stop, save, ic_vctl=None):
    """Sources, gerbera_top and its 15 fF clock-driver load; band is a code or a list of (time, code)."""
    vdd = run.vdd
    per = 1.0 / fref
    lines = [
        "vdd VDD 0 {vdd}",
        f"vref REF 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
        f"vrstb RSTB 0 pwl(0 0 {RST_RELEASE:.3e} 0 {RST_RELEASE + 20e-12:.3e} {{vdd}})",
    ]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines.append(f"vinj INJ_EN 0 pwl(0 0 {inj_at:.6e} 0 {inj_at + 20e-12:.6e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0")
    if cp_en is True:
        lines.append("vcpen CP_EN 0 {vdd}")
    elif cp_en:  # the time the pump is enabled
        lines.append(f"vcpen CP_EN 0 pwl(0 0 {cp_en:.6e} 0 {cp_en + 20e-12:.6e} {{vdd}})")
    else:
        lines.append("vcpen CP_EN 0 0")
    lines.append("vforce FORCE 0 0")
    lines += ["vsample SAMPLE 0 0", "vswap SWAP 0 0", "vcmpck CMPCK 0 0"] + [f"vd{k} D{k} 0 0" for k in range(7)]
    lines.append("xtop REF B0 B1 B2 B3 T0 T1 T2 T3 T4 INJ_EN CP_EN FORCE RSTB SAMPLE D0 D1 D2 D3 D4 D5 D6 "
                 "SWAP CMPCK CLKOUT DIV INWIN CMP VCTL VDD 0 gerbera_top")
    lines.append("cload CLKOUT 0 15f")
    # Start values: the ring's kick, and the slow nodes that the 2 ns pseudo-transient of the
    # operating point cannot settle (the filter's 10 pF, VMID's 100 k divider, the pump's replica
    # and dump nodes, which its amplifiers hold at VCTL).
    if vctl is not None:
        ic_vctl = vctl if isinstance(vctl, float) else vctl[0][1]
    elif ic_vctl is None:
        ic_vctl = vdd / 2
    ic = ["v(xtop.xring.o1p)={vdd}", "v(xtop.xring.o1n)=0", f"v(xtop.VMID)={vdd / 2:.6f}"]
    ic += [f"v({node})={ic_vctl:.6f}" for node in ("xtop.xcp.rep", "xtop.xcp.dump")]
    if vctl is None:
        ic += [f"v(VCTL)={ic_vctl:.6f}", f"v(xtop.xlpf.vz)={ic_vctl:.6f}"]
    lines.append(".ic " + " ".join(ic))
    lines.append(control(stop, "DECKNAME", save))
    return "\n".join(lines), save


def run_top(run, name, stop, **kw):
    body, save = top_deck(run, stop=stop, **kw)
    run.deck(name, body.replace("DECKNAME", name), stop)
    return run.table(name, save)


def main():
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref = args.fref
    run = gcsim.Runner(args)
    vdd, per = run.vdd, 1.0 / fref
    target = 8 * fref
    ring = ["v(xtop.xring.o1p)", "v(xtop.xring.o1n)"]

    # 1-2. band at VMID, then the control voltage for 8 fref
    def sweep(name, stop, steps):
        # The band sweep runs the ring alone (its taps isolate it from what hangs on them): it only
        # picks the band to try first; the control run on the whole IP decides.
        lines = ["vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}"]
        lines += gcsim.sources(vdd, steps, vdd / 2, TRIM_MID)
        lines += ["xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
                  "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
                  ".ic v(xring.o1p)={vdd} v(xring.o1n)=0", control(stop, name, ["v(xring.o1p)", "v(xring.o1n)"])]
        run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
        t, w = run.table(name, ["v(xring.o1p)", "v(xring.o1n)"])
        return t, {ring[0]: w["v(xring.o1p)"], ring[1]: w["v(xring.o1n)"]}

    def at_vctl(name, stop, band, steps):
        return run_top(run, name, stop, ref_delay=1e-9, fref=fref, band=band, vctl=steps, cp_en=False, save=ring)

    band, v0, slope = gcsim.band_and_vctl(sweep, at_vctl, target, vdd)

    # 3. start phase: the closed-loop circuit itself from the same start, pump off; the VCTL is
    # refined from the ring frequency it gives (the tuning curve is straight only between its points)
    probe = START_AFTER + 2 * per + 1e-9
    save = ring + ["v(REF)", "v(xtop.REFG)", "v(xtop.FBG)"]
    for k in range(START_TRIES):
        t, w = run_top(run, f"start_phase_{k}", probe, ref_delay=1e-9, fref=fref, band=band, cp_en=False, save=save,
                       ic_vctl=v0)
        f0 = ring_freq(t, w, START_AFTER, probe)
        if abs(f0 / target - 1) <= START_TOL or k == START_TRIES - 1:
            break
        v0 += (target - f0) / slope
    figure("start_ring_err_pct", (f0 / target - 1) * 100)
    figure("vctl_start_v", v0)
    ref_up = crossings(t, w["v(REF)"], vdd / 2, "rise")
    refg_up = crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise")
    fbg_up = crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise")
    if ref_up.size < 2 or refg_up.size < 2 or fbg_up.size < 2:
        raise BenchError("start phase: REF, REFG or FBG has too few edges")
    d_ref = refg_up[0] - (ref_up[0] - 10e-12)  # from the pulse's start (its delay) to REFG's crossing
    ref_delay = fbg_up[fbg_up > START_AFTER][0] - d_ref
    while ref_delay > START_AFTER + per:
        ref_delay -= per
    print(f"start: band {band} v0 {v0:.4f} V f0 {f0 / 1e9:.4f} GHz ref_delay {ref_delay * 1e12:.1f} ps", file=sys.stderr)

    # 4. closed loop: PLL mode, then MDLL mode
    inj_at = ref_delay + N_PLL * per - per / 4
    stop = ref_delay + (N_PLL + N_MDLL) * per
    save = ring + ["v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.REFP)", "v(xtop.REFN)", "v(xtop.REFG)",
                   "v(xtop.FBG)", "v(VCTL)", "v(CLKOUT)", "i(vdd)"]
    t, w = run_top(run, "closed_loop", stop, ref_delay=ref_delay, fref=fref, band=band, inj_at=inj_at, save=save, ic_vctl=v0,
                   cp_en=ref_delay + per / 8)
    meas_from = stop - N_MEAS * per
    refp = diff_cross(t, w["v(xtop.REFP)"], w["v(xtop.REFN)"])
    fbmux = diff_cross(t, w["v(xtop.xring.o4n)"], w["v(xtop.xring.o4p)"])
    refg = crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise")
    stage1 = diff_cross(t, w["v(xtop.xring.o1p)"], w["v(xtop.xring.o1n)"])
    window = refp[(refp >= meas_from - 1e-12) & (refp < stop - per / 2)]
    if window.size < N_MEAS - 1:
        raise BenchError(f"only {window.size} reference edges in the measured span")
    align = np.array([nearest(fbmux, r, per / 16) - r for r in window])
    align_pfd = np.array([nearest(fbg, r, per / 16) - r for r in refg[(refg >= meas_from) & (refg < stop - per / 2)]])
    cycles = np.array([np.sum((fbmux > a + per / 16) & (fbmux <= b + per / 16)) for a, b in zip(window[:-1], window[1:])])
    diffs = []
    for a, b in zip(window[:-1], window[1:]):
        ups = stage1[(stage1 > a - per / 16) & (stage1 <= b + per / 16)]
        if ups.size == 9:
            periods = np.diff(ups)
            diffs.append(periods[-1] - np.mean(periods[:-1]))  # the period that ends on the next injected edge
    clk = crossings(t, w["v(CLKOUT)"], vdd / 2, "rise")
    clk = clk[clk >= meas_from]
    sel = t >= meas_from
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd

    figure("align_ps", np.max(np.abs(align)) * 1e12)
    figure("align_mean_ps", np.mean(align) * 1e12)
    figure("align_pfd_ps", np.max(np.abs(align_pfd)) * 1e12)
    figure("ring_cycles_per_ref_min", cycles.min())
    figure("ring_cycles_per_ref_max", cycles.max())
    if not diffs:
        raise BenchError("no reference period holds exactly 8 ring periods at stage 1")
    figure("inj_period_diff_ps", np.max(np.abs(diffs)) * 1e12)
    figure("power_mw", power * 1e3)
    figure("vctl_v", float(np.mean(w["v(VCTL)"][sel])))
    figure("vctl_drift_mv", float(np.ptp(w["v(VCTL)"][sel])) * 1e3)
    _lock_trace(run, t, w, refp, fbmux, per)
    wall, sim = run.seconds["closed_loop"]
    figure("cost_whole_ip_s_per_20ns", wall / sim * 20e-9)
    run.cost()
    spurs = ref_spur(whole_ref_periods(clk, fref), fref)
    figure("spur_dbc", spurs.worst_dbc)
    figure("halfrate_spur_dbc", spurs.halfrate_dbc)


def _lock_trace(run, t, w, refp, fbmux, per):
    """lock_trace.txt: per reference edge, time, VCTL and alignment at the mux (for the lock plot)."""
    rows = []
    for r in refp:
        near = fbmux[np.abs(fbmux - r) <= per / 16]
        if near.size:
            rows.append((r, np.interp(r, t, w["v(VCTL)"]), (near[np.argmin(np.abs(near - r))] - r)))
    np.savetxt(run.dir / "lock_trace.txt", np.array(rows), header="generated by benches/loop.py: time_s vctl_v align_s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"loop: {err}")
