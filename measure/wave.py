"""Reading waveforms that ngspice writes with `wrdata` (ASCII columns, one time column per vector).

Every check here raises WaveError with a message that names the problem: a waveform that cannot
be measured gives no number.
"""

import warnings

import numpy as np


class WaveError(ValueError):
    """A waveform that cannot be measured: the message says why."""


# Time spans of the project's runs lie between a few ps and a few us (cold lock 1.5 us); a span
# longer than this is a file in other units (ns, ps).
MAX_SPAN_S = 1e-3
# The kit's rails are below 1 V; a node beyond this is a file in other units (mV).
MAX_VOLTS = 5.0


def load_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors; return (t, {name: values}).

    `wrdata` writes a time column before each vector's column; every time column must agree.
    Lines starting with '#' are comments. Values must be finite; one instant printed twice is
    merged (`merge_repeats`); then time is checked by `check_time`.
    """
    names = list(names)
    if not names:
        raise WaveError(f"{path}: no vector names given")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # loadtxt warns on an empty file; reported below
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise WaveError(f"{path}: cannot read wrdata columns ({err})") from err
    if data.size == 0:
        raise WaveError(f"{path}: no samples (empty file)")
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns for {len(names)} vectors; expected {2 * len(names)}")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t, equal_nan=True):
            raise WaveError(f"{path}: time column of {names[k]} differs from the first")
    try:
        values = {name: check_finite(t, data[:, 2 * k + 1], name) for k, name in enumerate(names)}
        t, values = merge_repeats(t, values)
        t = check_time(t)
    except WaveError as err:
        raise WaveError(f"{path}: {err}") from None
    return t, values


# Largest change of a vector, as a fraction of its range, between two samples that wrdata prints
# with the same time and that are still taken as one instant.
REPEAT_TOL = 1e-3


def merge_repeats(t, values):
    """Drop the earlier of two samples printed with the same time when every vector agrees
    within REPEAT_TOL of its range: ngspice steps past a breakpoint by less than the 8 digits
    `wrdata` prints, so one instant can appear twice. A repeated time whose values differ is
    garbled input and fails."""
    rep = np.nonzero(np.diff(t) == 0)[0]
    if rep.size == 0:
        return t, values
    for name, v in values.items():
        tol = REPEAT_TOL * float(np.ptp(v))
        jump = np.abs(v[rep + 1] - v[rep])
        bad = np.nonzero(jump > tol)[0]
        if bad.size:
            i = rep[bad[0]] + 1
            raise WaveError(f"time repeats at sample {i} (t = {t[i]:.6g} s) with {name} changing by {jump[bad[0]]:.4g}: "
                            f"not one instant printed twice ({bad.size} such)")
    keep = np.ones(t.size, dtype=bool)
    keep[rep] = False
    return t[keep], {name: v[keep] for name, v in values.items()}


def check_time(t):
    """Return t as a float array after checking: 1-D, at least two samples, finite, strictly
    increasing (no repeated sample), and in seconds (span at most MAX_SPAN_S)."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise WaveError(f"time must be one-dimensional, got shape {t.shape}")
    if t.size < 2:
        raise WaveError(f"time has {t.size} sample(s); need at least two (empty waveform?)")
    bad = np.nonzero(~np.isfinite(t))[0]
    if bad.size:
        raise WaveError(f"time has NaN or infinite samples ({bad.size}, first at sample {bad[0]})")
    step = np.diff(t)
    rep = np.nonzero(step == 0)[0]
    if rep.size:
        raise WaveError(f"time repeats at sample {rep[0] + 1} (t = {t[rep[0]]:.6g} s; {rep.size} repeated)")
    back = np.nonzero(step < 0)[0]
    if back.size:
        i = back[0] + 1
        raise WaveError(f"time is not monotonic: goes backward at sample {i} ({t[i]:.6g} after {t[i - 1]:.6g})")
    span = t[-1] - t[0]
    if span > MAX_SPAN_S:
        raise WaveError(f"time spans {span:g}: expected seconds of a ps-to-us run (time in ns or ps? wrong units)")
    return t


def check_finite(t, v, name="waveform"):
    """Return v as a float array of t's shape with finite samples only."""
    v = np.asarray(v, dtype=float)
    if v.shape != np.shape(t):
        raise WaveError(f"{name}: {v.size} values for {np.size(t)} time samples")
    bad = np.nonzero(~np.isfinite(v))[0]
    if bad.size:
        raise WaveError(f"{name} has NaN or infinite samples ({bad.size}, first at t = {t[bad[0]]:.6g} s)")
    return v


def check_volts(v, name="waveform", vmax=MAX_VOLTS):
    """Fail when a node voltage reaches beyond +-vmax: a file in mV instead of V."""
    peak = float(np.max(np.abs(v))) if np.size(v) else 0.0
    if peak > vmax:
        raise WaveError(f"{name} reaches {peak:g}: expected volts within +-{vmax:g} V (values in mV? wrong units)")


def window(t, v, t_from=None, t_to=None):
    """Samples of (t, v) with t_from <= t <= t_to; fails when the window holds under two samples."""
    lo = t[0] if t_from is None else float(t_from)
    hi = t[-1] if t_to is None else float(t_to)
    if not (np.isfinite(lo) and np.isfinite(hi)) or hi <= lo:
        raise WaveError(f"analysis span {lo:g} s to {hi:g} s is empty")
    if lo < t[0] or hi > t[-1]:
        raise WaveError(f"analysis span {lo:g} s to {hi:g} s lies outside the run ({t[0]:g} s to {t[-1]:g} s)")
    keep = (t >= lo) & (t <= hi)
    if np.count_nonzero(keep) < 2:
        raise WaveError(f"analysis span {lo:g} s to {hi:g} s holds {np.count_nonzero(keep)} sample(s)")
    return t[keep], v[keep]
