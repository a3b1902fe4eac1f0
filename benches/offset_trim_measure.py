#!/usr/bin/env python3
"""Charge per frame of the offset trim."""

import os
import sys

import numpy as np

# The first frame settles the bias and the phases and is not measured.
CODES = [0, 1, -1, 32, -32, 63, -63, 0]
FULL_CODE = 63
CAP_STEP = 0.3
LSB_SHARE = 256

# A frame runs from slot 19 of the one before to slot 19 of its own, so that the code change
# and both edges of the summing-node switch fall inside it.
BEFORE_EOC = 0.882e-6
AFTER_EOC = 0.118e-6


class MeasureError(Exception):
    pass


def read_waves(path):
    """Return time, summing-node current, replica current, peoc and vdd."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 100:
        raise MeasureError(f"{path} does not hold four waveforms")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def integrate(time, current, start, end):
    """Charge of current between start and end, trapezoidal on the simulator's points."""
    inside = (time > start) & (time < end)
    points_t = np.concatenate(([start], time[inside], [end]))
    points_i = np.concatenate(([np.interp(start, time, current)], current[inside],
                               [np.interp(end, time, current)]))
    return float(np.sum(np.diff(points_t) * (points_i[1:] + points_i[:-1]) / 2))


def eoc_starts(time, peoc, vdd):
    """Times at which peoc rises through half the supply."""
    high = peoc > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    return time[rises]


def frame_charges(time, current, starts):
    """Charge drawn from the summing node in each frame, one per code."""
    if len(starts) != len(CODES) + 1:
        raise MeasureError(f"{len(starts)} EOC phases, the deck runs {len(CODES) + 1}")
    starts = starts[1:]
    if starts[0] - BEFORE_EOC < time[0] or starts[-1] + AFTER_EOC > time[-1]:
        raise MeasureError("the run does not cover every frame")
    # A positive code draws charge from the node, which the ammeter reads as negative current.
    return [-integrate(time, current, start - BEFORE_EOC, start + AFTER_EOC) for start in starts]


def branch_lsb(time, replica):
    """LSB of a branch, C1a x 0.3 V / 256, from the replica's charge after its step."""
    step_at = time[-1] - 0.09e-6
    charge = abs(integrate(time, replica, step_at - 0.01e-6, time[-1]))
    if charge == 0:
        raise MeasureError("the C1a replica took no charge")
    return charge / LSB_SHARE


def figures(charges, lsb):
    """Figures of the trim from the charge of every frame."""
    by_code = {}
    for code, charge in zip(CODES, charges):
        by_code.setdefault(code, []).append(charge)
    zero = max(by_code[0], key=abs)
    step = (by_code[FULL_CODE][0] - by_code[-FULL_CODE][0]) / (2 * FULL_CODE)
    if step <= 0:
        raise MeasureError("a positive code does not draw more charge than a negative one")
    cancel = max((by_code[code][0] + by_code[-code][0] for code in (1, 32, FULL_CODE)), key=abs)
    mid = (by_code[32][0] - by_code[-32][0]) / 2 / step - 32
    return {
        "zero_lsb": zero / lsb,
        "step_fc": step * 1e15,
        "step_lsb": step / lsb,
        "range_pos_lsb": by_code[FULL_CODE][0] / lsb,
        "range_neg_lsb": by_code[-FULL_CODE][0] / lsb,
        "range_lsb": min(by_code[FULL_CODE][0], -by_code[-FULL_CODE][0]) / lsb,
        "cancel_lsb": cancel / lsb,
        "code32_error_steps": mid,
        "lsb_fc": lsb * 1e15,
    }


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, current, replica, peoc, vdd = read_waves(os.path.join(run, "offset_trim_waves.txt"))
    supply = float(np.median(vdd))
    lsb = branch_lsb(time, replica)
    charges = frame_charges(time, current, eoc_starts(time, peoc, supply))
    for code, charge in zip(CODES, charges):
        print(f"code {code:+d}: {charge / lsb:+.4f} LSB")
    for name, value in figures(charges, lsb).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"offset_trim_measure: {error}", file=sys.stderr)
        sys.exit(1)
