"""Tests of the DNL arithmetic and the best trim code."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import dnl  # noqa: E402

BINARY = [2.0 ** bit for bit in range(8)]


def test_binary_weights_have_no_dnl():
    print("binary weights")
    assert np.max(np.abs(dnl.dnl(BINARY))) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(dnl.inl(BINARY))) == pytest.approx(0.0, abs=1e-12)


def test_msb_one_lsb_heavy_gives_the_known_mid_step():
    # MSB weight 129 against 127 below it: the step 127 to 128 is 2 units of an LSB of 256/255
    weights = BINARY[:7] + [129.0]
    lsb = 256.0 / 255.0
    steps = dnl.dnl(weights)
    assert steps[127] == pytest.approx(2.0 / lsb - 1.0)
    assert steps[0] == pytest.approx(1.0 / lsb - 1.0)
    assert dnl.inl(weights)[127] == pytest.approx(127.0 / lsb - 127.0)


def test_a_falling_transfer_has_the_same_dnl():
    weights = BINARY[:7] + [129.0]
    assert dnl.dnl([-w for w in weights]) == pytest.approx(dnl.dnl(weights))


def test_algorithmic_weights_at_a_known_ratio_error():
    # Retention beta gives bit k the weight (1 - beta) beta^(7 - k); beta = 0.5 is ideal
    beta = 0.5 * 1.003
    weights = [(1 - beta) * beta ** (7 - k) for k in range(8)]
    steps = dnl.dnl(weights)
    assert abs(dnl.worst(steps)) > 0.3
    assert dnl.worst(steps) == pytest.approx(steps[127])


def test_worst_keeps_sign_in_both_orders():
    assert dnl.worst([0.2, -0.5, 0.4]) == -0.5
    assert dnl.worst([0.4, -0.5, 0.2]) == -0.5
    assert dnl.worst([-0.2, 0.5]) == 0.5
    assert dnl.worst([0.5, -0.2]) == 0.5


def test_best_code_from_a_known_ratio_error():
    # A ratio error of +0.6% at code 8 and a step of 0.3% put the best code at 6
    table = []
    for code in range(16):
        beta_ratio = 1.006 + (code - 8) * 0.003
        beta = beta_ratio / (1 + beta_ratio)
        table.append(dnl.worst(dnl.dnl([(1 - beta) * beta ** (7 - k) for k in range(8)])))
    assert dnl.best_codes(table) == [6]
    assert dnl.trim_error(6, table) == 0
    assert dnl.trim_error(8, table) == 2
    assert dnl.trim_error(3, table) == 3


def test_best_codes_in_both_orders():
    table = list(np.linspace(2.0, -2.5, 16))
    assert dnl.best_codes(table) == [7]
    assert dnl.best_codes(table[::-1]) == [8]


def test_bad_inputs_fail():
    with pytest.raises(dnl.WeightError):
        dnl.dnl([1.0] * 7)
    with pytest.raises(dnl.WeightError):
        dnl.dnl([0.0] * 8)
    with pytest.raises(dnl.WeightError):
        dnl.dnl([float("nan")] + BINARY[1:])
    with pytest.raises(dnl.WeightError):
        dnl.best_codes([0.1] * 15)
    with pytest.raises(dnl.WeightError):
        dnl.trim_error(16, [0.1] * 16)


def write_sweep(path, weights, drop=None):
    with open(path, "w") as handle:
        for network in (0, 1):
            for trim in range(16):
                for code in [0] + [1 << k for k in range(8)]:
                    if (network, trim, code) == drop:
                        continue
                    value = sum(w for k, w in enumerate(weights) if code >> k & 1)
                    handle.write(f"3 {network} {trim} {code} {value * (1 - 2 * network):.9e}\n")


def test_read_sweep_gives_the_weights(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, BINARY)
    weights = dnl.read_sweep(str(path))
    assert weights[3, 0, 5] == pytest.approx(BINARY)
    assert weights[3, 1, 5] == pytest.approx([-w for w in BINARY])
    assert dnl.sweep_dnl(weights, 3) == pytest.approx(np.zeros(16), abs=1e-12)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(dnl.WeightError):
        dnl.read_sweep(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("3 0 0 0 x\n")
    with pytest.raises(dnl.WeightError):
        dnl.read_sweep(str(garbled))
    short = tmp_path / "short.txt"
    write_sweep(short, BINARY, drop=(0, 4, 16))
    with pytest.raises(dnl.WeightError):
        dnl.read_sweep(str(short))
    with pytest.raises(dnl.WeightError):
        dnl.sweep_dnl({}, 3)
