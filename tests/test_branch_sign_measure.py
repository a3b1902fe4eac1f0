"""Tests of the branch gain measurement at both input signs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import branch_sign_measure as bsm  # noqa: E402

C1A = 1e-12


def conversion_line(level, positive_pct=0.0, negative_pct=0.0, offset=0.0):
    """A deck row for branches with the given gain errors and a fixed charge."""
    lsb = C1A * level / 256
    qpos1 = -(1 + positive_pct / 100) * lsb - offset
    qpos255 = -(255 * (1 + positive_pct / 100)) * lsb - offset
    qneg1 = (1 + negative_pct / 100) * lsb + offset
    qneg255 = 255 * (1 + negative_pct / 100) * lsb + offset
    return f"conversion {level} {level} {C1A} {qpos1} {qpos255} {qneg1} {qneg255}"


def log(lines):
    return "\n".join(["ngspice noise", *lines, "more noise"])


def test_exact_branch_reads_zero():
    text = log(conversion_line(level) for level in bsm.LEVELS)
    result = bsm.figures(bsm.read_conversions(text))
    assert result["gain_sign_diff_pct"] == pytest.approx(0, abs=1e-9)
    assert result["pos_gain_p300_pct"] == pytest.approx(0, abs=1e-9)


def test_known_gains_and_signs():
    # negative network +3% below vref at 0.3 V, +0.5% above; fixed charge must drop out
    lines = [conversion_line(0.3, 0.4, 0.5, 2e-15), conversion_line(-0.3, 0.1, 3.0, 2e-15),
             conversion_line(0.15), conversion_line(-0.15)]
    result = bsm.figures(bsm.read_conversions(log(lines)))
    assert result["neg_gain_p300_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["neg_gain_m300_pct"] == pytest.approx(3.0, abs=1e-6)
    assert result["pos_gain_p300_pct"] == pytest.approx(0.4, abs=1e-6)
    assert result["neg_sign_diff_300_pct"] == pytest.approx(-2.5, abs=1e-6)
    assert result["pos_sign_diff_300_pct"] == pytest.approx(0.3, abs=1e-6)
    assert result["gain_sign_diff_pct"] == pytest.approx(2.5, abs=1e-6)


def test_worst_covers_the_smaller_level():
    lines = [conversion_line(0.3), conversion_line(-0.3),
             conversion_line(0.15, -0.2, 0.0), conversion_line(-0.15, 0.6, 0.0)]
    result = bsm.figures(bsm.read_conversions(log(lines)))
    assert result["pos_sign_diff_150_pct"] == pytest.approx(-0.8, abs=1e-6)
    assert result["gain_sign_diff_pct"] == pytest.approx(0.8, abs=1e-6)


def test_missing_level_fails():
    text = log(conversion_line(level) for level in bsm.LEVELS[:3])
    with pytest.raises(bsm.MeasureError):
        bsm.read_conversions(text)


def test_garbled_line_fails():
    lines = [conversion_line(level) for level in bsm.LEVELS]
    lines[1] = lines[1].replace("e-", "x-", 1)
    with pytest.raises(bsm.MeasureError):
        bsm.read_conversions(log(lines))


def test_input_not_at_its_level_fails():
    lines = [conversion_line(level) for level in bsm.LEVELS]
    lines[0] = lines[0].replace("conversion 0.3 0.3", "conversion 0.3 0.15")
    with pytest.raises(bsm.MeasureError):
        bsm.figures(bsm.read_conversions(log(lines)))


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bsm.main() != 0
