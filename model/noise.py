"""Noise: the ring's per-cycle jitter from .noise and the ISF, and the time-domain integration.

Per ring period, from the ISF h(phi) (s/C, measured by charge kicks on one output node) and the node's
short-circuit noise current S(phi) (one-sided A^2/Hz at 1 GHz: white; at 1 MHz the excess: flicker), for
the ring's 8 output nodes:
    white:    sigma_T^2 = 8 x (1/2) x T x mean_phi( S_w(phi) h(phi)^2 )            (per period)
    flicker:  dT = T mean_phi( h(phi) m(phi) ) x i_f,  m = sqrt(S_f(phi)/mean S_f),   i_f with PSD mean S_f (1 MHz / f)
The integration steps once a ring half-cycle (an output edge at 2 x ring): each step adds seeded white and
flicker deviations and the filter's kT/C noise on VCTL (an Ornstein-Uhlenbeck process, tau = R C1 C2/(C1+C2))
through the ring's gain; every 16th half-cycle the loop compares (g, g_p from model.loop) and the
injection removes beta of the error. The TIE of the output edges is integrated from 1 to 250 MHz.
"""

import math
from dataclasses import replace

import numpy as np

from model import loop
from model.params import DIVIDE, Params
from model.plant import dlnf_dv, k_t

K_BOLTZMANN = 1.380649e-23
HALF = 2 * DIVIDE          # ring half-cycles a reference period
SOURCES = ("white", "flicker", "filter")


def with_ring_noise(p: Params, isf, nz):
    """The record with sigma_white and flicker_a from the ISF run (h, phase, period) and the .noise run
    (S at 1 GHz and 1 MHz at 8 evenly spaced phases from a rising crossing)."""
    h, phase, per = np.asarray(isf["h"]), np.asarray(isf["phase"]), isf["period"]
    k = len(nz["s_white"])
    grid = np.arange(k) / k
    s_w = np.interp(phase, grid, nz["s_white"], period=1.0)
    s_f = np.interp(phase, grid, np.clip(nz["s_1m"] - nz["s_white"], 0, None), period=1.0)
    var_t = 8 * 0.5 * per * np.mean(s_w * h ** 2)
    sigma_half = math.sqrt(var_t / 2)
    mean_sf = float(np.mean(s_f))
    if mean_sf > 0:
        m = np.sqrt(s_f / mean_sf)
        h_dc = per * float(np.mean(h * m))
        a_period = 8 * h_dc ** 2 * mean_sf          # s^2/Hz at 1 MHz, per-period deviation
    else:
        a_period = 0.0
    return replace(p, sigma_white=sigma_half, flicker_a=a_period / 4)   # half-cycle deviation = dT / 2


def _shaped(rng, n, fs, psd):
    """Seeded Gaussian sequence of n samples at fs with one-sided PSD psd(f)."""
    w = rng.standard_normal(n)
    f = np.fft.rfftfreq(n, 1 / fs)
    gain = np.zeros_like(f)
    gain[1:] = np.sqrt(psd(f[1:]) * fs / 2)
    return np.fft.irfft(np.fft.rfft(w) * gain, n)


def tie(p: Params, fref, sources=SOURCES, cycles=8192, seed=1, band=None, v=None):
    """TIE (s) of the output's edges, one a ring half-cycle, over `cycles` reference periods in MDLL lock."""
    f_ring = DIVIDE * fref
    if band is None:
        band, v = min(loop.bands_holding(p, f_ring), key=lambda bv: abs(bv[1] - p.v0))
    n = cycles * HALF
    fs = 2 * f_ring
    t_half = 1 / fs
    rng = np.random.default_rng(seed)
    dev = np.zeros(n)
    w = rng.standard_normal(n)
    if "white" in sources:
        dev += p.sigma_white * w
    fl = _shaped(np.random.default_rng(seed + 1), n, fs, lambda f: p.flicker_a * 1e6 / f)
    if "flicker" in sources:
        dev += fl
    if "filter" in sources:
        c_s = p.c1 * p.c2 / (p.c1 + p.c2)
        tau = p.r_mdll * c_s
        a = math.exp(-t_half / tau) if tau > 0 else 0.0
        sig = math.sqrt(K_BOLTZMANN * p.temp_k * p.c1 / (p.c2 * (p.c1 + p.c2)))
        z = np.random.default_rng(seed + 2).standard_normal(n)
        vn = np.zeros(n)
        for i in range(1, n):
            vn[i] = a * vn[i - 1] + math.sqrt(1 - a * a) * sig * z[i]
        dev += t_half * dlnf_dv(p, band, v) * vn       # a higher VCTL shortens the half-cycle; sign is immaterial
    g, _ = loop.mdll_g(p, band, v)
    g_p = g * loop.mdll_kick(p, 1 / fref)
    kt8 = DIVIDE * abs(k_t(p, band, v))
    x = np.zeros(n)
    e, u, kick = 0.0, 0.0, 0.0
    for k in range(cycles):
        seg = dev[k * HALF:(k + 1) * HALF] - (kt8 * u + kick) / HALF
        xs = e + np.cumsum(seg)
        x[k * HALF:(k + 1) * HALF] = xs
        own = xs[-1]                          # the ring's own edge against REF
        u += g / kt8 * own
        kick = g_p * own
        e = (1 - p.beta) * own
        x[(k + 1) * HALF - 1] = e             # the replaced edge
    return x, fs


def integrate(x, fs, f_lo=1e6, f_hi=250e6):
    """rms of x within f_lo..f_hi from a Hann-windowed periodogram."""
    n = len(x)
    win = np.hanning(n)
    xf = np.fft.rfft((x - np.mean(x)) * win)
    psd = 2 * np.abs(xf) ** 2 / (fs * np.sum(win ** 2))
    f = np.fft.rfftfreq(n, 1 / fs)
    sel = (f >= f_lo) & (f <= f_hi)
    return math.sqrt(np.sum(psd[sel]) * (f[1] - f[0]))


def rj(p: Params, fref, cycles=8192, seed=1):
    """rms TIE 1-250 MHz (s): each source alone, and all together ('total')."""
    out = {src: integrate(*tie(p, fref, (src,), cycles, seed)) for src in SOURCES}
    out["total"] = integrate(*tie(p, fref, SOURCES, cycles, seed))
    return out


def spectrum(p: Params, fref, sources, cycles=8192, seed=1):
    """(f, one-sided PSD of the TIE in s^2/Hz) for the phase-noise plot."""
    x, fs = tie(p, fref, sources, cycles, seed)
    n = len(x)
    win = np.hanning(n)
    xf = np.fft.rfft((x - np.mean(x)) * win)
    return np.fft.rfftfreq(n, 1 / fs), 2 * np.abs(xf) ** 2 / (fs * np.sum(win ** 2))
