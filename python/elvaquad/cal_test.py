"""Test decisions of calibration: cases, measurement and comparison."""

import re

import numpy as np

# Branch index of each name, in the controller's order
BRANCH_INDEX = {"A": 0, "C": 1, "F1": 2, "F2": 3, "G": 4, "H": 5, "J": 6}
THROUGH_A = ("C", "F1", "G")

# Cases of make cal-check: C on integrator 1, F2 on integrator 2, trim codes 0 and 15
CASES = (("C", 0), ("C", 15), ("F2", 0), ("F2", 15))

# The controller's first SOC follows reset by 150 ns, and the wait takes one frame
FIRST_FRAME_NS = 150.0
FRAME_NS = 1000.0
WAIT_FRAMES = 1
STOP_AFTER_NS = 30.0

# Comparator residual offset that the design allows at vout (comparator_offset row)
OFFSET_BAND_MV = 1.0

WAVES = ("vout", "vref", "cmp_out", "smp", "cmp_clk", "cal_pol")


class MeasureError(Exception):
    """A waveform or log that does not hold one whole test decision."""


def decision_frames(name, triples=1):
    """Frames of one decision: setup, two halves, track, decision and the transfers through A."""
    if name not in BRANCH_INDEX:
        raise MeasureError(f"unknown branch {name}")
    return 2 * 3 * triples + 3 + (2 if name in THROUGH_A else 0)


def stop_ns(name, triples=1):
    """End of the run, just past the clock edge that latches the decision."""
    frames = WAIT_FRAMES + decision_frames(name, triples)
    return FIRST_FRAME_NS + frames * FRAME_NS + STOP_AFTER_NS


def case_deck(name, triples=1):
    """Lines that the test deck includes for one case."""
    return f".csparam cal_test_stop = {stop_ns(name, triples) * 1e-9:.4e}\n"


def case_label(name, code):
    return f"{name.lower()}_{code}"


def read_waves(path):
    """Time and the named columns of the deck's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(WAVES) or len(data) < 100:
        raise MeasureError(f"{path} does not hold {len(WAVES)} waveforms")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(WAVES)}


def edges(time, wave, vdd, rising):
    """Times at which a logic line crosses half the supply in one direction."""
    high = wave > vdd / 2
    found = np.nonzero(~high[:-1] & high[1:] if rising else high[:-1] & ~high[1:])[0]
    return time[found + 1]


def window_mean(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise MeasureError(f"too few points from {start:.4g} to {end:.4g} s")
    return float(wave[inside].mean())


def measure(time, waves, vdd):
    """Decision and vout levels of one test decision, in mV from vref.

    The first half's level is vout over the last 40 ns before smp falls, which is what the hold
    keeps. The second half's level is vout over the 40 ns before cmp_clk rises, and the decision
    is cmp_out 40 ns after it.
    """
    holds = edges(time, waves["smp"], vdd, rising=False)
    clocks = edges(time, waves["cmp_clk"], vdd, rising=True)
    if len(holds) != 1 or len(clocks) != 1:
        raise MeasureError(f"{len(holds)} holds and {len(clocks)} comparator clocks, expected one each")
    hold, clock = holds[0], clocks[0]
    if clock <= hold:
        raise MeasureError("the comparator clock comes before the hold")
    if time[-1] < clock + 45e-9:
        raise MeasureError("the run ends before the decision resolves")

    # Polarity of each half
    if np.interp(hold - 10e-9, time, waves["cal_pol"]) < vdd / 2:
        raise MeasureError("cal_pol is low at the end of the first half")
    if np.interp(clock - 10e-9, time, waves["cal_pol"]) > vdd / 2:
        raise MeasureError("cal_pol is high at the end of the second half")

    # Levels and the decision
    deviation = waves["vout"] - waves["vref"]
    first = window_mean(time, deviation, hold - 45e-9, hold - 5e-9)
    second = window_mean(time, deviation, clock - 45e-9, clock - 5e-9)
    output = np.interp(clock + 40e-9, time, waves["cmp_out"]) / vdd
    if 0.2 < output < 0.8:
        raise MeasureError(f"cmp_out at {output:.2f} of the supply did not resolve")
    return {"decision": int(output >= 0.8), "first_mv": first * 1e3, "second_mv": second * 1e3,
            "difference_mv": (second - first) * 1e3}


def verdict(transistors, model, band_mv=OFFSET_BAND_MV):
    """Agree, disagree, or within the comparator's offset when either difference is that small."""
    for side in (transistors, model):
        if side["decision"] not in (0, 1):
            raise MeasureError(f"decision {side['decision']} is not 0 or 1")
    if min(abs(transistors["difference_mv"]), abs(model["difference_mv"])) <= band_mv:
        return "within offset"
    return "agree" if transistors["decision"] == model["decision"] else "disagree"


def figures(text):
    """Figures printed as 'name = number' lines."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text,
                                  re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} reads {value}") from None
    return found


def analysis_seconds(text):
    """ngspice's total analysis time from its log."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError("the log has no analysis time")
    return float(found[-1])
