"""Tests of the real-number model against the frame equations."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
from elvaquad import compiler, main, model, response  # noqa: E402

IMAGE = os.path.join(ROOT, "build", "model_run.vvp")


@pytest.fixture(scope="module")
def image():
    subprocess.run(["make", "-s", "-C", ROOT, "model"], check=True)
    return IMAGE


@pytest.fixture(scope="module")
def lowpass():
    return compiler.compile_target("lowpass", 62500, 1.0)


def test_nominal_model_follows_the_realised_transfer(image, lowpass, tmp_path):
    rows, start = main.model_step(lowpass, str(tmp_path), 24)
    ideal = main.ideal_step(lowpass, rows[:, 1])
    assert np.max(np.abs(rows[start:start + 16, 3] - ideal[start:start + 16])) < 1e-6
    assert rows[start + 15, 3] > 0.1


def test_bandpass_poles_match_the_compiler(image, tmp_path):
    programme = compiler.compile_target("bandpass", 62500, 10.0)
    rows, start = main.model_step(programme, str(tmp_path), 600)
    impulse = response.impulse_from_step(rows[:, 3], start, 0.3)
    f0, q = response.natural_frequency(impulse, 1e6)
    assert f0 == pytest.approx(programme["realised"]["f0_hz"], rel=1e-4)
    assert q == pytest.approx(programme["realised"]["q"], rel=1e-3)


def test_a_gain_error_moves_the_settled_output(image, lowpass, tmp_path):
    nominal, start = main.model_step(lowpass, str(tmp_path / "a"), 40)
    params = {("gain_neg", 1, 0): 1.02, ("gain_neg", 1, 1): 1.02}
    shifted, _ = main.model_step(lowpass, str(tmp_path / "b"), 40, params=params)
    # a stronger C branch closes the loop harder, so vout settles lower
    assert shifted[start + 39, 3] < nominal[start + 39, 3] - 1e-3


def test_an_offset_on_integrator_one_reaches_vout(image, lowpass, tmp_path):
    # with F1 at zero, integrator 1 alone sets the settled vout
    params = {("ota_offset", 0, 0): 0.002}
    rows, start = main.model_step(lowpass, str(tmp_path), 40, params=params)
    ideal = main.ideal_step(lowpass, rows[:, 1])
    assert abs(rows[start + 39, 3] - ideal[start + 39]) > 1e-3


def test_an_unknown_parameter_fails(image, lowpass, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(str(tmp_path), lowpass, params={("no_such_parameter", 0, 0): 1.0})


def test_a_garbled_parameter_file_fails(image, lowpass, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("ca zero 0 1e-12\n")
    writes = tmp_path / "writes.txt"
    model.write_registers(str(writes), lowpass)
    done = subprocess.run(["vvp", "-n", image, f"+writes={writes}", f"+out={tmp_path / 'o.txt'}",
                           f"+model_params={path}"], capture_output=True, text=True)
    assert done.returncode != 0 or "fatal" in done.stdout.lower()
