"""Ring start bench: bleeder scaling, creep against the run's end and the settling time."""

import numpy as np
import pytest

from tyrwake import creep, spice

BANK = (spice.ROOT / "ip" / "bandbank.sp").read_text()


def test_every_bleeder_is_scaled_and_nothing_else():
    scaled = creep.scaled_bleeders(BANK, 0.1)
    before = [line for line in BANK.splitlines() if line.startswith("Rk")]
    after = [line for line in scaled.splitlines() if line.startswith("Rk")]
    assert len(before) == len(after) == 5
    assert all("{0.1*" in line for line in after)
    rest = [line for line in scaled.splitlines() if not line.startswith("Rk")]
    assert rest == [line for line in BANK.splitlines() if not line.startswith("Rk")]


def test_a_bank_without_bleeders_is_refused():
    with pytest.raises(ValueError):
        creep.scaled_bleeders(".subckt bank a b\nC1 a b 1f\n.ends bank\n", 0.1)


def test_creep_of_a_known_frequency_ramp():
    # 5 GHz that starts 400 ppm slow and decays with 5 ns
    f_end, tau = 5e9, 5e-9
    edges, t = [0.0], 0.0
    while t < 80e-9:
        t += 1 / (f_end * (1 - 400e-6 * np.exp(-t / tau)))
        edges.append(t)
    times, ppm, found = creep.creep(np.array(edges))
    assert found == pytest.approx(f_end, rel=2e-6)
    at_10ns = np.interp(10e-9, times, ppm)
    assert at_10ns == pytest.approx(-400 * np.exp(-2), abs=3)

    # the first group wholly inside the band, so up to one group after the crossing
    crossing = tau * np.log(400 / creep.SETTLED_PPM)
    group = creep.GROUP / f_end
    assert crossing <= creep.settled_at(times, ppm) <= crossing + 1.5 * group


def test_a_run_that_never_settles_has_no_settling_time():
    times = np.linspace(1e-9, 80e-9, 40)
    assert np.isnan(creep.settled_at(times, np.full(40, -50.0)))
    assert creep.settled_at(times, np.zeros(40)) == times[0]
