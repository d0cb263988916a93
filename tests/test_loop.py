"""The loop bench's comparison inputs: the check's sequence, its deck's setup, the model's drift."""

import re
import types

import numpy as np
import pytest

from tyrwake import loop, top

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


DECK = """tyrwake PLL, whole transistor deck from preset codes and voltages
.param band=11
.param icp=23
.param ratio=20
.param preset=0
.param vctrl0=0.410319754617
.param clock_delay=2.5e-09
.param ring_at=3.99534396116e-09
.param pump_on=1
.param cancel_at=1
.param tstop=8.79560665342e-08
.param tmax=4e-12
.param b0={band-2*floor(band/2)}
"""


def test_check_setup_reads_a_finished_check(tmp_path):
    (tmp_path / "check.sp").write_text(DECK)
    setup, aligned = loop.check_setup(tmp_path)
    assert (setup.band, setup.icp, setup.ratio) == (11, 23, 20)
    assert setup.vctrl == pytest.approx(0.410319754617)
    assert setup.ring_at == pytest.approx(3.99534396116e-9)
    assert not setup.behavioural
    # twenty cycles and three quarters before the stop
    assert aligned == pytest.approx(4.9560665342e-9)


def test_check_setup_refuses_a_deck_without_its_parameters(tmp_path):
    (tmp_path / "check.sp").write_text(DECK.replace(".param ring_at=", "* ring_at="))
    with pytest.raises(ValueError):
        loop.check_setup(tmp_path)
    with pytest.raises(FileNotFoundError):
        loop.check_setup(tmp_path / "none")


def test_settling_run_reads_ten_cycles_after_the_first_with_the_canceller():
    # the request comes just after a reference edge; eleven more edges and a quarter cycle short
    # of the next one
    cycles = (loop.STOP - loop.CANCEL_AFTER) / PERIOD
    assert 11.5 < cycles < 12
    assert loop.STOP < 240e-9


def test_model_drift_at_the_preset():
    fit = types.SimpleNamespace(frequency=lambda band, vctrl: 4.9e9 + 1e9 * (vctrl - 0.21))
    setup = loop.LoopSetup(band=0, icp=23, ratio=20, vctrl=0.31)
    # 5.0 GHz exactly: no drift
    assert loop.model_drift_ps(fit, setup) == pytest.approx(0, abs=1e-9)
    # 10 MHz fast: the divider is 20/5.01e9 - 4 ns early each cycle
    setup = loop.LoopSetup(band=0, icp=23, ratio=20, vctrl=0.32)
    assert loop.model_drift_ps(fit, setup) == pytest.approx((20 / 5.01e9 - 4e-9) * 1e12)


@pytest.mark.parametrize("corner, name, behavioural, tolerance", [
    ("ff", "settle", True, "1e-14"), ("ff", "check", False, "1e-14"),
    ("ff", "settle", False, "1e-14"), ("tt", "check", False, "1e-14"),
    ("tt", "settle", True, "1e-14")])
def test_loop_decks_take_their_corner_charge_tolerance(tmp_path, corner, name, behavioural,
                                                        tolerance):
    (tmp_path / "preset_on.ic").write_text("* preset\n")
    ctx = types.SimpleNamespace(corner=corner, folder=tmp_path)
    setup = top.LoopSetup(band=20, icp=22, behavioural=behavioural)
    deck = top.write_deck(ctx, name, setup).read_text()
    assert re.findall(r"(?m)^\.options chgtol=(\S+)$", deck) == [tolerance]


def test_loop_deck_takes_a_tolerance_of_its_own(tmp_path, monkeypatch):
    (tmp_path / "preset_on.ic").write_text("* preset\n")
    monkeypatch.setattr(top, "CHARGE_TOLERANCE",
                        {("ff", "check"): 1e-17, ("ss", "settling"): 1e-16})
    ctx = types.SimpleNamespace(corner="ff", folder=tmp_path)
    deck = top.write_deck(ctx, "check", top.LoopSetup(band=20, icp=22)).read_text()
    assert re.findall(r"(?m)^\.options chgtol=(\S+)$", deck) == ["1e-17"]
    deck = top.write_deck(ctx, "drift", top.LoopSetup(band=20, icp=22)).read_text()
    assert re.findall(r"(?m)^\.options chgtol=(\S+)$", deck) == ["1e-14"]
    assert top.charge_tolerance("ss", "settle", "settling") == 1e-16
    assert top.charge_tolerance("ss", "check") == 1e-14
