"""Tests of the test decision's measurement, comparison and model record."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
from elvaquad import cal_check, cal_test, model  # noqa: E402

VDD = 1.8
VREF = 0.9
HOLD = 5.0e-6
CLOCK = 9.0e-6


def decision_waves(first=0.004, second=-0.002, decided=0.0, end=CLOCK + 60e-9, clocks=(CLOCK,),
                   pol_low_at=HOLD + 150e-9):
    """One decision on a 1 ns grid, with a different vout level while smp rises to catch an edge
    taken the wrong way, and vout moving after the comparator clock."""
    time = np.arange(0.0, end, 1e-9)
    smp = np.where((time >= HOLD - 750e-9) & (time < HOLD), VDD, 0.0)
    vout = np.full(len(time), VREF + 0.05)
    vout[time >= HOLD - 750e-9] = VREF + first + 0.02
    vout[time >= HOLD - 200e-9] = VREF + first
    vout[time >= HOLD + 100e-9] = VREF + 0.1
    vout[time >= CLOCK - 300e-9] = VREF + second
    vout[time >= CLOCK] = VREF + second + 0.03
    cmp_clk = np.zeros(len(time))
    for clock in clocks:
        cmp_clk[(time >= clock) & (time < clock + 50e-9)] = VDD
    cmp_out = np.where(time >= CLOCK + 5e-9, decided, 0.0)
    cal_pol = np.where((time >= 1e-6) & (time < pol_low_at), VDD, 0.0)
    waves = {"vout": vout, "vref": np.full(len(time), VREF), "cmp_out": cmp_out, "smp": smp,
             "cmp_clk": cmp_clk, "cal_pol": cal_pol}
    return time, waves


def test_levels_come_from_the_hold_and_the_comparator_clock():
    print("test decision: levels and decision")
    time, waves = decision_waves(decided=VDD)
    result = cal_test.measure(time, waves, VDD)
    assert result["decision"] == 1
    assert result["first_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["second_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert result["difference_mv"] == pytest.approx(-6.0, abs=1e-6)


def test_low_cmp_out_is_decision_zero():
    time, waves = decision_waves(first=-0.001, second=0.003, decided=0.0)
    result = cal_test.measure(time, waves, VDD)
    assert result["decision"] == 0
    assert result["difference_mv"] == pytest.approx(4.0, abs=1e-6)


def test_unresolved_or_missing_decisions_fail():
    time, waves = decision_waves(decided=VDD / 2)
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)
    time, waves = decision_waves(clocks=(CLOCK, CLOCK - 2e-6))
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)
    time, waves = decision_waves(clocks=())
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)
    time, waves = decision_waves(end=CLOCK + 20e-9)
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)


def test_wrong_polarity_of_a_half_fails():
    time, waves = decision_waves(pol_low_at=HOLD - 100e-9)
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)
    time, waves = decision_waves(pol_low_at=CLOCK + 100e-9)
    with pytest.raises(cal_test.MeasureError):
        cal_test.measure(time, waves, VDD)


def test_waves_file_round_trip_and_garbled_file(tmp_path):
    time, waves = decision_waves(decided=VDD)
    columns = []
    for name in cal_test.WAVES:
        columns += [time, waves[name]]
    path = tmp_path / "cal_test_waves.txt"
    np.savetxt(path, np.column_stack(columns))
    read_time, read = cal_test.read_waves(str(path))
    assert cal_test.measure(read_time, read, VDD)["decision"] == 1
    np.savetxt(path, np.column_stack(columns[:-2]))
    with pytest.raises(cal_test.MeasureError):
        cal_test.read_waves(str(path))
    with pytest.raises(cal_test.MeasureError):
        cal_test.read_waves(str(tmp_path / "absent.txt"))


def test_verdict_reports_small_differences_in_either_order():
    print("test decision: verdicts")
    high = {"decision": 1, "difference_mv": 2.1}
    low = {"decision": 0, "difference_mv": -8.7}
    assert cal_test.verdict(high, {"decision": 1, "difference_mv": 1.5}) == "agree"
    assert cal_test.verdict(high, low) == "disagree"
    assert cal_test.verdict(low, high) == "disagree"
    small = {"decision": 0, "difference_mv": -0.9}
    assert cal_test.verdict(small, high) == "within offset"
    assert cal_test.verdict(high, small) == "within offset"
    assert cal_test.verdict({"decision": 0, "difference_mv": -1.1}, low) == "agree"
    with pytest.raises(cal_test.MeasureError):
        cal_test.verdict({"decision": 2, "difference_mv": 5.0}, high)


def test_frames_and_stop_time_of_a_decision():
    # 8 triples a half give the 51 and 53 frames of normal calibration
    assert cal_test.decision_frames("F2", 8) == 51
    assert cal_test.decision_frames("C", 8) == 53
    assert cal_test.decision_frames("F2") == 9
    assert cal_test.decision_frames("G") == 11
    assert cal_test.stop_ns("C") == pytest.approx(12180.0)
    assert cal_test.stop_ns("F2") == pytest.approx(10180.0)
    assert "1.2180e-05" in cal_test.case_deck("C")
    with pytest.raises(cal_test.MeasureError):
        cal_test.decision_frames("K")


def test_figures_and_analysis_time():
    text = "noise\ndecision = 1\n difference_mv = -8.73\nTotal analysis time (seconds) = 812.5\n"
    found = cal_test.figures(text)
    assert found["decision"] == 1.0
    assert found["difference_mv"] == pytest.approx(-8.73)
    assert cal_test.analysis_seconds(text) == pytest.approx(812.5)
    with pytest.raises(cal_test.MeasureError):
        cal_test.analysis_seconds("no time here")
    with pytest.raises(cal_test.MeasureError):
        cal_test.figures("decision = 1.2.3\n")


def write_test_record(path, first=0.004, second=-0.004, compared=0, decision=0):
    path.write_text(f"first_v {first}\nsecond_v {second}\ncmp_out {compared}\ndecision {decision}\n")


def test_model_test_record(tmp_path):
    path = tmp_path / "test_record.txt"
    write_test_record(path, compared=1, decision=1)
    record = model.read_test(str(path))
    assert record["decision"] == 1
    assert record["second_v"] - record["first_v"] == pytest.approx(-0.008)
    write_test_record(path, compared=1, decision=0)
    with pytest.raises(model.ModelError):
        model.read_test(str(path))
    path.write_text("first_v 0.004\nsecond_v -0.004\ncmp_out 0\n")
    with pytest.raises(model.ModelError):
        model.read_test(str(path))
    with pytest.raises(model.ModelError):
        model.read_test(str(tmp_path / "absent.txt"))


def test_model_test_decision_follows_the_ratio_sign(tmp_path):
    # Ratio errors of -0.5% and +1.6% at the held code give decisions 0 and 1
    print("test decision on the model")
    image = os.path.join(ROOT, model.MODEL_IMAGE)
    for error, expected in ((-0.005, 0), (0.016, 1)):
        ratios = [[1.0 + error] * 16] * 7
        params = model.ratio_params(ratios, 0.9, -0.9, 0.0, 1.8, 0.9)
        result = model.test_decision(str(tmp_path / str(expected)), params, 3, 15, image=image)
        assert result["decision"] == expected
        assert result["difference_mv"] * (1 if expected else -1) > 1.0
    with pytest.raises(model.ModelError):
        model.test_decision(str(tmp_path), params, 3, 15, image=str(tmp_path / "absent.vvp"))
    with pytest.raises(model.ModelError):
        model.test_decision(str(tmp_path), params, 7, 15, image=image)


def test_post_script_fails_without_waves(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal_test_measure.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "decision =" not in done.stdout


def test_post_script_needs_the_controller_decision(tmp_path):
    time, waves = decision_waves(decided=VDD)
    columns = []
    for name in cal_test.WAVES:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "cal_test_waves.txt", np.column_stack(columns))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    script = os.path.join(ROOT, "benches", "cal_test_measure.py")
    for log, good in (("Total analysis time (seconds) = 10.0\n", False),
                      ("controller_decision = 0\nTotal analysis time (seconds) = 10.0\n", False),
                      ("controller_decision = 1\nTotal analysis time (seconds) = 10.0\n", True)):
        (tmp_path / "run.log").write_text(log)
        done = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                              text=True)
        assert (done.returncode == 0) == good
        assert ("decision = 1" in done.stdout) == good


def test_check_refuses_an_unknown_case():
    assert cal_check.main(["--cases", "k_3"]) == 2
