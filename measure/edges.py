"""Edge times by linear interpolation of threshold crossings; periods of edge sequences; a clock's bad edges."""

from typing import NamedTuple

import numpy as np

from .wave import MAX_SPAN_S, MAX_VOLTS, WaveError, check_finite, check_time, check_volts

# A period outside [1 - REGULAR, 1 + REGULAR] times the median marks a runt or a missing edge.
REGULAR = 0.5
# Shortest period taken as seconds (10 THz); shorter means other units.
MIN_PERIOD_S = 1e-13
# A runt is a high phase that stays below 80 % of VDD, or a low phase above 20 %, between two VDD/2 crossings.
RUNT_HIGH, RUNT_LOW = 0.8, 0.2


def crossings(t, v, level, direction="rise", vmax=MAX_VOLTS):
    """Times (s) at which v crosses `level`, going up ('rise'), down ('fall') or either ('both').

    Each crossing is interpolated linearly between the two samples that straddle it. Returns an
    empty array when there is none. v is a node voltage: it must stay within +-vmax volts (a file
    in mV fails); pass vmax=None for a quantity that is not a voltage.
    """
    t = check_time(t)
    v = check_finite(t, v)
    if direction not in ("rise", "fall", "both"):
        raise WaveError(f"direction {direction!r} is not rise, fall or both")
    level = float(level)
    if not np.isfinite(level):
        raise WaveError(f"threshold {level} is not a number")
    if vmax is not None:
        check_volts(v, vmax=vmax)
        if abs(level) > vmax:
            raise WaveError(f"threshold {level:g} V beyond +-{vmax:g} V (threshold in mV? wrong units)")
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        k = k[above[k + 1]]
    elif direction == "fall":
        k = k[~above[k + 1]]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) / (v1 - v0) * (t[k + 1] - t[k])


def diagnose(t, v, level):
    """Why a wave gives no crossing of `level`: flat at a rail, or never reaching the level."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo <= max(0.02 * max(abs(hi), abs(lo)), 1e-3):
        return f"stuck at {hi:.4g} V for the whole span {t[0]:.4g} s to {t[-1]:.4g} s (clipped at a rail?)"
    if hi < level or lo >= level:
        return f"never crosses {level:g} V: stays between {lo:.4g} and {hi:.4g} V"
    return f"swings {lo:.4g} to {hi:.4g} V"


def edges(t, v, level, direction="rise", least=2, vmax=MAX_VOLTS):
    """Crossings as `crossings`, failing with a clear error when there are fewer than `least`."""
    found = crossings(t, v, level, direction, vmax)
    if found.size < least:
        why = diagnose(np.asarray(t, float), np.asarray(v, float), level)
        word = {"rise": "rising", "fall": "falling", "both": ""}[direction]
        raise WaveError(f"{found.size} {word} crossing(s) of {level:g} V; need at least {least} "
                        f"(too few periods): wave {why}")
    return found


def check_tail(t, v, found, level, word="crossing"):
    """Fail when the run ends with more than 1.5 median periods of `found` without an edge: the
    wave stopped toggling (stuck at a rail) before the end of the analysed span."""
    med = float(np.median(np.diff(found)))
    tail = float(t[-1] - found[-1])
    if tail > (1 + REGULAR) * med:
        raise WaveError(f"no {word} of {level:g} V in the last {tail * 1e12:.4g} ps ({tail / med:.3g} periods) of the span: "
                        f"stuck at {v[-1]:.4g} V (clipped at a rail?)")


def check_edges(times, least=2, name="edge times", regular=True):
    """Return an edge-time sequence as a float array after checking it.

    Checks: 1-D, finite, strictly increasing, at least `least` edges, in seconds (span at most
    1 ms, median period at least 0.1 ps) and, when `regular`, every period within 0.5-1.5 times
    the median (a runt or a missing edge fails).
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise WaveError(f"{name} must be one-dimensional, got shape {times.shape}")
    if times.size < least:
        raise WaveError(f"{name}: {times.size} edge(s); need at least {least} (too few periods)")
    if not np.all(np.isfinite(times)):
        raise WaveError(f"{name} have NaN or infinite values")
    p = np.diff(times)
    if np.any(p == 0):
        raise WaveError(f"{name}: edge {int(np.nonzero(p == 0)[0][0]) + 1} repeats the one before")
    if np.any(p < 0):
        raise WaveError(f"{name} are not monotonic: edge {int(np.nonzero(p < 0)[0][0]) + 1} comes before the one before it")
    if p.size == 0:
        return times
    if times[-1] - times[0] > MAX_SPAN_S:
        raise WaveError(f"{name} span {times[-1] - times[0]:g}: expected seconds (time in ns or ps? wrong units)")
    med = float(np.median(p))
    if med < MIN_PERIOD_S:
        raise WaveError(f"{name}: median period {med:g} s is below {MIN_PERIOD_S:g} s (wrong units?)")
    if regular:
        odd = np.nonzero(np.abs(p / med - 1) > REGULAR)[0]
        if odd.size:
            i = odd[0]
            raise WaveError(f"{name} are irregular: period {p[i] * 1e12:.4g} ps after t = {times[i]:.6g} s against "
                            f"a median of {med * 1e12:.4g} ps ({odd.size} such; runt or missing edge?)")
    return times


def periods(times, least=2):
    """Periods (s) between successive edges of a checked edge sequence: n-1 values for n edges."""
    return np.diff(check_edges(times, least=least))


def fit_period(times, least=3):
    """Best-fit period (s): slope of the least-squares line through (n, t_n)."""
    times = check_edges(times, least=least)
    n = np.arange(times.size) - (times.size - 1) / 2
    return float(np.dot(n, times - times.mean()) / np.dot(n, n))


def frequency(t, v, level, cycles=None):
    """Mean frequency (Hz) from rising crossings: (n-1)/(t_last - t_first) over the last `cycles`
    periods (all when None). The crossings must be regular (no runt or missing edge) and go on
    to the end of the run (a wave that stops toggling fails)."""
    up = edges(t, v, level, "rise", least=2 if cycles is None else cycles + 1)
    if cycles is not None:
        up = up[-(cycles + 1):]
    check_edges(up, least=2, name="rising crossings")
    check_tail(np.asarray(t, float), np.asarray(v, float), up, level, "rising crossing")
    return (up.size - 1) / (up[-1] - up[0])


class BadEdge(NamedTuple):
    time_s: float  # the rising crossing, or where a lost one was due
    kind: str      # lost, doubled or runt


def bad_edges(t, v, vdd, period, start=None, stop=None):
    """Bad edges of a clock against its expected period over [start, stop] (default: the whole run),
    sorted by time. Lost: an interval between rising crossings of vdd/2 longer than 1.5 periods, one
    for each period that it misses; the gaps from start to the first rise and from the last rise to
    stop count too, so a clock with no edge reads lost over the whole window. Doubled: an interval
    shorter than half a period. Runt: a high phase that stays below 80 % of vdd, or a low phase that
    stays above 20 %, between two crossings of vdd/2."""
    t = check_time(t)
    v = check_finite(t, v)
    check_volts(v)
    vdd, period = float(vdd), float(period)
    if not (np.isfinite(vdd) and 0 < vdd <= MAX_VOLTS):
        raise WaveError(f"supply {vdd:g} V is not a positive voltage up to {MAX_VOLTS:g} V (given in mV? wrong units)")
    if not (np.isfinite(period) and MIN_PERIOD_S <= period <= MAX_SPAN_S):
        raise WaveError(f"period {period:g} is not a time in seconds (wrong units?)")
    start = float(t[0] if start is None else start)
    stop = float(t[-1] if stop is None else stop)
    if not t[0] <= start < stop <= t[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    if stop - start < 2 * period:
        raise WaveError(f"window of {(stop - start) * 1e12:.4g} ps holds less than two periods (too few periods)")
    level = vdd / 2
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    found = []

    # lost: long gaps, the window's ends included
    bounds = np.concatenate(([start], rises, [stop]))
    for k in range(bounds.size - 1):
        gap = bounds[k + 1] - bounds[k]
        if gap <= (1 + REGULAR) * period:
            continue
        between_edges = 0 < k < bounds.size - 2
        missed = max(1, round(gap / period) - 1) if between_edges else int(gap // period)
        found += [BadEdge(float(bounds[k] + j * gap / (missed + 1)), "lost") for j in range(1, missed + 1)]

    # doubled: short intervals
    short = np.nonzero(np.diff(rises) < (1 - REGULAR) * period)[0]
    found += [BadEdge(float(rises[k + 1]), "doubled") for k in short]

    # runt: phases that fall short of 80 % or 20 % of vdd
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls >= start) & (falls <= stop)]
    marks = sorted([(float(x), True) for x in rises] + [(float(x), False) for x in falls])
    for (begin, high), (end, _) in zip(marks, marks[1:]):
        inside = v[np.searchsorted(t, begin, "right"):np.searchsorted(t, end, "left")]
        if not inside.size or (np.max(inside) < RUNT_HIGH * vdd if high else np.min(inside) > RUNT_LOW * vdd):
            found.append(BadEdge(begin, "runt"))
    return sorted(found)
