"""Reference spurs of a multiplied clock from its rising-edge times.

The output's rising edges t_n run at f0 = ratio*fref (ratio = 16: 7-9 GHz from 437.5-562.5 MHz).
Their TIE x_n (s) is taken against the ideal clock t0 + n*T fitted jointly with a pattern that
repeats every reference period (measure.jitter). A phase modulation of the carrier f0 by a
sinusoidal TIE of amplitude A (s) at fm has peak phase deviation beta = 2*pi*f0*A; for a narrow
band modulation (beta << 1) each sideband at f0 +- fm is beta/2 of the carrier:

    sideband = 20*log10(pi * f0 * A)  dBc.

The TIE is a sequence sampled once an edge (the sample of edge n taken at n*T; the true edge
time differs by x_n, a phase error of 2*pi*k*fref*x_n, negligible for x_n << T). Over N = M*ratio
edges, M whole reference periods, the DFT X_m = sum_n x_n exp(-2j*pi*m*n/N) puts the k-th
harmonic of fref at bin m = k*M, so a pattern that repeats every reference period (the injection
sawtooth) shows as its harmonics k*fref exactly, without leakage. The amplitude of harmonic k is

    A_k = 2*|X_(k*M)|/N  for k = 1 .. ratio/2 - 1,   A_(ratio/2) = |X_(N/2)|/N,

the last being the half-rate term (edges alternately early and late, the sideband at f0 +- f0/2).
Levels are 20*log10(pi*f0*A_k) dBc, floored at FLOOR_DBC (below the time resolution of a run).

`line_spectrum` gives, as a cross-check, the lines of the two-level output wave itself (what a
spectrum analyser shows); it differs from the phase-modulation level by the pulse shape (see it).
"""

from typing import NamedTuple

import numpy as np

from .edges import check_edges, check_tail, edges as find_edges
from .jitter import _check_freq, _ref_fit, ref_ratio
from .wave import WaveError, check_finite, check_time, window

FLOOR_DBC = -200.0


class Spur(NamedTuple):
    worst_dbc: float      # highest of k = 1 .. ratio/2 - 1 (the reference spur row, k = 1-7)
    worst_k: int          # its k
    halfrate_dbc: float   # k = ratio/2 (f0 +- f0/2); nan when ratio is odd
    dbc: np.ndarray       # level of k = 1 .. ratio//2 (index k-1)
    amplitude_s: np.ndarray  # TIE amplitude A_k of k = 1 .. ratio//2 (s)
    f0_hz: float          # carrier: 1/T of the fit
    ref_periods: int      # M, whole reference periods analysed


def ref_spur(times, fref, ratio=16, min_ref_periods=2):
    """Sideband levels at f0 +- k*fref (dBc) from rising-edge times (s); see the module docstring.

    `times` must hold M*ratio edges, or M*ratio + 1 (edges bounding M*ratio periods; the last is
    dropped), with M >= min_ref_periods whole reference periods, and run at ratio*fref (locked).
    `whole_ref_periods` cuts a longer sequence to that.
    """
    fref = _check_freq(fref, "fref")
    ratio = int(ratio)
    if int(min_ref_periods) < 2:
        raise WaveError(f"min_ref_periods {min_ref_periods} must be at least 2 (line and pattern fit)")
    times = check_edges(times, least=min_ref_periods * ratio)
    n = times.size
    if n % ratio == 1:
        times = times[:-1]
        n -= 1
    elif n % ratio != 0:
        raise WaveError(f"{n} edges are not a whole number of reference periods ({ratio} edges each): fref does not "
                        f"divide the span; give M*{ratio} or M*{ratio}+1 edges (whole_ref_periods)")
    m = n // ratio
    if m < min_ref_periods:
        raise WaveError(f"{n} edges span {m} reference period(s); need at least {min_ref_periods} (too few periods)")
    t0, period = _ref_fit(times, fref, ratio)
    x = times - (t0 + np.arange(n) * period)
    spec = np.abs(np.fft.fft(x))
    ks = np.arange(1, ratio // 2 + 1)
    amp = 2 * spec[ks * m] / n
    if ratio % 2 == 0:
        amp[-1] = spec[n // 2] / n
    f0 = 1.0 / period
    with np.errstate(divide="ignore"):
        dbc = np.maximum(20 * np.log10(np.pi * f0 * amp), FLOOR_DBC)
    low = dbc[: (ratio - 1) // 2]
    worst = int(np.argmax(low))
    half = float(dbc[-1]) if ratio % 2 == 0 else float("nan")
    return Spur(float(low[worst]), worst + 1, half, dbc, amp, f0, m)


class LineSpur(NamedTuple):
    worst_dbc: float         # highest line at f0 +- k*fref, k = 1 .. ratio/2 - 1, either side
    worst_k: int             # its k
    halfrate_dbc: float      # higher of the lines at f0/2 and 3*f0/2 (k = ratio/2); nan when ratio is odd
    lower_dbc: np.ndarray    # line at f0 - k*fref against the line at f0, k = 1 .. ratio//2
    upper_dbc: np.ndarray    # line at f0 + k*fref against the line at f0, k = 1 .. ratio//2


def line_spectrum(rise, fall, fref, ratio=16, min_ref_periods=2):
    """Spectral lines of the two-level wave whose crossings are `rise` and `fall` (s), against
    its line at f0, as a spectrum analyser sees the output: a cross-check of `ref_spur`.

    `rise` holds M*ratio + 1 edges bounding M whole reference periods (whole_ref_periods); the
    wave over L = rise[-1] - rise[0] is taken as one period of a periodic wave, high from each
    rise to the next fall, so its Fourier coefficient at f = m/L is
        c_m = sum_n (exp(-2j*pi*f*r_n) - exp(-2j*pi*f*f_n)) / (2j*pi*f*L),
    exact for ideal (zero-time) edges at those crossings. The carrier is m = M*ratio and the line
    of k*fref is m = M*ratio +- k*M. This differs from the phase-modulation level of `ref_spur`
    by the pulse shape and the images of a modulation sampled once an edge: for a 50 % wave
    whose both edges move, about 20*log10(cos(pi*k/32)) at k < 8 and +3 dB at the half rate.
    """
    fref = _check_freq(fref, "fref")
    ratio = int(ratio)
    rise = check_edges(rise, least=min_ref_periods * ratio + 1, name="rising crossings")
    fall = check_edges(fall, least=2, name="falling crossings")
    if (rise.size - 1) % ratio:
        raise WaveError(f"{rise.size} rising edges do not bound whole reference periods ({ratio} edges each; "
                        f"give M*{ratio}+1): fref does not divide the span")
    m = (rise.size - 1) // ratio
    if m < min_ref_periods:
        raise WaveError(f"{rise.size} rising edges span {m} reference period(s); need at least {min_ref_periods} (too few periods)")
    ref_ratio(rise, fref, ratio)
    j = np.searchsorted(fall, rise[:-1])
    if j[-1] >= fall.size or np.any(fall[j] >= rise[1:]):
        raise WaveError("falling crossings do not alternate with the rising ones (a fall missing in a period)")
    r, f = rise[:-1] - rise[0], fall[j] - rise[0]
    span = rise[-1] - rise[0]
    n = rise.size - 1

    def line(mm):
        fr = mm / span
        return abs(np.sum(np.exp(-2j * np.pi * fr * r) - np.exp(-2j * np.pi * fr * f)) / (2j * np.pi * fr * span))

    carrier = line(n)
    if carrier <= 0:
        raise WaveError("the wave has no line at f0")
    ks = np.arange(1, ratio // 2 + 1)
    with np.errstate(divide="ignore"):
        low = np.maximum(20 * np.log10(np.array([line(n - k * m) for k in ks]) / carrier), FLOOR_DBC)
        up = np.maximum(20 * np.log10(np.array([line(n + k * m) for k in ks]) / carrier), FLOOR_DBC)
    both = np.maximum(low, up)[: (ratio - 1) // 2]
    worst = int(np.argmax(both))
    half = float(max(low[-1], up[-1])) if ratio % 2 == 0 else float("nan")
    return LineSpur(float(both[worst]), worst + 1, half, low, up)


def whole_ref_periods(times, fref, ratio=16, min_ref_periods=2):
    """The last M*ratio + 1 edges of `times`, with M as large as the sequence allows (at least
    min_ref_periods): edges bounding whole reference periods, ready for `ref_spur`."""
    times = check_edges(times, least=min_ref_periods * ratio + 1)
    m = (times.size - 1) // int(ratio)
    return times[-(m * int(ratio) + 1):]


def ref_spur_wave(t, v, level, fref, ratio=16, t_from=None, t_to=None, min_ref_periods=2):
    """`ref_spur` of the rising crossings of v at `level` (V) inside [t_from, t_to]."""
    t = check_time(t)
    v = check_finite(t, v)
    t, v = window(t, v, t_from, t_to)
    up = find_edges(t, v, level, "rise", least=min_ref_periods * int(ratio) + 1)
    check_edges(up, name="rising crossings")
    check_tail(t, v, up, level, "rising crossing")
    return ref_spur(whole_ref_periods(up, fref, ratio, min_ref_periods), fref, ratio, min_ref_periods)
