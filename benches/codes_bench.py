"""Drawn branch conversions against the schematic's."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from elvaquad import conversions  # noqa: E402
from elvaquad.conversions import ConversionError  # noqa: E402
from elvaquad.runs import cpu_seconds, describe  # noqa: E402
from elvaquad.spice import SpiceError, run_deck  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "branch.spice")
SLOT_NS = 50
FRAME_SLOTS = 20
LEAD_SLOTS = 2
INPUT_STEP = 0.3
PHASE_LINES = "ps pt psoc peoc"
BRANCHES = {"drawn": "branch", "schematic": "branch_schematic"}


def schematic_copy(path=SCHEMATIC):
    """The schematic branch under another name, beside the drawn one that the netlist holds."""
    with open(path) as handle:
        text = handle.read()
    text, opened = re.subn(r"^\.subckt\s+branch\s", ".subckt branch_schematic ", text,
                           flags=re.IGNORECASE | re.MULTILINE)
    text, closed = re.subn(r"^\.ends\s+branch\s*$", ".ends branch_schematic", text,
                           flags=re.IGNORECASE | re.MULTILINE)
    if opened != 1 or closed != 1:
        raise SpiceError(f"{path} holds no single branch subcircuit")
    return text


def slot_requests(code):
    """soc, s, t, eoc and bit for each slot of one frame, LSB first as the controller sends them."""
    slots = []
    bit = 0
    for slot in range(FRAME_SLOTS):
        if slot % 2 == 1 and slot <= 15:
            bit = code >> (slot // 2) & 1
        slots.append({"soc": int(slot == 0), "s": int(slot % 2 == 1 and slot <= 15),
                      "t": int(slot % 2 == 0 and 0 < slot <= 16), "eoc": int(slot == 17),
                      "bit": bit})
    return slots


def request_lines():
    """Kit flops on the clock launch every request, each through a kit buffer."""
    slots = [{"soc": 0, "s": 0, "t": 0, "eoc": 0, "bit": 0}] * LEAD_SLOTS
    for code in conversions.CODES:
        slots += slot_requests(code)
    lines = []
    for name in ("soc", "s", "t", "eoc", "bit"):
        points, level = ["0 0"], 0
        for index, values in enumerate(slots):
            if values[name] != level:
                change = index * SLOT_NS - SLOT_NS / 2
                old, new = ("{vdd}" if v else "0" for v in (level, values[name]))
                points.append(f"{change:g}n {old} {change + 0.2:g}n {new}")
                level = values[name]
        body = "\n+ ".join(points)
        lines += [f"vd{name} d_{name} 0 pwl({body})",
                  f"xf{name} clk d_{name} 0 0 vdd vdd q_{name} sky130_fd_sc_hd__dfxtp_1",
                  f"xb{name} q_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]
    return lines, len(slots) * SLOT_NS


def deck():
    """Positive and negative copies of the drawn and the schematic branch on one phase generator."""
    requests, length = request_lines()
    lines = [
        "* Schematic branch",
        schematic_copy(),
        "* Supplies, reference and input through their source impedances",
        "vdd vdd 0 {vdd}",
        "vrefsrc vref_src 0 {vref}",
        "rref vref_src vref 50",
        f"vinsrc vin_src 0 {{vref+{INPUT_STEP}}}",
        "rin vin_src vin 100",
        "vcal vcal 0 0",
        "",
        "* 20 MHz clock with 200 ps edges through a kit buffer",
        "vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)",
        "xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "",
        "* Requests, set half a slot ahead of the edge that launches them",
    ]
    lines += requests
    lines += [
        "",
        "* Phase generator, loaded by three more branches, two offset trims and the core's wiring",
        f"xphases clk soc s t eoc {PHASE_LINES} vdd 0 phases",
    ]
    lines += [f"cload{line} {line} 0 130f" for line in PHASE_LINES.split()]
    lines += ["", "* Branches at trim code 8 into summing nodes held at vref, one ammeter each"]
    for kind, cell in BRANCHES.items():
        for network in conversions.NETWORKS:
            name = f"{kind}_{network}"
            pos, neg = ("vdd", "0") if network == "pos" else ("0", "vdd")
            lines += [f"vsum{name} sum{name} 0 {{vref}}",
                      f"x{name} vin sum{name} vref vcal {PHASE_LINES} bit {pos} {neg} 0 "
                      f"0 0 0 vdd vdd 0 {cell}"]
    lines += [
        "",
        "* Replica of C1a charged by 0.3 V to read this corner's capacitance",
        f"vcapsrc capsrc 0 pwl(0 0 {length:g}n 0 {length + 1:g}n 0.3)",
        "xcapref capsrc capbot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "vcapamp capbot 0 0",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(f'i(vsum{kind}_{network})' for kind in BRANCHES for network in conversions.NETWORKS)}"
        " i(vcapamp) v(vin) v(vref)",
        f"tran 0.1n {length + 80:g}n",
        f"meas tran qcap integ i(vcapamp) from={length - 1:g}n to={length + 80:g}n",
        "let c1a = abs(qcap) / 0.3",
        f"meas tran vin_s avg v(vin) from={LEAD_SLOTS * SLOT_NS:g}n to={length:g}n",
        f"meas tran vref_s avg v(vref) from={LEAD_SLOTS * SLOT_NS:g}n to={length:g}n",
        "let lsb_c = c1a * (vin_s - vref_s) / 256",
        "echo \"lsb_c = $&lsb_c\"",
    ]

    # Charge of each branch over each whole frame, so that the plates' coupling returns
    for index, code in enumerate(conversions.CODES):
        start = (LEAD_SLOTS + index * FRAME_SLOTS) * SLOT_NS
        for kind in BRANCHES:
            for network in conversions.NETWORKS:
                figure = f"q_{kind}_{network}_{code}"
                lines += [f"meas tran {figure} integ i(vsum{kind}_{network}) from={start:g}n "
                          f"to={start + FRAME_SLOTS * SLOT_NS:g}n",
                          f"echo \"{figure} = $&{figure}\""]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def charges(figures, kind):
    """Charge of each conversion of one branch kind, from the deck's figures."""
    result = {}
    for network in conversions.NETWORKS:
        for code in conversions.CODES:
            try:
                result[network, code] = figures[f"q_{kind}_{network}_{code}"]
            except KeyError:
                raise SpiceError(f"codes deck printed no charge for {kind} {network} {code}") from None
    return result


def main():
    print(f"codes bench at {describe()}", flush=True)
    figures = run_deck("codes", deck(), kit_cells=True)
    if "lsb_c" not in figures:
        raise SpiceError("codes deck printed no LSB")
    errors = {kind: conversions.errors(charges(figures, kind), figures["lsb_c"]) for kind in BRANCHES}

    # Each conversion, drawn beside schematic
    for network in conversions.NETWORKS:
        for code in conversions.CODES:
            drawn, schematic = errors["drawn"][network, code], errors["schematic"][network, code]
            print(f"{network} code {code:3d}: drawn {drawn:+9.3f} LSB, schematic {schematic:+9.3f} LSB",
                  flush=True)
            print(f"drawn_{network}{code}_error_lsb = {drawn:.4f}")
            print(f"schematic_{network}{code}_error_lsb = {schematic:.4f}")

    difference, (network, code) = conversions.worst_difference(errors["drawn"], errors["schematic"])
    print(f"worst difference at the {network} network, code {code}", flush=True)
    print(f"worst_difference_lsb = {difference:.4f}")
    for kind in BRANCHES:
        worst, _ = conversions.worst_error(errors[kind])
        print(f"{kind}_worst_error_lsb = {worst:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ConversionError) as error:
        print(f"codes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
