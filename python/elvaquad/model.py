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
    run_image(arguments, "model run")
    try:
        rows = np.loadtxt(frames, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {frames}: {error}") from None
    if rows.shape[0] == 0 or rows.shape[1] != 4:
        raise ModelError(f"{frames} holds no frame")
    return rows


SWEEP_IMAGE = os.path.join("build", "model_sweep.vvp")
FRAME_NS = 1000.0


def run_image(arguments, what):
    """Run a model image under vvp; a non-zero exit or a fatal message raises ModelError."""
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "fatal" in done.stdout.lower():
        raise ModelError(f"{what} failed: {done.stdout[-500:]}{done.stderr[-500:]}")


def run_from_reset(folder, prefix, writes, params, record_flag, image, limit_frames, what):
    """Run the controller and model from reset after the given register writes.

    The image writes its record through the plusarg record_flag. Returns the record's path, or
    None when the image stopped after limit_frames without writing it.
    """
    os.makedirs(folder, exist_ok=True)
    writes_path = os.path.join(folder, f"{prefix}_writes.txt")
    record = os.path.join(folder, f"{prefix}_record.txt")
    path = os.path.join(folder, f"{prefix}_params.txt")
    with open(writes_path, "w") as handle:
        handle.write("".join(f"{line}\n" for line in writes))
    if os.path.exists(record):
        os.remove(record)
    write_params(path, params)
    run_image(["vvp", "-n", image, f"+writes={writes_path}",
               f"+out={os.path.join(folder, f'{prefix}_frames.txt')}", f"+model_params={path}",
               f"+{record_flag}={record}", f"+run_ns={limit_frames * FRAME_NS}"], what)
    return record if os.path.exists(record) else None


def read_calibration(path):
    """Frames from reset to cal_done and the trim code of each branch, from a calibration record."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    times, trims = {}, {}
    try:
        for fields in lines:
            if fields[0] in ("reset_ns", "cal_done_ns") and len(fields) == 2:
                times[fields[0]] = float(fields[1])
            elif fields[0] == "trim" and len(fields) == 3:
                trims[int(fields[1])] = int(fields[2])
            else:
                raise ValueError(" ".join(fields))
    except ValueError as error:
        raise ModelError(f"bad line in {path}: {error}") from None
    if set(times) != {"reset_ns", "cal_done_ns"} or sorted(trims) != list(range(7)):
        raise ModelError(f"{path} is not a whole calibration record")
    if not all(0 <= code < 16 for code in trims.values()):
        raise ModelError(f"{path} holds a trim code outside 0 to 15")
    frames = int(np.ceil((times["cal_done_ns"] - times["reset_ns"]) / FRAME_NS))
    return frames, [trims[branch] for branch in range(7)]


def calibrate(folder, params, image=MODEL_IMAGE, limit_frames=3000):
    """Run the controller from reset with calibration on; frames to cal_done and the trims."""
    # Commit the reset programme with SKIP_CAL clear, as a host that calibrates does
    record = run_from_reset(folder, "cal", ["a 01"], params, "cal_out", image, limit_frames,
                            "calibration run")
    if record is None:
        raise ModelError(f"cal_done did not rise within {limit_frames} frames")
    return read_calibration(record)


def read_test(path):
    """Levels in volts from vref and the decision, from a test decision record."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    record = {}
    for fields in lines:
        if len(fields) != 2 or fields[0] not in ("first_v", "second_v", "cmp_out", "decision"):
            raise ModelError(f"bad line in {path}: {' '.join(fields)}")
        try:
            record[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"bad line in {path}: {' '.join(fields)}") from None
    if set(record) != {"first_v", "second_v", "cmp_out", "decision"}:
        raise ModelError(f"{path} is not a whole test decision record")
    if record["cmp_out"] != record["decision"] or record["decision"] not in (0, 1):
        raise ModelError(f"{path}: the controller latched {record['decision']:g} against "
                         f"cmp_out {record['cmp_out']:g}")
    return record


def test_decision(folder, params, branch, code, one_triple=True, image=MODEL_IMAGE,
                  limit_frames=80):
    """Run one test decision from reset with a one-frame wait; the levels and the decision."""
    if not (0 <= branch < 7 and 0 <= code < 16):
        raise ModelError(f"branch {branch} or code {code} out of range")
    writes = ["c 01", f"f {int(one_triple) << 7 | branch << 4 | code:02x}", "a 04"]
    record = run_from_reset(folder, "test", writes, params, "test_out", image, limit_frames,
                            "test decision")
    if record is None:
        raise ModelError(f"no test decision within {limit_frames} frames")
    result = read_test(record)
    return {"decision": int(result["decision"]), "first_mv": result["first_v"] * 1e3,
            "second_mv": result["second_v"] * 1e3,
            "difference_mv": (result["second_v"] - result["first_v"]) * 1e3}


def sweep(folder, params, image=SWEEP_IMAGE, branches=0x7F, from_cal=True, level=None,
          all_codes=False, trims=0xFFFF, networks=0b11):
    """Run the model's sweep; returns the path of its 'branch network trim code output' file.

    Without all_codes it converts code 0 and each bit alone, which gives the weights while the
    model is linear in its bits (no OTA residue).
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "sweep_params.txt")
    out = os.path.join(folder, "sweep.txt")
    write_params(path, params)
    arguments = ["vvp", "-n", image, f"+model_params={path}", f"+out={out}",
                 f"+branches={branches:x}", f"+from_cal={int(from_cal)}",
                 f"+all_codes={int(all_codes)}", f"+trims={trims:x}", f"+networks={networks:x}"]
    if level is not None:
        arguments.append(f"+level={level}")
    run_image(arguments, "sweep run")
    return out


C1A = 1e-12


def ratio_params(ratios, vcal_high, vcal_low, offset_mv, vdd, vref):
    """Parameters with C1b at every trim code from measured ratios, (7, 16), and the rest ideal.

    vcal_high and vcal_low are the levels that calibration samples, in V from vref. The
    comparator trips offset_mv above its held value, so the model adds its negative to vout.
    """
    if not vcal_high > 0.0 > vcal_low:
        raise ModelError(f"vcal levels {vcal_high:+.4f} and {vcal_low:+.4f} V do not straddle vref")
    params = {("vdd", 0, 0): vdd, ("vref", 0, 0): vref,
              ("vcal_high", 0, 0): vcal_high, ("vcal_low", 0, 0): vcal_low,
              ("cmp_offset", 0, 0): -offset_mv * 1e-3}
    for branch, row in enumerate(ratios):
        params["ca", branch, 0] = C1A
        for code, ratio in enumerate(row):
            params["cbt", branch, code] = ratio * C1A
    return params
