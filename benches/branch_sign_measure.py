#!/usr/bin/env python3
"""Gain of the branch's two networks at both input signs."""

import math
import os
import sys

LEVELS = (0.3, -0.3, 0.15, -0.15)
CODES = 254


class MeasureError(Exception):
    pass


def read_conversions(text):
    """Return {level: row} from the deck's 'conversion' lines.

    A row holds the input step dv, C1a and the charges of the positive and
    negative networks at codes 1 and 255, as the deck printed them.
    """
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "conversion":
            continue
        if len(fields) != 8:
            raise MeasureError(f"garbled conversion line: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"garbled conversion line: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"non-finite value in {line!r}")
        level = values[0]
        rows[level] = dict(zip(("dv", "c1a", "qpos1", "qpos255", "qneg1", "qneg255"), values[1:]))
    missing = [level for level in LEVELS if level not in rows]
    if missing:
        raise MeasureError(f"no conversion at input levels {missing}")
    return rows


def gains(row, level):
    """Gain errors in % of the positive and negative networks from code 1 to 255.

    A positive network pulls its summing node down, so its ammeter reads the
    charge with the opposite sign.
    """
    if row["c1a"] <= 0:
        raise MeasureError("C1a replica reads no capacitance")
    if abs(row["dv"] - level) > 0.05 * abs(level):
        raise MeasureError(f"input step {row['dv']:.4f} V does not match level {level} V")
    lsb = row["c1a"] * row["dv"] / 256
    positive = ((row["qpos1"] - row["qpos255"]) / (CODES * lsb) - 1) * 100
    negative = ((row["qneg255"] - row["qneg1"]) / (CODES * lsb) - 1) * 100
    return positive, negative


def level_name(level):
    return ("p" if level > 0 else "m") + f"{round(abs(level) * 1000):03d}"


def figures(rows):
    """Every gain, the difference between signs at each level, and the worst."""
    result = {}
    for level in LEVELS:
        positive, negative = gains(rows[level], level)
        result[f"pos_gain_{level_name(level)}_pct"] = positive
        result[f"neg_gain_{level_name(level)}_pct"] = negative
    worst = 0.0
    for network in ("pos", "neg"):
        for size in (0.3, 0.15):
            above = result[f"{network}_gain_{level_name(size)}_pct"]
            below = result[f"{network}_gain_{level_name(-size)}_pct"]
            difference = above - below
            result[f"{network}_sign_diff_{level_name(size)[1:]}_pct"] = difference
            worst = max(worst, abs(difference))
    result["gain_sign_diff_pct"] = worst
    return result


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "run.log")
    try:
        with open(path) as log:
            rows = read_conversions(log.read())
        result = figures(rows)
    except (OSError, MeasureError) as error:
        print(f"branch_sign_measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
