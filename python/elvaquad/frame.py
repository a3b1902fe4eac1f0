"""Frame equations of the Elvaquad biquad."""

import numpy as np

BRANCHES = ("A", "C", "F1", "F2", "G", "H", "J")
CODE_FULL_SCALE = 256
BRANCH_PF = 1.0
I_PF = 1.0


def array_pf(k):
    """Integrating array capacitance in pF for array code k."""
    return 1.0 + 2.0 * k


def coefficients(codes, signs, kd, kb, hold_i):
    """Signed frame coefficients from branch codes and signs (True means negative).

    The damping branches F1 and F2 enter as f1 and f2 whatever their sign bit,
    because they are always programmed negative.
    """
    d_pf = array_pf(kd)
    b_pf = array_pf(kb)
    value = {}
    for name in BRANCHES:
        sign = -1.0 if signs[name] else 1.0
        divider = d_pf if name in ("C", "F1", "G") else b_pf
        value[name] = sign * codes[name] / CODE_FULL_SCALE * BRANCH_PF / divider
    return {
        "a": value["A"],
        "c": value["C"],
        "f1": -value["F1"],
        "f2": -value["F2"],
        "g": value["G"],
        "hj": value["H"] + value["J"],
        "i": 0.0 if hold_i else I_PF / b_pf,
    }


def transfer(k):
    """Numerator and denominator in powers of z^-1 for coefficients k."""
    f1, f2, i, hj = k["f1"], k["f2"], k["i"], k["hj"]
    den = np.array([1.0, -(2.0 - f1 - f2), (1.0 - f1) * (1.0 - f2) - k["a"] * k["c"]])
    num = np.array([
        -i,
        hj + i * (2.0 - f1),
        k["a"] * k["g"] - (1.0 - f1) * (hj + i),
    ])
    return num, den


def poles_to_f0_q(den, fs):
    """Natural frequency and Q of the continuous poles that map to the roots of den."""
    roots = np.roots(den).astype(complex)
    s = np.log(roots) * fs
    w0_squared = (s[0] * s[1]).real
    damping = -(s[0] + s[1]).real
    if w0_squared <= 0 or damping <= 0:
        raise ValueError("poles are unstable or not a resonant pair")
    w0 = np.sqrt(w0_squared)
    return w0 / (2 * np.pi), w0 / damping
