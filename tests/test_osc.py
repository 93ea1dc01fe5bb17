"""Tests of the oscillator bench's bias-spread figures (design review R33)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402


def ring(freq, stop=2.5e-9, stops_at=None):
    """Stage-1 outputs of a ring at freq, flat from stops_at when given."""
    t = np.linspace(0.0, stop, 25001)
    phase = 2 * np.pi * freq * np.minimum(t, stops_at if stops_at is not None else stop)
    return t, {osc.P1: 0.35 + 0.3 * np.sin(phase), osc.N1: 0.35 - 0.3 * np.sin(phase)}


def test_running_ring_reads_its_frequency():
    t, w = ring(3e9)
    assert osc.settled_freq(t, w, 1.0e-9, 2.5e-9) == pytest.approx(3e9, rel=1e-4)


def test_stopped_ring_reads_none():
    t, w = ring(3e9, stops_at=0.8e-9)
    assert osc.settled_freq(t, w, 1.0e-9, 2.5e-9) is None


def test_too_few_periods_read_none():
    # 1.2 GHz makes 1.8 periods in the 1.5 ns window, fewer than SPREAD_MIN_PERIODS
    t, w = ring(1.2e9)
    assert osc.settled_freq(t, w, 1.0e-9, 2.5e-9) is None


def test_stopped_seed_counts_as_minus_100():
    offsets = osc.spread_offsets(4e9, [4.1e9, None, 3.9e9])
    assert offsets == pytest.approx([2.5, -100.0, -2.5])
    assert max(abs(x) for x in offsets) == pytest.approx(100.0)
