"""DNL and INL of an 8-bit branch from its bit weights, and the trim code that minimises it."""

import numpy as np

BITS = 8
CODES = 1 << BITS
TRIM_CODES = 16


class WeightError(Exception):
    """Weights that cannot give a transfer."""


def transfer(weights, zero=0.0):
    """Output at every code from the weights of bits 0 to 7 and the output at code 0."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)):
        raise WeightError(f"need {BITS} finite weights, got {weights!r}")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return zero + bits @ weights


def step(levels):
    """Mean step of a transfer; a negative network's transfer falls, and a flat one fails."""
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not abs(lsb) > 0 or not np.isfinite(lsb):
        raise WeightError("the transfer has no span from code 0 to code 255")
    return lsb


def dnl_levels(levels):
    """DNL of each of the 255 code steps of a transfer, in LSB of its end-point line."""
    levels = check_levels(levels)
    return np.diff(levels) / step(levels) - 1.0


def inl_levels(levels):
    """INL of each code of a transfer against its end-point line, in LSB."""
    levels = check_levels(levels)
    return (levels - levels[0]) / step(levels) - np.arange(CODES)


def check_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise WeightError(f"need {CODES} finite levels")
    return levels


def dnl(weights):
    """DNL of each of the 255 code steps from the bit weights, in LSB of the end-point line."""
    return dnl_levels(transfer(weights))


def inl(weights):
    """INL of each code from the bit weights, against the end-point line, in LSB."""
    return inl_levels(transfer(weights))


def worst(values):
    """Largest magnitude of a set of figures, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WeightError("no finite figure to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def best_codes(worst_dnl):
    """Trim codes whose worst |DNL| is the least, from a sweep over all 16 codes."""
    magnitude = np.abs(np.asarray(worst_dnl, dtype=float))
    if magnitude.shape != (TRIM_CODES,) or not np.all(np.isfinite(magnitude)):
        raise WeightError(f"need a finite DNL at each of {TRIM_CODES} trim codes")
    return [int(code) for code in np.flatnonzero(magnitude == magnitude.min())]


def trim_error(code, worst_dnl):
    """Distance in codes from a trim code to the nearest code that minimises the DNL."""
    if not 0 <= code < TRIM_CODES:
        raise WeightError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return min(abs(code - best) for best in best_codes(worst_dnl))


def read_rows(path):
    """Rows of a model sweep file, 'branch network trim code output', by their first four fields."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WeightError(f"cannot read {path}: {error}") from None
    if rows.shape[0] == 0 or rows.shape[1] != 5:
        raise WeightError(f"{path} holds no sweep")
    return {(int(b), int(n), int(t), int(c)): value for b, n, t, c, value in rows}


def read_transfer(path):
    """Output at every code from a model sweep of all codes, by (branch, network, trim)."""
    outputs = read_rows(path)
    levels = {}
    for key in {key[:3] for key in outputs}:
        try:
            levels[key] = np.array([outputs[key + (code,)] for code in range(CODES)])
        except KeyError:
            raise WeightError(f"{path} misses a code of branch {key[0]}, trim {key[2]}") from None
    return levels


def read_sweep(path):
    """Bit weights from a model sweep file of 'branch network trim code output' lines.

    Returns a mapping of (branch, network, trim) to the weights of bits 0 to 7, each the output
    at that bit alone less the output at code 0.
    """
    outputs = read_rows(path)
    weights = {}
    for branch, network, trim in {key[:3] for key in outputs}:
        try:
            zero = outputs[branch, network, trim, 0]
            weights[branch, network, trim] = np.array(
                [outputs[branch, network, trim, 1 << bit] - zero for bit in range(BITS)])
        except KeyError:
            raise WeightError(f"{path} misses a code of branch {branch}, trim {trim}") from None
    return weights


def sweep_dnl(weights, branch):
    """Worst DNL of a branch at each trim code, the worse of its two networks."""
    table = []
    for trim in range(TRIM_CODES):
        figures = []
        for network in (0, 1):
            if (branch, network, trim) not in weights:
                raise WeightError(f"no weights for branch {branch}, network {network}, trim {trim}")
            figures.append(worst(dnl(weights[branch, network, trim])))
        table.append(worst(figures))
    return np.array(table)
