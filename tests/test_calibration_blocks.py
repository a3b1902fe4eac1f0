"""Tests of the ratio and trip-point readings."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import calibration_blocks as ch  # noqa: E402
from elvaquad.spice import SpiceError  # noqa: E402


def shares_for(beta, count, level=0.9, step=0.0008):
    first = (1 - beta) * level + 0.001
    shares = [first]
    for _ in range(count - 1):
        shares.append(beta * shares[-1] + step)
    return shares


def figures_for(betas_by_code, step=0.0008):
    """Deck figures for every branch from the retention at each measured code."""
    figures = {}
    for name in ch.BRANCHES:
        for index, (code, count) in enumerate(zip(ch.MEASURED_CODES, ch.share_counts(ch.MEASURED_CODES))):
            for share, value in enumerate(shares_for(betas_by_code[code], count, step=step)):
                figures[f"share_{name}_{index}_{share}"] = value
    return figures


def test_retention_and_step_from_three_shares():
    print("three shares")
    beta, step = ch.retention_and_step(shares_for(0.49, 3))
    assert beta == pytest.approx(0.49)
    assert step == pytest.approx(0.0008)


def test_ratios_at_every_code_from_five():
    ratio = {code: 0.97 + 0.003 * code for code in ch.MEASURED_CODES}
    betas = {code: r / (1 + r) for code, r in ratio.items()}
    table = ch.ratios_from_figures(figures_for(betas))
    assert table.shape == (7, 16)
    assert table[3] == pytest.approx(0.97 + 0.003 * np.arange(16))


def test_swapped_trim_units_stay_swapped():
    # Units of 24 and 3 fF on bits 0 and 3: code 1 is the largest of the low codes
    units = {0: 0.0, 1: 0.024, 2: 0.006, 4: 0.012, 8: 0.003}
    betas = {code: (0.976 + units[code]) / (1.976 + units[code]) for code in ch.MEASURED_CODES}
    table = ch.ratios_from_figures(figures_for(betas))
    assert table[0][1] > table[0][14]
    assert table[0][15] == pytest.approx(0.976 + 0.045)


def test_missing_or_bad_shares_fail():
    figures = figures_for({code: 0.5 for code in ch.MEASURED_CODES})
    del figures["share_f2_2_1"]
    with pytest.raises(SpiceError):
        ch.ratios_from_figures(figures)
    flat = figures_for({code: 0.5 for code in ch.MEASURED_CODES})
    flat["share_a_0_0"] = 0.0
    with pytest.raises(SpiceError):
        ch.ratios_from_figures(flat)
    with pytest.raises(SpiceError):
        ch.retention_and_step([0.45, 0.35, 0.1])


def test_trip_point_from_a_clean_staircase():
    levels = ch.trip_levels()
    assert levels[0] == pytest.approx(-3.0) and levels[-1] == pytest.approx(3.0)
    highs = [1.0 if level > 0.6 else 0.0 for level in levels]
    assert ch.trip_point(highs) == pytest.approx(0.75)
    highs = [1.0 if level > -1.1 else 0.0 for level in levels]
    assert ch.trip_point(highs) == pytest.approx(-1.25)


def test_trip_point_fails_outside_or_unresolved():
    levels = ch.trip_levels()
    with pytest.raises(SpiceError):
        ch.trip_point([1.0] * len(levels))
    with pytest.raises(SpiceError):
        ch.trip_point([0.0] * len(levels))
    with pytest.raises(SpiceError):
        ch.trip_point([0.0] * (len(levels) - 1) + [0.5])
    with pytest.raises(SpiceError):
        ch.trip_point([0.0, 1.0])


def test_ratio_deck_lists_every_branch_and_share():
    deck = ch.ratio_deck()
    assert deck.count(" branch\n") == 7
    assert "set num_threads=1" in deck
    for index, count in enumerate(ch.share_counts(ch.MEASURED_CODES)):
        assert f"share_j_{index}_{count - 1} = " in deck
