"""Test decisions on the model at this corner and seed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from elvaquad import calibration_blocks, model  # noqa: E402
from elvaquad.cal_test import BRANCH_INDEX, CASES, case_label  # noqa: E402
from elvaquad.model import ModelError  # noqa: E402
from elvaquad.runs import cpu_seconds, describe, setting  # noqa: E402
from elvaquad.spice import SpiceError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = setting("SIGNOFF_VDD")
    vref = setting("SIGNOFF_VREF")
    print(f"cal_test_model bench at {describe()}", flush=True)

    # Characterise as the cal bench does
    ratios, cal_high, cal_low, offset_mv, params = calibration_blocks.calibration_setup(vdd, vref)

    # One decision a case, one triple a half
    for name, code in CASES:
        branch = BRANCH_INDEX[name]
        label = case_label(name, code)
        result = model.test_decision(os.path.join(folder, label), params, branch, code)
        print(f"branch {name} code {code}: ratio {(ratios[branch][code] - 1) * 100:+.3f} %, "
              f"halves {result['first_mv']:+.3f} and {result['second_mv']:+.3f} mV, "
              f"decision {result['decision']}", flush=True)
        print(f"{label}_ratio_error_pct = {(ratios[branch][code] - 1) * 100:.4f}")
        print(f"{label}_decision = {result['decision']}")
        print(f"{label}_difference_mv = {result['difference_mv']:.4f}")
    print(f"comparator_offset_mv = {offset_mv:.4f}")
    print(f"vcal_high_v = {cal_high:.4f}")
    print(f"vcal_low_v = {cal_low:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ModelError) as error:
        print(f"cal_test_model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
