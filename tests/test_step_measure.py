"""Tests of the step measurement."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import step_measure as sm  # noqa: E402

VDD = 1.8
VREF = 0.9


def first_order():
    # y[k] = 0.5 y[k-1] + 0.5 u[k-1], DC gain 1
    return [0.0, 0.5], [1.0, -0.5]


def test_ideal_response_known_values():
    numerator, denominator = first_order()
    output = sm.ideal_response(numerator, denominator, np.ones(4))
    assert output == pytest.approx([0.0, 0.5, 0.75, 0.875])


def make_frames(outputs, inputs, frame=1e-6, points=200):
    """Synthetic waveforms: one frame per output, sample_valid high in its last tenth."""
    time, vout, vin, valid, rst2 = [], [], [], [], []
    for m, (level, given) in enumerate(zip(outputs, inputs)):
        for n in range(points):
            phase = n / points
            time.append((m + phase) * frame)
            # a wrong level at the rising edge of sample_valid catches a swapped edge
            vout.append(VREF + (level if phase > 0.95 else level + 0.05))
            vin.append(VREF + given)
            valid.append(VDD if 0.9 <= phase < 0.995 else 0.0)
            rst2.append(0.0)
    waves = {"vout": np.array(vout), "v1": np.zeros(len(time)), "vin": np.array(vin),
             "sample_valid": np.array(valid), "rst2": np.array(rst2)}
    return np.array(time), waves


def test_frame_samples_take_the_falling_edge():
    outputs = [0.01, -0.02, 0.03, 0.04]
    inputs = [-0.15, -0.15, 0.15, 0.15]
    time, waves = make_frames(outputs, inputs)
    measured, given = sm.frame_samples(time, waves, VDD, VREF)
    assert measured == pytest.approx(outputs, abs=1e-9)
    assert list(given) == inputs


def test_frame_samples_skip_frames_in_reset():
    time, waves = make_frames([0.0, 0.1, 0.2], [-0.15, -0.15, 0.15])
    waves["rst2"][: len(time) // 3] = VDD
    measured, _ = sm.frame_samples(time, waves, VDD, VREF)
    assert measured == pytest.approx([0.1, 0.2])


def step_case(offset=0.0, at=None):
    numerator, denominator = first_order()
    inputs = np.array([-0.15] * 4 + [0.15] * 20)
    ideal = sm.ideal_response(numerator, denominator, np.append(inputs, inputs[-1]))[1:]
    outputs = ideal.copy()
    if at is not None:
        outputs[at] += offset
    return outputs, inputs, numerator, denominator


def test_step_error_zero_for_the_ideal():
    error, _ = sm.step_error(*step_case())
    assert error == pytest.approx(0.0, abs=1e-12)


def test_step_error_scales_with_full_step():
    # 3 mV on a 0.3 V full step is 1%; 6 mV must read twice that
    assert sm.step_error(*step_case(0.003, 6))[0] == pytest.approx(1.0)
    assert sm.step_error(*step_case(-0.006, 10))[0] == pytest.approx(2.0)


def test_step_error_ignores_frames_outside_the_window():
    assert sm.step_error(*step_case(0.05, 2))[0] == pytest.approx(0.0, abs=1e-12)
    assert sm.step_error(*step_case(0.05, 23))[0] == pytest.approx(0.0, abs=1e-12)


def test_step_error_picks_the_worst_in_either_order():
    outputs, inputs, numerator, denominator = step_case()
    first = outputs.copy()
    first[5] += 0.003
    first[7] -= 0.006
    second = outputs.copy()
    second[5] -= 0.006
    second[7] += 0.003
    assert sm.step_error(first, inputs, numerator, denominator)[0] == pytest.approx(2.0)
    assert sm.step_error(second, inputs, numerator, denominator)[0] == pytest.approx(2.0)


def test_output_offset_mean_and_sign():
    outputs, inputs, numerator, denominator = step_case()
    shifted = outputs.copy()
    shifted[4:20] -= 0.004
    assert sm.output_offset(shifted, inputs, numerator, denominator) == pytest.approx(-0.004)
    shifted[4:20] += 0.012
    assert sm.output_offset(shifted, inputs, numerator, denominator) == pytest.approx(0.008)


def test_output_offset_window_only():
    outputs, inputs, numerator, denominator = step_case()
    half = outputs.copy()
    half[4:12] += 0.002
    half[20:] += 0.5
    half[:4] -= 0.5
    assert sm.output_offset(half, inputs, numerator, denominator) == pytest.approx(0.001)


def test_step_error_needs_a_single_rising_step():
    outputs, inputs, numerator, denominator = step_case()
    with pytest.raises(sm.MeasureError):
        sm.step_error(outputs, -inputs, numerator, denominator)
    with pytest.raises(sm.MeasureError):
        sm.step_error(outputs[:10], inputs[:10], numerator, denominator)
    with pytest.raises(sm.MeasureError):
        sm.output_offset(outputs[:10], inputs[:10], numerator, denominator)


def test_read_waves_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(sm.MeasureError):
        sm.read_waves(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(sm.MeasureError):
        sm.read_waves(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n" * 200)
    with pytest.raises(sm.MeasureError):
        sm.read_waves(str(short))


def test_read_waves_columns(tmp_path):
    path = tmp_path / "waves.txt"
    rows = [" ".join(f"{t} {t * (n + 1)}" for n in range(5)) for t in np.arange(200) * 1e-9]
    path.write_text("\n".join(rows) + "\n")
    time, waves = sm.read_waves(str(path))
    assert waves["vin"][10] == pytest.approx(time[10] * 3)
    assert waves["rst2"][10] == pytest.approx(time[10] * 5)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\nTotal analysis time (seconds) = 12.5\n")
    assert sm.analysis_seconds(str(log)) == 12.5
    log.write_text("nothing here\n")
    with pytest.raises(sm.MeasureError):
        sm.analysis_seconds(str(log))


def test_output_range_ignores_the_reset():
    time, waves = make_frames([0.0, 0.1, -0.05], [-0.15, -0.15, 0.15])
    waves["rst2"][10: len(time) // 3] = VDD
    waves["vout"][5] = VDD
    waves["vout"][20] = 0.0
    peak, low = sm.output_range(time, waves, VDD)
    assert peak == pytest.approx(VREF + 0.15)
    assert low == pytest.approx(VREF - 0.05)
    waves["rst2"][:] = VDD
    with pytest.raises(sm.MeasureError):
        sm.output_range(time, waves, VDD)
    waves["rst2"][:] = 0.0
    with pytest.raises(sm.MeasureError):
        sm.output_range(time, waves, VDD)


# Model against transistors
def model_rows(outputs, inputs):
    return np.column_stack([np.arange(len(outputs)) * 1000.0, inputs, np.zeros(len(outputs)),
                            outputs])


def test_model_samples_reads_vout_and_the_input_sign():
    outputs, inputs, _, _ = step_case()
    measured, given = sm.model_samples(model_rows(outputs, inputs * 0.99))
    assert measured == pytest.approx(outputs)
    assert list(given) == list(inputs)


def test_model_samples_rejects_garbled_rows():
    outputs, inputs, _, _ = step_case()
    rows = model_rows(outputs, inputs)
    with pytest.raises(sm.MeasureError):
        sm.model_samples(rows[:, :3])
    rows[3, 3] = np.nan
    with pytest.raises(sm.MeasureError):
        sm.model_samples(rows)
    with pytest.raises(sm.MeasureError):
        sm.model_samples(np.zeros((1, 4)))


def test_model_agreement_known_answer():
    outputs, inputs, numerator, denominator = step_case()
    model = outputs.copy()
    assert sm.model_agreement(outputs, inputs, model, inputs, numerator,
                              denominator) == pytest.approx(0.0, abs=1e-12)
    model[8] += 0.003
    assert sm.model_agreement(outputs, inputs, model, inputs, numerator,
                              denominator) == pytest.approx(1.0)


def test_model_agreement_picks_the_worst_in_either_order():
    outputs, inputs, numerator, denominator = step_case()
    first = outputs.copy()
    first[5] += 0.003
    first[9] -= 0.006
    second = outputs.copy()
    second[5] -= 0.006
    second[9] += 0.003
    for model in (first, second):
        assert sm.model_agreement(outputs, inputs, model, inputs, numerator,
                                  denominator) == pytest.approx(2.0)
        assert sm.model_agreement(model, inputs, outputs, inputs, numerator,
                                  denominator) == pytest.approx(2.0)


def test_model_agreement_catches_a_sign_swap():
    outputs, inputs, numerator, denominator = step_case()
    assert sm.model_agreement(outputs, inputs, -outputs, inputs, numerator, denominator) > 50


def test_model_agreement_catches_a_frame_shift():
    outputs, inputs, numerator, denominator = step_case()
    with pytest.raises(sm.MeasureError):
        sm.model_agreement(outputs, inputs, outputs[1:], inputs[1:], numerator, denominator)
    late = np.append(outputs[0], outputs)
    with pytest.raises(sm.MeasureError):
        sm.model_agreement(outputs, inputs, late, np.append(inputs[0], inputs), numerator,
                           denominator)


def wrdata(path, time, waves):
    names = ["vout", "v1", "vin", "sample_valid", "rst2"]
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def bench_folder(tmp_path, monkeypatch, outputs, inputs, numerator, denominator):
    """A run folder with synthetic waveforms, and a step programme in build/."""
    run = tmp_path / "run"
    run.mkdir()
    time, waves = make_frames(outputs, inputs)
    waves["rst2"][:5] = VDD
    wrdata(run / "step_waves.txt", time, waves)
    (run / "run.log").write_text("Total analysis time (seconds) = 10.0\n")
    (tmp_path / "build").mkdir()
    programme = {"realised": {"num": numerator, "den": denominator}}
    (tmp_path / "build" / "step_program.json").write_text(__import__("json").dumps(programme))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setattr(sm.characterise, "characterise", lambda programme: ({}, {}))
    return run


def test_main_prints_the_model_figures(tmp_path, monkeypatch, capsys):
    outputs, inputs, numerator, denominator = step_case()
    run = bench_folder(tmp_path, monkeypatch, outputs, inputs, numerator, denominator)
    model = outputs.copy()
    model[6] -= 0.0015
    monkeypatch.setattr(sm.model, "run", lambda *args, **kwargs: model_rows(model, inputs))
    assert sm.main() == 0
    printed = capsys.readouterr().out
    assert "error_pct = 0.0000" in printed
    assert "model_error_pct = 0.5000" in printed
    assert "model_step_error_pct = 0.5000" in printed
    assert "model_offset_mv = -0.094" in printed
    frames = (run / "model_frames.txt").read_text().splitlines()
    assert frames[0] == "frame input vout ideal transistor"
    assert len(frames) == len(outputs) + 1


def test_main_prints_no_model_figure_when_the_model_fails(tmp_path, monkeypatch, capsys):
    outputs, inputs, numerator, denominator = step_case()
    bench_folder(tmp_path, monkeypatch, outputs, inputs, numerator, denominator)

    def broken(*args, **kwargs):
        raise sm.model.ModelError("cannot read model_frames.txt")

    monkeypatch.setattr(sm.model, "run", broken)
    assert sm.main() == 0
    captured = capsys.readouterr()
    assert "error_pct = 0.0000" in captured.out
    assert "model_" not in captured.out
    assert "the model was not run" in captured.err


def test_main_fails_without_transistor_waves(tmp_path, monkeypatch):
    outputs, inputs, numerator, denominator = step_case()
    run = bench_folder(tmp_path, monkeypatch, outputs, inputs, numerator, denominator)
    (run / "step_waves.txt").write_text("garbled\n")
    assert sm.main() == 1


def test_model_run_fails_on_a_missing_image(tmp_path):
    with pytest.raises(sm.model.ModelError):
        sm.model.run(str(tmp_path), {"registers": []}, image=str(tmp_path / "absent.vvp"))
