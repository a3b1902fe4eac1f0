#!/usr/bin/env python3
"""Step response of the whole circuit against its realised z-domain ideal."""

import json
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from elvaquad import characterise, model, spice  # noqa: E402

STEP_HALF = 0.15
SAMPLES = 16


class MeasureError(Exception):
    pass


def read_waves(path):
    """Return time and the named columns of an ngspice wrdata file."""
    names = ["vout", "v1", "vin", "sample_valid", "rst2"]
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 100:
        raise MeasureError(f"{path} does not hold {len(names)} waveforms")
    time = data[:, 0]
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, waves


def frame_samples(time, waves, vdd, vref):
    """Sample vout at the end of every active frame.

    A frame ends where sample_valid falls. Active frames are those in which
    the second integrator's reset is released. The input of each frame is the
    sign of vin half a frame before its end.
    """
    half = vdd / 2
    valid = waves["sample_valid"] > half
    falls = np.nonzero(valid[:-1] & ~valid[1:])[0]
    if len(falls) < 2:
        raise MeasureError("sample_valid never completes two frames")
    frame = np.median(np.diff(time[falls]))
    outputs, inputs = [], []
    for index in falls:
        if waves["rst2"][index] > half:
            continue
        middle = np.searchsorted(time, time[index] - frame / 2)
        outputs.append(waves["vout"][index] - vref)
        inputs.append(STEP_HALF if waves["vin"][middle] > vref else -STEP_HALF)
    if not outputs:
        raise MeasureError("no frame ran with the integrators released")
    return np.array(outputs), np.array(inputs)


def ideal_response(numerator, denominator, inputs):
    """Zero-state response of H(z), coefficients in powers of z^-1."""
    numerator = np.asarray(numerator, float)
    denominator = np.asarray(denominator, float)
    if denominator[0] == 0:
        raise MeasureError("denominator has no z^0 term")
    output = np.zeros(len(inputs))
    for k in range(len(inputs)):
        acc = 0.0
        for n, b in enumerate(numerator):
            if k - n >= 0:
                acc += b * inputs[k - n]
        for n, a in enumerate(denominator[1:], start=1):
            if k - n >= 0:
                acc -= a * output[k - n]
        output[k] = acc / denominator[0]
    return output


def window_deviation(outputs, inputs, numerator, denominator):
    """Measured minus ideal output over the 16 frames after the step.

    outputs[m] is vout after frame m, which the frame equations call
    vout[m + 1], so the ideal is shifted by one sample. Returns the
    deviations in volts, the full step and the ideal response.
    """
    rises = np.nonzero((inputs[1:] > 0) & (inputs[:-1] < 0))[0]
    if len(rises) != 1:
        raise MeasureError("the input does not step up exactly once")
    start = rises[0] + 1
    if start + SAMPLES > len(outputs):
        raise MeasureError(f"only {len(outputs) - start} frames after the step")
    ideal = ideal_response(numerator, denominator, np.append(inputs, inputs[-1]))[1:]
    gain = np.sum(numerator) / np.sum(denominator)
    full_step = abs(gain) * 2 * STEP_HALF
    if full_step == 0:
        raise MeasureError("the programme has no DC gain")
    window = slice(start, start + SAMPLES)
    return outputs[window] - ideal[window], full_step, ideal


def step_error(outputs, inputs, numerator, denominator):
    """Worst deviation over the 16 frames after the step, in % of full step."""
    deviation, full_step, ideal = window_deviation(outputs, inputs, numerator, denominator)
    return np.max(np.abs(deviation)) / full_step * 100, ideal


def output_offset(outputs, inputs, numerator, denominator):
    """Mean deviation over the same 16 frames, in volts."""
    deviation, _, _ = window_deviation(outputs, inputs, numerator, denominator)
    return float(np.mean(deviation))


def output_range(time, waves, vdd):
    """Highest and lowest vout once the second integrator has left its reset.

    The reset line is low for a moment at power-up, before the controller
    drives it, so only the time after its first high level counts.
    """
    held = waves["rst2"] > vdd / 2
    if not np.any(held):
        raise MeasureError("the integrators are never held in reset")
    released = ~held & (np.arange(len(held)) > np.argmax(held))
    if not np.any(released):
        raise MeasureError("the integrators are never released")
    return np.max(waves["vout"][released]), np.min(waves["vout"][released])


def model_samples(rows):
    """vout and the input level of each frame of a model run, from its rows."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 2:
        raise MeasureError("the model run holds no frames")
    if not np.all(np.isfinite(rows)):
        raise MeasureError("the model run holds values that are not finite")
    inputs = np.where(rows[:, 1] > 0, STEP_HALF, -STEP_HALF)
    return rows[:, 3], inputs


def model_agreement(outputs, inputs, model_outputs, model_inputs, numerator, denominator):
    """Worst |model - transistor| over the 16 frames after the step, in % of full step.

    Both records must hold the same input frame by frame, so that a model run that starts a
    frame early or late fails rather than compares the wrong frames.
    """
    common = min(len(inputs), len(model_inputs))
    if np.any(np.asarray(inputs[:common]) != np.asarray(model_inputs[:common])):
        raise MeasureError("the model's frames do not line up with the transistors' frames")
    transistor, full_step, _ = window_deviation(outputs, inputs, numerator, denominator)
    modelled, _, _ = window_deviation(model_outputs, model_inputs, numerator, denominator)
    return float(np.max(np.abs(modelled - transistor))) / full_step * 100


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(run, programme, vref):
    """Characterise the blocks at this corner, then run the model on the step's stimulus."""
    params, _ = characterise.characterise(programme)
    rows = model.run(os.path.join(run, "model"), programme, params=params, vref=vref,
                     step_ns=2160, low=-STEP_HALF, high=STEP_HALF, run_ns=18300)
    return model_samples(rows)


def write_frames(path, inputs, outputs, ideal, transistor=None):
    with open(path, "w") as record:
        record.write("frame input vout ideal" + (" transistor\n" if transistor is not None else "\n"))
        for m, (given, measured, wanted) in enumerate(zip(inputs, outputs, ideal)):
            line = f"{m} {given:+.3f} {measured:+.6f} {wanted:+.6f}"
            if transistor is not None:
                line += f" {transistor[m]:+.6f}" if m < len(transistor) else " nan"
            record.write(line + "\n")


def analysis_seconds(log_path):
    """CPU seconds of the transient, from ngspice's rusage line."""
    with open(log_path) as log:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read())
    if not found:
        raise MeasureError(f"{log_path} has no analysis time")
    return float(found[-1])


def measure():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    with open(os.path.join("build", "step_program.json")) as handle:
        programme = json.load(handle)
    numerator = programme["realised"]["num"]
    denominator = programme["realised"]["den"]

    # Transistors
    time, waves = read_waves(os.path.join(run, "step_waves.txt"))
    outputs, inputs = frame_samples(time, waves, vdd, vref)
    error, ideal = step_error(outputs, inputs, numerator, denominator)

    print(f"frames = {len(outputs)}")
    print(f"error_pct = {error:.4f}")
    offset = output_offset(outputs, inputs, numerator, denominator)
    print(f"offset_mv = {offset * 1e3:.3f}")
    peak, low = output_range(time, waves, vdd)
    print(f"peak_out_v = {peak:.4f}")
    print(f"low_out_v = {low:.4f}")
    print(f"cpu_s = {analysis_seconds(os.path.join(run, 'run.log')):.1f}")
    write_frames(os.path.join(run, "step_frames.txt"), inputs, outputs, ideal)
    return run, programme, vref, outputs, inputs


def measure_model(run, programme, vref, outputs, inputs):
    """Characterise at this corner, run the model and compare it with the transistors."""
    numerator = programme["realised"]["num"]
    denominator = programme["realised"]["den"]
    started = children_cpu()
    model_outputs, model_inputs = run_model(run, programme, vref)
    agreement = model_agreement(outputs, inputs, model_outputs, model_inputs, numerator,
                                denominator)
    model_error, model_ideal = step_error(model_outputs, model_inputs, numerator, denominator)
    model_offset = output_offset(model_outputs, model_inputs, numerator, denominator)
    print(f"model_error_pct = {agreement:.4f}")
    print(f"model_step_error_pct = {model_error:.4f}")
    print(f"model_offset_mv = {model_offset * 1e3:.3f}")
    print(f"model_cpu_s = {children_cpu() - started:.1f}")
    write_frames(os.path.join(run, "model_frames.txt"), model_inputs, model_outputs, model_ideal,
                 outputs)


def main():
    try:
        transistors = measure()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"step_measure: {error}", file=sys.stderr)
        return 1

    # A model that cannot run prints no model figure, so model_agreement fails at this corner
    # while the transistors' own rows keep their figures.
    try:
        measure_model(*transistors)
    except (MeasureError, KeyError, OSError, ValueError, characterise.CharacteriseError,
            model.ModelError, spice.SpiceError) as error:
        print(f"step_measure: the model was not run: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
