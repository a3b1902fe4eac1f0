#!/usr/bin/env python3
"""Reduce an extracted netlist for the whole-circuit benches."""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GROUND = "vss"
COUPLING_MIN = 0.2e-15


class NetlistError(Exception):
    pass


def join_continuations(lines):
    """Return the netlist with every '+' line appended to the line above."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("the netlist begins with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def read_params(fields, line):
    params = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"cannot read parameter '{field}' in: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter '{field}' is not a number in: {line}")
    return params


def parse_mos(line):
    """Return name, nets, model and parameters of a MOSFET line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.match(fields[5]):
        return None
    params = read_params(fields[6:], line)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    if "m" in params and params["m"] != 1:
        raise NetlistError(f"a multiplier is not merged: {line}")
    return fields[0], fields[1:5], fields[5], params


def parse_capacitor(line):
    """Return the two nets and the value of a plain capacitor line, or None."""
    if not line[:1].upper() == "C":
        return None
    fields = line.split()
    if len(fields) != 4:
        raise NetlistError(f"cannot read capacitor: {line}")
    try:
        value = float(fields[3])
    except ValueError:
        raise NetlistError(f"capacitor value is not a number: {line}")
    return fields[1], fields[2], value


def shorted_capacitor(line):
    """True for a kit capacitor whose two plates are one net, such as a dummy unit."""
    fields = line.split()
    return (len(fields) >= 4 and fields[0].upper().startswith("X")
            and "cap_mim" in fields[3] and fields[1] == fields[2])


def merge_fingers(lines):
    """Merge fingers that share gate, bulk, model, length, finger width and the drain/source pair.

    A finger may be drawn either way round, so the junction areas and
    perimeters are summed on the net that each terminal touches.
    """
    out = []
    groups = OrderedDict()
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        fingers = params.get("nf", 1)
        pair = tuple(sorted((drain, source)))
        key = (model, gate, bulk, pair, round(params["l"], 6), round(params["w"] / fingers, 6))
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "nf": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["w"] += params["w"]
        group["nf"] += int(fingers)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + params[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + params[perimeter]

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, (drain, source), length, _ = item
        group = groups[item]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"ad={area_d:.6g} pd={perimeter_d:.6g} as={area_s:.6g} ps={perimeter_s:.6g} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}"
        )
    return merged, sum(group["nf"] for group in groups.values()), len(groups)


def lump_capacitors(lines, coupling_min, keep=()):
    """Take coupling capacitors under coupling_min to ground at both ends, one capacitor a net.

    Every net keeps its total capacitance. Each capacitor element costs about
    as much as a small device in every Newton iteration of the whole circuit.
    Couplings that touch a net in keep stay whatever their size.
    """
    out, ground = [], OrderedDict()
    couplings = 0
    for line in lines:
        if shorted_capacitor(line):
            continue
        capacitor = parse_capacitor(line)
        if capacitor is None:
            out.append(line)
            continue
        first, second, value = capacitor
        if GROUND not in (first, second) and (value >= coupling_min or first in keep or second in keep):
            out.append(line)
            couplings += 1
            continue
        for net in (first, second):
            if net != GROUND:
                ground[net] = ground.get(net, 0.0) + value
    ends = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    lumped = [f"Cg{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(ground.items())]
    return out[:ends[0]] + lumped + out[ends[0]:], couplings, len(lumped)


def reduce(lines, coupling_min=COUPLING_MIN, keep=()):
    lines = join_continuations(lines)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no subcircuit")
    merged, fingers, devices = merge_fingers(lines)
    reduced, couplings, grounded = lump_capacitors(merged, coupling_min, keep)
    return reduced, {"fingers": fingers, "devices": devices, "couplings": couplings, "grounded": grounded}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    parser.add_argument("--coupling-min", type=float, default=COUPLING_MIN,
                        help="smallest coupling capacitance kept between two nets, in F")
    parser.add_argument("--keep", default="",
                        help="comma-separated nets whose couplings all stay, such as charge-holding plates")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            keep = [net for net in args.keep.split(",") if net]
            reduced, counts = reduce(handle.readlines(), args.coupling_min, keep)
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    with open(args.reduced, "w") as handle:
        handle.write("* Written by layout/reduce_extracted.py from " + args.extracted + "\n")
        handle.write("\n".join(reduced) + "\n")
    print(f"reduce_extracted: {args.extracted}: {counts['fingers']} fingers into {counts['devices']} devices, "
          f"{counts['couplings']} coupling and {counts['grounded']} ground capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
