"""Tests of the offset trim measurement."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset_trim_measure as om  # noqa: E402

VDD = 1.8
FRAME = 1e-6
EOC_AT = 0.85e-6
LSB = 1.2e-15


def make_run(charges, fixed=0.0, replica=256 * LSB, points=2000):
    """Synthetic run: a settling frame, then one frame per code with its charge in EOC."""
    frames = len(charges) + 1
    time = np.linspace(0, frames * FRAME + 0.1e-6, frames * points)
    current = np.zeros_like(time)
    peoc = np.zeros_like(time)
    for frame in range(frames):
        start = frame * FRAME + EOC_AT
        inside = (time >= start) & (time < start + 40e-9)
        peoc[(time >= start) & (time < start + 50e-9)] = VDD
        if frame == 0:
            continue
        # the ammeter reads charge drawn from the summing node as negative current
        charge = charges[frame - 1] + fixed
        current[inside] = -charge / 40e-9
    # the replica takes its charge in the last 90 ns
    capacitor = np.zeros_like(time)
    ramp = (time > time[-1] - 0.08e-6) & (time < time[-1] - 0.06e-6)
    capacitor[ramp] = replica / 20e-9
    return time, current, capacitor, peoc


def ideal_charges(step, codes=om.CODES):
    return [code * step for code in codes]


def test_frame_charges_known_answer():
    charges = ideal_charges(0.7 * LSB)
    time, current, capacitor, peoc = make_run(charges)
    starts = om.eoc_starts(time, peoc, VDD)
    measured = om.frame_charges(time, current, starts)
    assert measured == pytest.approx(charges, rel=0.005, abs=0.01 * LSB)
    lsb = om.branch_lsb(time, capacitor)
    assert lsb == pytest.approx(LSB, rel=0.01)


def test_figures_known_answer():
    charges = [charge + 0.05 * LSB * (code != 0)
               for charge, code in zip(ideal_charges(0.7 * LSB), om.CODES)]
    result = om.figures(charges, LSB)
    assert result["step_lsb"] == pytest.approx(0.7)
    assert result["step_fc"] == pytest.approx(0.7 * LSB * 1e15)
    assert result["range_lsb"] == pytest.approx(63 * 0.7 - 0.05)
    assert result["range_pos_lsb"] == pytest.approx(63 * 0.7 + 0.05)
    assert result["range_neg_lsb"] == pytest.approx(-63 * 0.7 + 0.05)
    assert result["cancel_lsb"] == pytest.approx(0.1)
    assert result["zero_lsb"] == pytest.approx(0.0)
    assert result["code32_error_steps"] == pytest.approx(0.0, abs=1e-9)


def test_zero_code_worst_of_both_frames():
    charges = ideal_charges(0.7 * LSB)
    charges[0] = 0.01 * LSB
    charges[-1] = -0.03 * LSB
    assert om.figures(charges, LSB)["zero_lsb"] == pytest.approx(-0.03)
    charges[0], charges[-1] = -0.03 * LSB, 0.01 * LSB
    assert om.figures(charges, LSB)["zero_lsb"] == pytest.approx(-0.03)


def test_range_takes_the_weaker_sign():
    charges = ideal_charges(0.7 * LSB)
    charges[om.CODES.index(63)] = 40 * LSB
    assert om.figures(charges, LSB)["range_lsb"] == pytest.approx(40)
    charges = ideal_charges(0.7 * LSB)
    charges[om.CODES.index(-63)] = -40 * LSB
    assert om.figures(charges, LSB)["range_lsb"] == pytest.approx(40)


def test_swapped_sign_fails():
    charges = ideal_charges(-0.7 * LSB)
    with pytest.raises(om.MeasureError):
        om.figures(charges, LSB)


def test_missing_frame_fails():
    charges = ideal_charges(0.7 * LSB)
    time, current, capacitor, peoc = make_run(charges[:-1])
    starts = om.eoc_starts(time, peoc, VDD)
    with pytest.raises(om.MeasureError):
        om.frame_charges(time, current, starts)


def test_missing_file_fails(tmp_path):
    with pytest.raises(om.MeasureError):
        om.read_waves(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "offset_trim_waves.txt"
    path.write_text("0 1 2\nnot a number\n")
    with pytest.raises(om.MeasureError):
        om.read_waves(str(path))


def test_empty_replica_fails():
    charges = ideal_charges(0.7 * LSB)
    time, current, capacitor, peoc = make_run(charges, replica=0.0)
    with pytest.raises(om.MeasureError):
        om.branch_lsb(time, capacitor)
