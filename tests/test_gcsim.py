"""Tests of the bench runner's end-of-run check (design review R5).

ngspice echoes the time a transient reached with 6 digits, so a run that reached its stop can print a
time below it. The first runner compared that echo with the stop to 1e-6 and failed such runs; the
check now accepts an end within one time step (the .tran max step) of the stop, and still fails a run
that stopped short by more than that, or printed no end time at all.
"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gcsim  # noqa: E402

STEP = 1e-12


def echo(value):
    """A log line as the runner's control block prints it."""
    return f"some ngspice output\ngc_end_time = {value:.5e}\n"


def test_rounded_low_end_is_reached():
    # 45.4545490 ns printed with 6 digits reads 45.4545 ns: 49 fs low, more than 1e-6 of the stop (45 fs),
    # far less than a 1 ps step. The old comparison, reached < stop * (1 - 1e-6), failed this run.
    stop = 4.5454549e-08
    log = echo(stop)
    assert float(log.split("=")[1]) < stop * (1 - 1e-6)  # the case the old check refused
    assert gcsim.end_reached(log, stop, STEP)


def test_stopped_short_is_not_reached():
    stop = 4.5e-08
    assert not gcsim.end_reached(echo(stop - 10e-12), stop, STEP)


def test_missing_echo_is_not_reached():
    assert not gcsim.end_reached("Timestep too small\n", 1e-9, STEP)


def test_exact_end_is_reached():
    assert gcsim.end_reached(echo(2e-09), 2e-09, STEP)


@pytest.mark.parametrize("line, step", [(".tran 1p 4.5e-08 0 1p", 1e-12), (".tran 1e-12 5e-9", 1e-12),
                                        (".TRAN 0.5p 20n 0 2p", 2e-12)])
def test_max_step_read_from_the_deck(line, step):
    assert gcsim.max_step(f"vdd VDD 0 0.7\n{line}\n.control\nrun\n.endc") == pytest.approx(step)


def test_deck_without_tran_fails():
    with pytest.raises(gcsim.BenchError):
        gcsim.max_step("vdd VDD 0 0.7")


def test_replaced_edges_inside_win_only():
    """The replaced edge is the mux B input's rising crossing inside a WIN pulse, after `after` (the
    start-phase search of supply, inject and the model bench's beta probe)."""
    import numpy as np
    t = np.linspace(0.0, 10e-9, 100001)
    vdd = 0.7
    per = 250e-12                                   # ring period; o4n - o4p rises at k per + 100 ps
    ph = 2 * np.pi * (t - 100e-12) / per
    o4n, o4p = 0.35 + 0.3 * np.sin(ph), 0.35 - 0.3 * np.sin(ph)
    win = np.zeros_like(t)                          # one ring period around every 8th edge (2 ns apart)
    for c in (1.1e-9, 3.1e-9, 5.1e-9, 7.1e-9):
        win[(t > c - per / 2) & (t < c + per / 2)] = vdd
    w = {"v(xring.o4n)": o4n, "v(xring.o4p)": o4p, "v(WIN)": win}
    got = gcsim.replaced_edges(t, w, vdd, 2e-9)
    assert np.allclose(got, [3.1e-9, 5.1e-9, 7.1e-9], atol=2e-13)
    assert gcsim.replaced_edges(t, {**w, "v(WIN)": np.zeros_like(t)}, vdd, 0.0).size == 0


def test_ring_freq_counts_whole_periods():
    """A stage whose high half-period is 150 ps and low half-period 100 ps runs at 4 GHz. Over a span that
    holds an odd count of half-periods, counting every crossing reads it off by up to the two halves'
    difference over the span; ring_freq drops the last crossing and reads 4 GHz (doc/failures.md B8)."""
    import numpy as np
    t = np.linspace(0.0, 3e-9, 300001)
    phase = np.mod(t, 250e-12)
    p = np.where(phase < 150e-12, 0.6, 0.1)         # high 150 ps, low 100 ps, edges at k*250 and k*250+150 ps
    n = 0.7 - p
    w = {"p": p, "n": n}
    for t0, t1 in [(0.2e-9, 1.0e-9), (0.2e-9, 1.2e-9), (0.3e-9, 2.9e-9), (0.1e-9, 0.46e-9)]:
        assert gcsim.ring_freq(t, w, t0, t1, "p", "n") == pytest.approx(4e9, rel=1e-4), (t0, t1)
    with pytest.raises(gcsim.BenchError):
        gcsim.ring_freq(t, w, 0.16e-9, 0.24e-9, "p", "n")
