"""Tests of the coefficient compiler."""

import cmath
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
from elvaquad import compiler  # noqa: E402

FS = 1e6
F0 = FS / 16
SAMPLES = 64
LIMIT_PCT = 0.5
ADDRESS = {"A": 0, "C": 1, "F1": 2, "F2": 3, "G": 4, "H": 5, "J": 6}
CASES = [(response, q) for response in ("lowpass", "bandpass", "highpass") for q in (1, 5, 10)]


def frame_run(result, samples=SAMPLES):
    """Step response of the frame equations, one sample at a time, from the codes."""
    d_pf = 1 + 2 * result["kd"]
    b_pf = 1 + 2 * result["kb"]

    def value(name, array_pf):
        sign = -1 if result["signs"][name] else 1
        return sign * result["codes"][name] / 256 / array_pf

    a = value("A", b_pf)
    c = value("C", d_pf)
    g = value("G", d_pf)
    h = value("H", b_pf)
    j = value("J", b_pf)
    f1 = abs(value("F1", d_pf))
    f2 = abs(value("F2", b_pf))
    i = 0.0 if result["hold_i"] else 1 / b_pf
    v1 = vout = 0.0
    vin = [0.0] + [1.0] * samples
    out = []
    for k in range(samples):
        v1, vout = ((1 - f1) * v1 + c * vout + g * vin[k],
                    (1 - f2) * vout + a * v1 + (h + j) * vin[k] - i * (vin[k + 1] - vin[k]))
        out.append(vout)
    return np.array(out)


def prototype_step(response, f0, q, gain, samples=SAMPLES, substeps=400):
    """Analog prototype step response at each sample, by Runge-Kutta integration."""
    w0 = 2 * math.pi * f0
    matrix = np.array([[0.0, 1.0], [-w0 ** 2, -w0 / q]])
    drive = np.array([0.0, 1.0])
    dt = 1 / FS / substeps
    state = np.zeros(2)
    out = []
    for _ in range(samples):
        # Output of the controllable form for each response, with a unit input
        if response == "lowpass":
            out.append(gain * w0 ** 2 * state[0])
        elif response == "bandpass":
            out.append(gain * (w0 / q) * state[1])
        else:
            derivative = matrix @ state + drive
            out.append(-gain * derivative[1])
        for _ in range(substeps):
            k1 = matrix @ state + drive
            k2 = matrix @ (state + dt / 2 * k1) + drive
            k3 = matrix @ (state + dt / 2 * k2) + drive
            k4 = matrix @ (state + dt * k3) + drive
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(out)


def realised_poles(result):
    d_pf = 1 + 2 * result["kd"]
    b_pf = 1 + 2 * result["kb"]
    f1 = result["codes"]["F1"] / 256 / d_pf
    f2 = result["codes"]["F2"] / 256 / b_pf
    ac = result["codes"]["A"] * result["codes"]["C"] / 256 ** 2 / (b_pf * d_pf)
    # z^2 - (2 - f1 - f2) z + (1 - f1)(1 - f2) + ac, with A positive and C negative
    p = -(2 - f1 - f2)
    r = (1 - f1) * (1 - f2) + ac
    root = cmath.sqrt(p * p - 4 * r)
    return [(-p + root) / 2, (-p - root) / 2]


def f0_and_q(poles):
    s = [cmath.log(z) * FS for z in poles]
    w0 = math.sqrt((s[0] * s[1]).real)
    return w0 / (2 * math.pi), w0 / -(s[0] + s[1]).real


def filter_response(num, den, samples=SAMPLES):
    out = []
    x = [1.0] * samples
    for k in range(samples):
        y = sum(num[m] * x[k - m] for m in range(3) if k - m >= 0)
        y -= sum(den[m] * out[k - m] for m in range(1, 3) if k - m >= 0)
        out.append(y)
    return np.array(out)


@pytest.fixture(scope="module")
def compiled():
    results = {}
    for response, q in CASES:
        print(f"compiling {response} at Q = {q}")
        results[(response, q)] = compiler.compile_target(response, F0, q, 1.0, FS)
    return results


def test_prototype_steps_known_values():
    # A lowpass settles at its gain, a highpass starts at minus its gain and a bandpass at zero
    lowpass = prototype_step("lowpass", F0, 1, 2.0, samples=200)
    assert lowpass[0] == pytest.approx(0.0, abs=1e-12)
    assert lowpass[-1] == pytest.approx(2.0, rel=1e-4)
    assert prototype_step("highpass", F0, 1, 1.0)[0] == pytest.approx(-1.0, rel=1e-9)
    assert prototype_step("bandpass", F0, 1, 1.0)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("response,q", CASES)
def test_step_follows_target(compiled, response, q):
    result = compiled[(response, q)]
    realised = frame_run(result)
    target = prototype_step(response, F0, q, 1.0)
    error = np.max(np.abs(realised - target)) * 100
    print(f"{response} Q = {q}: step error {error:.3f}% of full step")
    assert error <= LIMIT_PCT
    assert result["step_error_pct"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("response,q", CASES)
def test_reported_transfer_matches_frames(compiled, response, q):
    result = compiled[(response, q)]
    realised = frame_run(result)
    reported = filter_response(result["realised"]["num"], result["realised"]["den"])
    assert np.max(np.abs(realised - reported)) < 1e-9
    target = filter_response(result["target"]["num"], result["target"]["den"])
    assert np.max(np.abs(target - prototype_step(response, F0, q, 1.0))) < 1e-6


@pytest.mark.parametrize("response,q", CASES)
def test_poles_give_f0_and_q(compiled, response, q):
    result = compiled[(response, q)]
    f0, quality = f0_and_q(realised_poles(result))
    print(f"{response} Q = {q}: realised f0 {f0:.1f} Hz, Q {quality:.4f}")
    assert f0 == pytest.approx(F0, rel=0.005)
    assert quality == pytest.approx(q, rel=0.02)
    assert result["realised"]["f0_hz"] == pytest.approx(f0, rel=1e-9)
    assert result["realised"]["q"] == pytest.approx(quality, rel=1e-9)
    assert max(abs(z) for z in realised_poles(result)) < 1


@pytest.mark.parametrize("response,q", CASES)
def test_codes_and_registers(compiled, response, q):
    result = compiled[(response, q)]
    words = {word["address"]: word["value"] for word in result["registers"]}
    for name, address in ADDRESS.items():
        assert 0 <= result["codes"][name] <= 255
        assert words[address] == result["codes"][name]
        assert (words[7] >> address) & 1 == int(result["signs"][name])
    assert words[8] == (result["kb"] << 4) | result["kd"]
    assert words[9] == (0 if response == "highpass" else 1)
    # The loop needs A and C of opposite signs
    assert result["signs"]["A"] != result["signs"]["C"]


def test_default_programme_dc_gain(compiled):
    result = compiled[("lowpass", 1)]
    assert result["realised"]["dc_gain"] == pytest.approx(1.0, abs=0.005)
    assert frame_run(result, samples=400)[-1] == pytest.approx(result["realised"]["dc_gain"], rel=1e-6)


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"))
    return subprocess.run([sys.executable, "-m", "elvaquad.compiler", *arguments],
                          capture_output=True, text=True, env=environment)


def test_cli_writes_json(tmp_path):
    path = tmp_path / "programme.json"
    completed = run_cli("lowpass", "--f0", "62500", "--q", "1", "--gain", "1", "--json", str(path))
    assert completed.returncode == 0, completed.stderr
    result = json.loads(path.read_text())
    for key in ("codes", "signs", "kd", "kb", "hold_i", "registers", "target", "realised"):
        assert key in result
    for key in ("num", "den", "f0_hz", "q", "dc_gain"):
        assert key in result["realised"]
    assert "realised f0" in completed.stdout


@pytest.mark.parametrize("arguments,message", [
    (["lowpass", "--f0", "400000", "--q", "1"], "outside"),
    (["lowpass", "--f0", "1000", "--q", "1"], "outside"),
    (["bandpass", "--f0", "62500", "--q", "0"], "positive"),
    (["bandpass", "--f0", "62500", "--q", "-3"], "positive"),
    (["notch", "--f0", "62500", "--q", "1"], "unknown response"),
    (["highpass", "--f0", "62500", "--q", "1", "--gain", "0.5"], "gain"),
    (["lowpass", "--f0", "62500", "--q", "1", "--gain", "300"], "8-bit"),
    (["lowpass", "--f0", "fast", "--q", "1"], "invalid float"),
    (["lowpass", "--q", "1"], "required"),
])
def test_cli_refuses_bad_targets(arguments, message):
    completed = run_cli(*arguments)
    assert completed.returncode == 2
    assert message in completed.stderr
