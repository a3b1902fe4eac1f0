"""Tests of the model's calibration record."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import model  # noqa: E402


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
