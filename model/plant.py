"""The phase-domain plant that the logic drives: ring, divider, pump and filter, lock window, monitor.

One call of `Plant.cycle` is one reference period, the window [tr - Tref/2, tr + Tref/2) around REF edge
tr. Inside it the ring advances its phase at f(band, VCTL) (times ripple, if any), every ring edge
clocks the divider, the divider's window WIN picks the ring's FB edge, the tri-state PFD turns the REF
and FB edges into pump charge, and the charge moves the filter at the instant the pulse ends. In MDLL
mode (INJ_EN) the FB edge is also the replaced edge: the ring's phase restarts at
tr + delta + r(e - tr - delta), e the ring's own edge (SEL is open +-Tr/4 around it) and r the error that
the injection leaves (injection_residual: beta of it, at most the clip of its sign).

    plant = Plant(TYPICAL, fref=500e6, vctl=0.35)
    out = plant.cycle(band=7, inj_en=0, cp_en=1, force=0, rstb=1)
    out.div_rises, out.inwin, out.err, out.vctl

    Monitor(TYPICAL).cmp(duty=0.5, code=64, swap=0)   # the comparator's decision

Sign conventions: err = FB - REF (s); positive = ring late; UP then raises VCTL, which speeds the ring.
"""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import BANDS, DIVIDE, TYPICAL, Params


# ---- injection --------------------------------------------------------------------------------------

def injection_residual(p: Params, e):
    """r(e): the error an injection leaves, pulled by the strength of its sign but no further than its clip."""
    if e >= 0:
        beta = p.beta if p.beta_early is None else p.beta_early
        return e - beta * min(e, p.clip_early)
    beta = p.beta if p.beta_late is None else p.beta_late
    return e + beta * min(-e, p.clip_late)


# ---- pump -------------------------------------------------------------------------------------------

def pump_charge(p: Params, mdll, e):
    """Q(e): the net charge (C) a reference period of the MDLL or the PLL pump at the PFD's error e, UP the
    wider pulse for e > 0. The measured curve, straight beyond its ends; without one, Icp (e + mismatch t_on)."""
    curve = p.charge_mdll if mdll else p.charge_pll
    if curve is None:
        icp = p.icp_mdll if mdll else p.icp_pll
        return icp * (e + p.mismatch * p.t_on)
    x, q = p.charge_e, curve
    if e < x[0]:
        return q[0] + (q[1] - q[0]) / (x[1] - x[0]) * (e - x[0])
    if e > x[-1]:
        return q[-1] + (q[-1] - q[-2]) / (x[-1] - x[-2]) * (e - x[-1])
    return float(np.interp(e, x, q))


def pump_on_current(p: Params, mdll, sign):
    """The current of one switch held on (UP for sign > 0): the curve's slope at its end of that sign."""
    curve = p.charge_mdll if mdll else p.charge_pll
    if curve is None:
        return p.icp_mdll if mdll else p.icp_pll
    x, q = p.charge_e, curve
    if sign > 0:
        return (q[-1] - q[-2]) / (x[-1] - x[-2])
    return (q[1] - q[0]) / (x[1] - x[0])


# ---- ring -------------------------------------------------------------------------------------------

@lru_cache(maxsize=64)
def _shape(curve_v, curve_lnf):
    """phi(V) and phi'(V): monotone cubic (PCHIP) through the measured points, straight beyond the ends."""
    pc = PchipInterpolator(np.asarray(curve_v), np.asarray(curve_lnf), extrapolate=False)
    d = pc.derivative()
    lo, hi = curve_v[0], curve_v[-1]
    s_lo, s_hi = float(d(lo)), float(d(hi))

    def phi(v):
        if v < lo:
            return curve_lnf[0] + s_lo * (v - lo)
        if v > hi:
            return curve_lnf[-1] + s_hi * (v - hi)
        return float(pc(v))

    def dphi(v):
        return s_lo if v < lo else s_hi if v > hi else float(d(v))
    return phi, dphi


def ring_freq(p: Params, band, v):
    """f(band, V) = f_v0[band] exp(phi(V))  (Hz)."""
    b = int(band)
    if not 0 <= b < BANDS:
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    return p.f_v0[b] * math.exp(_shape(p.curve_v, p.curve_lnf)[0](v))


def dlnf_dv(p: Params, band, v):
    """d ln f / dV (1/V)."""
    return _shape(p.curve_v, p.curve_lnf)[1](v)


def ring_period(p: Params, band, v):
    return 1.0 / ring_freq(p, band, v)


def k_t(p: Params, band, v):
    """K_T = dT/dV of one ring period (s/V, negative: a higher VCTL gives a shorter period)."""
    return -dlnf_dv(p, band, v) * ring_period(p, band, v)


# ---- divider: gc_div8's Johnson counter ---------------------------------------------------------------

class Divider:
    """gc_div8's four-flop Johnson counter Q0..Q3, clocked once a ring period.

    Legal cycle 0000 1000 1100 1110 1111 0111 0011 0001; DIV = Q3; WIN = Q1 AND NOT Q2 (NOR(x1, x2) of
    the netlist), open for the ring edge that is FB and, in MDLL mode, the replaced edge. RSTB low puts
    the counter in 0000 (the netlist takes up to 4 CK periods; here at the next edge). An illegal
    state stays in the illegal cycle, as the plain twisted ring of the netlist does (review R17).
    """

    LEGAL = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))

    def __init__(self, state=(0, 0, 0, 0)):
        self.q = tuple(int(bool(x)) for x in state)

    @property
    def legal(self):
        return self.q in self.LEGAL

    @property
    def win(self):
        return bool(self.q[1] and not self.q[2])

    @property
    def div(self):
        return self.q[3]

    def clock(self, rstb=1):
        """One ring edge. Returns (fb, div_rise): this edge is FB (WIN open); DIV rose at it."""
        fb = self.win
        old = self.div
        self.q = (0, 0, 0, 0) if not rstb else (1 - self.q[3], self.q[0], self.q[1], self.q[2])
        return fb, (self.div == 1 and old == 0)


# ---- filter -----------------------------------------------------------------------------------------

class Filter:
    """R + C1 in series from VCTL to VSS (C1's node VZ), C2 from VCTL to VSS; r is R, or R with the MDLL
    bypass across it. FORCE pulls both nodes to VMID with tau_force."""

    def __init__(self, p: Params, vctl):
        self.p, self.vctl, self.vz = p, float(vctl), float(vctl)

    def charge(self, q, share=1.0):
        """Pump charge q (C), its share into the VCTL node and the rest into C1's; the pump cannot drive either
        node beyond its rails."""
        self.vctl = min(max(self.vctl + share * q / self.p.c2, 0.0), self.p.vdd)
        self.vz = min(max(self.vz + (1 - share) * q / self.p.c1, 0.0), self.p.vdd)

    def relax(self, dt, r, force=False):
        """Let the filter settle for dt; returns the mean VCTL over dt."""
        p = self.p
        if dt <= 0:
            return self.vctl
        if force:
            x = math.exp(-dt / p.tau_force)
            d0, z0 = self.vctl - p.vmid, self.vz - p.vmid
            mean = p.vmid + d0 * p.tau_force / dt * (1 - x)
            self.vctl, self.vz = p.vmid + d0 * x, p.vmid + z0 * x
            return mean
        c = p.c1 + p.c2
        vavg = (p.c1 * self.vz + p.c2 * self.vctl) / c
        tau = max(r, 0.0) * p.c1 * p.c2 / c
        d0 = self.vctl - self.vz
        x = math.exp(-dt / tau) if dt < 700 * tau else 0.0   # R shorted (MDLL pump into C1): C1 and C2 share at once
        d = d0 * x
        mean = vavg + (p.c1 / c) * d0 * tau / dt * (1 - x)
        self.vctl, self.vz = vavg + p.c1 / c * d, vavg - p.c2 / c * d
        return mean


# ---- lock window and monitor ------------------------------------------------------------------------

def inwin(p: Params, err):
    """gc_lockwin: INWIN after a REF/FB pair whose skew lies inside the effective window."""
    return err is not None and abs(err) < p.lockwin


class Monitor:
    """gc_dcm_*: the averager gives duty x VDD; the ladder gives VDD (0.30 + 0.40 (code + 0.5)/128) (7 bits,
    gc_dcm_ladder's taps); the comparator gc_dcm_cmp decides at CMPCK's rise.

    gc_dcm_cmp's SWAP exchanges its inputs in front of the preamp (order 0: the latch compares the average
    against the tap; order 1: the tap against the average) and its output mux takes the other latch rail
    in order 1, so CMP is high when the average is above the tap in both orders. The offset (cmp_offset)
    sits behind the swap: it adds to the average in order 0 and subtracts from it in order 1 (char_monitor:
    delvtrand +15 mV on MPA puts the threshold at -15 mV in order 0 and +15 mV in order 1). A SAR that
    keeps a code while CMP is high (gc_dcm_read) reads cA = D + off in order 0 and cB = D - off in order 1; an end code
    (0 or 127) in either order marks the read invalid (D4). tests/cases/cmp_sense.txt holds the transistor
    comparator's CMP in both orders at tt, ss and ff, which tests/test_model.py holds this model to."""

    CODES = 128

    def __init__(self, p: Params = TYPICAL):
        self.p = p

    def ladder(self, code):
        if not 0 <= code < self.CODES:
            raise ValueError(f"ladder code {code} outside 0..127")
        return self.p.vdd * (0.30 + 0.40 * (code + 0.5) / self.CODES)

    def cmp(self, duty, code, swap):
        """CMP as gc_dcm_cmp drives it (1 or 0): the average above the tap, the offset's sign set by SWAP."""
        avg, lad = duty * self.p.vdd, self.ladder(code)
        off = -self.p.cmp_offset if swap else self.p.cmp_offset
        return int(avg - lad + off > 0)


# ---- the plant, one reference period a call ---------------------------------------------------------

@dataclass
class Cycle:
    tref: float          # this REF edge (s)
    div_rises: list      # DIV rising edges in this window (s)
    fb: object           # FB edge in this window (s) or None
    err: object          # FB - REF (s) or None when no FB edge fell in the window
    inwin: bool          # gc_lockwin's flag after this pair
    injected: bool       # the REF edge replaced the ring's edge
    vctl: float          # VCTL at the window's end (V)
    charge: float        # pump charge of this window (C)


class Plant:
    """Ring + divider + PFD + pump + filter, advanced one reference period a call.

    p: Params; fref (Hz); vctl: start VCTL; phase: the ring's first edge after t = 0 (s);
    ripple: (amplitude V, frequency Hz) on VDD, the ring moving by s x ripple / VDD."""

    def __init__(self, p: Params = TYPICAL, fref=500e6, vctl=None, phase=0.0, divider=(1, 1, 0, 0), ripple=(0.0, 0.0)):
        self.p, self.fref, self.T = p, float(fref), 1.0 / float(fref)
        self.filter = Filter(p, p.vmid if vctl is None else vctl)
        self.div = Divider(divider)
        self.k = 0
        self.t = -self.T / 2          # the time the ring's phase refers to
        self.phi = 0.0                # ring cycles since the last edge at self.t (0 <= phi < 1)
        self.next_edge = phase        # time of the ring's next edge
        self.pfd, self.since = 0, 0.0  # PFD state: +1 UP, -1 DN, 0 idle; since when
        self.ripple = ripple
        self.inwin = False

    def _f(self, band, v, t):
        amp, fr = self.ripple
        return ring_freq(self.p, band, v) * (1 + self.p.s * amp * math.sin(2 * math.pi * fr * t) / self.p.vdd)

    def cycle(self, band, inj_en=0, cp_en=1, force=0, rstb=1):
        p, f = self.p, self.filter
        tr = self.k * self.T
        end = tr + self.T / 2
        r = p.r_mdll if inj_en else p.r
        pump = bool(cp_en) and not force
        out = Cycle(tr, [], None, None, self.inwin, False, f.vctl, 0.0)
        ref_done = False
        t = self.t
        v = f.vctl

        def settle(t_to):
            nonlocal t, v
            v = f.relax(t_to - t, r, bool(force))
            t = t_to

        def pulse_end(now, sign):
            q = pump_charge(p, inj_en, sign * (now - self.since))
            if pump:
                f.charge(q, p.share_mdll if inj_en else 1.0)
                out.charge += q
            self.pfd = 0

        def pfd_event(now, is_ref):
            if self.pfd == 0:
                self.pfd, self.since = (1 if is_ref else -1), now
            elif self.pfd == (-1 if is_ref else 1):
                pulse_end(now, self.pfd)

        while True:
            edge = self.next_edge
            nxt = min(edge, tr if not ref_done else math.inf, end)
            settle(nxt)
            if nxt == edge and edge < end:
                fb, rise = self.div.clock(rstb)
                if rise:
                    out.div_rises.append(edge)
                new_edge = edge
                if fb:
                    out.fb, out.err = edge, edge - tr
                    pfd_event(edge, False)
                    if inj_en and abs(edge - tr) < ring_period(p, band, v) / 4:
                        new_edge = tr + p.delta + injection_residual(p, edge - tr - p.delta)
                        out.injected = True
                self.next_edge = new_edge + 1.0 / self._f(band, f.vctl, new_edge)
                continue
            if not ref_done and nxt == tr:
                ref_done = True
                pfd_event(tr, True)
                continue
            break
        if self.pfd:      # a pulse still on at the window's end: its charge so far
            q = self.pfd * pump_on_current(p, inj_en, self.pfd) * (end - self.since)
            if pump:
                f.charge(q, p.share_mdll if inj_en else 1.0)
                out.charge += q
            self.since = end
        self.t = end
        self.k += 1
        self.inwin = inwin(p, out.err) if out.err is not None else self.inwin
        out.inwin, out.vctl = self.inwin, f.vctl
        return out
