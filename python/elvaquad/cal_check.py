"""Test decisions on transistors against the model at tt, one case at a time."""

import argparse
import os
import subprocess
import sys
import time

from elvaquad.cal_test import (BRANCH_INDEX, CASES, MeasureError, case_deck, case_label, figures,
                               stop_ns, verdict)

CONFIG = "benches/cal_check.toml"
OUT = os.path.join("build", "cal_check")
CORNER = "tt"

# Whole circuit with the controller in d_cosim (step bench)
CPU_PER_US = 70.0


def signoff_sim(bench, out, log_name):
    """Run one bench at tt through signoff sim and return the text of the bench's own log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", out]
    done = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "signoff_sim.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    path = os.path.join(out, "spec", bench, CORNER, log_name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise MeasureError(f"signoff sim {bench} left no {path}: {done.stdout[-300:]}") from None


def needed(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return found


def run_model():
    print("model: characterising at tt and running the four cases", flush=True)
    found = figures(signoff_sim("cal_test_model", os.path.join(OUT, "model"), "command.log"))
    names = [f"{case_label(*case)}_{item}" for case in CASES for item in ("decision", "difference_mv")]
    return needed(found, names + ["comparator_offset_mv"], "the model bench")


def run_case(name, code):
    """Build the case's controller image and deck lines, then simulate it on transistors."""
    subprocess.run(["make", "-s", "cal-test-image", f"CAL_TEST_BRANCH={BRANCH_INDEX[name]}",
                    f"CAL_TEST_CODE={code}"], check=True)
    with open(os.path.join("build", "cal_test", "case.spice"), "w") as handle:
        handle.write(case_deck(name))
    found = figures(signoff_sim("cal_test", os.path.join(OUT, case_label(name, code)), "post.log"))
    return needed(found, ["decision", "vout_first_mv", "vout_second_mv", "difference_mv", "cpu_s"],
                  f"case {name} code {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="*", help="labels such as c_0 f2_15; every case if none")
    options = parser.parse_args(argv)
    cases = [case for case in CASES if not options.cases or case_label(*case) in options.cases]
    if not cases:
        print(f"cal_check: no case among {options.cases}", file=sys.stderr)
        return 2

    try:
        model = run_model()
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"cal_check: the model did not run: {error}", file=sys.stderr)
        return 1
    print(f"model: comparator trip {model['comparator_offset_mv']:+.3f} mV, "
          f"cpu {model.get('cpu_s', float('nan')):.1f} s", flush=True)

    rate = CPU_PER_US
    results = []
    for name, code in cases:
        label = case_label(name, code)
        simulated_us = stop_ns(name) / 1000.0
        print(f"case {name} code {code}: {simulated_us:.2f} us simulated, estimate "
              f"{simulated_us * rate:.0f} CPU s", flush=True)
        started = time.time()
        try:
            transistors = run_case(name, code)
        except (MeasureError, subprocess.CalledProcessError) as error:
            print(f"case {name} code {code}: not run: {error}", flush=True)
            results.append("not run")
            continue
        rate = transistors["cpu_s"] / simulated_us
        modelled = {"decision": int(model[f"{label}_decision"]),
                    "difference_mv": model[f"{label}_difference_mv"]}
        transistors["decision"] = int(transistors["decision"])
        result = verdict(transistors, modelled)
        results.append(result)
        print(f"case {name} code {code}: {result}, transistors {transistors['decision']} "
              f"({transistors['difference_mv']:+.3f} mV, halves {transistors['vout_first_mv']:+.3f} "
              f"and {transistors['vout_second_mv']:+.3f} mV), model {modelled['decision']} "
              f"({modelled['difference_mv']:+.3f} mV), {transistors['cpu_s']:.0f} CPU s, "
              f"{time.time() - started:.0f} s wall", flush=True)

    print(f"cal_check: {results.count('agree')} of {len(results)} cases agree", flush=True)
    return 0 if all(result == "agree" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
