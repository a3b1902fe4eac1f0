"""Tests of the model runs and their records."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import dnl, model  # noqa: E402


def write_record(path, done_ns=1400100.5, trims=(8, 7, 9, 8, 6, 10, 8), extra=""):
    lines = ["reset_ns 100.5", f"cal_done_ns {done_ns}"]
    lines += [f"trim {b} {code}" for b, code in enumerate(trims)]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_record_gives_frames_and_trims(tmp_path):
    print("calibration record")
    path = tmp_path / "record.txt"
    write_record(path)
    frames, trims = model.read_calibration(str(path))
    assert frames == 1400
    assert trims == [8, 7, 9, 8, 6, 10, 8]
    write_record(path, done_ns=1400100.6)
    assert model.read_calibration(str(path))[0] == 1401


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_calibration(str(tmp_path / "absent.txt"))
    path = tmp_path / "record.txt"
    write_record(path, extra="trim x 3\n")
    with pytest.raises(model.ModelError):
        model.read_calibration(str(path))
    write_record(path, trims=(8, 7, 9, 8, 6, 10))
    with pytest.raises(model.ModelError):
        model.read_calibration(str(path))
    write_record(path, trims=(8, 7, 9, 8, 6, 10, 16))
    with pytest.raises(model.ModelError):
        model.read_calibration(str(path))


def test_runs_without_an_image_fail(tmp_path):
    params = model.ratio_params([[1.0] * 16] * 7, 0.9, -0.9, 0.0, 1.8, 0.9)
    with pytest.raises(model.ModelError):
        model.calibrate(str(tmp_path), params, image=str(tmp_path / "absent.vvp"))
    with pytest.raises(model.ModelError):
        model.sweep(str(tmp_path), params, image=str(tmp_path / "absent.vvp"))


def test_ratio_params_carry_the_comparator_sense():
    params = model.ratio_params([[1.0 + 0.001 * code for code in range(16)]] * 7, 0.9, -0.9, 0.5,
                                1.8, 0.9)
    assert params["cmp_offset", 0, 0] == pytest.approx(-0.5e-3)
    assert params["cbt", 6, 15] == pytest.approx(1.015e-12)


ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_model_sweep_of_ideal_branches_has_its_minimum_at_mid_scale(tmp_path):
    # Ratios 1 + 0.3% per code from code 8 give the DNL of a known ratio error at each code
    print("model sweep, ideal branches")
    ratios = [[1.0 + 0.003 * (code - 8) for code in range(16)]] * 7
    params = model.ratio_params(ratios, 0.9, -0.9, 0.0, 1.8, 0.9)
    path = model.sweep(str(tmp_path), params, image=os.path.join(ROOT, model.SWEEP_IMAGE))
    weights = dnl.read_sweep(path)
    for branch in range(7):
        table = dnl.sweep_dnl(weights, branch)
        assert dnl.best_codes(table) == [8]
        assert abs(table[8]) < 1e-6
        assert abs(table[9]) == pytest.approx(0.37, abs=0.02)


def test_model_sweep_reads_the_residue_of_an_ota_feed(tmp_path):
    # A residue of 1% leaves about 1.2 LSB at the step from 127 to 128 on the negative network
    params = model.ratio_params([[1.0] * 16] * 7, 0.9, -0.9, 0.0, 1.8, 0.9)
    params["follow", 3, 0] = 0.01
    path = model.sweep(str(tmp_path), params, image=os.path.join(ROOT, model.SWEEP_IMAGE),
                       branches=1 << 3, from_cal=False, level=0.3, all_codes=True,
                       trims=1 << 8, networks=0b10)
    steps = dnl.dnl_levels(dnl.read_transfer(path)[3, 1, 8])
    assert int(abs(steps).argmax()) == 127
    assert dnl.worst(steps) == pytest.approx(-1.21, abs=0.05)


def test_ratio_params_carry_both_vcal_levels():
    print("vcal levels into the model")
    params = model.ratio_params([[1.0] * 16] * 7, 0.29, -0.31, 0.0, 1.8, 0.9)
    assert params["vcal_high", 0, 0] == pytest.approx(0.29)
    assert params["vcal_low", 0, 0] == pytest.approx(-0.31)


def test_vcal_levels_on_one_side_of_vref_fail():
    for high, low in ((-0.29, 0.31), (0.29, 0.31), (-0.29, -0.31), (0.0, -0.3)):
        with pytest.raises(model.ModelError):
            model.ratio_params([[1.0] * 16] * 7, high, low, 0.0, 1.8, 0.9)
