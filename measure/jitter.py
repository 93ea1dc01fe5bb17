"""Jitter of an edge sequence: time interval error (TIE), period jitter, band-integrated jitter.

All times in seconds. The TIE of edge n is x_n = t_n - (t0 + n*T), the edge's offset from an
ideal clock of period T; T and t0 come from one of three fits:
- period given: T fixed, t0 the mean offset;
- fref given: T and t0 fitted jointly with a pattern that repeats every reference period (the
  harmonics of fref), so an injection pattern does not tilt the line (a plain line fit over a
  few reference periods takes up part of such a pattern and shrinks it);
- neither: the least-squares line through (n, t_n).
"""

from typing import NamedTuple

import numpy as np

from .edges import check_edges
from .wave import WaveError

# Largest relative distance of f_out/fref from the integer ratio still taken as locked.
RATIO_TOL = 1e-3


class TieJitter(NamedTuple):
    pkpk_s: float    # max(TIE) - min(TIE)
    rms_s: float     # rms of the TIE (its mean is zero)
    period_s: float  # ideal period T of the fit


class PeriodJitter(NamedTuple):
    rms_s: float     # standard deviation of the periods
    pkpk_s: float    # longest minus shortest period
    mean_s: float    # mean period


def _check_freq(f, name):
    f = float(f)
    if not np.isfinite(f) or f <= 0:
        raise WaveError(f"{name} = {f:g} is not a positive frequency")
    if f < 1e3:
        raise WaveError(f"{name} = {f:g} Hz is below 1 kHz: expected Hz (given in MHz or GHz? wrong units)")
    return f


def _columns(n, ratio):
    """Harmonics of a pattern that repeats every `ratio` edges: cos, sin for k < ratio/2 and cos
    for k = ratio/2 (the half-rate term, whose sine is zero at every edge)."""
    cols = []
    for k in range(1, ratio // 2 + 1):
        ph = 2 * np.pi * k * (n % ratio) / ratio
        cols.append(np.cos(ph))
        if 2 * k != ratio:
            cols.append(np.sin(ph))
    return cols


def ref_ratio(times, fref, ratio=16):
    """Check that the edges run at `ratio` times fref (locked) and return the ideal period of the
    joint fit (see the module docstring). Fails on fewer than two reference periods of edges."""
    return _ref_fit(times, fref, ratio)[1]


def _ref_fit(times, fref, ratio):
    fref = _check_freq(fref, "fref")
    ratio = int(ratio)
    if ratio < 2:
        raise WaveError(f"ratio {ratio} must be at least 2")
    times = check_edges(times, least=2 * ratio, name="edge times")
    t0, period = _fit(times, None, None)
    r = 1.0 / (period * fref)
    if abs(r / ratio - 1) > RATIO_TOL:
        raise WaveError(f"edges run at {r:.6g} times fref = {fref:g} Hz, expected {ratio}: fref does not divide "
                        f"the edge rate (wrong fref, wrong units, or not locked)")
    return _fit(times, None, ratio)


def _fit(times, period, ratio):
    """(t0, T) of the ideal clock; see the module docstring."""
    n = np.arange(times.size, dtype=float)
    if period is not None:
        return float(np.mean(times - n * period)), float(period)
    c = (times.size - 1) / 2
    a = [np.ones_like(n), (n - c) / times.size]
    if ratio is not None:
        a += _columns(np.arange(times.size), ratio)
    a = np.column_stack(a)
    coef, _, rank, _ = np.linalg.lstsq(a, times - times[0], rcond=None)
    if rank < a.shape[1]:
        raise WaveError(f"{times.size} edges are too few to fit a line and a pattern of {ratio} edges (too few periods)")
    period = coef[1] / times.size
    return float(times[0] + coef[0] - period * c), float(period)


def ideal_clock(times, period=None, fref=None, ratio=16):
    """(edges, t0, T): the checked edge times and the ideal clock t0 + n*T they are measured
    against (see the module docstring). With fref the edges must run at ratio*fref and span at
    least two reference periods."""
    if period is not None and fref is not None:
        raise WaveError("give period or fref, not both")
    if fref is not None:
        times = check_edges(times, least=2 * int(ratio))
        t0, period = _ref_fit(times, fref, ratio)
        return times, t0, period
    times = check_edges(times, least=3)
    if period is not None:
        period = float(period)
        if not np.isfinite(period) or period <= 0:
            raise WaveError(f"period {period:g} is not a positive time")
        med = float(np.median(np.diff(times)))
        if abs(period / med - 1) > 0.5:
            raise WaveError(f"ideal period {period:g} s against a median edge period of {med:g} s (wrong units?)")
    t0, period = _fit(times, period, None)
    return times, t0, period


def tie(times, period=None, fref=None, ratio=16):
    """TIE x_n (s) of each edge against the ideal clock of `ideal_clock`."""
    times, t0, period = ideal_clock(times, period, fref, ratio)
    return times - (t0 + np.arange(times.size) * period)


def tie_jitter(times, period=None, fref=None, ratio=16):
    """Peak-to-peak and rms TIE (s) and the ideal period of the fit; arguments as `tie`."""
    times, t0, period = ideal_clock(times, period, fref, ratio)
    x = times - (t0 + np.arange(times.size) * period)
    return TieJitter(float(np.ptp(x)), float(np.sqrt(np.mean(x ** 2))), float(period))


def period_jitter(times):
    """Period jitter of an edge sequence: rms (standard deviation) and peak-to-peak of the
    periods t_(n+1) - t_n, and their mean (s). Needs at least three edges."""
    p = np.diff(check_edges(times, least=3))
    return PeriodJitter(float(np.std(p)), float(np.ptp(p)), float(np.mean(p)))


def integrated_jitter(times, f1, f2, period=None, fref=None, ratio=16):
    """Rms (s) of the TIE band-pass filtered to [f1, f2] Hz.

    The TIE (as `tie`) is a sequence sampled once an edge, at f0 = 1/T. Its FFT over the N edges
    has bins at m/(N*T); bins outside [f1, f2] are zeroed, the inverse FFT is the filtered TIE,
    and its rms is returned (the same as sqrt of the sum of the band's power by Parseval). The
    window is rectangular: content that does not repeat over the span leaks into nearby bins.
    Fails when f2 is above the edge Nyquist rate f0/2, when f1 is below the span's resolution
    1/(N*T) (run too short for the band), or when the band holds no bin.
    """
    times, t0, period = ideal_clock(times, period, fref, ratio)
    return band_rms(times - (t0 + np.arange(times.size) * period), 1.0 / period, f1, f2)


# Largest |TIE| taken as seconds; beyond it the sequence is in other units (ps).
MAX_TIE_S = 1e-6


def band_rms(x, fs, f1, f2):
    """Rms (s) of a TIE sequence x (s), sampled uniformly at fs (Hz), band-pass filtered to
    [f1, f2] Hz by FFT: bins at m*fs/N outside the band are zeroed and the rms of the inverse
    FFT is returned. Fails when f2 > fs/2, when f1 < fs/N (run too short for the band), or when
    the band holds no bin."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4:
        raise WaveError(f"TIE sequence has {x.size} sample(s); need at least 4 (too few periods)")
    if not np.all(np.isfinite(x)):
        raise WaveError("TIE sequence has NaN or infinite values")
    if np.max(np.abs(x)) > MAX_TIE_S:
        raise WaveError(f"TIE reaches {np.max(np.abs(x)):g}: expected seconds (TIE in ps? wrong units)")
    fs = _check_freq(fs, "sample rate")
    f1, f2 = _check_freq(f1, "f1"), _check_freq(f2, "f2")
    if f2 <= f1:
        raise WaveError(f"band {f1:g} to {f2:g} Hz is empty")
    n = x.size
    df = fs / n
    if f2 > fs / 2 * (1 + 1e-9):
        raise WaveError(f"band top {f2:g} Hz is above half the sample rate, the edge rate ({fs / 2:g} Hz)")
    if f1 < df * (1 - 1e-9):
        raise WaveError(f"band bottom {f1:g} Hz is below the resolution of a {n / fs * 1e9:.4g} ns span "
                        f"({df:g} Hz): the run is too short for the band (too few periods)")
    spec = np.fft.rfft(x)
    f = np.arange(spec.size) * df
    keep = (f >= f1 * (1 - 1e-9)) & (f <= f2 * (1 + 1e-9))
    if not np.any(keep):
        raise WaveError(f"band {f1:g} to {f2:g} Hz holds no frequency bin of the {df:g} Hz grid")
    y = np.fft.irfft(np.where(keep, spec, 0), n)
    return float(np.sqrt(np.mean(y ** 2)))
