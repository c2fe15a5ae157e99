import math

import numpy as np
import pytest

from noscal7 import ringcheck, ringnoise

THETA = np.arange(36) * 2 * np.pi / 36


def test_source_sigma_gives_the_density():
    # Samples held for 5 ps carry a charge variance of (S / 2) t over a long time t, S one-sided
    density = 2e-21
    sigma = ringcheck.source_sigma(density, 5e-12)
    assert sigma == pytest.approx(math.sqrt(2e-21 / 1e-11))
    samples = np.random.default_rng(3).standard_normal((4000, 200)) * sigma
    charges = samples.sum(axis=1) * 5e-12
    assert np.var(charges) == pytest.approx(density / 2 * 200 * 5e-12, rel=0.1)


def test_source_sigma_refuses_a_negative_density():
    with pytest.raises(ValueError):
        ringcheck.source_sigma(-1e-22)


def test_prediction_matches_the_thermal_coefficient():
    # For stationary sources S_phi = c / f^2 gives an edge variance of c / (2 f0^3) per cycle
    amplitude, density, frequency = 4e12, 3e-21, 3.5e9
    h = amplitude * np.cos(THETA)
    thermal, _ = ringnoise.combine(THETA, h, THETA, np.full(36, density), {})
    predicted = ringcheck.predicted_variance(THETA, h, density, frequency, sample=0)
    assert predicted == pytest.approx(thermal / (2 * frequency ** 3), rel=1e-9)
    assert predicted == pytest.approx(3 * density * amplitude ** 2 / 2 / (8 * np.pi ** 2 * frequency ** 3),
                                      rel=0.02)


def test_prediction_weights_harmonics_by_the_source_spectrum():
    # A pure first harmonic with 20 ps samples keeps sinc(0.07)^4 of its weight
    h = 4e12 * np.cos(THETA)
    full = ringcheck.predicted_variance(THETA, h, 1e-21, 3.5e9, sample=0)
    weighted = ringcheck.predicted_variance(THETA, h, 1e-21, 3.5e9, sample=20e-12)
    assert weighted / full == pytest.approx(np.sinc(0.07) ** 4, rel=1e-4)


def test_wander_variance_of_a_random_walk():
    steps = np.random.default_rng(5).standard_normal(20000) * 0.2e-12
    edges = np.arange(20000) / 3.5e9 + np.cumsum(steps)
    assert ringcheck.wander_variance(edges) == pytest.approx(0.04e-24, rel=0.05)
    assert ringcheck.wander_variance(edges, 1) == pytest.approx(0.04e-24, rel=0.05)


@pytest.mark.parametrize("edges", [np.arange(20.0), np.arange(100.0)[::-1], np.append(np.arange(99.0), np.nan)])
def test_wander_variance_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        ringcheck.wander_variance(edges)


def test_noise_is_seeded_and_independent():
    first = ringcheck.noise_values(5000)
    assert np.array_equal(first, ringcheck.noise_values(5000))
    assert abs(np.corrcoef(first)[0, 1]) < 0.05
    assert np.std(first) == pytest.approx(1.0, rel=0.03)
