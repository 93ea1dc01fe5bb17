"""Duty cycle from rising and falling crossings at a threshold (mid-rail by default)."""

from typing import NamedTuple

import numpy as np

from .edges import REGULAR, check_edges, check_tail, crossings, diagnose
from .wave import WaveError, check_finite, check_time, check_volts, window


class Duty(NamedTuple):
    mean_pct: float         # sum of high times / sum of periods over whole periods, in %
    cycles_pct: np.ndarray  # high time / period of each whole period (rise to next rise), in %
    period_s: float         # mean period over the same whole periods
    level_v: float          # threshold used


def duty(t, v, vdd=None, level=None, t_from=None, t_to=None, min_cycles=3):
    """Duty cycle of v over the whole periods inside [t_from, t_to] (default: the whole run).

    Threshold: `level` if given, else vdd/2 (mid-rail); one of the two must be given. A period
    runs from a rising crossing to the next; its high time is from that rising crossing to the
    falling crossing between them, so duty_i = (f_i - r_i) / (r_(i+1) - r_i) and the mean is
    sum(f_i - r_i) / (r_last - r_first). Fails (WaveError) on fewer than `min_cycles` whole
    periods, a runt or missing edge (a period outside 0.5-1.5 times the median), or a span that
    ends or starts with more than 1.5 median periods without a crossing (wave stuck at a rail).
    """
    if int(min_cycles) < 1:
        raise WaveError(f"min_cycles {min_cycles} must be at least 1")
    if (vdd is None) == (level is None):
        raise WaveError("give exactly one of vdd (threshold vdd/2) and level")
    t = check_time(t)
    v = check_finite(t, v)
    if level is None:
        vdd = float(vdd)
        if not (np.isfinite(vdd) and 0 < vdd):
            raise WaveError(f"vdd {vdd:g} is not a positive voltage")
        level = vdd / 2
    check_volts(v)
    t, v = window(t, v, t_from, t_to)
    cross = crossings(t, v, level, "both")
    rise = crossings(t, v, level, "rise")
    if rise.size < 2:
        raise WaveError(f"{rise.size} rising crossing(s) of {level:g} V: no whole period "
                        f"(need {min_cycles}; too few periods): wave {diagnose(t, v, level)}")
    fall = crossings(t, v, level, "fall")
    n = rise.size - 1
    if n < min_cycles:
        raise WaveError(f"{n} whole period(s) between rising crossings of {level:g} V; need at least {min_cycles} (too few periods)")
    check_edges(rise, least=2, name=f"rising crossings of {level:g} V")
    p = np.diff(rise)
    med = float(np.median(p))
    check_tail(t, v, rise, level, "rising crossing")
    head = cross[0] - t[0]
    if head > (1 + REGULAR) * med:
        raise WaveError(f"no crossing of {level:g} V in the first {head * 1e12:.4g} ps ({head / med:.3g} periods) of the span: "
                        f"stuck at {v[0]:.4g} V (clipped at a rail?)")
    # Crossings of one threshold alternate, so exactly one fall lies between two rises.
    j = np.searchsorted(fall, rise[:-1])
    high = fall[j] - rise[:-1]
    cycles = 100.0 * high / p
    mean = 100.0 * float(np.sum(high)) / float(rise[-1] - rise[0])
    return Duty(mean, cycles, float(rise[-1] - rise[0]) / n, float(level))
