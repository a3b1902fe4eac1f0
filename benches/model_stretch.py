#!/usr/bin/env python3
"""Distortion and bandpass centre frequency on the model at the run's corner."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from elvaquad import characterise, compiler, main, model, response, spice  # noqa: E402

FS = 1e6
SETTLE_FRAMES = 64

# Distortion: 0.6 Vpp at Fs/64 through the lowpass at Fs/8, Q = 1
THD_TARGET = ("lowpass", FS / 8, 1.0)
THD_AMPLITUDE = 0.3
THD_CYCLES = 4
THD_PERIOD = 64

# Bandpass centre frequency at Q = 10
BP_TARGET = ("bandpass", FS / 16, 10.0)
BP_FRAMES = 1024


def corner_parameters(programme):
    """Model parameters simulated at this corner for one programme."""
    print(f"model_stretch: characterising the blocks for the {programme['response']} programme")
    params, _ = characterise.characterise(programme)
    return params


def distortion(folder):
    programme = compiler.compile_target(*THD_TARGET)
    params = corner_parameters(programme)
    frames = SETTLE_FRAMES + THD_CYCLES * THD_PERIOD
    print(f"model_stretch: {frames} frames of a {THD_AMPLITUDE * 2:g} Vpp sine at Fs/{THD_PERIOD}")
    rows = model.run(folder, programme, params=params, sine_hz=FS / THD_PERIOD,
                     amplitude=THD_AMPLITUDE, run_ns=(frames + 4) * 1000.0)
    record = rows[-THD_CYCLES * THD_PERIOD:, 3]
    if len(rows) < frames:
        raise response.ResponseError(f"the model wrote {len(rows)} of {frames} frames")
    print(f"thd_dbc = {response.harmonic_distortion(record, THD_CYCLES):.2f}")
    print(f"thd_peak_out_v = {np.max(np.abs(record)):.4f}")


def centre_frequency(folder):
    programme = compiler.compile_target(*BP_TARGET)
    params = corner_parameters(programme)
    print(f"model_stretch: {BP_FRAMES} frames of the step response")
    rows, start = main.model_step(programme, folder, BP_FRAMES, params=params)
    impulse = response.impulse_from_step(rows[:, 3], start, compiler.STEP_HIGH - compiler.STEP_LOW)
    f0, q = response.natural_frequency(impulse, FS)
    target_f0, target_q = BP_TARGET[1], BP_TARGET[2]
    print(f"f0_hz = {f0:.1f}")
    print(f"f0_error_pct = {abs(f0 / target_f0 - 1) * 100:.4f}")
    print(f"q = {q:.4f}")
    print(f"q_error_pct = {abs(q / target_q - 1) * 100:.4f}")


def run(figure):
    folder = os.environ.get("SIGNOFF_DIR", os.path.join("build", "model_stretch"))
    if figure == "thd":
        distortion(folder)
    elif figure == "bp":
        centre_frequency(folder)
    else:
        raise ValueError(f"unknown figure {figure}, expected thd or bp")


if __name__ == "__main__":
    try:
        run(sys.argv[1] if len(sys.argv) > 1 else "")
    except (ValueError, OSError, KeyError, model.ModelError, spice.SpiceError,
            characterise.CharacteriseError) as error:
        print(f"model_stretch: {error}", file=sys.stderr)
        sys.exit(1)
