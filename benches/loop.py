"""loop bench: the specification's two runs at one corner and reference frequency (design review R2, R14).

Run 1, the settling run (figures settle_*): the ring and the divider behavioural (spice/behavioural/
gc_ring.sp, gc_div8.sp, same ports), fitted by this bench at this corner to short transistor runs of the
ring; gc_bias, gc_refbuf, gc_pfd, gc_cp, gc_lpf and gc_lockwin on transistors. It starts from preset
codes, as the logic leaves them after its band search: the band the search picks (the band nearest
8 fref at VMID, stepped while 8 fref lies outside its control window, as the search's timeout does)
and VCTL at VMID, with the reference edge a quarter ring period (Tr/4) ahead of the feedback edge. PLL
mode pulls frequency and phase; the hand-over is the logic's (spice/behavioural/gc_handover.sp): INJ_EN
rises after LOCK_COUNT reference cycles in a row with INWIN high (LOCK_COUNT from rtl/gc_pkg.sv when the
branch has it, else 32; printed as settle_lock_count, and settle_lock_count_from_pkg says which); then
MDLL mode settles. The run has a fixed length and never stops early; it prints, per reference period,
the error at the mux inputs (the ring's own edge at mux B minus REF at mux A) and at the PFD pins, and
  settle_handover_cycle      reference period at which INJ_EN rose (counted from the first REF edge)
  settle_err_after_<k>_ps    the PFD-pin error k = 0..7 periods after the hand-over (a sign change from
                             cycle to cycle shows R's kick, design review R10)
  settle_g                   MDLL gain a cycle, from the decay of that error after the hand-over
                             (least squares of e[k+1] - e_inf = (1 - g)(e[k] - e_inf)); settle_g_measurable
                             is 0 when the error never left +-0.3 ps (no decay to measure), and g is not printed
  settle_cycles              reference periods from the first REF edge until |align| <= 3 ps holds to the end
                             (the run's length when it never does)
  settle_vctl_v              mean VCTL over the last 8 periods
  settle_align_ps            worst |align| over the last 8 periods; settle_drift_ps: the least-squares line's
                             change over those 8 periods; settle_settled = 1 when <= 3 ps and <= 0.5 ps
Run 2, the whole IP on transistors (gerbera_top, unprefixed figures): started in MDLL lock at the settling
run's VCTL, with the reference delayed so that its REFG edge meets FBG (from a short run of the same
circuit with the pump off, doc/failures.md F4), INJ_EN rising before the second reference edge, 16
reference periods in all; measured over the last 8:
  align_ps            worst |t(ring's own edge at mux B) - t(REF at mux A)| at stage 1 (the row; D2)
  align_pfd_ps        the same at the PFD pins (REFG, FBG)
  ring_cycles_per_ref_min/_max   ring cycles between reference edges (8; D1)
  pattern_ps          worst |stage-1 period - mean of the eight| in a reference period (R3)
  sel_open_ps, sel_close_ps      SEL's half-supply crossings against the replaced edge (REF at mux A), worst
                      over the periods (the latest opening, the earliest close), and quarter_ring_ps = Tr/4 (R11)
  spur_dbc, halfrate_spur_dbc    sidebands of CLKOUT at f_out +- k fref, k = 1..7, and k = 8
  power_mw            mean VDD power of the whole IP; vctl_v; vctl_drift_mv (VCTL's last period minus its first,
                      signed); correction_right_sign: 1 when that change has the sign that reduces the mean
                      PFD-pin error (REF ahead raises VCTL, the faster ring), 0 otherwise
Fitting runs (figures fit_*): the band sweep and a 7-level tuning curve of the ring alone (gc_ring with
gc_bias, transistors); a 3-level curve of the whole IP (pump off) at +-15 mV around the curve's VCTL for
8 fref, which also gives the tap delay (o4n to T4N); the behavioural ring's table (its time constant at
each level, and the tap's) fitted to those in three runs of the model alone.

Cost, a corner and reference frequency (max step 1 ps, trap; every deck's operating point a 2 ns
pseudo-transient): ring alone 20.2 + 9.4 ns; whole IP 4.6 ns (local curve) + about 4.8 ns (start phase)
+ 2.5 ns + 16 reference periods (run 2; 34.5 ns at 500 MHz); behavioural ring alone 3 x 13 ns; the
settling run 2.5 ns + N_SETTLE = 80 reference periods (160 ns at 500 MHz) of the transistor bias,
reference buffer, PFD, pump, filter and lock window around the behavioural ring and divider. Printed:
cost_wall_s and cost_sim_ns (all runs), settle_cost_wall_s, and cost_whole_ip_s_per_20ns (run 2).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, ROOT, control, diff_cross, figure, nearest, ring_freq  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spur import ref_spur, whole_ref_periods  # noqa: E402

N_SETTLE = 80          # settling run: reference periods (fixed; the run never stops early)
N_RUN2, N_MEAS = 16, 8  # whole IP: reference periods, of which the last N_MEAS are measured (10 left the
                        # whole IP still settling onto its own lock point at tt 500 MHz: doc/failures.md L9)
START_AFTER = 2.5e-9   # the first REF edge comes after the bias and pump have settled
RST_RELEASE = 100e-12
TRIM_MID = 16          # doubler trim code before calibration
LOCAL_DV = 0.015       # whole-IP local tuning curve: VCTL levels v0 - DV, v0, v0 + DV
FIT_ROUNDS = 3         # runs of the behavioural ring to fit its table
SETTLED_PS, DRIFT_PS = 3.0, 0.5
G_MIN_SPAN = 0.3e-12   # below this error span after the hand-over, no decay is measurable
LOCK_COUNT_DEFAULT = 32
RING = ["v(xtop.xring.o1p)", "v(xtop.xring.o1n)"]


def lock_count():
    """LOCK_COUNT from rtl/gc_pkg.sv (the logic's one source of its constants) if the branch has it."""
    pkg = ROOT / "rtl" / "gc_pkg.sv"
    if pkg.exists():
        match = re.search(r"(?i)\bLOCK_COUNT\b\s*=\s*(\d+)", pkg.read_text())
        if not match:
            raise BenchError(f"{pkg} has no LOCK_COUNT")
        return int(match[1]), 1
    return LOCK_COUNT_DEFAULT, 0


def handover_file(run, count):
    """spice/behavioural/gc_handover.sp with its counter written for `count` samples in a row."""
    bits = max(1, int(np.ceil(np.log2(count))))
    lines, carry = ["an0 [hwin hq0b] hn0 h_and", "af0 hn0 hrefb NULL hrst hq0 hq0b h_ff"], "hq0"
    for i in range(1, bits):  # bit i toggles when all lower bits are 1 (carry); a sample out of the window clears all
        if i > 1:
            lines.append(f"ac{i} [{carry} hq{i - 1}] hc{i} h_and")
            carry = f"hc{i}"
        lines += [f"ax{i} [hq{i} {carry}] hs{i} h_xor", f"an{i} [hwin hs{i}] hn{i} h_and",
                  f"af{i} hn{i} hrefb NULL hrst hq{i} hq{i}b h_ff"]
    pattern = " ".join(f"hq{i}" if (count - 1) >> i & 1 else f"hq{i}b" for i in range(bits))
    lines.append(f"aeq [{pattern} hwin] heq h_and")
    lines.append("ado [hinj heq] hnd h_or")
    lines.append("afd hnd hrefb NULL hrst hinj hinjb h_ff")
    text = (ROOT / "spice/behavioural/gc_handover.sp").read_text()
    if "*GC_HANDOVER_COUNTER" not in text:
        raise BenchError("spice/behavioural/gc_handover.sp has no *GC_HANDOVER_COUNTER line")
    path = run.dir / "gc_handover.sp"
    path.write_text(text.replace("*GC_HANDOVER_COUNTER", "\n".join(lines)))
    return path


def commit():
    """The commit the bench runs from, for the plot's title ('-dirty' when tracked files differ)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
        return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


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
    lines.append(_cp_en(cp_en))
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
        ic += [f"v(VCTL)={ic_vctl:.6f}", f"v(xtop.VZ)={ic_vctl:.6f}"]
    lines.append(".ic " + " ".join(ic))
    lines.append(control(stop, "DECKNAME", save))
    return "\n".join(lines), save


def _cp_en(cp_en):
    if cp_en is True:
        return "vcpen CP_EN 0 {vdd}"
    if cp_en:  # the time the pump is enabled
        return f"vcpen CP_EN 0 pwl(0 0 {cp_en:.6e} 0 {cp_en + 20e-12:.6e} {{vdd}})"
    return "vcpen CP_EN 0 0"


def run_top(run, name, stop, **kw):
    body, save = top_deck(run, stop=stop, **kw)
    run.deck(name, body.replace("DECKNAME", name), stop)
    return run.table(name, save)


def ring_rig(run, name, stop, band, vctl):
    """The ring alone (gc_ring and gc_bias on transistors, mux A idle); band and vctl: codes/levels or steps."""
    vdd = run.vdd
    lines = ["vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}"]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines += ["xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
              "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
              ".ic v(xring.o1p)={vdd} v(xring.o1n)=0", control(stop, name, ["v(xring.o1p)", "v(xring.o1n)"])]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    t, w = run.table(name, ["v(xring.o1p)", "v(xring.o1n)"])
    return t, {RING[0]: w["v(xring.o1p)"], RING[1]: w["v(xring.o1n)"]}


def staircase_freqs(t, w, n, p=RING[0], q=RING[1]):
    """Ring frequency on each level of a gcsim.staircase of n levels (SWEEP_START, SWEEP_DWELL)."""
    s, d = gcsim.SWEEP_START, gcsim.SWEEP_DWELL
    return np.array([ring_freq(t, w, s + (k + 0.3) * d, s + (k + 1) * d, p, q) for k in range(n)])


def tap_delay(t, w, vdd, t0, t1, o4p, o4n, t4n):
    """Mean delay from the (o4n - o4p) rising crossing to T4N's rising half-supply crossing in [t0, t1]."""
    own = diff_cross(t, w[o4n], w[o4p])
    tap = crossings(t, w[t4n], vdd / 2, "rise")
    tap = tap[(tap >= t0) & (tap <= t1)]
    delays = []
    for x in tap:
        before = own[own < x]
        if before.size:
            delays.append(x - before[-1])
    if len(delays) < 2:
        raise BenchError("tap delay: too few T4N edges")
    return float(np.mean(delays))


def fit_model(run, levels, f_target, d_tap, vdd):
    """The behavioural ring's table: time constant at each VCTL level and the tap's, fitted in FIT_ROUNDS
    runs of the model alone so that its frequency at every level and its tap delay at the middle local
    level match the transistor ring's. Returns (tau per level, tap tau, worst frequency error, tap error)."""
    tau = 1.0 / (5.6 * f_target)
    tap_tau = d_tap / 0.7
    mid = int(np.argmin(np.abs(levels - levels[len(levels) // 2])))
    probe = ["v(xring.o4p)", "v(xring.o4n)", "v(xring.o1p)", "v(xring.o1n)", "v(t4n)"]
    for k in range(FIT_ROUNDS):
        name = f"fit_model_{k}"
        stop = gcsim.SWEEP_START + len(levels) * gcsim.SWEEP_DWELL
        lines = ["vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}",
                 f"vctl VCTL 0 {gcsim.pwl(gcsim.staircase(levels, gcsim.SWEEP_START, gcsim.SWEEP_DWELL))}",
                 model_params(levels, tau, tap_tau),
                 "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
                 ".ic v(xring.x1)=1 v(xring.x2)=-1", control(stop, name, probe)]
        run.deck(name, "\n".join(lines), stop, levels=(), include=[ROOT / "spice/behavioural/gc_ring.sp"])
        t, w = run.table(name, probe)
        f = staircase_freqs(t, w, len(levels), "v(xring.o1p)", "v(xring.o1n)")
        s, d = gcsim.SWEEP_START, gcsim.SWEEP_DWELL
        d_model = tap_delay(t, w, vdd, s + (mid + 0.3) * d, s + (mid + 1) * d, "v(xring.o4p)", "v(xring.o4n)", "v(t4n)")
        f_err = float(np.max(np.abs(f / f_target - 1)))
        tap_err = d_model - d_tap
        if k < FIT_ROUNDS - 1:
            tau = tau * f / f_target
            tap_tau = tap_tau * d_tap / d_model
    return tau, tap_tau, f_err, tap_err


def model_params(levels, tau, tap_tau):
    """The deck lines that set the behavioural ring's table (gc_ring_tau) and tap time constant."""
    pairs = ", ".join(f"{v:.6f}, {x:.6e}" for v, x in zip(levels, tau))
    return f".func gc_ring_tau(v) {{pwl(v, {pairs})}}\n.param gc_tap_tau={tap_tau:.6e}"


def settle_deck(run, *, fref, band, ref_delay, cp_en, stop, save, model, handover, inj=True):
    """The settling circuit: transistor bias, reference buffer, PFD, pump, filter and lock window around
    the behavioural ring and divider, the logic's hand-over driving INJ_EN (inj=False: INJ_EN low)."""
    vdd = run.vdd
    per = 1.0 / fref
    lines = ["vdd VDD 0 {vdd}",
             f"vref REF 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
             f"vrstb RSTB 0 pwl(0 0 {RST_RELEASE:.3e} 0 {RST_RELEASE + 20e-12:.3e} {{vdd}})",
             _cp_en(cp_en), "vforce FORCE 0 0", model,
             # XSPICE (the hand-over's counter) lowers trtol from 7 to 1 for the whole circuit; its events
             # come only at REF and INWIN edges, so the analog default is kept
             ".options xtrtol=7"]
    lines += gcsim.sources(vdd, band, None, TRIM_MID)
    lines += ["xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
              "xref REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD 0 gc_refbuf",
              "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
              "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
              "xpfd REFG T4N WIN UP UPB DN DNB FBG VDD 0 gc_pfd",
              "xcp UP UPB DN DNB IBN CP_EN FORCE INJ_EN VMID VCTL VZ VDD 0 gc_cp",
              "xlpf VCTL VZ 0 gc_lpf",
              "xlw REFG FBG INWIN VDD 0 gc_lockwin",
              "xho REF INWIN RSTB INJ_EN VDD 0 gc_handover" if inj else "vinj INJ_EN 0 0"]
    v0 = vdd / 2  # the preset: VCTL at VMID
    ic = ["v(xring.x1)=1", "v(xring.x2)=-1", f"v(VMID)={v0:.6f}", f"v(VCTL)={v0:.6f}", f"v(VZ)={v0:.6f}"]
    ic += [f"v({node})={v0:.6f}" for node in ("xcp.rep", "xcp.dump")]
    lines.append(".ic " + " ".join(ic))
    lines.append(control(stop, "DECKNAME", save))
    return "\n".join(lines)


def run_settle(run, name, stop, cells, handover, **kw):
    body = settle_deck(run, stop=stop, handover=handover, **kw).replace("DECKNAME", name)
    run.deck(name, body, stop, levels=(), cells=cells, include=[ROOT / "spice/behavioural/gc_ring.sp", handover])
    return run.table(name, kw["save"])


def edge_errors(t, w, vdd, per, refp_n, own_pn, refg, fbg):
    """Per REF edge at mux A: (time, error at the mux, error at the PFD pins). The mux error is the nearest own
    edge within half a ring period; the PFD error the nearest FBG within half a reference period."""
    refp = diff_cross(t, w[refp_n[0]], w[refp_n[1]])
    own = diff_cross(t, w[own_pn[0]], w[own_pn[1]])
    rg = crossings(t, w[refg], vdd / 2, "rise")
    fg = crossings(t, w[fbg], vdd / 2, "rise")
    rows = []
    for r in refp:
        near = own[np.abs(own - r) <= per / 16]
        g = rg[(rg > r - per / 2) & (rg <= r + per / 2)]
        if not near.size or not g.size:
            continue
        g = g[np.argmin(np.abs(g - r))]
        fb = fg[np.abs(fg - g) <= per / 2]
        if not fb.size:
            continue
        rows.append((r, near[np.argmin(np.abs(near - r))] - r, fb[np.argmin(np.abs(fb - g))] - g))
    return np.array(rows)


def main():
    args = gcsim.arguments(__doc__.split("\n")[0], fref=True)
    fref = args.fref
    run = gcsim.Runner(args)
    vdd, per = run.vdd, 1.0 / fref
    target = 8 * fref
    tr = per / 8
    corner = os.environ.get("SIGNOFF_CORNER", "dev")

    # ---- fitting: band and tuning curve of the ring alone, then the whole IP around the target ----
    curve = {}
    band, v0, slope = gcsim.band_and_vctl(lambda name, stop, steps: ring_rig(run, name, stop, steps, vdd / 2),
                                          lambda name, stop, b, steps: ring_rig(run, name, stop, b, steps),
                                          target, vdd, curve=curve)
    local = v0 + LOCAL_DV * np.array([-1.0, 0.0, 1.0])
    stop = gcsim.SWEEP_START + local.size * gcsim.SWEEP_DWELL
    probe = RING + ["v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.t4n)"]
    t, w = run_top(run, "fit_local_ip", stop, ref_delay=1e-9, fref=fref, band=band, cp_en=False, save=probe,
                   vctl=gcsim.staircase([float(v) for v in local], gcsim.SWEEP_START, gcsim.SWEEP_DWELL))
    f_local = staircase_freqs(t, w, local.size)
    s, d = gcsim.SWEEP_START, gcsim.SWEEP_DWELL
    d_tap = tap_delay(t, w, vdd, s + 1.3 * d, s + 2 * d, "v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.t4n)")
    ratio = f_local[1] / np.interp(local[1], curve["levels"], curve["f"])
    keep = np.abs(curve["levels"] - v0) > 2 * LOCAL_DV
    levels = np.concatenate([curve["levels"][keep], local])
    f_fit = np.concatenate([curve["f"][keep] * ratio, f_local])
    order = np.argsort(levels)
    levels, f_fit = levels[order], f_fit[order]
    if np.any(np.diff(f_fit) <= 0):
        raise BenchError(f"fitted tuning curve not rising: {np.round(f_fit / 1e9, 4)} GHz at {np.round(levels, 4)} V")
    v_target = float(np.interp(target, f_fit, levels))
    figure("fit_ip_over_ring_alone", ratio)
    figure("fit_vctl_for_8fref_v", v_target)
    figure("fit_tap_delay_ps", d_tap * 1e12)
    tau, tap_tau, f_err, tap_err = fit_model(run, levels, f_fit, d_tap, vdd)
    figure("fit_model_freq_err_pct", f_err * 100)
    figure("fit_model_tap_err_ps", tap_err * 1e12)
    model = model_params(levels, tau, tap_tau)

    # ---- run 1: settling, from the preset (band, VCTL at VMID) and a phase error of Tr/4 ----
    count, from_pkg = lock_count()
    figure("settle_lock_count", count)
    figure("settle_lock_count_from_pkg", from_pkg)
    handover = handover_file(run, count)
    cells = run.cells_with(["gc_div8"], "settle")
    probe_stop = START_AFTER + per + 0.5e-9
    save = ["v(REF)", "v(REFG)", "v(FBG)"]
    t, w = run_settle(run, "settle_phase", probe_stop, cells, handover, fref=fref, band=band, ref_delay=1e-9,
                      cp_en=False, save=save, model=model, inj=False)
    ref_delay = meeting_delay(t, w, vdd, "v(REF)", "v(REFG)", "v(FBG)", "settling start phase") - tr / 4
    # REF a quarter ring period ahead of the feedback edge
    while ref_delay > START_AFTER + per:
        ref_delay -= per
    while ref_delay < START_AFTER - per / 2:
        ref_delay += per
    figure("settle_start_phase_ps", tr / 4 * 1e12)
    stop = ref_delay + N_SETTLE * per
    save = ["v(REFP)", "v(REFN)", "v(xring.o4p)", "v(xring.o4n)", "v(REFG)", "v(FBG)", "v(VCTL)", "v(INJ_EN)",
            "v(INWIN)"]
    t, w = run_settle(run, "settle", stop, cells, handover, fref=fref, band=band, ref_delay=ref_delay,
                      cp_en=ref_delay + per / 8, save=save, model=model)
    figure("settle_cost_wall_s", run.seconds["settle"][0])
    figure("settle_cost_sim_ns", run.seconds["settle"][1] * 1e9)
    rows = edge_errors(t, w, vdd, per, ("v(REFP)", "v(REFN)"), ("v(xring.o4n)", "v(xring.o4p)"), "v(REFG)", "v(FBG)")
    settle_report(run, t, w, rows, per, ref_delay, vdd, corner, fref)

    # ---- run 2: the whole IP on transistors, started in MDLL lock at the settled VCTL ----
    v_set = float(np.mean(w["v(VCTL)"][t >= stop - N_MEAS * per]))
    probe_stop = START_AFTER + per + 0.3e-9
    save = RING + ["v(REF)", "v(xtop.REFG)", "v(xtop.FBG)"]
    t, w = run_top(run, "start_phase", probe_stop, ref_delay=1e-9, fref=fref, band=band, cp_en=False, save=save,
                   ic_vctl=v_set)
    ref_delay = meeting_delay(t, w, vdd, "v(REF)", "v(xtop.REFG)", "v(xtop.FBG)", "start phase")
    while ref_delay > START_AFTER + per:
        ref_delay -= per
    inj_at = ref_delay + per - per / 4
    stop = ref_delay + N_RUN2 * per
    save = RING + ["v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.REFP)", "v(xtop.REFN)", "v(xtop.REFG)",
                   "v(xtop.FBG)", "v(xtop.SEL)", "v(VCTL)", "v(CLKOUT)", "i(vdd)"]
    t, w = run_top(run, "whole_ip", stop, ref_delay=ref_delay, fref=fref, band=band, inj_at=inj_at, save=save,
                   ic_vctl=v_set, cp_en=ref_delay + per / 8)
    whole_ip_report(run, t, w, per, stop, vdd, fref)
    wall, sim = run.seconds["whole_ip"]
    figure("cost_whole_ip_s_per_20ns", wall / sim * 20e-9)
    run.cost()



def meeting_delay(t, w, vdd, ref, refg, fbg, what):
    """From a start-phase run (REF's pulse delayed by 1 ns, the pump off): the REF delay that puts REFG's
    first rising edge on FBG's first one after START_AFTER. REF's pulse starts 10 ps before its
    half-supply crossing (20 ps rise)."""
    ref_up = crossings(t, w[ref], vdd / 2, "rise")
    refg_up = crossings(t, w[refg], vdd / 2, "rise")
    fbg_up = crossings(t, w[fbg], vdd / 2, "rise")
    fbg_up = fbg_up[fbg_up > START_AFTER]
    if ref_up.size < 1 or refg_up.size < 1 or fbg_up.size < 1:
        raise BenchError(f"{what}: REF, REFG or FBG has no edge")
    d_ref = refg_up[0] - (ref_up[0] - 10e-12)  # from the pulse's start (its delay) to REFG's crossing
    return fbg_up[0] - d_ref

def settle_report(run, t, w, rows, per, ref_delay, vdd, corner, fref):
    """Figures of the settling run, and settle_trace.txt for the lock plot."""
    if rows.shape[0] < N_SETTLE // 2:
        raise BenchError(f"settling run: only {rows.shape[0]} reference edges with a ring edge near them")
    r, align, pfd = rows[:, 0], rows[:, 1], rows[:, 2]
    cycle = np.rint((r - r[0]) / per).astype(int)
    inj = crossings(t, w["v(INJ_EN)"], vdd / 2, "rise")
    vctl = np.interp(r, t, w["v(VCTL)"])
    inj_state = np.interp(r, t, w["v(INJ_EN)"]) > vdd / 2
    header = (f"generated by benches/loop.py, settling run: corner {corner}, fref {fref:.6g} Hz, commit {commit()}\n"
              "time_s vctl_v align_mux_s err_pfd_s inj_en")
    np.savetxt(run.dir / "settle_trace.txt", np.column_stack([r, vctl, align, pfd, inj_state]), header=header)
    figure("settle_reference_periods", N_SETTLE)
    if inj.size:
        k0 = int(np.searchsorted(r, inj[0]))  # first REF edge after INJ_EN rose
        figure("settle_handover_cycle", cycle[min(k0, cycle.size - 1)])
        after = pfd[k0:]
        for k, e in enumerate(after[:8]):
            figure(f"settle_err_after_{k}_ps", e * 1e12)
        if after.size >= 6 and np.ptp(after) >= G_MIN_SPAN:
            a, b = np.polyfit(after[:-1], after[1:], 1)
            figure("settle_g_measurable", 1)
            figure("settle_g", 1 - a)
        else:
            figure("settle_g_measurable", 0)
            span = np.ptp(after) if after.size else 0.0  # a hand-over in the run's last period leaves none
            print(f"settle: the PFD-pin error after the hand-over spans {span * 1e12:.3f} ps over "
                  f"{after.size} periods: no decay to measure g from", file=sys.stderr)
    else:
        figure("settle_handover_cycle", -1)  # INJ_EN never rose: the run stays in PLL mode
        figure("settle_g_measurable", 0)
    bad = np.nonzero(np.abs(align) > SETTLED_PS * 1e-12)[0]
    settle = cycle[bad[-1] + 1] if bad.size and bad[-1] + 1 < cycle.size else (0 if not bad.size else N_SETTLE)
    figure("settle_cycles", settle)
    if inj.size:
        figure("settle_cycles_after_handover", settle - cycle[min(k0, cycle.size - 1)])
    last = r >= r[-1] - (N_MEAS - 0.5) * per
    tail = align[last]
    drift = np.polyfit(r[last] - r[last][0], tail, 1)[0] * (N_MEAS - 1) * per if tail.size >= 2 else np.nan
    figure("settle_vctl_v", float(np.mean(w["v(VCTL)"][t >= r[last][0]])))
    figure("settle_align_ps", np.max(np.abs(tail)) * 1e12)
    figure("settle_align_pfd_ps", np.max(np.abs(pfd[last])) * 1e12)
    figure("settle_drift_ps", abs(drift) * 1e12)
    figure("settle_settled", int(np.max(np.abs(tail)) <= SETTLED_PS * 1e-12 and abs(drift) <= DRIFT_PS * 1e-12))


def whole_ip_report(run, t, w, per, stop, vdd, fref):
    meas_from = stop - N_MEAS * per
    refp = diff_cross(t, w["v(xtop.REFP)"], w["v(xtop.REFN)"])
    fbmux = diff_cross(t, w["v(xtop.xring.o4n)"], w["v(xtop.xring.o4p)"])
    refg = crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise")
    stage1 = diff_cross(t, w["v(xtop.xring.o1p)"], w["v(xtop.xring.o1n)"])
    sel_up = crossings(t, w["v(xtop.SEL)"], vdd / 2, "rise")
    sel_dn = crossings(t, w["v(xtop.SEL)"], vdd / 2, "fall")
    window = refp[(refp >= meas_from - 1e-12) & (refp < stop - per / 2)]
    if window.size < N_MEAS - 1:
        raise BenchError(f"only {window.size} reference edges in the measured span")
    align = np.array([nearest(fbmux, r, per / 16) - r for r in window])
    g_edges = refg[(refg >= meas_from) & (refg < stop - per / 2)]
    align_pfd = np.array([nearest(fbg, r, per / 16) - r for r in g_edges])
    cycles = np.array([np.sum((fbmux > a + per / 16) & (fbmux <= b + per / 16)) for a, b in zip(window[:-1], window[1:])])
    pattern = []
    for a, b in zip(window[:-1], window[1:]):
        ups = stage1[(stage1 > a - per / 16) & (stage1 <= b + per / 16)]
        if ups.size == 9:
            periods = np.diff(ups)
            pattern.append(np.max(np.abs(periods - np.mean(periods))))
    opens = [nearest(sel_up, r, per / 8) - r for r in window if np.any(np.abs(sel_up - r) <= per / 8)]
    closes = [nearest(sel_dn, r, per / 8) - r for r in window if np.any(np.abs(sel_dn - r) <= per / 8)]
    clk = crossings(t, w["v(CLKOUT)"], vdd / 2, "rise")
    clk = clk[clk >= meas_from]
    sel = t >= meas_from
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    first = (t >= meas_from) & (t < meas_from + per)
    lastp = t >= stop - per
    dv = float(np.mean(w["v(VCTL)"][lastp]) - np.mean(w["v(VCTL)"][first]))

    figure("align_ps", np.max(np.abs(align)) * 1e12)
    figure("align_mean_ps", np.mean(align) * 1e12)
    figure("align_pfd_ps", np.max(np.abs(align_pfd)) * 1e12)
    figure("align_pfd_mean_ps", np.mean(align_pfd) * 1e12)
    for k, a in enumerate(align):
        figure(f"align_{k}_ps", a * 1e12)
    figure("ring_cycles_per_ref_min", cycles.min())
    figure("ring_cycles_per_ref_max", cycles.max())
    if not pattern:
        raise BenchError("no reference period holds exactly 8 ring periods at stage 1")
    figure("pattern_ps", np.max(pattern) * 1e12)
    if len(opens) < window.size or len(closes) < window.size:
        raise BenchError(f"SEL crosses half supply near only {min(len(opens), len(closes))} of {window.size} replaced edges")
    figure("sel_open_ps", np.max(opens) * 1e12)
    figure("sel_close_ps", np.min(closes) * 1e12)
    figure("quarter_ring_ps", per / 32 * 1e12)
    figure("power_mw", power * 1e3)
    figure("vctl_v", float(np.mean(w["v(VCTL)"][sel])))
    figure("vctl_drift_mv", dv * 1e3)
    figure("correction_right_sign", int(np.sign(dv) == np.sign(np.mean(align_pfd)) and dv != 0))
    spurs = ref_spur(whole_ref_periods(clk, fref), fref)
    figure("spur_dbc", spurs.worst_dbc)
    figure("halfrate_spur_dbc", spurs.halfrate_dbc)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"loop: {err}")
