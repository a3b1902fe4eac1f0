"""Calibration on the model at this corner and seed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from elvaquad import calibration_blocks, dnl, model  # noqa: E402
from elvaquad.runs import cpu_seconds, describe, setting  # noqa: E402
from elvaquad.dnl import WeightError  # noqa: E402
from elvaquad.model import ModelError  # noqa: E402
from elvaquad.spice import SpiceError  # noqa: E402

NAMES = ("A", "C", "F1", "F2", "G", "H", "J")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = setting("SIGNOFF_VDD")
    vref = setting("SIGNOFF_VREF")
    print(f"cal bench at {describe()}", flush=True)

    # Characterise the seven branches and the comparator
    ratios, cal_high, cal_low, offset_mv, params = calibration_blocks.calibration_setup(vdd, vref)

    # Calibrate on the model from reset
    frames, trims = model.calibrate(folder, params)
    print(f"cal_done after {frames} frames", flush=True)

    # Sweep every branch over its trim codes on the model
    weights = dnl.read_sweep(model.sweep(folder, params))
    errors = []
    for branch, name in enumerate(NAMES):
        table = dnl.sweep_dnl(weights, branch)
        best = dnl.best_codes(table)
        error = dnl.trim_error(trims[branch], table)
        errors.append(error)
        print(f"branch {name}: calibrated {trims[branch]}, best {best}, DNL there "
              f"{table[trims[branch]]:+.3f} LSB against {table[best[0]]:+.3f} LSB, "
              f"untrimmed ratio {(ratios[branch][8] - 1) * 100:+.3f} %", flush=True)

    ratio_error_pct = dnl.worst((ratios[:, 8] - 1.0) * 100.0)
    print(f"samples = {frames}")
    print(f"trim_error_codes = {max(errors)}")
    print(f"ratio_error_pct = {ratio_error_pct:.5f}")
    print(f"comparator_offset_mv = {offset_mv:.4f}")
    print(f"vcal_high_v = {cal_high:.4f}")
    print(f"vcal_low_v = {cal_low:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ModelError, WeightError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        sys.exit(1)
