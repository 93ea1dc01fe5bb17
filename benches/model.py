"""Phase-domain model bench"""

import functools
import importlib.util
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from gcsim import BenchError, control, diff_cross, figure, ring_freq  # noqa: E402
from measure.edges import crossings  # noqa: E402

from model import coldstart, loop, noise  # noqa: E402
from model.params import BANDS, DIVIDE, TYPICAL  # noqa: E402
from model.plant import pump_charge  # noqa: E402

RING = "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring"
BIAS = "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias"
O1 = ("v(xring.o1p)", "v(xring.o1n)")
CURVE = 9                        # VCTL levels of the tuning curve across the control window (odd: v0 in the middle)
DWELL, START = gcsim.SWEEP_DWELL, gcsim.SWEEP_START
KICKS, KICK_EVERY, KICK_Q = 20, 3, 0.1e-15   # ISF: kicks, ring periods between kicks, charge (C)
FREFS = (437.5e6, 500e6, 562.5e6)
N_STEP = 26                      # model_check: at most this many periods after the step
MIN_STEP = 5                     # model_check: at least this many periods after the step
STEP_MARGIN = 2                  # model_check: periods beyond what the model with typical pump and injection asks
FREF_CHECK = 500e6               # model_check: the step run's reference
PULSE_ERRORS = (15e-12, 30e-12, 50e-12)   # pump deck: the trains' errors at each sign, past every lock window
PFD_GAP, PUMP_GAP = 1e-9, 2e-9   # REF edges of the PFD deck, and of the pump deck that replays them (a period)
# pump deck: pairs before the trains, left out. The PLL pump's pair charge fell from 0.94 to 0.20 fC over the
# first three pulses at ss, and later trains held within 0.02 fC from one pulse to the next (doc/failures.md M26).
WARM_PAIRS = 3
WORKERS = 3                      # ngspice runs at once
FREQ_STEPS = 80                  # frequency-only decks: steps a cycle of their fastest band
BANDS_FMAX = 8.5e9               # bands 0-7 at VMID stay below this
SLOW_FMAX = 5.5e9                # bands 8-15 at VMID
CURVE_FMAX = 6.0e9               # the window top of the 500 MHz band
FORCE_STOP = 200e-9              # FORCE: about 15 tau of the slowest corner's decay
PULSE_STEP = gcsim.TIME_STEP     # injection decks: max step
LOCKWIN_STEP = 2e-12             # lock-window deck: max step
BETA_INJ_AT = 4e-9               # pull_half: INJ_EN rises here, after the free ring's span that gives delta
PULL_INJ_AT = 2.5e-9             # pull_full: INJ_EN rises here
PULL_SIZES = {"pull_half": 0.5, "pull_full": 1.0}   # pull decks: REF steps as a share of the lock window
PULL_GAP = 3                     # pull decks: reference periods from one step to the next
# pull decks: the first step's edge, counted from the first injected one. Each step is read against the error
# one edge before it, so that error must be steady: at ff the first injection leaves -4.19 ps one edge later
# against a steady -0.21 ps, which read a half-window pull of 13.98 for 13.66 ps (beta_early 0.79 for 1.02; doc/failures.md M27)
PULL_FIRST = 3
# A step pulled to within this of its whole error is a whole pull, not a clip: the pulls at 2 ps moved by up
# to 0.39 ps against 1 ps (doc/failures.md M23), and at ss a late step pulled 44.70 of 44.71 ps read as a
# clip at 44.06 ps with beta_late 1.015 (M25).
PULL_RESOLUTION = 0.5e-12


def tran(stop, name, save, step=1e-12):
    """gcsim.control with a max step of its own (frequency-only decks)."""
    if step == 1e-12:
        return control(stop, name, save)
    return "\n".join([f".tran {step:.4e} {stop:.6e} 0 {step:.4e}", ".control", "set wr_singlescale",
                      "optran 0 0 0 1p 2n 0", "run", gcsim.end_check(), f"wrdata {name}.txt {' '.join(save)}", ".endc"])


def check_fmax(name, f, fmax):
    """Fail a frequency-only deck whose ring ran faster than its step allows."""
    if max(f) > fmax:
        raise BenchError(f"{name}: the ring ran at {max(f) / 1e9:.3f} GHz, over the {fmax / 1e9:.1f} GHz its step "
                         f"({1e12 / (FREQ_STEPS * fmax):.2f} ps) is set for")


def ring_deck(run, name, vctl, band, stop, extra=(), vdd_src=None, save=O1, step=1e-12):
    """gc_bias + gc_ring, stage-1 mux A idle; band a code or (time, code) steps; VCTL a level."""
    lines = [vdd_src or "vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}"]
    lines += gcsim.sources(run.vdd, band, float(vctl))
    lines += [BIAS, RING, *extra, ".ic v(xring.o1p)={vdd} v(xring.o1n)=0", tran(stop, name, list(save), step)]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    return run.table(name, list(save))


# ---- blocks ---------------------------------------------------------------------------------------

def ring_bands(run, name, bands, fmax):
    """The ring's frequency in `bands` with VCTL at VMID (v0 = VDD/2), at a step for fmax."""
    stop = START + len(bands) * DWELL
    t, w = ring_deck(run, name, run.vdd / 2, gcsim.staircase(bands, START, DWELL), stop, step=1 / (FREQ_STEPS * fmax))
    f = [ring_freq(t, w, START + (k + 0.3) * DWELL, START + (k + 1) * DWELL, *O1) for k in range(len(bands))]
    check_fmax(name, f, fmax)
    return f


def start_ring(run, pool):
    """The fast and the slow half of the bands in two decks side by side (futures)."""
    half = BANDS // 2
    return (pool.submit(ring_bands, run, "ring_bands_fast", list(range(half)), BANDS_FMAX),
            pool.submit(ring_bands, run, "ring_bands_slow", list(range(half, BANDS)), SLOW_FMAX))


def measure_ring(run, pool, started=None):
    """f_v0 per band from the decks of start_ring (started, or started here)."""
    v0 = run.vdd / 2
    fast, slow = started or start_ring(run, pool)
    f = fast.result() + slow.result()
    for b in range(BANDS):
        figure(f"ring_b{b}_vmid_ghz", f[b] / 1e9)
    if any(a <= b for a, b in zip(f, f[1:])):
        raise BenchError("the ring's frequency does not fall from band 0 to band 15")
    lo, hi = TYPICAL.window[0], run.vdd - TYPICAL.window[0]
    return dict(f_v0=tuple(f), v0=v0, window=(lo, hi), vdd=run.vdd, vmid=v0)


def measure_curve(run, p, band):
    """The tuning curve of `band`: VCTL at CURVE levels across the control window (1.2 ns each), the middle
    one at v0. Every band takes this shape, ln(f / f(v0)) (the bands scale the load capacitance; the
    window-end ratios of the 16 bands agree within about 1 % at tt); the model interpolates it (PCHIP)."""
    levels = np.linspace(p.window[0], p.window[1], CURVE)
    stop = START + len(levels) * DWELL
    lines = ["vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}"]
    lines += gcsim.sources(run.vdd, band, gcsim.staircase(levels, START, DWELL))
    lines += [BIAS, RING, ".ic v(xring.o1p)={vdd} v(xring.o1n)=0",
              tran(stop, "ring_curve", list(O1), 1 / (FREQ_STEPS * CURVE_FMAX))]
    run.deck("ring_curve", "\n".join(lines), stop, levels=("gc_ring",))
    t, w = run.table("ring_curve", list(O1))
    f = np.array([ring_freq(t, w, START + (k + 0.3) * DWELL, START + (k + 1) * DWELL, *O1) for k in range(len(levels))])
    check_fmax("ring_curve", f, CURVE_FMAX)
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"band {band}: the ring's frequency does not rise with VCTL")
    mid = CURVE // 2
    for k, lv in enumerate(levels):
        figure(f"curve_b{band}_{lv:.4f}v_ghz", f[k] / 1e9)
    f_v0 = list(p.f_v0)
    figure("curve_vs_sweep_pct", (f[mid] / f_v0[band] - 1) * 100)
    f_v0[band] = float(f[mid])
    return dict(f_v0=tuple(f_v0), curve_v=tuple(float(x) for x in levels), curve_lnf=tuple(float(x) for x in np.log(f / f[mid])))


def pulse_schedule(gap):
    """REF edges `gap` apart and FB skews: WARM_PAIRS pairs (FB = REF), then two pulses at each of PULSE_ERRORS
    with REF ahead, two with FB ahead and two pairs; and the trains, each without its first pulse (which
    meets the pump's state from the train before). The PFD deck takes PFD_GAP, the pump deck a reference
    period."""
    skews = [0.0] * WARM_PAIRS
    trains = {}
    for tag, e in [(f"up{x * 1e12:.0f}", x) for x in PULSE_ERRORS] + [(f"dn{x * 1e12:.0f}", -x) for x in PULSE_ERRORS] \
            + [("pair", 0.0)]:
        trains[tag] = slice(len(skews) + 1, len(skews) + 2)
        skews += [e] * 2
    return [2e-9 + k * gap for k in range(len(skews))], skews, trains


def measure_pfd(run, save_to="pfd_pulses"):
    """The PFD's own UP/UPB/DN/DNB pulses, as the loop's pump receives them: gc_pfd with WIN high, its REFG
    from a second gc_pfd's FB gate (as gc_refbuf's replica gate makes it), gc_lockwin on REFG and FBG, and
    a gc_cp (with its gc_bias, VCTL and VZ held at VDD/2) as the load on UP..DNB. REF rises at each edge of
    pulse_schedule(PFD_GAP); FB, a Tr/2 pulse, rises at the same time plus its skew. Returns the run's (t, waves),
    the pin error e = t(FBG) - t(REFG) of each pulse, and UP's and DN's half-supply widths."""
    vdd = run.vdd
    times, skews, _ = pulse_schedule(PFD_GAP)
    half = 1.0 / (DIVIDE * 500e6) / 2

    stop = times[-1] + 1e-9
    lines = ["vdd VDD 0 {vdd}", "vhi HI 0 {vdd}", "vmidx VMIDX 0 {vdd/2}",
             f"vref REF 0 {gcsim.pulse_train(vdd, times, 0.5e-9)}",
             f"vfb FB 0 {gcsim.pulse_train(vdd, [t + s for t, s in zip(times, skews)], half)}",
             "xr VDD REF HI ru rub rd rdb REFG VDD 0 gc_pfd",
             "xpfd REFG FB HI UP UPB DN DNB FBG VDD 0 gc_pfd",
             "xlw REFG FBG INWIN VDD 0 gc_lockwin",
             "xb VDD IBN VBP VBC VMID VDD 0 gc_bias",
             "xcp UP UPB DN DNB IBN HI 0 HI VMIDX VC VZ VDD 0 gc_cp",
             "vc VC 0 {vdd/2}", "vz VZ 0 {vdd/2}"]
    names = ["v(REFG)", "v(FBG)", "v(UP)", "v(UPB)", "v(DN)", "v(DNB)"]
    # Keep 1 ps here: at 2 ps the pump figures at ff moved by up to 5 % (the replay reads these edges).
    lines.append(control(stop, save_to, names))
    run.deck(save_to, "\n".join(lines), stop)
    t, w = run.table(save_to, names)
    refg = crossings(t, w["v(REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(FBG)"], vdd / 2, "rise")
    err, w_up, w_dn = [], [], []
    for t1 in times:
        r = refg[(refg > t1) & (refg < t1 + 0.3e-9)]
        f = fbg[(fbg > t1 - 0.1e-9) & (fbg < t1 + 0.4e-9)]
        if not r.size or not f.size:
            raise BenchError(f"{save_to}: no REFG or FBG edge after the REF edge at {t1:g} s")
        err.append(f[0] - r[0])
        for key, out in (("v(UP)", w_up), ("v(DN)", w_dn)):
            sel = (t > t1 - 0.1e-9) & (t < t1 + 0.6e-9)
            up = crossings(t[sel], w[key][sel], vdd / 2, "rise")
            dn = crossings(t[sel], w[key][sel], vdd / 2, "fall")
            if not up.size or not dn.size or dn[-1] <= up[0]:
                raise BenchError(f"{save_to}: no {key} pulse after the REF edge at {t1:g} s")
            out.append(dn[-1] - up[0])
    return t, w, np.array(err), np.array(w_up), np.array(w_dn)


REPLAY_TOL = 0.5e-3   # V: a replayed wave's corners follow the recorded one within this


def corners(t, x, tol):
    """Indices of a polyline through (t, x) that stays within tol of every sample (Douglas-Peucker)."""
    keep = np.zeros(t.size, bool)
    keep[[0, -1]] = True
    stack = [(0, t.size - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = x[a] + (x[b] - x[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        k = int(np.argmax(np.abs(x[a + 1:b] - line)))
        if abs(x[a + 1 + k] - line[k]) > tol:
            keep[a + 1 + k] = True
            stack += [(a, a + 1 + k), (a + 1 + k, b)]
    return np.nonzero(keep)[0]


def replay(t, x, times, at):
    """A PWL source that replays a recorded wave near each pulse (REF edge - 0.1 ns to + 0.7 ns), moved from
    the recorded REF edge `times` to `at`, through its corners (REPLAY_TOL: every sample a corner would make
    a breakpoint a picosecond), and the level it held before the first."""
    pts = [f"0 {x[0]:.5f}"]
    for t1, t2 in zip(times, at):
        sel = np.nonzero((t >= t1 - 0.1e-9) & (t <= t1 + 0.7e-9))[0]
        idx = sel[corners(t[sel], x[sel], REPLAY_TOL)]
        pts += [f"{a - t1 + t2:.6e} {b:.5f}" for a, b in zip(t[idx], x[idx])]
    return "pwl(" + " ".join(pts) + ")"


def measure_pump_pulses(run, v, pfd):
    """Each pump's net charge a reference period against the PFD's error, as the loop sees it. At lock every
    cycle turns UP and DN on together for the PFD's minimum pulse t_on, and an error e makes one of them e
    longer. So the PFD itself makes the pulses (measure_pfd: trains with REF and with FB ahead out to
    PULSE_ERRORS and pairs at FB = REF, see pulse_schedule), and the recorded UP, UPB, DN and DNB drive, from
    sources a reference period apart (replay), two gc_cp into VCTL and VZ held at the loop's VCTL v, INJ_EN
    low (PLL pump) and high (MDLL pump). A train's net charge over a reference period (its first pulse left
    out) at its mean pin error is one point of the pump's Q(e); t_on is the pairs' shorter half-supply width.
    (Isolated pulses read the switches' edge charge as current and as mismatch, which a pair cancels:
    doc/failures.md M10; pulses of a fixed 32 ps with 5 ps edges missed the PFD's own width, 42 ps at ss:
    M11; pairs read first met the PLL pump's state from its operating point: M26.)"""
    recorded = pulse_schedule(PFD_GAP)[0]
    times, _, trains = pulse_schedule(PUMP_GAP)
    gap = PUMP_GAP
    tp, wp, err, w_up, w_dn = pfd.result()      # measure_pfd, run beside the ring decks
    e = {k: float(np.mean(err[sl])) for k, sl in trains.items()}
    t_on = float(np.mean(np.minimum(w_up, w_dn)[trains["pair"]]))
    figure("pfd_t_on_ps", t_on * 1e12)
    for k in trains:
        figure(f"pfd_err_{k}_ps", e[k] * 1e12)
    order = sorted(trains, key=e.get)
    if any(e[a] >= e[b] for a, b in zip(order, order[1:])) or e[order[0]] >= 0 or e[order[-1]] <= 0:
        raise BenchError(f"pump pulses: the trains' pin errors do not straddle zero in order ({e})")
    stop = times[-1] + gap
    lines = ["vdd VDD 0 {vdd}", "vmidx VMIDX 0 {vdd/2}", "vhi HI 0 {vdd}"]
    lines += [f"v{name.lower()} {name} 0 {replay(tp, wp[f'v({name})'], recorded, times)}"
              for name in ("UP", "UPB", "DN", "DNB")]
    # one PLL pump and one MDLL pump, both held at the loop's VCTL
    save = []
    for mode in (0, 1):
        n_ = f"m{mode}"
        lines += [f"xb{n_} VDD ib{n_} vbp{n_} vbc{n_} vm{n_} VDD 0 gc_bias",
                  f"xcp{n_} UP UPB DN DNB ib{n_} HI 0 {'HI' if mode else '0'} VMIDX vc{n_} vz{n_} VDD 0 gc_cp",
                  f"vc{n_} vc{n_} 0 {v:.5f}", f"vz{n_} vz{n_} 0 {v:.5f}"]
        save += [f"i(vc{n_})", f"i(vz{n_})"]
    # Keep 1 ps here: at 2 ps the ss deck stopped with "Timestep too small" at its last time point.
    lines.append(control(stop, "pump", save))
    run.deck("pump", "\n".join(lines), stop)
    t, w = run.table("pump", save)
    out = dict(t_on=t_on, charge_e=tuple(e[k] for k in order))
    for mode, label in ((0, "pll"), (1, "mdll")):
        i = w[f"i(vcm{mode})"] + w[f"i(vzm{mode})"]     # into the sources: the pump's output
        base = np.interp(times[0] - 0.5e-9, t, i)

        # each train's mean net charge over a reference period from 0.1 ns before its REF edges
        def charge(sl):
            q = []
            for t1 in times[sl]:
                sel = (t >= t1 - 0.1e-9) & (t <= t1 + gap - 0.1e-9)
                q.append(float(np.trapezoid(i[sel] - base, t[sel])))
            return np.mean(q)
        q = {key: charge(sl) for key, sl in trains.items()}
        for key in trains:
            figure(f"charge_{label}_{key}_fc", q[key] * 1e15)
        out[f"charge_{label}"] = tuple(float(q[k]) for k in order)
    return out


def pump_figures(p):
    """Each pump's current at both signs out to the lock window (model.loop.sign_current), its lock point and
    offset; returns the record with Icp the mean of the two signs and the MDLL pump's mismatch Q(0)/(Icp t_on)."""
    e = p.charge_e
    if p.lockwin > min(-e[0], e[-1]):
        raise BenchError(f"pump pulses: the lock window ({p.lockwin * 1e12:.1f} ps) reaches past the measured "
                         f"errors ({e[0] * 1e12:.1f} to {e[-1] * 1e12:.1f} ps)")
    icp = {}
    for mdll, label in ((False, "pll"), (True, "mdll")):
        i_up, i_dn = (loop.sign_current(p, mdll, sign) for sign in loop.SIGNS)
        icp[label] = (i_up + i_dn) / 2
        q0 = pump_charge(p, mdll, 0.0)
        figure(f"icp_{label}_up_ua", i_up * 1e6)
        figure(f"icp_{label}_dn_ua", i_dn * 1e6)
        figure(f"icp_{label}_ua", icp[label] * 1e6)
        figure(f"icp_{label}_up_dn_mismatch_pct", abs(i_up - i_dn) / icp[label] * 100)
        figure(f"pair_offset_{label}_ps", -loop.lock_error(p, mdll) * 1e12)
        figure(f"pair_mismatch_{label}_at_vctl_pct", q0 / (icp[label] * p.t_on) * 100)
        for x, q in zip(e, p.charge_mdll if mdll else p.charge_pll):
            print(f"pump {label}: error {x * 1e12:7.2f} ps, charge {q * 1e15:8.3f} fC, beyond Q(0) "
                  f"{(q - q0) / (icp[label] * x) * 100:6.1f} % of Icp e", flush=True)
    q0 = pump_charge(p, True, 0.0)
    return replace(p, icp_pll=icp["pll"], icp_mdll=icp["mdll"], mismatch=q0 / (icp["mdll"] * p.t_on))


def measure_pump(run):
    """Pump currents with UP (resp. DN) held on, INJ_EN low and high, VCTL = VZ from a source at 7 levels.
    The current into both nodes counts (MDLL mode may reach C1's node VZ directly)."""
    lo, hi = TYPICAL.window[0], run.vdd - TYPICAL.window[0]
    levels = np.linspace(lo, hi, 7)
    # every VCTL and VZ source hangs from one level LEV (0 V sources read the currents), swept by one DC
    # sweep: each level starts from the one before it (a fresh operating point at each level found none
    # at ff, -40 C, VDD/2: doc/failures.md M9)
    lines = ["vdd VDD 0 {vdd}", "vmidx VMIDX 0 {vdd/2}", "vhi HI 0 {vdd}", f"vlev LEV 0 {levels[0]:.5f}"]
    names = []
    for mode in (0, 1):
        for kind in ("up", "dn"):
            n = f"{kind}{mode}"
            names.append(n)
            up, upb, dn, dnb = ("HI", "0", "0", "HI") if kind == "up" else ("0", "HI", "HI", "0")
            inj = "HI" if mode else "0"
            lines += [f"xb{n} VDD ib{n} vbp{n} vbc{n} vm{n} VDD 0 gc_bias",
                      f"xcp{n} {up} {upb} {dn} {dnb} ib{n} HI 0 {inj} VMIDX vc{n} vz{n} VDD 0 gc_cp",
                      f"vc{n} vc{n} LEV 0", f"vz{n} vz{n} LEV 0"]
    mid = len(levels) // 2
    lines += ["xbbyp VDD ibbyp vbpbyp vbcbyp vmbyp VDD 0 gc_bias",
              "xcpbyp 0 HI 0 HI ibbyp HI 0 HI VMIDX vcbyp vzbyp VDD 0 gc_cp",
              f"vcbyp vcbyp 0 {levels[mid]:.5f}", f"vzbyp vzbyp 0 {levels[mid] - 0.01:.5f}"]
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    ctl = [".control", "set noaskquit", f"dc vlev {levels[0]:.6f} {levels[-1] + step / 4:.6f} {step:.6f}",
           "let npts = length(v(LEV))", "echo \"pump_points = $&npts\""]
    ctl += [f"let i_{n} = i(vc{n}) + i(vz{n})" for n in names]
    for k in range(len(levels)):
        ctl += [f"let p_{n} = i_{n}[{k}]" for n in names] + [f"echo \"pump_{n}_{k} = $&p_{n}\"" for n in names]
    ctl += [f"let i_byp = -i(vcbyp)[{mid}]", "echo \"pump_byp = $&i_byp\"",
            f"let i_vc_up1 = i(vcup1)[{mid}]", "echo \"pump_vc_up1 = $&i_vc_up1\""]
    ctl += ["echo \"gc_end_time = 0\"", ".endc"]
    text = run.deck("pump_dc", "\n".join(lines + ctl), None)
    if int(_echo(text, "pump_points")) != len(levels):
        raise BenchError(f"pump_dc: the sweep has {_echo(text, 'pump_points'):.0f} levels, not {len(levels)}")
    vals = {}
    for n in names:
        vals[n] = np.array([_echo(text, f"pump_{n}_{k}") for k in range(len(levels))])
    out = {}
    for mode, label in ((0, "pll"), (1, "mdll")):
        iup, idn = vals[f"up{mode}"], -vals[f"dn{mode}"]
        mid = len(levels) // 2
        icp = (iup[mid] + idn[mid]) / 2
        mis = np.max(np.abs(iup - idn) / ((iup + idn) / 2))
        figure(f"icp_{label}_dc_ua", icp * 1e6)
        figure(f"icp_{label}_dc_mismatch_pct", mis * 100)
        out[label] = (icp, mis, iup, idn)
    r_sw = 0.01 / _echo(text, "pump_byp")
    # the share of the MDLL pump's current that enters at VCTL; |share| of 1e-9 or less (-2e-9 at ff) is
    # the operating point's own precision (gmin currents against 0.4 mA): zero, not a negative resistance
    share = max(_echo(text, "pump_vc_up1") / vals["up1"][mid], 0.0)
    figure("bypass_kohm", r_sw / 1e3)
    figure("mdll_share_into_vctl", share)
    return dict(icp_pll=out["pll"][0], icp_mdll=out["mdll"][0], mismatch=out["mdll"][1], r_sw=r_sw,
                share=share), levels, out


def measure_force(run):
    """FORCE from VCTL = VZ = 0 V: gc_bias + gc_cp + gc_lpf; tau from the decay of VCTL - VMID."""
    stop = FORCE_STOP
    lines = ["vdd VDD 0 {vdd}", "vhi HI 0 {vdd}", BIAS,
             "xcp 0 HI 0 HI IBN 0 HI 0 VMID VCTL VZ VDD 0 gc_cp", "xlpf VCTL VZ 0 gc_lpf",
             ".ic v(VCTL)=0 v(VZ)=0 v(xcp.rep)=0 v(xcp.dump)=0",
             f".tran 0.2n {stop:.3e} 0 0.2n", ".control", "set wr_singlescale", "run", gcsim.end_check(),
             "wrdata force.txt v(VCTL) v(VMID)", ".endc"]
    run.deck("force", "\n".join(lines), stop)
    t, w = run.table("force", ["v(VCTL)", "v(VMID)"])
    d = np.abs(w["v(VMID)"] - w["v(VCTL)"])
    inside = np.nonzero(d > 5e-3)[0]
    t5 = t[inside[-1]] if inside.size else 0.0
    if inside.size and inside[-1] == len(t) - 1:
        raise BenchError(f"force: VCTL is not within 5 mV of VMID after {stop * 1e9:.0f} ns")
    sel = (d > 2e-3) & (d < 0.8 * d[0]) & (t > 20e-9)
    if np.count_nonzero(sel) < 5:
        tau = t5 / math.log(max(d[0], 6e-3) / 5e-3) if math.isfinite(t5) and t5 > 0 else 1e-9
    else:
        tau = -1.0 / np.polyfit(t[sel], np.log(d[sel]), 1)[0]
    figure("force_tau_ns", tau * 1e9)
    figure("force_settle_5mv_ns", t5 * 1e9)
    figure("vmid_v", float(w["v(VMID)"][-1]))
    return dict(tau_force=float(tau), vmid=float(w["v(VMID)"][-1]))


def measure_lockwin(run, step=1e-12):
    """gc_lockwin alone: REF/FB pairs every 1 ns, skew FB - REF stepping by 3 ps over +-60 ps; INWIN
    read before each next pair. The window each side is the largest skew still accepted."""
    per = 1.0e-9
    skews = np.concatenate([np.arange(0, 61e-12, 3e-12), -np.arange(3e-12, 61e-12, 3e-12)])
    t0 = 1e-9
    ref, fb = [], []
    for k, s in enumerate(skews):
        a = t0 + k * per
        ref.append(a)
        fb.append(a + s)
    stop = t0 + len(skews) * per

    def pulses(times, width=0.5e-9):
        pts = [(0.0, 0.0)]
        for t in times:
            pts += [(t - 5e-12, 0.0), (t + 5e-12, 1.0), (t + width, 1.0), (t + width + 10e-12, 0.0)]
        return "pwl(" + " ".join(f"{a:.6e} {b * run.vdd:.4f}" for a, b in pts) + ")"

    lines = ["vdd VDD 0 {vdd}", f"vrg REFG 0 {pulses(ref)}", f"vfg FBG 0 {pulses(fb)}",
             "xlw REFG FBG INWIN VDD 0 gc_lockwin", control(stop, "lockwin", ["v(INWIN)"], step)]
    run.deck("lockwin", "\n".join(lines), stop)
    t, w = run.table("lockwin", ["v(INWIN)"])
    ok = np.array([np.interp(r + per - 0.1e-9, t, w["v(INWIN)"]) > run.vdd / 2 for r in ref])
    pos = skews[(skews >= 0)][np.cumprod(ok[skews >= 0]).astype(bool)]
    neg = skews[(skews < 0)][np.cumprod(ok[skews < 0]).astype(bool)]
    win = min(pos.max() if pos.size else 0.0, -neg.min() if neg.size else 0.0)
    figure("lockwin_ps", win * 1e12)
    return dict(lockwin=float(win))


def measure_s(run, band, v):
    """|s| = (df/f)/(dV/V) of the ring with VCTL held, from the 100 MHz part of its period under 10 mV."""
    stop = 12.5e-9
    t, w = ring_deck(run, "supply_s", v, band, stop, vdd_src="vdd VDD 0 sin({vdd} 0.01 100e6 2e-9)",
                     step=1 / (FREQ_STEPS * CURVE_FMAX))
    edges = diff_cross(t, w[O1[0]], w[O1[1]], "rise")
    edges = edges[edges > 2e-9]
    per = np.diff(edges)
    check_fmax("supply_s", 1.0 / per, CURVE_FMAX)
    tm = edges[:-1] + per / 2
    basis = np.column_stack([np.ones_like(tm), np.sin(2 * np.pi * 1e8 * (tm - 2e-9)), np.cos(2 * np.pi * 1e8 * (tm - 2e-9))])
    c = np.linalg.lstsq(basis, 1.0 / per, rcond=None)[0]
    s = math.hypot(c[1], c[2]) / c[0] / (0.01 / run.vdd)
    figure("supply_s", s)
    return dict(s=float(s))


def isf_kicks(band, v):
    """The kicks' times, the ring's period from the fit, the first kick and the deck's stop."""
    per = 1.0 / TYPICAL_RING[0](band, v)
    first = 3e-9
    kt = [first + k * KICK_EVERY * per + (k / KICKS) * per for k in range(KICKS)]
    return kt, per, first, kt[-1] + 3 * per


def isf_clean(run, band, v):
    """The ring without kicks, the ISF's reference."""
    return ring_deck(run, "isf_clean", v, band, isf_kicks(band, v)[3])


def measure_isf(run, clean_job, band, v):
    """Charge kicks of KICK_Q on stage 1's output o1p, one every KICK_EVERY ring periods at a phase that
    steps by 1/KICKS of a period; each kick's shift of the following edges is the ISF in s/C (h).
    Also the node voltages of stage 1 at 8 points of an unkicked period (the noise decks' bias points)."""
    kt, per, first, stop = isf_kicks(band, v)
    width = 2e-12
    pts = ["0 0"]
    for t in kt:
        pts += [f"{t:.6e} 0", f"{t + width / 2:.6e} {2 * KICK_Q / width:.6e}", f"{t + width:.6e} 0"]
    nodes = ["v(xring.m1p)", "v(xring.m1n)", "v(xring.o1p)", "v(xring.o1n)", "v(VBP)", "v(xring.o4p)", "v(xring.o4n)"]
    t, w = ring_deck(run, "isf", v, band, stop, extra=[f"ikick 0 xring.o1p pwl({' '.join(pts)})"], save=nodes)
    t0, w0 = clean_job.result()
    edges = diff_cross(t, w["v(xring.o1p)"], w["v(xring.o1n)"], "rise")
    ref = diff_cross(t0, w0[O1[0]], w0[O1[1]], "rise")
    n = min(edges.size, ref.size)
    edges, ref = edges[:n], ref[:n]
    shift = edges - ref                       # the kicks' accumulated phase shift, edge by edge
    if np.max(np.abs(shift)) > per / 4:
        raise BenchError("ISF: the kicked ring lost step with the clean one")
    clean = ref[(ref > 1.5e-9) & (ref < first)]
    period = float(np.mean(np.diff(clean[-4:])))
    h, phase = [], []
    for t_k in kt:
        before = (edges < t_k) & (edges > t_k - 1.5 * period)
        after = (edges > t_k + 1.2 * period) & (edges < t_k + (KICK_EVERY - 0.1) * period)
        if not before.any() or not after.any():
            raise BenchError("ISF: too few edges around a kick")
        h.append(float(np.mean(shift[after]) - shift[before][-1]) / KICK_Q)
        phase.append(((t_k - edges[before][-1]) / period) % 1.0)   # from the last rising crossing, in periods
    order = np.argsort(phase)
    h, phase = np.array(h)[order], np.array(phase)[order]
    figure("isf_rms_ps_per_fc", float(np.sqrt(np.mean(h ** 2))) * 1e-15 * 1e12)
    figure("isf_dc_ps_per_fc", float(np.mean(h)) * 1e-15 * 1e12)
    # bias points: 8 instants of the period before the first kick
    base = clean[-2]
    inst = base + np.arange(8) / 8 * period   # the clean run and the kicked one agree before the first kick
    bias = [{n: float(np.interp(x, t, w[n])) for n in nodes} for x in inst]
    return dict(h=h, phase=phase, period=period, bias=bias)


def injection_deck(run, name, band, v, delay, per, offsets, inj_at, stop, save):
    """gc_bias + gc_refbuf + gc_ring + gc_div8 at held VCTL, REF edges at delay + k per each moved by its
    offset, INJ_EN high from inj_at (None: low)."""
    inj = f"vinj INJ_EN 0 pwl(0 0 {inj_at:.4e} 0 {inj_at + 20e-12:.4e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0"
    lines = ["vdd VDD 0 {vdd}", f"vref REF 0 {ref_pwl(run.vdd, delay, per, offsets)}",
             "vrstb RSTB 0 pwl(0 0 0.1n 0 0.12n {vdd})", inj]
    lines += gcsim.sources(run.vdd, band, float(v))
    lines += [BIAS, "xref REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD 0 gc_refbuf", RING,
              "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
              ".ic v(xring.o1p)={vdd} v(xring.o1n)=0", control(stop, name, save, PULSE_STEP)]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    return run.table(name, save)


def injection_probe(run, band, v, f_ring):
    """Injection off, REF from 1 ns at the ring's rate f_ring / 8: the first replaced edge (the own edge inside
    WIN) and REF's delay to the mux's A input. It runs beside the tuning curve at VMID, and the injection
    decks scale the replaced edge's time to the ring's period at their VCTL."""
    per = DIVIDE / f_ring
    save = ["v(REF)", "v(REFP)", "v(REFN)", "v(WIN)", "v(xring.o4p)", "v(xring.o4n)"]
    t, w = injection_deck(run, "beta_probe", band, v, 1e-9, per, np.zeros(10), None, 2e-9 + 1.1 * per, save)
    ref_up = crossings(t, w["v(REF)"], run.vdd / 2, "rise")
    refa = diff_cross(t, w["v(REFP)"], w["v(REFN)"])
    refa = refa[refa > ref_up[0]] if ref_up.size else refa
    replaced = gcsim.replaced_edges(t, w, run.vdd, 2e-9)   # the counter is legal within 4 CK periods of RSTB
    if not ref_up.size or not refa.size or not replaced.size:
        raise BenchError("beta probe: REF, the mux's A input or a replaced edge (own edge inside WIN) is missing")
    return dict(band=band, f_ring=f_ring, replaced=float(replaced[0]), d_ref=float(refa[0] - ref_up[0]))


def injection_errors(run, name, band, v, probe, steps, inj_at):
    """REF at the ring's own rate / 8 at VCTL v, on the replaced edge that the probe found, moved by `steps`
    ({edge after the first injected one: move from that edge on}). REF must reach the mux inside SEL's
    window, as the PLL mode leaves it: a REF edge outside the window injects a level, not an edge, and the
    ring slips each cycle. Returns the own edge (mux B input) less REF (A input) at each REF edge near one,
    the first injected edge, REF's delay and the run."""
    f_ring = TYPICAL_RING[0](band, v)
    per = DIVIDE / f_ring
    delay = 1e-9 + (probe["replaced"] * probe["f_ring"] / f_ring - probe["d_ref"] - 1e-9) % per
    # The divider takes INJ_EN up only at a later window: at tt a REF edge 0.53 ns after INJ_EN rose was not
    # injected, one 2.0 ns after it was. So the first injected edge comes a whole period after INJ_EN.
    first = int(math.ceil((inj_at + per - delay) / per))
    edges = {first + k: move for k, move in steps.items()}
    n = max(edges) + 2
    offsets = np.zeros(n)
    for k, move in edges.items():
        offsets[k:] += move

    # stop one ring period after the last REF edge reaches the mux
    stop = delay + (n - 1) * per + offsets[-1] + probe["d_ref"] + per / DIVIDE
    save = ["v(REFP)", "v(REFN)", "v(xring.o4p)", "v(xring.o4n)", "v(xring.o1p)", "v(xring.o1n)"]
    t, w = injection_deck(run, name, band, v, delay, per, offsets, inj_at, stop, save)
    refa = diff_cross(t, w["v(REFP)"], w["v(REFN)"])
    own = diff_cross(t, w["v(xring.o4n)"], w["v(xring.o4p)"])
    errs = {}
    for k in range(n):
        ra = refa[np.abs(refa - (delay + k * per + offsets[k])) < per / 4]
        if not ra.size:
            continue
        near = own[np.abs(own - ra[0]) < per / DIVIDE / 2]
        if near.size:
            errs[k] = near[np.argmin(np.abs(near - ra[0]))] - ra[0]
    need = [j for k in edges for j in (k - 1, k, k + 1)]
    if any(k not in errs for k in need):
        raise BenchError(f"{name}: the ring's own edge is not near REF at every cycle around a step ({sorted(errs)})")
    return errs, edges, delay, t, w


def check_strength(name, beta):
    if not 0 < beta < 2:  # e[k+1] = (1 - beta) e[k]: an injection outside 0..2 would not hold the phase at all
        raise BenchError(f"{name} = {beta:.3g} is no injection strength (0 < beta < 2): the measurement is not "
                         "valid on this injection path (doc/failures.md M8)")


def measure_pull(run, band, v, probe_job, lockwin_job, name):
    """The first injection's pull at both signs: REF early by a share of the lock window, then back (late by
    as much) PULL_GAP periods later. Returns {sign: (the step's error, the part of it removed one period
    later)}, each against the error before its step. pull_half goes on to the injection strength as the model
    bench uses it (beta_step)."""
    probe, lockwin = probe_job.result(), lockwin_job.result()["lockwin"]
    size = PULL_SIZES[name] * lockwin
    steps = {PULL_FIRST: -size, PULL_FIRST + PULL_GAP: size}
    if name == "pull_half":
        steps[PULL_FIRST + 2 * PULL_GAP] = 1.0 / TYPICAL_RING[0](band, v) / 8
    inj_at = BETA_INJ_AT if name == "pull_half" else PULL_INJ_AT
    errs, edges, delay, t, w = injection_errors(run, name, band, v, probe, steps, inj_at)
    first = min(edges) - PULL_FIRST
    for k in sorted(errs):
        print(f"{name}: cycle {k - first}: own - REF {errs[k] * 1e12:8.3f} ps", flush=True)
    out = {}
    for sign, k in zip(("early", "late"), sorted(edges)):
        e0, e1 = errs[k] - errs[k - 1], errs[k + 1] - errs[k - 1]
        out[sign] = (e0, e0 - e1)
        figure(f"{name}_{sign}_err_ps", e0 * 1e12)
        figure(f"{name}_{sign}_pull_ps", (e0 - e1) * 1e12)
    if name == "pull_half":
        figure("beta_ref_delay_ns", delay * 1e9)
        out["beta"] = beta_step(errs, max(edges), t, w, DIVIDE / TYPICAL_RING[0](band, v))
    return out


def beta_step(errs, k, t, w, per):
    """Injection strength from REF stepped later by Tr/8 at edge k: the own edge less REF before the step
    e_ss, at it e_0 and one period later e_1; beta = 1 - (e_1 - e_ss)/(e_0 - e_ss). delta, the injected path's
    offset, from e_ss = (8T - Tref + delta)/beta, T the ring's period before INJ_EN."""
    f_free = ring_freq(t, w, 1.5e-9, BETA_INJ_AT - 0.2e-9, *O1)
    e_ss = errs[k - 1]
    beta = 1 - (errs[k + 1] - e_ss) / (errs[k] - e_ss)
    delta = beta * e_ss - (DIVIDE / f_free - per)
    figure("beta", beta)
    figure("inj_delta_ps", delta * 1e12)
    check_strength("beta", beta)
    return dict(beta=float(beta), delta=float(delta))


def fit_pull(half, full):
    """Per sign, the strength from the half-window step and the clip from the whole window's: the pull is
    beta min(|e|, clip), and a clip shows only where the larger step was pulled short of beta times it and of
    its whole error by more than PULL_RESOLUTION."""
    out = {}
    for sign in ("early", "late"):
        (a, pa), (b, pb) = half[sign], full[sign]
        beta = pa / a
        check_strength(f"beta_{sign}", beta)
        clip = abs(pb) / beta if min(beta, 1.0) * abs(b) - abs(pb) > PULL_RESOLUTION else math.inf
        out[f"beta_{sign}"] = float(beta)
        out[f"clip_{sign}"] = float(clip)
        figure(f"beta_{sign}", beta)
        figure(f"pull_{sign}_at_lockwin", pb / b)
        figure(f"clip_{sign}_ps", clip * 1e12 if math.isfinite(clip) else 1e3)
        if not math.isfinite(clip):
            print(f"pull {sign}: the lock window's step is pulled by beta_{sign} in full, so no clip "
                  f"(clip_{sign}_ps printed as 1000)", flush=True)
    return out


def measure_noise(run, isf, band, v):
    """.noise (sparse solver) of one stage (mux + delay cell, its tap) at the 8 bias points of the ISF run:
    inputs and outputs held at their voltages, the output noise current read through a 1-ohm CCVS. Gives
    the white (1 GHz) and flicker (1 MHz, excess over white) current noise of the node, cycle-averaged
    with the ISF's weight; and of the pump with both sources on (the PFD's reset pulse). The sweep starts at
    1 kHz, so that the flicker's slope and its corner (where the excess equals white, as 1 MHz x excess /
    white for a 1/f excess) are printed beside it."""
    lines = ["vdd VDD 0 {vdd}", f"vvbp VBP 0 {isf['bias'][0]['v(VBP)']:.5f}", "vdum DUM 0 0 ac 1"]
    lines += gcsim.sources(run.vdd, band, float(v))
    lines.insert(0, ".options sparse")   # KLU breaks .noise (kit notes)
    for k, b in enumerate(isf["bias"]):
        lines += [f"vip{k} ip{k} 0 {b['v(xring.o4n)']:.5f}", f"vin{k} in{k} 0 {b['v(xring.o4p)']:.5f}",
                  f"xm{k} 0 VDD ip{k} in{k} 0 VDD mp{k} mn{k} VDD 0 gc_inj_mux",
                  f"xc{k} mp{k} mn{k} op{k} on{k} VCTL VBP B0 B1 B2 B3 VDD 0 gc_delay_cell",
                  f"xt{k} op{k} on{k} tp{k} tn{k} VDD 0 gc_tap",
                  f"vpp{k} op{k} hp{k} 0", f"vhp{k} hp{k} 0 {b['v(xring.o1p)']:.5f}",
                  f"vpn{k} on{k} hn{k} 0", f"vhn{k} hn{k} 0 {b['v(xring.o1n)']:.5f}",
                  f"hno{k} no{k} 0 vpp{k} 1"]
    ctl = [".control", "set noaskquit"]
    for k in range(len(isf["bias"])):
        ctl += [f"noise v(no{k}) vdum dec 1 1e3 1e9", "setplot noise1" if k == 0 else f"setplot noise{2 * k + 1}",
                f"let s_{k}_1k = onoise_spectrum[0]^2", f"let s_{k}_lo = onoise_spectrum[3]^2",
                f"let s_{k}_hi = onoise_spectrum[length(onoise_spectrum)-1]^2", f"echo \"noise_{k}_1k = $&s_{k}_1k\"",
                f"echo \"noise_{k}_lo = $&s_{k}_lo\"", f"echo \"noise_{k}_hi = $&s_{k}_hi\"", "setplot const"]
    ctl += ["echo \"gc_end_time = 0\"", ".endc"]
    text = run.deck("noise_cell", "\n".join(lines + ctl), None)
    lo = np.array([_echo(text, f"noise_{k}_lo") for k in range(len(isf["bias"]))])
    hi = np.array([_echo(text, f"noise_{k}_hi") for k in range(len(isf["bias"]))])
    k1 = np.array([_echo(text, f"noise_{k}_1k") for k in range(len(isf["bias"]))])
    figure("cell_noise_white_pa2_per_hz", float(np.mean(hi)) * 1e24)
    figure("cell_noise_1mhz_pa2_per_hz", float(np.mean(lo)) * 1e24)
    figure("cell_noise_1khz_pa2_per_hz", float(np.mean(k1)) * 1e24)
    # the excess over white falls as 1/f (slope 1 a decade) when .noise reads the devices' flicker; the
    # model takes the excess at 1 MHz and scales it as 1 MHz / f
    figure("cell_flicker_slope_per_decade", float(np.log10(np.mean(k1 - hi) / np.mean(lo - hi)) / 3))
    figure("cell_flicker_corner_mhz", float(np.mean(lo - hi) / np.mean(hi)))
    return dict(s_white=hi, s_1m=lo)


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    import re
    m = re.fullmatch(r"(?i)([-+0-9.e]+?)(meg|[fpnumkg])?", text.strip())
    if not m:
        raise BenchError(f"not a SPICE number: {text}")
    return float(m[1]) * _SUFFIX.get((m[2] or "").lower(), 1.0)


def filter_values(netlist, header):
    """R, C1, C2 of gc_lpf as the netlist writes them ({value*rscale}, {value*cscale}) at this corner."""
    import re
    text = Path(netlist).read_text()
    sub = re.search(r"(?ims)^\.subckt\s+gc_lpf\b.*?^\.ends", text)
    if not sub:
        raise BenchError("the netlist has no gc_lpf")
    hdr = Path(header).read_text()
    scale = {k: float(re.search(rf"(?m)^\.param\s+{k}\s*=\s*(\S+)", hdr)[1]) for k in ("rscale", "cscale")}
    vals = {}
    for name in ("R1", "C1", "C2"):
        m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([^*}}]+)\*(rscale|cscale)\}}", sub[0])
        if not m:
            raise BenchError(f"gc_lpf: {name} is not written {{value*scale}}")
        vals[name] = _spice_number(m[1]) * scale[m[2].lower()]
    figure("filter_r_kohm", vals["R1"] / 1e3)
    figure("filter_c1_pf", vals["C1"] * 1e12)
    figure("filter_c2_pf", vals["C2"] * 1e12)
    return dict(r=vals["R1"], c1=vals["C1"], c2=vals["C2"])


def corner_temp(header):
    import re
    m = re.search(r"(?m)^\.temp\s+(\S+)", Path(header).read_text())
    if not m:
        raise BenchError("the corner header has no .temp")
    return float(m[1]) + 273.15


def _echo(text, name):
    import re
    m = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not m:
        raise BenchError(f"the log has no {name}")
    return float(m[-1])


# TYPICAL_RING[0](band, v): the ring's frequency from this corner's fit, set once measured
TYPICAL_RING = [None]


def report_costs(run, began):
    """The bench's elapsed time, then the run's cost."""
    figure("bench_elapsed_s", time.monotonic() - began)
    run.cost()


def main():
    began = time.monotonic()
    check = "--check" in sys.argv
    if check:
        sys.argv.remove("--check")
    serial = "--serial" in sys.argv    # one ngspice run at a time (a design run beside other jobs)
    if serial:
        sys.argv.remove("--serial")
    args = gcsim.arguments("model bench: the loop's blocks at this corner, then the phase-domain model")
    run = gcsim.Runner(args)
    pool = ThreadPoolExecutor(WORKERS)
    if serial:
        import threading
        lock, deck = threading.Lock(), run.deck

        def one_at_a_time(*a, **kw):
            with lock:
                return deck(*a, **kw)
        run.deck = one_at_a_time

    # The PFD's pulses beside the ring's sweep and curve, and the lock window on the worker the slow bands
    # free. model_check queues the PFD deck behind the whole IP's probe, which starts its longest chain.
    early = {}
    if not check:
        early["pfd"] = pool.submit(measure_pfd, run)

    def after_curve(p, band):
        if check:
            early["top"] = pool.submit(top_probe, run, band)
            early["pfd"] = pool.submit(measure_pfd, run)
        early["probe"] = pool.submit(injection_probe, run, band, p.v0, p.f_v0[band])
        early["band"] = band
    lockwin = functools.partial(measure_lockwin, step=LOCKWIN_STEP)
    p, band, v, (lockwin_job,) = measure_ring_and_curve(run, args, pool, (lockwin,), after_curve)
    TYPICAL_RING[0] = lambda b, vv: _ring(p, b, vv)   # the ring's fit only: the decks below read nothing else
    if early["band"] != band:
        early["probe"] = pool.submit(injection_probe, run, band, p.v0, p.f_v0[band])
        if check:
            early["top"] = pool.submit(top_probe, run, band)
    if check:
        model_check(run, pool, p, band, v, early["pfd"], early, lockwin_job, began)
        return

    # blocks at the loop's band and VCTL, longest first, then those that need no ring figure
    pull_jobs = [pool.submit(measure_pull, run, band, v, early["probe"], lockwin_job, name) for name in PULL_SIZES]
    clean = pool.submit(isf_clean, run, band, v)
    pulses = pool.submit(measure_pump_pulses, run, v, early["pfd"])
    isf_job = pool.submit(measure_isf, run, clean, band, v)
    s_job = pool.submit(measure_s, run, band, v)
    jobs = [pool.submit(measure_pump, run), lockwin_job, pool.submit(measure_force, run)]
    isf = isf_job.result()
    noise_job = pool.submit(measure_noise, run, isf, band, v)
    half, full = (job.result() for job in pull_jobs)
    pump, pump_levels, pump_all = jobs[0].result()
    r_sw, share = pump.pop("r_sw"), pump.pop("share")
    pump.update(pulses.result())
    # R with the bypass across it between VCTL and C1's node, and the share of the MDLL pump's charge that
    # enters at VCTL rather than C1's node (model.loop.mdll_kick)
    p = replace(p, **pump, r_mdll=p.r * r_sw / (p.r + r_sw), share_mdll=share, **half["beta"], **fit_pull(half, full))
    p = pump_figures(replace(p, **jobs[1].result(), **jobs[2].result(), **s_job.result()))
    nz = noise_job.result()
    p = noise.with_ring_noise(p, isf, nz)
    figure("sigma_white_half_fs", p.sigma_white * 1e15)
    figure("flicker_a_s2_per_hz", p.flicker_a)
    report_params(p)
    model_figures(run, p)
    report_costs(run, began)


def measure_ring_and_curve(run, args, pool, beside=(), after_curve=None):
    """The ring's bands and the tuning curve of the band of 500 MHz: the record, that band, its VCTL and
    the futures of `beside` (functions of run, queued behind the ring's two decks). after_curve(p, band)
    is called with the sweep's record and band once the curve is queued, to queue decks behind it."""
    ring = start_ring(run, pool)
    beside = [pool.submit(job, run) for job in beside]
    p = replace(TYPICAL, **measure_ring(run, pool, ring), **filter_values(args.netlist, run.header),
                temp_k=corner_temp(run.header))

    # the band nearest 4 GHz at VMID, whose tuning curve gives every band's shape
    band = int(np.argmin(np.abs(np.array(p.f_v0) - DIVIDE * 500e6)))
    curve = pool.submit(measure_curve, run, p, band)
    if after_curve:
        after_curve(p, band)
    p = replace(p, **curve.result())
    held = loop.bands_holding(p, DIVIDE * 500e6)
    if not held:
        raise BenchError("no band holds 4 GHz inside the control window")
    band, v = min(held, key=lambda bv: abs(bv[1] - p.v0))
    figure("band_500mhz", band)
    figure("vctl_500mhz_v", v)
    return p, band, v, beside


def _ring(p, band, v):
    from model.plant import ring_freq as rf
    return rf(p, band, v)


def model_figures(run, p):
    """bw_mhz, rj_ps and lock_us from the record p of this corner's blocks."""
    # bandwidth, both modes, over fref, bands, R and C spread
    bw, rows = loop.bandwidth(p, np.linspace(FREFS[0], FREFS[-1], 11))
    worst = max(rows, key=lambda r: r[6])
    pll = max((r for r in rows if r[0] == "pll"), key=lambda r: r[6])
    mdll = max((r for r in rows if r[0] == "mdll"), key=lambda r: r[6])
    figure("bw_pll_mhz", pll[6] / 1e6)
    figure("bw_pll_pm_deg", min(r[7] for r in rows if r[0] == "pll"))
    figure("bw_mdll_mhz", mdll[6] / 1e6)
    g, g_p, roots = mdll[7]
    figure("mdll_g", g)
    figure("mdll_g_p", g_p)
    for k, z in enumerate(sorted(roots, key=lambda z: -abs(z))):
        figure(f"mdll_root{k}_re", z.real)
        figure(f"mdll_root{k}_im", z.imag)
    figure("mdll_root_max_abs", max(abs(r[7][2]).max() for r in rows if r[0] == "mdll"))
    print(f"bw worst: {worst[0]} mode, fref {worst[1] / 1e6:.1f} MHz, band {worst[2]}, R x{worst[4]}, C x{worst[5]}, "
          f"{'UP' if worst[8] > 0 else 'DN'} current", flush=True)
    figure("bw_mhz", bw / 1e6)
    grid = np.union1d(np.linspace(FREFS[0], FREFS[-1], 26), _band_edges(p))
    mode_margins(p, grid)

    # random jitter (estimate), worst over the reference range
    rj = {}
    for fref in FREFS:
        rj[fref] = noise.rj(p, fref)
        for src, val in rj[fref].items():
            figure(f"rj_{src}_{fref / 1e6:.1f}mhz_ps", val * 1e12)
    worst_f = max(rj, key=lambda f: rj[f]["total"])
    for src, val in rj[worst_f].items():
        figure(f"rj_{src}_ps", val * 1e12)
    print(f"rj_ps is an estimate from .noise and the ISF (model), worst at fref {worst_f / 1e6:.1f} MHz", flush=True)
    write_phase_noise(run.dir / "phase_noise.txt", p, 500e6)
    figure("rj_ps", rj[worst_f]["total"] * 1e12)

    # cold start over a fine fref grid through the band boundaries, without and with 10 mV 100 MHz on VDD.
    # A point counts as locked only when the sequencer reaches LOCKED with VCTL inside the control window
    # (the pump's compliance): the model's pump has no compliance limit of its own.
    grid = np.union1d(np.linspace(FREFS[0], FREFS[-1], 26), _band_edges(p))
    worst_lock = 0.0
    for ripple in ((0.0, 0.0), (0.01, 100e6)):
        tag = "ripple" if ripple[0] else "clean"
        times, outside, vmin, vmax = [], 0, np.inf, -np.inf
        for fref in grid:
            st = coldstart.cold_start(p, fref, ripple=ripple)
            inside = p.window[0] <= st.vctl <= p.window[1]
            outside += st.locked and not inside
            vmin, vmax = min(vmin, st.vctl), max(vmax, st.vctl)
            times.append(st.lock_s if st.locked and inside else math.inf)
        times = np.array(times)
        ok = np.isfinite(times)
        figure(f"lock_{tag}_worst_us", float(np.max(times[ok])) * 1e6 if ok.any() else 0.0)
        figure(f"lock_{tag}_points_not_locked", int(np.sum(~ok)))
        figure(f"lock_{tag}_locked_outside_window", outside)
        figure(f"lock_{tag}_vctl_min_v", vmin)
        figure(f"lock_{tag}_vctl_max_v", vmax)
        worst_lock = max(worst_lock, float(np.max(times)))
    figure("lock_points", 2 * len(grid))
    if not math.isfinite(worst_lock):
        print("lock_us: some points did not lock inside the control window; printed as 1000 us (no lock)", flush=True)
    figure("lock_us", worst_lock * 1e6 if math.isfinite(worst_lock) else 1000.0)


def mode_margins(p, grid):
    """PLL mode at every band the logic can run it in, MDLL mode over the whole control window."""
    picks = {fref: coldstart.search_bands(p, fref) for fref in grid}
    rows = loop.pll_margins(p, grid, picks)
    if not any(r[0] == "pick" for r in rows):
        raise BenchError("PLL margin: the search's pick holds 8 fref at no point of the grid")
    for kind in ("pick", "hop", "preset"):
        some = [r for r in rows if r[0] == kind]
        if not some:
            print(f"pll margin: no {kind} band holds 8 fref", flush=True)
            continue
        low = min(some, key=lambda r: r[7])
        figure(f"pll_margin_{kind}_deg", low[7])
        figure(f"pll_crossover_{kind}_max_mhz", max(r[6] for r in some) / 1e6)
        print(f"pll margin, {kind} bands: least at fref {low[1] / 1e6:.2f} MHz, band {low[2]}, VCTL {low[3]:.3f} V, "
              f"R x{low[4]}, C x{low[5]}, {'UP' if low[8] > 0 else 'DN'} current, crossover {low[6] / 1e6:.2f} MHz",
              flush=True)
    missed = sum(b not in dict(loop.bands_holding(p, DIVIDE * f)) for f in grid for b in picks[f][1:])
    figure("pll_hop_bands_not_holding", missed)
    figure("pll_margin_deg", min(r[7] for r in rows))

    mdll = loop.mdll_window(p, FREFS)
    worst = max(mdll, key=lambda r: r[5])
    figure("mdll_window_bw_mhz", worst[5] / 1e6)
    figure("mdll_window_root_max_abs", max(r[8] for r in mdll))
    print(f"mdll window worst: fref {worst[0] / 1e6:.1f} MHz, band {worst[1]}, VCTL {worst[2]:.3f} V, R x{worst[3]}, "
          f"C x{worst[4]}, g {worst[6]:.3f}, g_p {worst[7]:.3f}, {'UP' if worst[9] > 0 else 'DN'} current", flush=True)


def _band_edges(p):
    """Reference frequencies where a band's window ends (8 fref at a window end), inside the range."""
    out = []
    for b in range(BANDS):
        for vv in p.window:
            fr = _ring(p, b, vv) / DIVIDE
            if FREFS[0] <= fr <= FREFS[-1]:
                out += [fr * 0.999, fr * 1.001]
    return np.array(out)


def write_phase_noise(path, p, fref):
    """TIE PSD by source at fref, for model/plot_phase_noise.py (doc/phase_noise.png)."""
    cols = []
    for src in noise.SOURCES + ("total",):
        f, psd = noise.spectrum(p, fref, noise.SOURCES if src == "total" else (src,))
        cols.append(psd)
    data = np.column_stack([f] + cols)
    data = data[(f > 0) & (f <= 4e9)]
    np.savetxt(path, data, fmt="%.6e",
               header=f"fref {fref:.6g} columns f {' '.join(noise.SOURCES)} total", comments="# ")


def report_params(p, check=False):
    """The record's parameters; with check, only those model_check measured (the step answer's)."""
    figure("param_icp_pll_ua", p.icp_pll * 1e6)
    figure("param_icp_mdll_ua", p.icp_mdll * 1e6)
    figure("param_mismatch_pct", p.mismatch * 100)
    figure("param_t_on_ps", p.t_on * 1e12)
    figure("param_r_kohm", p.r / 1e3)
    figure("param_c1_pf", p.c1 * 1e12)
    figure("param_c2_pf", p.c2 * 1e12)
    figure("param_r_mdll_kohm", p.r_mdll / 1e3)
    figure("param_share_mdll", p.share_mdll)
    figure("param_beta", p.beta)
    figure("param_delta_ps", p.delta * 1e12)
    for sign in ("early", "late"):
        clip = getattr(p, f"clip_{sign}")
        figure(f"param_beta_{sign}", getattr(p, f"beta_{sign}"))
        figure(f"param_clip_{sign}_ps", clip * 1e12 if math.isfinite(clip) else 1e3)
    figure("param_lockwin_ps", p.lockwin * 1e12)
    if check:
        return
    figure("param_s", p.s)
    figure("param_tau_force_ns", p.tau_force * 1e9)


# ---- model_check: the whole transistor loop against the model (D11) ----------------------------------

@functools.cache
def loop_bench():
    """benches/loop.py as a module: its whole-IP deck, start-phase probe and lock-point run."""
    spec = importlib.util.spec_from_file_location("gc_loop_bench", Path(__file__).resolve().parent / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def n_pre():
    """Periods before the step: those with VCTL held at the lock point, then one free."""
    return loop_bench().N_HOLD + 1


def top_probe(run, band):
    """The loop bench's start-phase probe: the whole IP in `band` at VMID, pump and injection off. Returns its
    ring frequency, the REF delay that puts REFG on the first FBG edge after LOCK_START, and that edge."""
    lb = loop_bench()
    end = lb.LOCK_START + 1.0 / FREF_CHECK + 0.3e-9
    save = lb.RING + ["v(REF)", "v(xtop.REFG)", "v(xtop.FBG)"]
    t, w = lb.run_top(run, "top_probe", end, ref_delay=1e-9, fref=FREF_CHECK, band=band, cp_en=False, save=save,
                      vctl=run.vdd / 2)
    delay, fb_edge = lb.meeting_delay(t, w, run.vdd, "v(REF)", "v(xtop.REFG)", "v(xtop.FBG)", lb.LOCK_START)
    return dict(band=band, f_top=ring_freq(t, w, 1.2e-9, end, *lb.RING), delay=delay, fb_edge=fb_edge)


def lock_point(run, band, top_job):
    """The whole IP's MDLL lock point, found as the loop bench finds it at 500 MHz, from the loop's own tuning
    curve of the band (its vctl deck) scaled by the whole IP's start-phase probe: injection and pump on, VCTL and
    C1's node held at two levels around that estimate, and the level where the pump's net charge a period is
    zero. The decks are the loop bench's, so a sign-off simulates them once for both. Returns that level and the
    step run's REF delay."""
    lb = loop_bench()
    curve = {}
    gcsim.band_and_vctl(None, lambda name, stop, b, steps: lb.ring_rig(run, name, stop, b, steps, lb.FIT_STEP),
                        DIVIDE * FREF_CHECK, run.vdd, curve=curve, band=band)
    top = top_job.result()
    levels, f_fit, ratio, v_est = lb.whole_ip_curve(curve, top["f_top"], run.vdd, DIVIDE * FREF_CHECK)
    figure("top_over_ring_alone", ratio)
    figure("lock_point_est_vctl_v", v_est)

    def f_of_v(x):
        return float(np.interp(x, levels, f_fit))

    held = (v_est - lb.LOCK_DV, v_est + lb.LOCK_DV)
    delay = lb.predicted_delay(top["delay"], top["fb_edge"], top["f_top"], f_of_v(held[0]), lb.LEVEL_AT)
    point, v_lock, _, delay = lb.find_lock_point(run, held, delay, FREF_CHECK, band)
    figure("lock_point_sel_open_ps", point["sel_open"] * 1e12)
    figure("lock_point_sel_close_ps", point["sel_close"] * 1e12)
    return v_lock, lb.predicted_delay(delay, delay, f_of_v(held[0]), f_of_v(v_lock), lb.LEVEL_AT)


def ref_pwl(vdd, delay, per, offsets):
    """REF edges at delay + k per, each moved by its offset; 20 ps edges, half-period high."""
    pts = ["0 0"]
    for k, shift in enumerate(offsets):
        t = delay + k * per + shift
        pts += [f"{t - 10e-12:.6e} 0", f"{t + 10e-12:.6e} {vdd:.4f}", f"{t + per / 2 - 10e-12:.6e} {vdd:.4f}",
                f"{t + per / 2 + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def step_cycles(p, band, v, fref, delta):
    """Periods after the step until the model's error stays below 5 % of its peak, 3 more, MIN_STEP to N_STEP."""
    e_pred, _ = loop.mdll_step(p, band, v, fref, delta, N_STEP)
    big = np.nonzero(np.abs(e_pred) >= 0.05 * np.max(np.abs(e_pred)))[0]
    return int(min(N_STEP, max(MIN_STEP, big[-1] + 1 + 3)))


def step_run(run, p, band, v_lock, ref_delay, name, delta):
    """The whole IP from its lock point as the loop bench's run 2 starts it (VCTL and C1's node held there
    through the pump's first pulses, released in mid-period), then REF moved by `delta` (negative: early)
    from edge n_pre() on. The step lasts STEP_MARGIN periods beyond what the model with this corner's ring
    and filter and the typical pump and injection needs, so that the run need not wait for the pump and
    pull decks. Returns the run and its step's (first edge, periods, REF's move)."""
    lb = loop_bench()
    per = 1.0 / FREF_CHECK
    periods = min(N_STEP, step_cycles(p, band, v_lock, FREF_CHECK, delta) + STEP_MARGIN)
    n = n_pre() + periods + 1
    stop = ref_delay + (n - 0.5) * per
    deck = f"step_{name}"
    body, save = lb.top_deck(run, ref_delay=ref_delay, fref=FREF_CHECK, band=band, inj_at=ref_delay - per / 2,
                             stop=stop, save=["v(xtop.REFG)", "v(xtop.FBG)", "v(VCTL)"], ic_vctl=run.vdd / 2,
                             cp_en=True, hold=([(0.0, run.vdd / 2), (lb.LEVEL_AT, v_lock)],
                                               ref_delay + (lb.N_HOLD - 0.5) * per))

    # swap top_deck's periodic REF (its pulse crosses half supply 10 ps after its delay) for the stepped one
    lines = body.replace("DECKNAME", deck).split("\n")
    k = [i for i, line in enumerate(lines) if line.startswith("vref REF 0 pulse(")]
    if len(k) != 1:
        raise BenchError(f"{deck}: the whole-IP deck has no periodic REF source to replace")
    offsets = [delta if j >= n_pre() else 0.0 for j in range(n + 1)]
    lines[k[0]] = f"vref REF 0 {ref_pwl(run.vdd, ref_delay + 10e-12, per, offsets)}"
    run.deck(deck, "\n".join(lines), stop, cells=lb.top_cells(run))
    t, w = run.table(deck, save)
    return dict(t=t, w=w, n=n, stop=stop, steps={name: (n_pre(), periods, delta)}, v_lock=v_lock)


def model_check(run, pool, p, band, v, pfd, early, lockwin_job, began):
    """The blocks the step answer uses, the whole IP's lock point, and the whole IP's answers to REF stepped
    early and late by the lock window against the model's."""
    # the lock point first, as the step runs wait for it, and the blocks beside it
    lock_job = pool.submit(lock_point, run, band, early["top"])
    step_pool = ThreadPoolExecutor(2)
    pull_jobs = [pool.submit(measure_pull, run, band, v, early["probe"], lockwin_job, name) for name in PULL_SIZES]
    pump_job = pool.submit(measure_pump, run)
    pulses_job = pool.submit(measure_pump_pulses, run, v, pfd)

    # REF early by the lock window, the largest error the hand-over admits, where SEL's opening is tightest,
    # and late by it, where the MDLL pump's DN pulse carries the correction: two runs from the lock point at
    # once, each settled before its step, because one run with both steps was the sign-off's last deck
    lockwin = lockwin_job.result()["lockwin"]
    v_lock, ref_delay = lock_job.result()
    step_jobs = [step_pool.submit(step_run, run, p, band, v_lock, ref_delay, name, delta)
                 for name, delta in (("early", -lockwin), ("late", lockwin))]

    pump, _, _ = pump_job.result()
    r_sw, share = pump.pop("r_sw"), pump.pop("share")
    pump.update(pulses_job.result())
    half, full = (job.result() for job in pull_jobs)
    p = replace(p, **pump, r_mdll=p.r * r_sw / (p.r + r_sw), share_mdll=share, lockwin=lockwin, **half["beta"],
                **fit_pull(half, full))
    p = pump_figures(p)
    report_params(p, check=True)
    worst = 0.0
    for job in step_jobs:
        step = job.result()
        for name, (_, periods, delta) in step["steps"].items():
            figure(f"step_{name}_cycles_run", periods)
            needed = step_cycles(p, band, step["v_lock"], FREF_CHECK, delta)
            figure(f"step_{name}_cycles_model", needed)
            if needed > periods:
                print(f"step {name}: the model with the measured blocks settles in {needed} periods, longer than the "
                      f"run's {periods}; step_{name}_cycles_to_5pct says whether the transistor loop settled within it",
                      file=sys.stderr)
        worst = max(worst, evaluate_step(run.dir, step["t"], step["w"], run.vdd, p, band, FREF_CHECK, step["steps"],
                                         step["n"], step["stop"]))
    step_pool.shutdown()
    figure("step_err_pct", worst)
    whole = [run.seconds[name] for name in run.seconds
             if name in ("top_probe", "lock_point", "lock_point_moved", "step_early", "step_late")]
    figure("cost_whole_ip_wall_s", sum(wall for wall, _ in whole))
    figure("cost_whole_ip_sim_ns", sum(stop for _, stop in whole) * 1e9)
    report_costs(run, began)


def evaluate_step(folder, t, w, vdd, p, band, fref, steps, n, stop):
    """The per-cycle FB-REF error at the PFD pins and VCTL of a whole-IP step run, against the model's answer
    to its step from the state before it (model.loop.mdll_response: the loop's own settling and the step's
    answer together); prints the series and the step's error, writes step_series_<step>.txt and returns the
    error."""
    per = 1.0 / fref
    refg = crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise")
    refg = refg[refg < stop - per / 4]
    if refg.size < n - 1:
        raise BenchError(f"step: {refg.size} REFG edges of {n}")
    err, vctl = [], []
    for k, r in enumerate(refg):
        near = fbg[np.abs(fbg - r) < per / 2]
        if not near.size:
            raise BenchError(f"step: no FBG edge near REFG edge {k}")
        err.append(near[np.argmin(np.abs(near - r))] - r)
        # VCTL carries the ring's ripple (tens of uV): its mean over the last four ring periods before the
        # next comparison (model.loop.vctl_window), where the model reads it too
        a, b = (r + x for x in loop.vctl_window(fref))
        if b < t[-1]:
            sel = (t >= a) & (t <= b)
            vctl.append(float(np.trapezoid(w["v(VCTL)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])))
        else:
            vctl.append(np.nan)
    err, vctl = np.array(err), np.array(vctl)
    first = min(k0 for k0, _, _ in steps.values())
    for k in range(first):
        print(f"before the step {', '.join(steps)}, cycle {k - first}: err_tr {err[k] * 1e12:8.3f} ps  "
              f"vctl_tr {vctl[k] * 1e3:9.4f} mV", flush=True)

    worst = 0.0
    for name, (k0, periods, delta) in steps.items():
        m = min(periods, len(err) - k0, int(np.count_nonzero(np.isfinite(vctl[k0:k0 + periods]))))
        de = err[k0:k0 + m]
        dv = vctl[k0:k0 + m] - vctl[k0 - 1]
        v_lock = vctl[k0 - 1]
        e_mod, dv_mod = loop.mdll_response(p, band, v_lock, fref, delta, m, err[k0 - 1], window=loop.vctl_window(fref))
        result = loop.step_error(de, dv, e_mod, dv_mod)
        write_series(Path(folder) / f"step_series_{name}.txt", p, band, v_lock, fref, delta, err[k0 - 1], de, dv,
                     e_mod, dv_mod, loop.vctl_window(fref))
        for k in range(m):
            print(f"step {name} cycle {k}: err_tr {de[k] * 1e12:8.3f} ps  err_model {e_mod[k] * 1e12:8.3f} ps  "
                  f"vctl_tr {dv[k] * 1e3:8.4f} mV  vctl_model {dv_mod[k] * 1e3:8.4f} mV", flush=True)
        figure(f"step_{name}_delta_ps", delta * 1e12)
        figure(f"step_{name}_prev_err_ps", err[k0 - 1] * 1e12)
        figure(f"step_{name}_vctl_v", v_lock)
        figure(f"step_err_{name}_e_pct", result["e"])
        figure(f"step_err_{name}_v_pct", result["v"])
        big = np.nonzero(np.abs(de - de[-1]) >= 0.05 * np.max(np.abs(de)))[0]
        figure(f"step_{name}_cycles_to_5pct", int(big[-1]) + 1 if big.size else 0)
        figure(f"step_err_{name}_pct", max(result["e"], result["v"]))
        worst = max(worst, result["e"], result["v"])
    return worst


def write_series(path, p, band, v, fref, delta, e_prev, de, dv, e_mod, dv_mod, window):
    """The compared series and the parameters the model used, for tests/make_step_case.py."""
    head = [f"band {band}", f"vctl {v:.9g}", f"fref {fref:.9g}", f"delta {delta:.9g}", f"e_prev {e_prev:.9g}",
            f"window {window[0]:.9g},{window[1]:.9g}"]
    head += [f"{k} {getattr(p, k):.9g}" for k in ("icp_mdll", "c1", "c2", "r_mdll", "share_mdll", "beta", "beta_early", "beta_late",
                                                 "clip_early", "clip_late", "v0", "mismatch", "t_on", "lockwin")]
    head += [f"f_v0_band {p.f_v0[band]:.9g}", "curve_v " + ",".join(f"{x:.9g}" for x in p.curve_v),
             "curve_lnf " + ",".join(f"{x:.9g}" for x in p.curve_lnf)]
    head += [f"{k} " + ",".join(f"{x:.9g}" for x in getattr(p, k)) for k in ("charge_e", "charge_mdll")
             if getattr(p, k) is not None]
    rows = "\n".join(f"{k} {a:.6e} {b:.6e} {c:.6e} {d:.6e}" for k, (a, b, c, d) in enumerate(zip(de, dv, e_mod, dv_mod)))
    Path(path).write_text("# " + "\n# ".join(head) + "\n# cycle err_tr_s dvctl_tr_v err_model_s dvctl_model_v\n" + rows + "\n")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
