"""Loop bench measurement functions"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from gcsim import BenchError  # noqa: E402

FREF = 500e6
FILTER = dict(r=4e3, c1=10e-12, c2=0.5e-12)
PUMP = dict(icp_pll=20e-6, icp_mdll=300e-6)


def curve(v):
    """A tuning curve near tt's band 6: 4 GHz at 0.35 V, 9.5 GHz/V."""
    return 4.0e9 + 9.5e9 * (v - 0.35)


def test_fit_g_reads_a_geometric_decay():
    # a transient the fit leaves out, then e[k] = 1 ps + 6 ps (1 - 0.12)^k
    k = np.arange(20)
    err = 1e-12 + 6e-12 * 0.88 ** k
    err[:2] += [4e-12, -3e-12]
    assert loop.fit_g(err) == pytest.approx(0.12, abs=1e-9)


def test_fit_g_no_decay_is_none():
    assert loop.fit_g(np.full(12, 0.4e-12) + np.linspace(0, 0.1e-12, 12)) is None


def test_fit_g_refuses_garbled_input():
    with pytest.raises(BenchError):
        loop.fit_g([1e-12, 2e-12, 1e-12, 0.5e-12, np.nan, 0.3e-12, 0.2e-12])
    with pytest.raises(BenchError):
        loop.fit_g([1e-12, 2e-12, 3e-12])


def test_predicted_delay_scales_with_the_period():
    # an FBG edge 3 ns after the start at 4 GHz comes 0.5 % earlier at 4.02 GHz
    delay, edge = 2.9e-9, 3.0e-9
    assert loop.predicted_delay(delay, edge, 4.0e9, 4.0e9) == delay
    assert loop.predicted_delay(delay, edge, 4.0e9, 4.02e9) == pytest.approx(delay - edge * 0.02 / 4.02, rel=1e-12)


def test_pll_handover_from_lock_takes_the_count():
    v_lock = 0.35 + (8 * FREF - 4.0e9) / 9.5e9
    k, e, v = loop.pll_handover(curve, FREF, v_lock, 0.0, 20e-6, 4e3, 10e-12, 0.5e-12, 30e-12, 32)
    assert k == 32
    assert abs(e) < 1e-15 and v == pytest.approx(v_lock, abs=1e-9)


def test_pll_handover_pulls_in_from_a_slow_start():
    # 1.25 % slow at the preset and REF a quarter ring period ahead: the loop pulls VCTL to the lock point
    v_lock = 0.35 + (8 * FREF - 4.0e9) / 9.5e9
    v0 = 0.35 + (8 * FREF * 0.9875 - 4.0e9) / 9.5e9
    k, e, v = loop.pll_handover(curve, FREF, v0, 62.5e-12, 20e-6, 4e3, 10e-12, 0.5e-12, 30e-12, 32)
    assert 40 < k < 400
    assert abs(e) < 30e-12 and abs(v - v_lock) < 3e-3


def test_pll_handover_refuses_a_loop_that_never_locks():
    with pytest.raises(BenchError):
        loop.pll_handover(curve, FREF, 0.35, 62.5e-12, 0.0, 4e3, 10e-12, 0.5e-12, 30e-12, 32, limit=200)


def test_settle_length_adds_mdll_settling_and_the_measured_span():
    n, est = loop.settle_length(curve, lambda v: 9.5e9, FREF, 0.35, 62.5e-12, PUMP, FILTER, 30e-12, 32)
    # g = 8 K_T Icp_M / (C1 + C2), K_T = (df/dV) / f^2
    assert est["g"] == pytest.approx(8 * 9.5e9 / est["f_ho"] ** 2 * 300e-6 / 10.5e-12, rel=1e-9)
    assert n == int(np.ceil(loop.SETTLE_MARGIN * (est["k_ho"] + 1 + est["n_mdll"]))) + loop.N_MEAS
    assert n > est["k_ho"] + loop.N_MEAS


def test_settle_length_waits_for_the_logic():
    # the logic's latency delays the hand-over and LOCKED needs the count again in MDLL mode
    n0, est = loop.settle_length(curve, lambda v: 9.5e9, FREF, 0.35, 62.5e-12, PUMP, FILTER, 30e-12, 32)
    n_logic, _ = loop.settle_length(curve, lambda v: 9.5e9, FREF, 0.35, 62.5e-12, PUMP, FILTER, 30e-12, 32, latency=0)
    assert n_logic == max(n0, int(np.ceil(loop.SETTLE_MARGIN * (est["k_ho"] + 1))) + 32 + 1)
    n3, _ = loop.settle_length(curve, lambda v: 9.5e9, FREF, 0.35, 62.5e-12, PUMP, FILTER, 30e-12, 32, latency=3)
    n_ho = est["k_ho"] + 3 + 1
    assert n3 == max(int(np.ceil(loop.SETTLE_MARGIN * (n_ho + est["n_mdll"]))) + loop.N_MEAS,
                     int(np.ceil(loop.SETTLE_MARGIN * n_ho)) + 32 + 3 + 1)
    assert n3 > n0 and n3 > est["k_ho"] + 3 + 32


def test_edge_errors_pairs_each_ref_edge():
    per = 1 / FREF
    refp = np.array([2e-9, 4e-9, 6e-9])
    own = np.array([2.003e-9, 3.0e-9, 4.001e-9, 6.0e-9]) + np.array([0, 0, 0, -2e-12])
    refg = refp + 10e-12
    fbg = own[[0, 2, 3]] + 12e-12
    rows = loop.edge_errors(per, refp, own, refg, fbg)
    assert rows.shape == (3, 3)
    assert rows[:, 1] * 1e12 == pytest.approx([3, 1, -2], abs=1e-6)
    assert rows[:, 2] * 1e12 == pytest.approx([5, 3, 0], abs=1e-6)
    assert loop.edge_errors(per, refp, np.array([]), refg, fbg).shape == (0, 3)


def pulse_train(t, times, widths, icp, q0):
    """A pump's output: for each edge a pulse of Icp for width (the error), plus a net pair charge q0."""
    i = np.zeros_like(t)
    for a, width in zip(times, widths):
        on = (t >= a) & (t < a + 40e-12 + abs(width))
        i[on] += np.sign(width) * icp * abs(width) / (40e-12 + abs(width)) + q0 / (40e-12 + abs(width))
    return i


def test_pair_offset_reads_current_and_offset():
    t = np.arange(0, 11e-9, 0.1e-12)
    times = [1.5e-9 + k * 1e-9 for k in range(9)]
    trains = {"pair": slice(1, 3), "up": slice(4, 6), "dn": slice(7, 9)}
    e = {"pair": -0.7e-12, "up": 19.3e-12, "dn": -20.7e-12}
    widths = [e["pair"]] * 3 + [e["up"]] * 3 + [e["dn"]] * 3
    icp, q0 = 300e-6, 0.6e-15  # a pair's net charge at zero error: lock 2 ps early
    i = pulse_train(t, times, widths, icp, q0) + 1e-9
    got_icp, offset = loop.pair_offset(t, i, times, trains, e)
    assert got_icp == pytest.approx(icp, rel=1e-3)
    assert offset == pytest.approx(-q0 / icp, abs=0.01e-12)


def test_pair_offset_refuses_a_dead_pump():
    t = np.arange(0, 11e-9, 0.1e-12)
    times = [1.5e-9 + k * 1e-9 for k in range(9)]
    trains = {"pair": slice(1, 3), "up": slice(4, 6), "dn": slice(7, 9)}
    e = {"pair": 0.0, "up": 20e-12, "dn": -20e-12}
    with pytest.raises(BenchError):
        loop.pair_offset(t, np.zeros_like(t), times, trains, e)
    with pytest.raises(BenchError):
        loop.pair_offset(t[:100], np.zeros(100), times, trains, e)


def square(t, edges, width, vdd=0.7):
    """A square wave high for `width` from each rising edge, with 10 ps ramps."""
    v = np.zeros_like(t)
    for a in edges:
        v = np.maximum(v, np.clip((t - a + 5e-12) / 10e-12, 0, 1) * np.clip((a + width - t + 5e-12) / 10e-12, 0, 1))
    return v * vdd


def test_pll_start_delay_leads_the_feedback_edge_at_the_logic_edge():
    # REF's pulse starts at 1 ns, REFG follows 40 ps after its crossing; FBG runs at a 1990 ps period
    per, t_fb = 1 / FREF, 1990e-12
    t = np.arange(0, 12e-9, 1e-12)
    ref = 1e-9 + 10e-12 + per * np.arange(5)
    fbg = 2.3e-9 + t_fb * np.arange(5)
    w = {"v(REF)": square(t, ref, per / 2), "v(REFG)": square(t, ref + 40e-12, per / 2),
         "v(FBG)": square(t, fbg, 125e-12)}
    delay, got = loop.pll_start_delay(t, w, 0.7, per, 77, 62.5e-12, 2.5e-9)
    assert got == pytest.approx(t_fb, abs=0.05e-12)
    assert 2.5e-9 - per / 2 <= delay < 2.5e-9 - per / 2 + t_fb
    # REFG's edge 77 then lies 62.5 ps before an FBG edge of the train
    refg = delay + 10e-12 + 40e-12 + 77 * per
    late = fbg[-1] + t_fb * np.arange(-200, 200)
    assert np.min(np.abs(late - 62.5e-12 - refg)) < 0.1e-12


def test_settle_deck_has_the_counter_unless_the_logic_is_given():
    run = type("Run", (), {"vdd": 0.7})()
    kw = dict(fref=FREF, band=6, ref_delay=2e-9, stop=10e-9, save=["v(VCTL)"], ring_lines="* ring")
    counter = loop.settle_deck(run, cp_en=2.25e-9, **kw)
    assert "xho REF INWIN RSTB INJ_EN VDD 0 gc_handover" in counter
    assert ".options trtol=3 xtrtol=3" in counter and "d_cosim" not in counter
    assert "vcpen CP_EN 0 pwl(" in counter
    logic = loop.settle_deck(run, logic=Path("logic_build/gc_logic_cosim.so"), **kw)
    assert 'd_cosim(simulation="logic_build/gc_logic_cosim.so"' in logic
    assert ".options trtol=2 xtrtol=2" in logic
    assert "gc_handover" not in logic and "vcpen" not in logic and "vinj" not in logic


def test_settled_span_reads_a_drifting_series():
    # align within 3 ps but drifting 0.12 ps a period: 0.84 ps over the 8 measured periods
    per = 1 / 562.5e6
    times = np.arange(loop.N_MEAS) * per
    align = 1.34e-12 - 0.12e-12 * np.arange(loop.N_MEAS)
    worst, drift, settled = loop.settled_span(times, align, per)
    assert worst == pytest.approx(1.34e-12)
    assert drift == pytest.approx(-0.84e-12)
    assert not settled


def test_settled_span_passes_a_quiet_series():
    per = 1 / 500e6
    times = np.arange(loop.N_MEAS) * per
    align = 1.2e-12 + 0.02e-12 * (-1) ** np.arange(loop.N_MEAS)
    worst, drift, settled = loop.settled_span(times, align, per)
    assert worst == pytest.approx(1.22e-12)
    assert abs(drift) < 0.05e-12
    assert settled


def test_settled_span_refuses_a_gap():
    per = 1 / 500e6
    with pytest.raises(BenchError):
        loop.settled_span([0.0, per, 2 * per], [1e-12, np.nan, 1e-12], per)


def test_lock_figure_only_from_settled_runs(capsys):
    loop.lock_figure(1.34e-12, False, True)
    out = capsys.readouterr()
    assert "align_max_ps = 1.34" in out.out
    assert "align_ps =" not in out.out.replace("align_max_ps", "")
    assert "run 2 did not settle" in out.err

    loop.lock_figure(1.34e-12, True, False)
    out = capsys.readouterr()
    assert "align_ps =" not in out.out.replace("align_max_ps", "")
    assert "the settling run did not settle" in out.err

    loop.lock_figure(1.18e-12, True, True)
    assert "align_ps = 1.18" in capsys.readouterr().out


def test_fall_dip_against_the_six_other_periods():
    # eight 250 ps periods, the one ending after REF's fall 2.3 ps short and the injected one 4.1 ps short
    periods = np.full(8, 250e-12)
    periods[3] -= 2.3e-12
    periods[7] -= 4.1e-12
    ups = 10e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    fall = 1e-9  # REF's fall, four ring periods after the injected edge
    assert loop.fall_dip(ups, fall) == pytest.approx(-2.3e-12)


def test_fall_dip_refuses_a_short_period_list():
    with pytest.raises(BenchError):
        loop.fall_dip(np.arange(8) * 250e-12, 1e-9)
