"""Tests of the ratio and trip-point readings."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from elvaquad import calibration_blocks as ch  # noqa: E402
from elvaquad.model import ModelError  # noqa: E402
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


def meas_window(deck, name):
    """(from, to) in ns of the named meas line of a deck."""
    for line in deck.splitlines():
        fields = line.split()
        if fields[:3] == ["meas", "tran", name]:
            start = next(field for field in fields if field.startswith("from="))
            end = next(field for field in fields if field.startswith("to="))
            return float(start[5:].rstrip("n")), float(end[3:].rstrip("n"))
    raise AssertionError(f"no meas {name}")


def pwl_edges(deck, source):
    """Times in ns of the breakpoints of a PWL source, with its values."""
    text = deck[deck.index(f"v{source} "):]
    text = text[text.index("pwl(") + 4:text.index(")")].replace("\n+", " ")
    fields = text.split()
    return [(float(fields[k].rstrip("n")), fields[k + 1]) for k in range(0, len(fields), 2)]


def test_cal_levels_from_figures():
    print("vcal levels")
    assert ch.cal_levels({"cal_high_v": 0.29, "cal_low_v": -0.31}) == (0.29, -0.31)


def test_bad_or_missing_cal_levels_fail():
    cases = [{"cal_high_v": 0.29}, {"cal_low_v": -0.29},
             {"cal_high_v": -0.29, "cal_low_v": 0.29},
             {"cal_high_v": 0.89, "cal_low_v": -0.29},
             {"cal_high_v": 0.29, "cal_low_v": -0.9},
             {"cal_high_v": 0.0, "cal_low_v": 0.0}]
    for figures in cases:
        with pytest.raises(SpiceError):
            ch.cal_levels(figures)


def test_ratio_deck_puts_one_branch_on_the_generator():
    deck = ch.ratio_deck()
    assert deck.count(" vcal\n") == 1 and "xgen vdd 0 vref pol en vcal vcal" in deck
    assert "xbra vin sum vref vcal ps" in deck
    assert deck.count("vref vcal_copy ps") == 6
    assert "echo \"cal_high_v = " in deck and "echo \"cal_low_v = " in deck


def test_ratio_deck_reads_each_level_while_a_branch_samples_it():
    # cal_pol is high through every share, then one S slot with the bit set reads the low level
    deck = ch.ratio_deck()
    starts, length = ch.code_starts(ch.MEASURED_CODES)
    edges = pwl_edges(deck, "pol")
    rise = next(time for time, level in edges if level == "{vdd}")
    fall = [time for time, level in edges if level == "{vdd}"][-1]
    assert rise < starts[0] + ch.SLOT_NS and fall == pytest.approx(length + 0.5)
    high = meas_window(deck, "vcal_high")
    low = meas_window(deck, "vcal_low")
    assert starts[0] + ch.SLOT_NS < high[0] < high[1] < starts[0] + 2 * ch.SLOT_NS
    assert fall < length + 2 < low[0] < low[1] < length + ch.SLOT_NS
    bit_highs = [time for time, level in pwl_edges(deck, "bit") if level == "{vdd}"]
    assert bit_highs[-1] > low[1]


def test_f2_deck_feeds_the_search_from_the_generator():
    segments = ch.f2_segments()
    assert [segment[2] for segment in segments[:len(ch.MEASURED_CODES)]] == [None] * 5
    assert segments[-1][2] == segments[-2][2] == "{vref+0.3}"
    deck = ch.f2_deck()
    assert "xgen vdd 0 vref pol en gen vcal" in deck
    levels = [level for _, level in pwl_edges(deck, "gensel")]
    # Each change is a pair of breakpoints; the last of each pair is the segment's selection
    chosen = levels[2::2]
    assert chosen == ["{vdd}"] * 5 + ["0", "0"]
    assert "echo \"cal_high_v = " in deck and "echo \"cal_low_v = " in deck


def test_calibration_setup_builds_the_model_parameters(monkeypatch):
    ratios = np.ones((7, 16))
    ratios[3, 8] = 1.004
    monkeypatch.setattr(ch, "branch_ratios", lambda: (ratios, 0.30, -0.29))
    monkeypatch.setattr(ch, "comparator_offset_mv", lambda: -0.5)
    found, high, low, offset_mv, params = ch.calibration_setup(1.8, 0.9)
    assert found is ratios
    assert (high, low, offset_mv) == (0.30, -0.29, -0.5)
    assert params["vcal_high", 0, 0] == 0.30
    assert params["vcal_low", 0, 0] == -0.29
    assert params["cmp_offset", 0, 0] == pytest.approx(0.5e-3)


def test_calibration_setup_refuses_swapped_levels(monkeypatch):
    monkeypatch.setattr(ch, "branch_ratios", lambda: (np.ones((7, 16)), -0.29, 0.30))
    monkeypatch.setattr(ch, "comparator_offset_mv", lambda: 0.0)
    with pytest.raises(ModelError):
        ch.calibration_setup(1.8, 0.9)
