#!/usr/bin/env python3
"""Decision and vout levels of a test decision on the whole circuit."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from elvaquad.cal_test import MeasureError, analysis_seconds, figures, measure, read_waves  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, waves = read_waves(os.path.join(run, "cal_test_waves.txt"))
        result = measure(time, waves, vdd)
        with open(os.path.join(run, "run.log")) as handle:
            log = handle.read()
        latched = figures(log).get("controller_decision")
        if latched is None:
            raise MeasureError("the controller printed no decision")
        seconds = analysis_seconds(log)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cal_test_measure: {error}", file=sys.stderr)
        return 1

    # The controller latches cmp_out at the end of slot 19, so the two must match
    if int(latched) != result["decision"]:
        print(f"cal_test_measure: controller latched {int(latched)}, cmp_out read "
              f"{result['decision']}", file=sys.stderr)
        return 1
    print(f"decision = {result['decision']}")
    print(f"vout_first_mv = {result['first_mv']:.4f}")
    print(f"vout_second_mv = {result['second_mv']:.4f}")
    print(f"difference_mv = {result['difference_mv']:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
