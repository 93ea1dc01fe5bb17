"""The loop's equations, as the plan writes them.

Each pump moves Q(e) a reference period at the PFD's error e (model.plant.pump_charge, measured at both
signs up to the lock window); its lock point e_lock is where Q(e_lock) = 0, and its current at one sign
is the charge out to the lock window w on that side, I+- = (Q(+-w) - Q(0)) / (+-w).
PLL mode (INJ_EN low):  L(s) = Icp Z(s) K_vco / (8 s),  Z = (R + 1/(s C1)) || 1/(s C2),  K_vco in Hz/V,
with Icp the PLL pump's I+ or I-, whichever gives the worse figure.
MDLL mode, per reference cycle k:  e[k] = 8 T(V[k]) - Tref + delta,  T(V) = T0 + K_T (V - V0). The
integrator (C1 + C2) takes the MDLL pump's charge, u[k] = u[k-1] + Q_M(e[k]) / (C1 + C2), and R's kick
adds g_p / g of it to the next error, so
    e[k+1] = r(e[k]) - 8 |K_T| u[k] - (g_p / g) 8 |K_T| Q_M(e[k]) / (C1 + C2),
which for a straight pump and a whole pull, r(e) = 0, is the recursion
    e[k+1] = (1 - g - g_p) e[k] + g_p e[k-1],  g = 8 |K_T| Icp_M / (C1 + C2),
with Icp_M the MDLL pump's I+ or I- for the bandwidth. The injection leaves r(e) of an error e:
    r(e) = e - beta_early min(e, clip_early)   with REF early (e > 0),
    r(e) = e + beta_late min(-e, clip_late)    with REF late,
the clip being the largest error that SEL's window lets the mux remove on that side of the replaced edge;
    g_p / g = s R C1 (1 - exp(-Tref / tau)) / Tref - (1 - s) tau (1 - exp(-Tref / tau)) / Tref,
    tau = R C1 C2 / (C1 + C2),
R being whatever resistance remains between VCTL and C1 in MDLL mode (R with the bypass across it) and s
the share of the MDLL pump's charge that enters at VCTL. The rest enters at C1's node, and VCTL lags it.
The MDLL loop gain is L(z) = ((g + g_p) - g_p z^-1) / (z - 1); its crossover is where |L(e^{jwT})| = 1.
"""

import math
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from model.params import BANDS, DIVIDE, Params
from model.plant import dlnf_dv, injection_residual, k_t, pump_charge, ring_freq

SIGNS = (1, -1)     # UP the wider pulse (REF early), DN the wider (REF late)


def lock_error(p: Params, mdll):
    """e_lock: the error where the pump's net charge a period rises through zero, the one nearest e = 0."""
    if (p.charge_mdll if mdll else p.charge_pll) is None:
        return -p.mismatch * p.t_on
    x = np.asarray(p.charge_e, float)
    span = x[-1] - x[0]
    x = np.concatenate([[x[0] - 10 * span], x, [x[-1] + 10 * span]])
    q = np.array([pump_charge(p, mdll, e) for e in x])
    roots = [x[i] - q[i] * (x[i + 1] - x[i]) / (q[i + 1] - q[i]) for i in range(len(x) - 1) if q[i] <= 0 < q[i + 1]]
    if not roots:
        raise ValueError(f"the {'MDLL' if mdll else 'PLL'} pump's charge never rises through zero")
    return float(min(roots, key=abs))


def sign_current(p: Params, mdll, sign):
    """I+- = (Q(+-w) - Q(0)) / (+-w): the pump's charge a period out to the lock window w on one side."""
    w = sign * p.lockwin
    return (pump_charge(p, mdll, w) - pump_charge(p, mdll, 0.0)) / w


def at_sign(p: Params, sign):
    """The record with both pumps' currents set to their I+ (sign 1) or I- (sign -1)."""
    return replace(p, icp_pll=sign_current(p, False, sign), icp_mdll=sign_current(p, True, sign))


def z_filter(p: Params, s, r=None):
    r = p.r if r is None else r
    z1 = r + 1 / (s * p.c1)
    z2 = 1 / (s * p.c2)
    return z1 * z2 / (z1 + z2)


def kvco(p: Params, band, v):
    """df/dV of the ring (Hz/V)."""
    return dlnf_dv(p, band, v) * ring_freq(p, band, v)


def pll_gain(p: Params, band, v, f):
    s = 2j * math.pi * np.asarray(f, float)
    return p.icp_pll * z_filter(p, s) * kvco(p, band, v) / (DIVIDE * s)


def pll_crossover(p: Params, band, v):
    """(crossover Hz, phase margin deg) of L(s) in PLL mode."""
    mag = lambda f: abs(pll_gain(p, band, v, f)) - 1.0  # noqa: E731
    fc = brentq(mag, 1e3, 1e11, xtol=1.0)
    pm = 180.0 + math.degrees(np.angle(pll_gain(p, band, v, fc)))
    return fc, pm


def mdll_g(p: Params, band, v):
    """(g, g_p): the integral and R-kick gains a reference cycle in MDLL mode."""
    g = DIVIDE * abs(k_t(p, band, v)) * p.icp_mdll / (p.c1 + p.c2)
    return g, g * mdll_kick(p, 1.0 / _fref(p, band, v))


def _fref(p, band, v):
    return ring_freq(p, band, v) / DIVIDE


def kick_ratio(p: Params, r, tref):
    if r <= 0:
        return 0.0
    tau = r * p.c1 * p.c2 / (p.c1 + p.c2)
    return r * p.c1 * (1 - math.exp(-tref / tau)) / tref


def lag_ratio(p: Params, r, tref):
    """The mean over a period of exp(-t / tau), tau = r C1 C2 / (C1 + C2): how far VCTL lags behind a charge
    put on C1's node, as a share of its final step."""
    if r <= 0:
        return 0.0
    tau = r * p.c1 * p.c2 / (p.c1 + p.c2)
    return tau * (1 - math.exp(-tref / tau)) / tref


def mdll_kick(p: Params, tref):
    """g_p / g in MDLL mode. The share s of the MDLL pump's charge that enters at VCTL lifts it by Q/C2 and
    drains into C1 through r_mdll (kick_ratio); the rest enters at C1's node, and VCTL follows it through
    r_mdll, below the integrator by Q/(C1 + C2) at first (lag_ratio)."""
    s = p.share_mdll
    return s * kick_ratio(p, p.r_mdll, tref) - (1 - s) * lag_ratio(p, p.r_mdll, tref)


def mdll_roots(g, g_p):
    """Roots of z^2 - (1 - g - g_p) z - g_p: the error recursion's modes (stable when all |z| < 1)."""
    return np.roots([1.0, -(1.0 - g - g_p), -g_p])


def mdll_crossover(g, g_p, fref):
    """Crossover (Hz) of L(z) = ((g + g_p) - g_p z^-1)/(z - 1) at the reference rate."""
    def mag(f):
        z = np.exp(2j * math.pi * f / fref)
        return abs(((g + g_p) - g_p / z) / (z - 1)) - 1.0
    lo, hi = 1.0, fref / 2
    if mag(hi) > 0:
        return fref / 2   # the gain never falls to 1 below Nyquist: reported as fref/2
    return brentq(mag, lo, hi, xtol=1.0)


def vctl_for(p: Params, band, f_ring):
    """The control voltage that puts `band` at f_ring, or None outside the window."""
    b = int(band)
    grid = np.linspace(p.window[0], p.window[1], 261)
    f = np.array([ring_freq(p, b, x) for x in grid])
    if not f[0] <= f_ring <= f[-1]:
        return None
    return float(np.interp(f_ring, f, grid))


def bands_holding(p: Params, f_ring):
    return [(b, v) for b in range(BANDS) for v in [vctl_for(p, b, f_ring)] if v is not None]


def bandwidth(p: Params, frefs, spread=(0.8, 1.0, 1.2)):
    """Worst crossover over fref, every band that holds 8 fref in its window, R and C spread, both modes and
    both signs of the pumps' current. Returns (worst Hz, rows): rows of (mode, fref, band, v, rs, cs, fc,
    extra, sign), extra the phase margin (PLL) or the MDLL gains and roots."""
    rows = []
    for sign in SIGNS:
        ps = at_sign(p, sign)
        for fref in frefs:
            for band, v in bands_holding(ps, DIVIDE * fref):
                for rs in spread:
                    for cs in spread:
                        q = ps.with_corner_spread(rs, cs)
                        fc, pm = pll_crossover(q, band, v)
                        rows.append(("pll", fref, band, v, rs, cs, fc, pm, sign))
                        g = mdll_g(q, band, v)[0]
                        g_p = g * mdll_kick(q, 1.0 / fref)
                        rows.append(("mdll", fref, band, v, rs, cs, mdll_crossover(g, g_p, fref), (g, g_p, mdll_roots(g, g_p)),
                                     sign))
    if not rows:
        raise ValueError("no band holds any of the reference frequencies inside the control window")
    return max(r[6] for r in rows), rows


def kick_tail(p: Params, window):
    """VCTL's mean excess over the integrator in window (a, b) after a comparison, per coulomb of the MDLL
    pump: the share s that entered at VCTL starts C1/(C2 (C1 + C2)) above it, the rest 1/(C1 + C2) below,
    and both decay with tau = r_mdll C1 C2 / (C1 + C2). Zero without a window or r_mdll."""
    if window is None or p.r_mdll <= 0:
        return 0.0
    a, b = window
    c = p.c1 + p.c2
    tau = p.r_mdll * p.c1 * p.c2 / c
    mean = tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau))
    return (p.share_mdll * p.c1 / (c * p.c2) - (1 - p.share_mdll) / c) * mean


def mdll_step(p: Params, band, v, fref, delta, cycles, window=None):
    """The MDLL loop's answer to a reference phase step: REF later by delta from comparison 0, the loop
    in lock before it (delta < 0: REF earlier). Returns (e, dv): the FB-REF error less e_lock at comparisons
    0..cycles-1 and the VCTL change just before the next comparison (over `window` after it, if given)."""
    e_lock = lock_error(p, True)
    e, dv = mdll_response(p, band, v, fref, delta, cycles, e_lock, window)
    return e - e_lock, dv


def step_error(de, dv, e_mod, dv_mod):
    """D11's comparison: the worst |model - transistors| over the cycles, for the FB-REF error and for VCTL,
    each as a % of the transistor series' own peak. Returns {'e': %, 'v': %}."""
    de, dv, e_mod, dv_mod = (np.asarray(a, float) for a in (de, dv, e_mod, dv_mod))
    pe, pv = np.max(np.abs(de)), np.max(np.abs(dv))
    if not (pe > 0 and pv > 0):
        raise ValueError("a step series without a peak")
    return dict(e=float(np.max(np.abs(e_mod - de)) / pe * 100), v=float(np.max(np.abs(dv_mod - dv)) / pv * 100))


def vctl_window(fref):
    """Where model_check reads VCTL after a comparison: its mean over the last four ring periods before the
    next one (half a ring period before it), after the pulse's kick has mostly drained into C1."""
    per, tr = 1.0 / fref, 1.0 / (DIVIDE * fref)
    return per - 4.5 * tr, per - 0.5 * tr


def mdll_response(p: Params, band, v, fref, delta, cycles, e_prev, window=None):
    """The MDLL loop from the state it was in at comparison -1 (error e_prev, settling toward lock), with REF
    stepped later by delta from comparison 0 (delta < 0: earlier): the free response and the step's answer
    together, as the transistor loop shows them. The integrator's offset from lock at comparison -1 follows
    from e_prev as the injection leaves it (a whole pull): x[-2] = -(e_prev - e_lock)/(8|K_T|),
    x[-1] = x[-2] + Q_M(e_prev)/(C1 + C2). Returns (e, dv): the FB-REF error at comparisons 0.., and VCTL
    (over `window`) less its value after -1."""
    kt8 = DIVIDE * abs(k_t(p, band, v))
    c = p.c1 + p.c2
    kick = kt8 * mdll_kick(p, 1.0 / fref) / c
    tail = kick_tail(p, window)
    e_lock = lock_error(p, True)

    # the error as an offset from lock
    def charge(offset):
        return pump_charge(p, True, e_lock + offset)

    ep = e_prev - e_lock
    x = -ep / kt8 + charge(ep) / c
    v_prev = x + tail * charge(ep)
    e = np.zeros(cycles)
    dv = np.zeros(cycles)
    e_k = injection_residual(p, ep) - kt8 * x - kick * charge(ep) - delta
    for k in range(cycles):
        e[k] = e_k + e_lock
        q = charge(e_k)
        x += q / c
        dv[k] = x + tail * q - v_prev
        e_k = injection_residual(p, e_k) - kt8 * x - kick * q
    return e, dv


def pll_margins(p: Params, frefs, picks, spread=(0.8, 1.0, 1.2), steps=5):
    """PLL mode's phase margin where the logic can run it: at each fref, the bands in picks[fref] (the
    search's pick first, then the bands a timeout hops to) and every other band that holds 8 fref (a
    preset band), over the pull-in from VMID to the lock point, R, C spread and both signs of the pump's
    current. Rows of (kind, fref, band, v, rs, cs, fc, pm, sign), kind "pick", "hop" or "preset"; a picked
    or hop band that cannot hold 8 fref never reaches lock and gives no row."""
    rows = []
    sides = [(sign, at_sign(p, sign)) for sign in SIGNS]
    for fref in frefs:
        held = dict(bands_holding(p, DIVIDE * fref))
        order = list(picks[fref]) + [b for b in held if b not in picks[fref]]
        for k, band in enumerate(dict.fromkeys(order)):
            if band not in held:
                continue
            kind = "pick" if k == 0 else "hop" if band in picks[fref] else "preset"
            for v in np.linspace(p.vmid, held[band], steps):
                for rs in spread:
                    for cs in spread:
                        for sign, ps in sides:
                            fc, pm = pll_crossover(ps.with_corner_spread(rs, cs), band, v)
                            rows.append((kind, fref, band, float(v), rs, cs, fc, pm, sign))
    return rows


def mdll_window(p: Params, frefs, spread=(0.8, 1.0, 1.2), levels=11):
    """MDLL mode over the whole control window of every band (drift after lock moves VCTL anywhere in it)
    at both signs of the pump's current: rows of (fref, band, v, rs, cs, fc, g, g_p, largest |root|, sign)."""
    rows = []
    for sign in SIGNS:
        ps = at_sign(p, sign)
        for band in range(BANDS):
            for v in np.linspace(p.window[0], p.window[1], levels):
                for rs in spread:
                    for cs in spread:
                        q = ps.with_corner_spread(rs, cs)
                        g = mdll_g(q, band, v)[0]
                        for fref in frefs:
                            g_p = g * mdll_kick(q, 1.0 / fref)
                            root = float(np.max(np.abs(mdll_roots(g, g_p))))
                            rows.append((fref, band, float(v), rs, cs, mdll_crossover(g, g_p, fref), g, g_p, root, sign))
    return rows
