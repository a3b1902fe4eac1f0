"""Tests of the frame-output figures."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import frame, response  # noqa: E402

FS = 1e6


def biquad_impulse(f0, q, count=400):
    """Impulse response of a resonant pair with a one-frame delay."""
    w0 = 2 * np.pi * f0 / FS
    radius = np.exp(-w0 / (2 * q))
    theta = w0 * np.sqrt(1 - 1 / (4 * q * q))
    d1, d2 = -2 * radius * np.cos(theta), radius ** 2
    h = np.zeros(count)
    h[1] = 1.0
    for n in range(2, count):
        h[n] = -d1 * h[n - 1] - d2 * h[n - 2]
    return h, np.array([1.0, d1, d2])


def test_fit_poles_recovers_the_denominator():
    h, den = biquad_impulse(62500, 10)
    assert np.allclose(response.fit_poles(h), den, atol=1e-9)


def test_natural_frequency_matches_the_poles():
    h, den = biquad_impulse(31250, 5)
    f0, q = response.natural_frequency(h, FS)
    expected = frame.poles_to_f0_q(den, FS)
    assert f0 == pytest.approx(expected[0], rel=1e-6)
    assert q == pytest.approx(expected[1], rel=1e-6)
    assert abs(f0 - 2 * 31250) > 1000


def test_impulse_from_step_keeps_sign_and_scale():
    step = np.concatenate([np.full(5, -0.15), -0.15 + 0.3 * (1 - 0.5 ** np.arange(1, 20))])
    h = response.impulse_from_step(step, 5, 0.3)
    assert h[0] == pytest.approx(0.5)
    assert h[1] == pytest.approx(0.25)
    assert np.sum(h) == pytest.approx(1.0, abs=1e-5)
    falling = response.impulse_from_step(-step, 5, 0.3)
    assert falling[0] == pytest.approx(-0.5)


def test_step_rise_needs_exactly_one_rise():
    assert response.step_rise([-1, -1, 1, 1]) == 2
    with pytest.raises(response.ResponseError):
        response.step_rise([-1, 1, -1, 1])
    with pytest.raises(response.ResponseError):
        response.step_rise([1, 1, 1])


def test_harmonic_distortion_of_a_known_record():
    n = np.arange(256)
    clean = np.sin(2 * np.pi * 4 * n / 256)
    third = clean + 0.01 * np.sin(2 * np.pi * 12 * n / 256)
    second = clean + 0.001 * np.sin(2 * np.pi * 8 * n / 256)
    assert response.harmonic_distortion(third, 4) == pytest.approx(-40.0, abs=0.01)
    assert response.harmonic_distortion(second, 4) == pytest.approx(-60.0, abs=0.01)
    assert response.harmonic_distortion(clean, 4) < -200


def test_harmonic_distortion_refuses_a_short_record():
    with pytest.raises(response.ResponseError):
        response.harmonic_distortion(np.zeros(20), 4)
    with pytest.raises(response.ResponseError):
        response.harmonic_distortion(np.zeros(256), 4)
