"""Tests of the reduction of extracted netlists."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce_extracted  # noqa: E402

HEAD = ["* cell, extracted by Magic", ".subckt cell a b g vss"]
TAIL = [".ends cell"]


def devices(lines):
    parsed = (reduce_extracted.parse_mos(line) for line in lines)
    return [device for device in parsed if device]


def test_fingers_drawn_both_ways_round_are_summed_per_net():
    lines = HEAD + [
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.15",
        "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=5 l=0.15",
        "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=2 ps=8 w=5 l=0.15",
        "Cw0 a b 1e-15",
    ] + TAIL
    merged, fingers, count = reduce_extracted.merge_fingers(lines)
    assert (fingers, count) == (3, 1)
    (name, nets, model, params), = devices(merged)
    assert name == "X1" and nets == ["a", "g", "b", "vss"]
    assert params["w"] == pytest.approx(15) and params["nf"] == 3
    # a: 1 + 1 + 0.5, b: 2 + 2 + 2
    assert params["ad"] == pytest.approx(2.5) and params["as"] == pytest.approx(6)
    assert params["pd"] == pytest.approx(10) and params["ps"] == pytest.approx(24)
    assert "Cw0 a b 1e-15" in merged


def test_unequal_fingers_gates_and_lengths_stay_apart():
    lines = HEAD + [
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        "X3 a b g vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        "X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5",
        "X5 a g b vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
    ] + TAIL
    merged, fingers, count = reduce_extracted.merge_fingers(lines)
    assert (fingers, count) == (5, 5)


def test_shorted_dummy_splits_its_junctions():
    lines = HEAD + [
        "X1 a a a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=6 w=1 l=0.15",
        "X2 a a a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=6 w=1 l=0.15",
    ] + TAIL
    merged, _, _ = reduce_extracted.merge_fingers(lines)
    (_, _, _, params), = devices(merged)
    assert params["ad"] == pytest.approx(4) and params["as"] == pytest.approx(4)
    assert params["nf"] == 2


def test_continuation_lines_are_read():
    lines = HEAD + [
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4",
        "+ as=1 ps=4 w=5 l=0.15",
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
    ] + TAIL
    _, counts = reduce_extracted.reduce(lines)
    assert (counts["fingers"], counts["devices"]) == (2, 1)


def capacitors(lines):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}


def test_small_couplings_go_to_ground_and_totals_hold():
    lines = HEAD + [
        "Cw0 a b 1e-16",
        "Cw1 a g 3e-16",
        "Cw2 b g 0.5e-16",
        "C3 a vss 2e-15",
        "Cw4 vss b 1e-15",
        "X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11",
        "X6 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11",
    ] + TAIL
    reduced, counts = reduce_extracted.reduce(lines, coupling_min=0.2e-15)
    caps = capacitors(reduced)
    assert caps[("a", "g")] == pytest.approx(3e-16)
    assert caps[("a", "vss")] == pytest.approx(2.1e-15)
    assert caps[("b", "vss")] == pytest.approx(1.15e-15)
    assert caps[("g", "vss")] == pytest.approx(0.5e-16)
    assert len(caps) == 4 and counts["couplings"] == 1 and counts["grounded"] == 3
    assert not any("X5" in line for line in reduced)
    assert any(line.startswith("X6 a b") for line in reduced)
    assert reduced.index(".ends cell") == len(reduced) - 1


def test_threshold_keeps_couplings_at_and_above_it():
    lines = HEAD + ["Cw0 a b 2e-16", "Cw1 a g 1.99e-16"] + TAIL
    reduced, _ = reduce_extracted.reduce(lines, coupling_min=2e-16)
    caps = capacitors(reduced)
    assert ("a", "b") in caps and ("a", "g") not in caps


def test_couplings_of_kept_nets_stay_at_any_size():
    lines = HEAD + ["Cw0 a g 1e-17", "Cw1 b g 1e-17", "Cw2 a vss 1e-17"] + TAIL
    reduced, counts = reduce_extracted.reduce(lines, coupling_min=2e-16, keep=["a"])
    caps = capacitors(reduced)
    assert caps[("a", "g")] == pytest.approx(1e-17)
    assert ("b", "g") not in caps and caps[("b", "vss")] == pytest.approx(1e-17)
    assert caps[("a", "vss")] == pytest.approx(1e-17) and counts["couplings"] == 1


@pytest.mark.parametrize("bad", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=five l=0.15",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15 m=2",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l 0.15",
])
def test_garbled_device_fails(bad):
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(HEAD + [bad] + TAIL)


@pytest.mark.parametrize("bad", ["Cw0 a b", "Cw0 a b 1f", "Cw0 a b 1e-15 extra"])
def test_garbled_capacitor_fails(bad):
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(HEAD + [bad] + TAIL)


def test_missing_or_empty_file_fails(tmp_path):
    assert reduce_extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert reduce_extracted.main([str(empty), str(tmp_path / "out.spice")]) == 1
