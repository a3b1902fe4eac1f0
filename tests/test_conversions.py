"""Tests of the drawn-against-schematic conversion measurement."""

import os
import sys

import pytest

from elvaquad import conversions
from elvaquad.conversions import ConversionError

LSB = 1.17e-15


def ideal(gain=1.0, offset=0.0):
    """Charges of an ideal branch, the positive network's read negative."""
    charges = {}
    for code in conversions.CODES:
        charges["pos", code] = -(gain * code + offset) * LSB
        charges["neg", code] = (gain * code + offset) * LSB
    return charges


def test_ideal_branch_has_no_error():
    errors = conversions.errors(ideal(), LSB)
    assert all(abs(value) < 1e-9 for value in errors.values())


def test_double_gain_reads_the_code_again():
    errors = conversions.errors(ideal(gain=2.0), LSB)
    assert errors["neg", 255] == pytest.approx(255)
    assert errors["pos", 128] == pytest.approx(128)


def test_swapped_sign_of_the_positive_network():
    charges = ideal()
    charges["pos", 1] = -charges["pos", 1]
    errors = conversions.errors(charges, LSB)
    assert errors["pos", 1] == pytest.approx(-2)
    assert errors["neg", 1] == pytest.approx(0, abs=1e-9)


def test_worst_difference_in_both_orders():
    drawn = conversions.errors(ideal(offset=0.5), LSB)
    schematic = conversions.errors(ideal(), LSB)
    drawn["pos", 127] = -3.0
    assert conversions.worst_difference(drawn, schematic) == (pytest.approx(3.0), ("pos", 127))
    assert conversions.worst_difference(schematic, drawn) == (pytest.approx(3.0), ("pos", 127))


def test_worst_error_picks_the_largest_magnitude():
    errors = conversions.errors(ideal(), LSB)
    errors["neg", 0] = 0.4
    errors["pos", 255] = -0.9
    assert conversions.worst_error(errors) == (pytest.approx(0.9), ("pos", 255))


def test_missing_charge_fails():
    charges = ideal()
    del charges["neg", 128]
    with pytest.raises(ConversionError):
        conversions.errors(charges, LSB)


def test_unusable_lsb_fails():
    with pytest.raises(ConversionError):
        conversions.errors(ideal(), 0.0)
    with pytest.raises(ConversionError):
        conversions.errors(ideal(), float("nan"))


def test_different_code_sets_fail():
    drawn = conversions.errors(ideal(), LSB)
    schematic = dict(drawn)
    del schematic["pos", 0]
    with pytest.raises(ConversionError):
        conversions.worst_difference(drawn, schematic)


# Deck of the codes bench
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes_bench  # noqa: E402


def test_bits_go_out_lsb_first_and_hold_through_t():
    slots = codes_bench.slot_requests(0b10000001)
    assert [slots[index]["bit"] for index in (1, 2, 3, 15, 16, 19)] == [1, 1, 0, 1, 1, 1]
    assert [slot["s"] for slot in slots].count(1) == 8
    assert [slot["t"] for slot in slots].count(1) == 8
    assert slots[0]["soc"] == 1 and slots[17]["eoc"] == 1


def test_schematic_copy_is_renamed(tmp_path):
    path = tmp_path / "branch.spice"
    path.write_text("* branch\n.subckt branch a b\nr1 a b 1\n.ends branch\n")
    text = codes_bench.schematic_copy(str(path))
    assert ".subckt branch_schematic a b" in text and ".ends branch_schematic" in text


def test_schematic_copy_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "branch.spice"
    path.write_text("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(codes_bench.SpiceError):
        codes_bench.schematic_copy(str(path))


def test_missing_charge_in_the_figures_fails():
    figures = {f"q_drawn_{network}_{code}": 0.0 for network in conversions.NETWORKS
               for code in conversions.CODES}
    del figures["q_drawn_neg_255"]
    with pytest.raises(codes_bench.SpiceError):
        codes_bench.charges(figures, "drawn")
