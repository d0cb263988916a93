"""The loop bench's comparison inputs: the settling run's sequence and its deck's setup."""

import numpy as np
import pytest

from tyrwake import loop

PERIOD = 4e-9


def test_step_errors_follow_the_fdiv_lag_from_the_step_on():
    aligned = 4.92e-9
    refs = aligned + PERIOD * np.arange(12)
    lag = 80e-12 * 0.7 ** np.arange(12) - 5e-12
    # a short pulse of the halving flop before the step is no cycle of the run
    ref = np.concatenate(([0.02e-9], refs))
    errors = loop.step_errors(ref, refs + lag, aligned)
    assert errors.size == 12
    assert errors == pytest.approx(lag * 1e12, abs=1e-6)


def test_step_errors_keep_the_sign_of_a_leading_divider():
    aligned = 3e-9
    refs = aligned + PERIOD * np.arange(6)
    errors = loop.step_errors(refs, refs - 30e-12, aligned)
    assert errors == pytest.approx(np.full(6, -30.0))


def test_step_errors_refuse_a_missing_edge():
    aligned = 3e-9
    refs = aligned + PERIOD * np.arange(6)
    fdiv = np.delete(refs + 20e-12, 3)
    with pytest.raises(ValueError):
        loop.step_errors(refs, fdiv, aligned)
    with pytest.raises(ValueError):
        loop.step_errors(refs[:1], refs[:1], aligned)


DECK = """tyrwake loop settling run
.param band=9
.param icp=27
.param ratio=20
.param vctrl0=0.307197452229
.param cancel_at=1.64919146345e-07
.param tstop=2.44919146345e-07
.param f0=5000000000
.param kvco=1151333333.33
.param phase0=0.745213413709
.param div_start=3.91914634517e-09
.param b0={band-2*floor(band/2)}
"""


def test_settled_reads_the_setup_of_a_finished_run(tmp_path):
    (tmp_path / "settle.sp").write_text(DECK)
    setup, aligned, cancel_after = loop.settled(tmp_path)
    assert (setup.band, setup.icp, setup.ratio) == (9, 27, 20)
    assert setup.vctrl == pytest.approx(0.307197452229)
    assert setup.kvco == pytest.approx(1.15133333333e9)
    assert setup.f0 == pytest.approx(5e9)
    assert aligned == pytest.approx(4.91914634517e-9)
    assert cancel_after == pytest.approx(160e-9)


def test_settled_refuses_a_deck_without_its_parameters(tmp_path):
    (tmp_path / "settle.sp").write_text(DECK.replace(".param kvco=", "* kvco="))
    with pytest.raises(ValueError):
        loop.settled(tmp_path)
    with pytest.raises(FileNotFoundError):
        loop.settled(tmp_path / "none")
