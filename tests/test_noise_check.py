"""Noise check: held sources, the predicted edge variance and the variance of synthetic edges."""

import math

import numpy as np
import pytest

from tyrwake import noise_budget as budget
from tyrwake import noise_check as check

F0 = 5e9
PERIOD = 1 / F0


def walk(rng, periods, sigma, measurement=0.0):
    """Edge times of a reference run and of one noisy run whose phase walks sigma a period."""
    reference = 1e-9 + np.arange(periods + 1) * PERIOD
    steps = np.concatenate(([0.0], rng.normal(0, sigma, periods)))
    noisy = reference + np.cumsum(steps) + rng.normal(0, measurement, periods + 1)
    return reference, noisy


# held sources

def test_held_sigma_keeps_the_density():
    # a held value of sigma over DT has the density 2 sigma^2 DT at low frequency
    sigma = check.held_sigma(2e-22, 10e-12)
    assert sigma == pytest.approx(math.sqrt(1e-11))
    assert 2 * sigma ** 2 * 10e-12 == pytest.approx(2e-22)
    with pytest.raises(ValueError):
        check.held_sigma(0.0)


def test_predicted_variance_matches_the_budget_white_term():
    # the phase noise of white current through a sensitivity, turned into edge variance
    x = (np.arange(20) + 0.5) / 20
    h = 1.2e13 * (1 + 0.8 * np.sin(2 * np.pi * x))
    density = 1.8e-22
    f = np.array([1e6])
    s_phi = budget.oscillator_noise(f, x, h, x, np.array([1e3, 1e10]),
                                    np.full((20, 2), density))[0]
    # a one-sided S_phi = c / (pi f)^2 belongs to a phase that diffuses at c rad^2/s
    diffusion = s_phi * (math.pi * f[0]) ** 2
    expected = diffusion / F0 / (2 * math.pi * F0) ** 2
    rms = budget.isf_stats(x, h)[0]
    assert check.predicted_variance(rms, density, F0) == pytest.approx(expected, rel=1e-6)


# edge variance

def test_blocks_of_a_known_sequence():
    reference = np.arange(9) * PERIOD
    shifts = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0]) * 1e-15
    variance, count = check.block_variance(check.edge_shifts(reference, reference + shifts,
                                                             PERIOD), block=1)
    assert count == 8
    assert variance == pytest.approx(1e-30)
    # over two periods the sequence comes back, so it accumulates nothing
    variance, count = check.block_variance(shifts, block=2)
    assert (variance, count) == (0.0, 4)
    # a steady walk of 3 fs a period gives 36 fs^2 over blocks of four, 9 fs^2 a period
    variance, count = check.block_variance(np.arange(9) * 3e-15, block=4)
    assert (count, variance) == (2, pytest.approx(9e-30))


def test_periods_cut_the_run_and_too_short_a_run_fails():
    shifts = np.arange(13) * 1e-15
    assert check.block_variance(shifts, block=4, periods=8)[1] == 2
    with pytest.raises(ValueError):
        check.block_variance(shifts, block=4, periods=16)
    with pytest.raises(ValueError):
        check.block_variance(shifts[:5], block=4)


def test_random_walk_gives_its_variance_within_the_error():
    rng = np.random.default_rng(7)
    sigma = 60e-15
    predicted = sigma ** 2
    variances = []
    for _ in range(40):
        reference, noisy = walk(rng, 64, sigma)
        variances.append(check.block_variance(check.edge_shifts(reference, noisy, PERIOD),
                                              periods=64)[0])
    ratio, error = check.ratio_stats(variances, predicted)
    # 40 runs of 16 blocks: a relative error of sqrt(2 / 640), about 0.056
    assert error == pytest.approx(math.sqrt(2 / 640), rel=0.3)
    assert abs(ratio - 1) < 3 * error


def test_measurement_noise_weighs_less_in_longer_blocks():
    rng = np.random.default_rng(11)
    sigma, measurement = 30e-15, 30e-15
    short, long = [], []
    for _ in range(200):
        reference, noisy = walk(rng, 64, sigma, measurement)
        shifts = check.edge_shifts(reference, noisy, PERIOD)
        short.append(check.block_variance(shifts, block=1)[0])
        long.append(check.block_variance(shifts, block=8)[0])
    # each block change carries 2 measurement^2 on top of block * sigma^2
    assert np.mean(short) / sigma ** 2 == pytest.approx(3.0, rel=0.1)
    assert np.mean(long) / sigma ** 2 == pytest.approx(1.25, rel=0.1)


def test_lost_edge_or_single_seed_fails():
    reference = np.arange(20) * PERIOD
    with pytest.raises(ValueError, match="edge"):
        check.edge_shifts(reference, np.delete(reference, 5), PERIOD)
    with pytest.raises(ValueError, match="reference edges"):
        check.edge_shifts(reference, reference[:15], PERIOD)
    with pytest.raises(ValueError):
        check.ratio_stats([1e-30], 1e-30)


def test_seed_line_of_the_header_is_set():
    header = "* tt\n.include models.pm\n.option seed=1\n.temp 25\n"
    text = check.seeded_header(header, 4)
    assert ".option seed=4" in text and "seed=1" not in text
    assert ".temp 25" in text
    assert check.seeded_header("* tt\n.temp 25\n", 3).endswith(".option seed=3\n")
    with pytest.raises(ValueError):
        check.seeded_header(header + ".option seed=2\n", 5)
    with pytest.raises(ValueError):
        check.seeded_header("* tt\n.options reltol=1e-4 seed=3\n", 5)
