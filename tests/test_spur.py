"""The spur bench's figures and printed lines on synthetic waveforms."""

import math

import numpy as np
import pytest

from tyrwake import lockrun, measure, spur
from tyrwake.lockrun import Edges
from tyrwake.top import REF_PERIOD, LoopSetup

FREF = 1 / REF_PERIOD
KVCO = 1e9
VDD = 0.7
OFF_START = 2e-9
ON_START = 38e-9


def sideband(volts, harmonic):
    return 20 * math.log10(KVCO * volts / (2 * harmonic * FREF))


def synthetic_run(step=1e-12, carrier=5e9):
    """A run whose vctrl lines change between the off and the on windows.

    Off: 8 mV at fref and 1 mV at 2 fref. On: 0.5 mV at fref and 2 mV at 2 fref. C1 rises
    by 0.1 mV a cycle (0.7 fC on 7 pF) until the canceller comes on and stays put after it.
    """
    t = np.arange(0, 72e-9, step)
    on = t >= 36e-9
    first = np.where(on, 0.5e-3, 8e-3)
    second = np.where(on, 2e-3, 1e-3)
    ripple = (first * np.cos(2 * np.pi * FREF * t + 0.3)
              + second * np.sin(4 * np.pi * FREF * t + 0.9))
    vctrl = 0.32 + ripple

    # oscillator of gain KVCO on the ripple, integrated on the grid
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (ripple[1:] + ripple[:-1]) * step)))
    output = 0.35 + 0.35 * np.tanh(3 * np.sin(2 * np.pi * (carrier * t + KVCO * integral)))
    out = measure.crossings(t, output, 0.35)

    ref = 0.5e-9 + REF_PERIOD * np.arange(18)
    c1 = 0.32 + 0.1e-3 * np.minimum(t, 36e-9) / REF_PERIOD
    waves = {"vctrl": (t, vctrl), "c1": (t, c1), "supply": (t, np.full(t.size, -1.5e-3))}
    return Edges(ref=ref, fdiv=ref + 3e-12, out=out, waves=waves, cpu_s=0.0)


def parse(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if not line.startswith("#"))}


@pytest.fixture(scope="module")
def run():
    edges = synthetic_run()
    return {"off": spur.figures(edges, KVCO, VDD, OFF_START),
            "on": spur.figures(edges, KVCO, VDD, ON_START)}


def test_figures_take_both_lines_over_the_same_window(run):
    assert run["off"]["spur_dbc"] == pytest.approx(sideband(8e-3, 1), abs=0.02)
    assert run["off"]["spur2_dbc"] == pytest.approx(sideband(1e-3, 2), abs=0.02)
    assert run["on"]["spur_dbc"] == pytest.approx(sideband(0.5e-3, 1), abs=0.02)
    assert run["on"]["spur2_dbc"] == pytest.approx(sideband(2e-3, 2), abs=0.02)
    assert run["on"]["ripple2_mv"] == pytest.approx(2.0, rel=2e-3)
    assert run["off"]["ripple_mv"] == pytest.approx(8.0, rel=2e-3)
    assert run["on"]["power_mw"] == pytest.approx(1.05, rel=1e-6)
    assert run["on"]["phase_ps"] == pytest.approx(3.0)
    assert run["off"]["crossing_dbc"] == pytest.approx(run["off"]["spur_dbc"], abs=0.3)


def test_figures_take_the_charge_onto_c1_a_cycle(run):
    assert run["off"]["c1_fc"] == pytest.approx(0.7, rel=1e-6)
    assert run["off"]["c1_peak_fc"] == pytest.approx(0.7, rel=1e-6)
    assert run["on"]["c1_fc"] == pytest.approx(0.0, abs=1e-9)
    assert run["on"]["c1_peak_fc"] == pytest.approx(0.0, abs=1e-9)


def test_summary_with_both_modes(run):
    figures = parse(spur.summary(run))
    off, on = run["off"], run["on"]
    assert figures["spur_dbc"] == pytest.approx(on["spur_dbc"], abs=1e-3)
    assert figures["spur2_dbc"] == pytest.approx(on["spur2_dbc"], abs=1e-3)
    assert figures["spur_off_dbc"] == pytest.approx(off["spur_dbc"], abs=1e-3)
    assert figures["spur2_off_dbc"] == pytest.approx(off["spur2_dbc"], abs=1e-3)
    assert figures["cancel_gain_db"] == pytest.approx(sideband(8e-3, 1) - sideband(0.5e-3, 1),
                                                      abs=0.04)
    # worst off is the 250 MHz line, worst on the 500 MHz line
    assert figures["cancel_gain_worst_db"] == \
        pytest.approx(sideband(8e-3, 1) - sideband(2e-3, 2), abs=0.04)
    for name in ("phase_error_ps", "crosscheck_db", "power_mw"):
        assert name in figures
    assert figures["c1_charge_fc"] == pytest.approx(0.0, abs=1e-4)
    assert figures["c1_charge_off_fc"] == pytest.approx(0.7, abs=1e-4)


def test_summary_worst_gain_takes_the_larger_line_of_each_mode():
    def mode(first, second):
        return {"spur_dbc": first, "spur2_dbc": second, "crossing_dbc": first,
                "phase_ps": 5.0, "power_mw": 1.0, "c1_fc": 0.01}

    figures = parse(spur.summary({"off": mode(-50.0, -40.0), "on": mode(-62.0, -75.0)}))
    assert figures["cancel_gain_db"] == pytest.approx(12.0)
    assert figures["cancel_gain_worst_db"] == pytest.approx(22.0)

    # a canceller that moves the spur to 500 MHz gains little on the worst line
    figures = parse(spur.summary({"off": mode(-55.0, -68.0), "on": mode(-75.0, -61.0)}))
    assert figures["cancel_gain_db"] == pytest.approx(20.0)
    assert figures["cancel_gain_worst_db"] == pytest.approx(6.0)


def test_summary_canceller_off_only(run):
    lines = spur.summary({"off": run["off"]})
    figures = parse(lines)
    assert figures["spur2_dbc"] == pytest.approx(run["off"]["spur2_dbc"], abs=1e-3)
    assert not {"spur_off_dbc", "spur2_off_dbc", "c1_charge_off_fc", "cancel_gain_db",
                "cancel_gain_worst_db"} & figures.keys()
    assert figures["c1_charge_fc"] == pytest.approx(run["off"]["c1_fc"], abs=1e-4)
    assert any(line.startswith("#") and "spur2_dbc" in line for line in lines)


def test_summary_refuses_a_nan_line(run):
    broken = dict(run["on"], spur2_dbc=math.nan)
    with pytest.raises(ValueError, match="NaN"):
        spur.summary({"off": run["off"], "on": broken})


def test_start_run_moves_the_ring_by_its_first_edge_error(monkeypatch):
    aligned = 4.9e-9
    setup = LoopSetup(band=11, icp=23, ring_at=3.9e-9)
    asked = {}

    def simulate(ctx, name, run):
        asked.update(name=name, stop=run.stop)
        fdiv = np.array([0.5e-9, aligned + 4.6e-12])
        return Edges(ref=np.array([aligned]), fdiv=fdiv, out=np.array([]), waves={}, cpu_s=25.0)

    monkeypatch.setattr(lockrun, "simulate", simulate)
    moved, error, cpu = lockrun.trim_start(None, setup, aligned, lag=0.0)
    assert asked == {"name": "start", "stop": pytest.approx(aligned + REF_PERIOD / 4)}
    assert error == pytest.approx(4.6e-12)
    assert moved.ring_at == pytest.approx(3.9e-9 - 4.6e-12)
    assert cpu == 25.0


def test_start_run_refuses_an_edge_far_off_its_aim(monkeypatch):
    def simulate(ctx, name, run):
        fdiv = np.array([5.6e-9])
        return Edges(ref=np.array([]), fdiv=fdiv, out=np.array([]), waves={}, cpu_s=0.0)

    monkeypatch.setattr(lockrun, "simulate", simulate)
    with pytest.raises(RuntimeError, match="off its aim"):
        lockrun.trim_start(None, LoopSetup(band=11, icp=23, ring_at=3.9e-9), 4.9e-9, lag=0.0)
