"""Tests of the flow's figure reader."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
GOOD = [os.path.join(CASES, name + ".log")
        for name in ["ss_cold", "ss_hot", "ff_cold", "ff_hot", "checks"]]


def lines_of(paths):
    lines = []
    for path in paths:
        with open(path) as file:
            lines += file.readlines()
    return lines


def case(name):
    return os.path.join(CASES, name)


def test_drc_report_known_answer():
    assert figures.drc_violations(lines_of([case("route_drc.rpt")])) == 2
    assert figures.drc_violations(lines_of([case("route_drc_empty.rpt")])) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(figures.FigureError, match="router's report"):
        figures.drc_violations(lines_of([case("route_drc_garbled.rpt")]))


def test_unrouted_nets_known_answer():
    # net40 and reg_we have pins at both ends and no wire; _unused_ has one pin
    assert figures.unrouted_nets(lines_of([case("nets.txt")])) == 2


def test_garbled_or_empty_net_list_fails():
    with pytest.raises(figures.FigureError, match="unreadable net line"):
        figures.unrouted_nets(lines_of([case("nets_garbled.txt")]))
    with pytest.raises(figures.FigureError, match="empty"):
        figures.unrouted_nets([])


def test_known_answer():
    result = figures.combine(figures.read_figures(lines_of(GOOD)), 2, 0)
    assert result["setup_slack_ns"] == pytest.approx(0.08)
    assert result["setup_corner"] == "ff_cold"
    assert result["hold_slack_ns"] == pytest.approx(-0.015)
    assert result["hold_corner"] == "ff_hot"
    assert result["violations"] == 3
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["die_area_um2"] == pytest.approx(43212.5)


def test_worst_in_both_orders():
    lines = ["figure checks antenna_violations = 0", "figure checks die_area_um2 = 1"]
    timing = {"ss_cold": (0.5, 0.2), "ss_hot": (-0.3, 0.7), "ff_cold": (0.9, 0.1),
              "ff_hot": (0.4, 0.9)}
    forward = lines + [f"figure {corner} {name} = {value}"
                       for corner, pair in timing.items()
                       for name, value in zip(figures.TIMING, pair)]
    for order in (forward, list(reversed(forward))):
        result = figures.combine(figures.read_figures(order), 0, 0)
        assert result["setup_slack_ns"] == pytest.approx(-0.3)
        assert result["setup_corner"] == "ss_hot"
        assert result["hold_slack_ns"] == pytest.approx(0.1)
        assert result["hold_corner"] == "ff_cold"


def test_missing_corner_fails():
    with pytest.raises(figures.FigureError, match="ff_hot"):
        figures.combine(figures.read_figures(lines_of(GOOD[:3] + GOOD[4:])), 0, 0)


def test_missing_checks_fail():
    with pytest.raises(figures.FigureError, match="antenna_violations"):
        figures.combine(figures.read_figures(lines_of(GOOD[:4])), 0, 0)


def test_garbled_line_fails():
    with pytest.raises(figures.FigureError, match="unreadable"):
        figures.read_figures(lines_of([os.path.join(CASES, "garbled.log")]))


def test_repeated_figure_fails():
    with pytest.raises(figures.FigureError, match="twice"):
        figures.read_figures(lines_of(GOOD + GOOD[:1]))


def test_fractional_count_fails():
    lines = lines_of(GOOD[:4]) + ["figure checks antenna_violations = 0.5",
                                  "figure checks die_area_um2 = 1"]
    with pytest.raises(figures.FigureError, match="not a count"):
        figures.combine(figures.read_figures(lines), 0, 0)


def test_script_prints_figures_and_fails_on_missing_file():
    script = os.path.join(ROOT, "flow", "figures.py")
    inputs = ["--drc", case("route_drc.rpt"), "--nets", case("nets.txt")]
    done = subprocess.run([sys.executable, script, *inputs, *GOOD], capture_output=True, text=True)
    assert done.returncode == 0
    assert "setup_slack_ns = 0.08" in done.stdout
    assert "violations = 5" in done.stdout
    assert "unrouted_nets = 2" in done.stdout
    done = subprocess.run([sys.executable, script, *inputs, *GOOD, case("absent.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, script, "--drc", case("absent.rpt"), "--nets",
                           case("nets.txt"), *GOOD], capture_output=True, text=True)
    assert done.returncode != 0
