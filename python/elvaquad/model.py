"""Runs of the controller with the real-number model in Icarus."""

import os
import subprocess

import numpy as np

MODEL_IMAGE = os.path.join("build", "model_run.vvp")


class ModelError(Exception):
    """A model run that failed or wrote no frame."""


def write_params(path, params):
    """Write model parameters, a mapping of (name, i, j) to value, as 'name i j value' lines."""
    with open(path, "w") as handle:
        for (name, i, j), value in sorted(params.items()):
            if not np.isfinite(value):
                raise ModelError(f"parameter {name} {i} {j} is not finite")
            handle.write(f"{name} {i} {j} {value:.9e}\n")


def write_registers(path, programme, wait_frames=1, skip_cal=True):
    """Register writes of a compiled programme, in the order the step bench host uses."""
    with open(path, "w") as handle:
        handle.write(f"c {wait_frames:02x}\n")
        for word in programme["registers"]:
            handle.write(f"{word['address']:x} {word['value']:02x}\n")
        handle.write(f"a {0x03 if skip_cal else 0x01:02x}\n")


def run(folder, programme, params=None, image=MODEL_IMAGE, **stimulus):
    """Run the model on a programme and return per-frame rows of time_ns, vin, v1, vout.

    Voltages are from vref. stimulus takes step_ns, low, high, sine_hz, amplitude and run_ns.
    """
    os.makedirs(folder, exist_ok=True)
    writes = os.path.join(folder, "model_writes.txt")
    frames = os.path.join(folder, "model_frames.txt")
    write_registers(writes, programme)
    arguments = ["vvp", "-n", image, f"+writes={writes}", f"+out={frames}"]
    if params is not None:
        path = os.path.join(folder, "model_params.txt")
        write_params(path, params)
        arguments.append(f"+model_params={path}")
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "fatal" in done.stdout.lower():
        raise ModelError(f"model run failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    try:
        rows = np.loadtxt(frames, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {frames}: {error}") from None
    if rows.shape[0] == 0 or rows.shape[1] != 4:
        raise ModelError(f"{frames} holds no frame")
    return rows
