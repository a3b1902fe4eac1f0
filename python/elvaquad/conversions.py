"""Branch conversions, drawn against schematic."""

CODES = (0, 1, 127, 128, 255)
NETWORKS = ("pos", "neg")


class ConversionError(Exception):
    """A conversion that the deck did not print, or an unusable LSB."""


def errors(charges, lsb):
    """Error of each conversion in LSB against code x LSB, from the summing node's charge.

    charges maps (network, code) to the charge in C that the ammeter read over the frame. A
    positive branch pulls the summing node down, so its ammeter reads negative charge.
    """
    if not lsb > 0:
        raise ConversionError(f"LSB of {lsb} C is not a charge")
    result = {}
    for network in NETWORKS:
        sign = -1.0 if network == "pos" else 1.0
        for code in CODES:
            try:
                charge = charges[network, code]
            except KeyError:
                raise ConversionError(f"no charge for the {network} network at code {code}") from None
            result[network, code] = sign * charge / lsb - code
    return result


def worst_difference(drawn, schematic):
    """Largest difference between two sets of errors, and the (network, code) where it lies."""
    if set(drawn) != set(schematic) or not drawn:
        raise ConversionError("the drawn and schematic conversions are not the same codes")
    key = max(drawn, key=lambda item: abs(drawn[item] - schematic[item]))
    return abs(drawn[key] - schematic[key]), key


def worst_error(errors_by_conversion):
    """Largest error of a set, and the (network, code) where it lies."""
    if not errors_by_conversion:
        raise ConversionError("no conversions")
    key = max(errors_by_conversion, key=lambda item: abs(errors_by_conversion[item]))
    return abs(errors_by_conversion[key]), key
