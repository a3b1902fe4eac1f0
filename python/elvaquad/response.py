"""Figures of the biquad's frame-by-frame output."""

import numpy as np

from elvaquad import frame


class ResponseError(ValueError):
    """A record that cannot give the figure asked of it."""


def step_rise(inputs):
    """Index of the first frame after the input's single rise."""
    inputs = np.asarray(inputs, float)
    rises = np.nonzero((inputs[1:] > inputs[:-1] + 1e-9))[0]
    if len(rises) != 1:
        raise ResponseError(f"the input rises {len(rises)} times, expected once")
    return rises[0] + 1


def impulse_from_step(outputs, start, height):
    """Impulse response from a step response that begins at frame start."""
    outputs = np.asarray(outputs, float)
    if height == 0:
        raise ResponseError("the step has no height")
    if start < 1 or start >= len(outputs) - 4:
        raise ResponseError("too few frames around the step")
    step = (outputs[start - 1:] - outputs[start - 1]) / height
    return np.diff(step)


def frequency_response(impulse, fs, points=4096):
    """Frequencies and complex response of an impulse response, up to fs / 2."""
    impulse = np.asarray(impulse, float)
    if len(impulse) < 8:
        raise ResponseError("the impulse response is too short")
    spectrum = np.fft.rfft(impulse, n=max(points, 2 * len(impulse)))
    frequencies = np.fft.rfftfreq(max(points, 2 * len(impulse)), 1.0 / fs)
    return frequencies, spectrum


def fit_poles(impulse, skip=2):
    """Denominator 1 + d1 z^-1 + d2 z^-2 that the impulse response's tail follows.

    A biquad's impulse response obeys h[n] = -d1 h[n-1] - d2 h[n-2] once its numerator has
    passed, so a least-squares fit of the tail gives the poles.
    """
    h = np.asarray(impulse, float)[skip:]
    if len(h) < 8 or not np.any(h):
        raise ResponseError("the impulse response has no tail to fit")
    basis = np.column_stack([-h[1:-1], -h[:-2]])
    (d1, d2), *_ = np.linalg.lstsq(basis, h[2:], rcond=None)
    return np.array([1.0, d1, d2])


def natural_frequency(impulse, fs):
    """f0 and Q of the poles fitted to an impulse response."""
    try:
        return frame.poles_to_f0_q(fit_poles(impulse), fs)
    except ValueError as error:
        raise ResponseError(str(error)) from None


def harmonic_distortion(samples, cycles, harmonics=9):
    """THD in dBc of a record holding exactly `cycles` periods of the fundamental."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if cycles < 1 or harmonics < 2 or count < 2 * cycles * (harmonics + 1):
        raise ResponseError("the record is too short for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise ResponseError("the record holds no fundamental")
    distortion = sum(spectrum[cycles * k] for k in range(2, harmonics + 1))
    return 10 * np.log10(max(distortion, 1e-300) / fundamental)
