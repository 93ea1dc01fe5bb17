"""The phase-domain model's parts against what their equations and the RTL's rules say."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import coldstart, loop, noise
from model.params import TYPICAL
from model.plant import Divider, Monitor, Plant, k_t, pump_charge, ring_freq


def test_mdll_roots_of_the_plan():
    # architecture, Loop: raising Icp alone to g = 0.10 with g_p/g ~ 13 gives roots 0.96 and -1.36
    roots = sorted(loop.mdll_roots(0.10, 1.3).real)
    assert roots[0] == pytest.approx(-1.36, abs=0.01)
    assert roots[1] == pytest.approx(0.96, abs=0.01)


def test_kick_ratio_is_rc1_over_tref_when_tau_is_short():
    p = TYPICAL
    assert loop.kick_ratio(p, 500, 2e-9) == pytest.approx(500 * p.c1 / 2e-9, rel=0.01)
    assert loop.kick_ratio(p, 4e3, 2e-9) == pytest.approx(13, abs=0.5)    # the plan's figure for R = 4 k
    assert loop.kick_ratio(p, 0.0, 2e-9) == 0.0


def test_mdll_step_follows_the_recursion():
    p = replace(TYPICAL, icp_mdll=0.3e-3, r_mdll=0.0)
    band, v = 8, 0.45
    e, _ = loop.mdll_step(p, band, v, 500e6, 31e-12, 12)
    g, _ = loop.mdll_g(p, band, v)
    assert e[0] == pytest.approx(-31e-12)
    assert np.allclose(e[2:], (1 - g) * e[1:-1], atol=1e-18)


def test_injection_pull_holds_its_sign_and_clip():
    p = replace(TYPICAL, beta=0.9, beta_early=0.95, beta_late=1.0, clip_early=30e-12)
    assert loop.injection_residual(p, 20e-12) == pytest.approx(20e-12 * 0.05)
    assert loop.injection_residual(p, 45e-12) == pytest.approx(45e-12 - 0.95 * 30e-12)
    assert loop.injection_residual(p, -45e-12) == pytest.approx(0.0, abs=1e-20)
    assert loop.injection_residual(TYPICAL, -20e-12) == pytest.approx(0.0, abs=1e-20)
    assert loop.injection_residual(replace(TYPICAL, beta=0.9), 10e-12) == pytest.approx(1e-12)


def test_clipped_early_step_leaves_the_rest():
    whole = replace(TYPICAL, icp_mdll=0.3e-3, r_mdll=0.0)
    clipped = replace(whole, clip_early=35e-12)
    e_whole, _ = loop.mdll_step(whole, 8, 0.45, 500e6, -45e-12, 4)
    e_clip, _ = loop.mdll_step(clipped, 8, 0.45, 500e6, -45e-12, 4)
    assert e_whole[0] == e_clip[0] == pytest.approx(45e-12)
    assert e_clip[1] - e_whole[1] == pytest.approx(10e-12, rel=1e-6)


def test_straight_pump_without_a_curve():
    p = replace(TYPICAL, icp_mdll=0.3e-3)
    assert pump_charge(p, True, 20e-12) == pytest.approx(0.3e-3 * (20e-12 + p.mismatch * p.t_on))
    assert loop.lock_error(p, True) == pytest.approx(-p.mismatch * p.t_on)
    assert loop.sign_current(p, True, 1) == pytest.approx(0.3e-3)
    assert loop.sign_current(p, True, -1) == pytest.approx(0.3e-3)


def test_measured_curve_sets_lock_point_and_each_sign():
    errors = tuple(x * 1e-12 for x in (-50, -30, -15, 0, 15, 30, 50))
    charge = tuple((300e-6 if x > 0 else 240e-6) * x + 1.2e-15 for x in errors)
    p = replace(TYPICAL, charge_e=errors, charge_mdll=charge, lockwin=45e-12, r_mdll=0.0)
    assert loop.lock_error(p, True) == pytest.approx(-5e-12)
    assert loop.sign_current(p, True, 1) == pytest.approx(300e-6)
    assert loop.sign_current(p, True, -1) == pytest.approx(240e-6)
    assert pump_charge(p, True, 60e-12) == pytest.approx(300e-6 * 60e-12 + 1.2e-15)

    # REF late by 40 ps: the first VCTL step is the DN side's charge at the error it leaves
    _, dv = loop.mdll_step(p, 8, 0.45, 500e6, 40e-12, 3)
    assert dv[0] == pytest.approx(pump_charge(p, True, -45e-12) / (p.c1 + p.c2))
    assert at_sign_gain(p, -1) < at_sign_gain(p, 1)


def at_sign_gain(p, sign):
    return loop.mdll_g(loop.at_sign(p, sign), 8, 0.45)[0]


def test_pll_crossover_near_the_design():
    # gc_lpf's sizing: about 10 MHz and 60 degrees at tt with Kvco ~ 6 GHz/V
    fc, pm = loop.pll_crossover(TYPICAL, 7, 0.35)
    assert 5e6 < fc < 15e6
    assert 45 < pm < 75


def test_ring_band_order_and_gain_sign():
    f = [ring_freq(TYPICAL, b, 0.35) for b in range(16)]
    assert all(a > b for a, b in zip(f, f[1:]))          # band 0 fastest
    assert k_t(TYPICAL, 7, 0.35) < 0                      # a higher VCTL shortens the period


def test_divider_divides_by_8_and_resets():
    d = Divider((0, 0, 0, 0))
    fb = rises = 0
    for _ in range(64):
        a, b = d.clock()
        fb += a
        rises += b
    assert (fb, rises) == (8, 8)
    bad = Divider((0, 1, 0, 0))
    assert not bad.legal
    wins = sum(bad.clock()[0] for _ in range(8))
    assert wins == 3                                       # review R17: the plain twisted ring
    bad.clock(rstb=0)
    assert bad.legal


def test_monitor_cmp_as_the_transistors():
    """Monitor.cmp gives CMP as gc_monitor's transistors gave it in both SWAP orders at tt, ss and ff
    (tests/cases/cmp_sense.txt, from the rig cmp_sense)."""
    path = Path(__file__).resolve().parent / "cases" / "cmp_sense.txt"
    rows = [l.split() for l in path.read_text().splitlines() if l and not l.startswith("#")]
    assert len(rows) == 48
    for corner, vdd, tap, level, vavg, k, order, cmp in rows:
        m = Monitor(replace(TYPICAL, vdd=float(vdd)))
        assert m.ladder(64) == pytest.approx(float(tap), abs=0.5e-3)
        got = m.cmp(float(vavg) / float(vdd), 64, int(order))
        assert got == int(cmp), f"{corner} {level} decision {k} (order {order}): model {got}, transistors {cmp}"


def test_monitor_orders_cancel_the_offset():
    m = Monitor(replace(TYPICAL, cmp_offset=0.02))
    def sar(duty, swap):
        code = 0
        for bit in range(6, -1, -1):
            trial = code | (1 << bit)
            if m.cmp(duty, trial, swap):   # gc_dcm_read keeps a code while CMP is high
                code = trial
        return code
    a, b = sar(0.53, 0), sar(0.53, 1)
    assert a > b                                          # cA = D + off, cB = D - off
    duty = 0.30 + 0.40 * ((a + b) / 2 + 1.0) / 128       # a SAR code reads the tap just below the input
    assert duty == pytest.approx(0.53, abs=0.005)


def test_plant_pll_then_mdll_locks():
    p = replace(TYPICAL, icp_mdll=0.3e-3)
    pl = Plant(p, 500e6, vctl=0.35)
    band = min(loop.bands_holding(p, 4e9), key=lambda bv: abs(bv[1] - p.v0))[0]
    for k in range(300):
        out = pl.cycle(band, inj_en=k >= 250, cp_en=1)
    assert out.injected and out.inwin and abs(out.err) < 1e-12
    assert len(out.div_rises) == 1


def test_cold_start_locks_at_the_range_ends():
    p = replace(TYPICAL, icp_mdll=0.3e-3, tau_force=10e-9)
    for fref in (437.5e6, 562.5e6):
        st = coldstart.cold_start(p, fref)
        assert st.locked and st.lock_s < 1.5e-6


def test_noise_integration_white_only():
    # white half-cycle jitter with the loop reset every 16 half-cycles: rms TIE grows as a random walk
    # within a reference period; 1-250 MHz keeps part of it
    p = replace(TYPICAL, sigma_white=0.1e-12, flicker_a=0.0, icp_mdll=0.3e-3)
    r = noise.rj(p, 500e6, cycles=2048)
    assert 0.05e-12 < r["white"] < 0.4e-12
    assert r["flicker"] == pytest.approx(0.0, abs=1e-16)


def test_search_bands_bracket_8_fref():
    p = replace(TYPICAL, icp_mdll=0.3e-3, tau_force=10e-9)
    pick, other, beyond = coldstart.search_bands(p, 500e6)
    held = dict(loop.bands_holding(p, 4e9))
    assert pick in held
    assert abs(pick - other) == 1 and len({pick, other, beyond}) == 3
    assert coldstart.cold_start(p, 500e6).band == pick


def test_pll_margins_follow_the_pull_in():
    p = replace(TYPICAL, icp_mdll=0.3e-3, tau_force=10e-9)
    picks = {500e6: coldstart.search_bands(p, 500e6)}
    rows = loop.pll_margins(p, [500e6], picks, spread=(1.0,))
    held = dict(loop.bands_holding(p, 4e9))
    assert {r[2] for r in rows} == set(held)
    pick = [r for r in rows if r[0] == "pick"]
    assert {r[2] for r in pick} == {picks[500e6][0]}
    lock = held[picks[500e6][0]]
    assert min(r[3] for r in pick) == pytest.approx(min(p.vmid, lock))
    assert max(r[3] for r in pick) == pytest.approx(max(p.vmid, lock))


def test_mdll_window_covers_every_band():
    rows = loop.mdll_window(TYPICAL, [500e6], spread=(1.0,), levels=3)
    assert {r[1] for r in rows} == set(range(16))
    assert all(r[2] in (TYPICAL.window[0], TYPICAL.window[1]) or abs(r[2] - sum(TYPICAL.window) / 2) < 1e-12
               for r in rows)
