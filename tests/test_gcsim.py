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
