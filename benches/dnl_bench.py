"""F2 branch DNL after calibration, on the model at this seed."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from elvaquad import calibration_blocks, dnl, model  # noqa: E402
from elvaquad.dnl import WeightError  # noqa: E402
from elvaquad.model import ModelError  # noqa: E402
from elvaquad.runs import cpu_seconds, describe, setting  # noqa: E402
from elvaquad.spice import SpiceError  # noqa: E402

F2 = 3
NEGATIVE = 1
MID_TRIM = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = setting("SIGNOFF_VDD")
    vref = setting("SIGNOFF_VREF")
    print(f"dnl bench at {describe()}", flush=True)

    # Characterise F2 on its negative network, fed from vcal and from the OTA
    ratios, residue, level, cal_high, cal_low = calibration_blocks.f2_characterise()
    print(f"F2 ratio at code 8 {(ratios[MID_TRIM] - 1) * 100:+.3f} %, OTA residue "
          f"{residue * 100:+.4f} %, vout at {level:+.4f} V from vref, vcal {cal_high:+.4f} and "
          f"{cal_low:+.4f} V", flush=True)

    # Search on the model with the weights that calibration sees
    # Every other branch stays ideal, and the comparator without offset, so only F2's own
    # weights move its code.
    table = np.ones((7, 16))
    table[F2] = ratios
    params = model.ratio_params(table, cal_high, cal_low, 0.0, vdd, vref)
    params["follow", F2, 0] = residue
    frames, trims = model.calibrate(folder, params)
    code = trims[F2]
    print(f"calibration put F2 at trim {code} after {frames} frames", flush=True)

    # Convert every code from the OTA at the code found and at mid-scale
    path = model.sweep(folder, params, branches=1 << F2, from_cal=False, level=level,
                       all_codes=True, trims=(1 << code) | (1 << MID_TRIM), networks=1 << NEGATIVE)
    levels = dnl.read_transfer(path)
    trimmed = dnl.dnl_levels(levels[F2, NEGATIVE, code])
    untrimmed = dnl.dnl_levels(levels[F2, NEGATIVE, MID_TRIM])
    untrimmed_inl = dnl.inl_levels(levels[F2, NEGATIVE, MID_TRIM])
    print(f"trimmed worst step {int(np.argmax(np.abs(trimmed)))} to the next, "
          f"{dnl.worst(trimmed):+.4f} LSB", flush=True)

    print(f"dnl_lsb = {abs(dnl.worst(trimmed)):.5f}")
    print(f"dnl_untrimmed_lsb = {abs(dnl.worst(untrimmed)):.5f}")
    print(f"inl_untrimmed_lsb = {abs(dnl.worst(untrimmed_inl)):.5f}")
    print(f"trim_code = {code}")
    print(f"residue_pct = {residue * 100:.5f}")
    print(f"ratio_error_pct = {(ratios[MID_TRIM] - 1) * 100:.5f}")
    print(f"vcal_high_v = {cal_high:.4f}")
    print(f"vcal_low_v = {cal_low:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ModelError, WeightError) as error:
        print(f"dnl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
