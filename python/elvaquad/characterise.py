"""Model parameters from block simulations at the run's corner."""

import json
import math
import os
import sys

from elvaquad import spice

BRANCHES = ("A", "C", "F1", "F2", "G", "H", "J")
SOURCES = {"A": "v1", "C": "vout", "F1": "v1", "F2": "vout", "G": "vin", "H": "vin", "J": "vin"}
TARGETS = {"A": 2, "C": 1, "F1": 1, "F2": 2, "G": 1, "H": 2, "J": 2}

SLOT = 50e-9
FRAME_SLOTS = 20
LEAD_SLOTS = 2
LEVELS = (0.0, 0.15, -0.15)
TRIM_CODE = 8

# Request edges as the controller's bridges give them, after each rising clock edge
REQUEST_DELAY = 0.26e-9
EDGE = 0.2e-9
TRTOL = 1

C1A_UNIT = 11.005
C1B_UNIT = 10.875
TRIM_UNITS = (1.07, 1.58, 2.3, 3.31)
ARRAY_UNIT = 22.21
ANALYSIS_HZ = 1e6
GAIN_HZ = 5e6


class CharacteriseError(Exception):
    """A characterisation that failed or gave a figure outside reason."""


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def pwl(changes, initial, high="{vdd}"):
    """PWL text of a logic line from its (time, level) changes, with the bridges' edges."""
    level = initial
    points = [("0", high if level else "0")]
    for time, new in changes:
        if bool(new) == bool(level):
            continue
        points.append((ns(time), high if level else "0"))
        points.append((ns(time + EDGE), high if new else "0"))
        level = new
    return "pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def frame_start(frame):
    return (LEAD_SLOTS + frame * FRAME_SLOTS) * SLOT


def slot_time(frame, slot):
    return frame_start(frame) + slot * SLOT + REQUEST_DELAY


def request_changes(frames):
    """Phase requests, bits and integrator resets of the controller, slot by slot."""
    lines = {name: [] for name in ("soc", "s", "t", "eoc", "rst")}
    for frame in range(frames):
        for slot in range(FRAME_SLOTS):
            time = slot_time(frame, slot)
            lines["soc"].append((time, slot == 0))
            lines["s"].append((time, slot % 2 == 1 and slot <= 15))
            lines["t"].append((time, slot % 2 == 0 and 0 < slot <= 16))
            lines["eoc"].append((time, slot == 17))
            lines["rst"].append((time, slot == 19))
    return lines


def bit_changes(code, frames):
    """A branch's bit line, LSB first, one bit a S slot and held until the next."""
    changes = []
    for frame in range(frames):
        for slot in range(1, 16, 2):
            changes.append((slot_time(frame, slot), (code >> (slot // 2)) & 1))
    return changes


def level_source(name, node, frames, reference="vref_src"):
    """A source that holds each frame's level from vref, changed in the previous frame's slot 18."""
    points = [f"0 {LEVELS[0]}"]
    for frame in range(1, frames):
        time = frame_start(frame) - 2 * SLOT + 10e-9
        points.append(f"{ns(time)} {LEVELS[frame - 1]} {ns(time + 2e-9)} {LEVELS[frame]}")
    return f"{name} {node} {reference} pwl({' '.join(points)})"


def active(programme):
    return [name for name in BRANCHES if programme["codes"][name] > 0]


def branch_lines(programme):
    """pos and neg levels of each branch, as the controller drives them."""
    levels = {}
    for name in BRANCHES:
        on = programme["codes"][name] > 0
        negative = bool(programme["signs"][name])
        levels[name] = ("vdd" if on and not negative else "0", "vdd" if on and negative else "0")
    return levels


def trim_ports(code=TRIM_CODE):
    return " ".join("vdd" if (code >> k) & 1 else "0" for k in range(4))


def array_ports(code):
    return " ".join("vdd" if (code >> k) & 1 else "0" for k in range(3))


PHASE_LINES = ("ps", "pt", "psoc", "peoc")


def conversion_deck(programme, loads):
    """Three frames of every active branch in the circuit's surroundings, one level a frame.

    The integrators are the circuit's own, reset in slot 19 of each frame, clear of the EOC
    switches' release at the start of slot 18. An ammeter between each branch and its summing
    node reads the branch's own charge over the whole frame, because the plates also couple charge
    into it through the EOC switches while they are off. Idle branches and the offset trims at code zero
    load the phase lines and summing nodes with their measured port capacitances, which halves
    the run.
    """
    frames = len(LEVELS)
    stop = frame_start(frames) + 1e-9
    requests = request_changes(frames)
    lines = branch_lines(programme)
    idle = [name for name in BRANCHES if programme["codes"][name] == 0]
    body = [
        "* Supplies, reference through its source impedance, decoupling as in the core",
        "vdd vdd 0 {vdd}",
        "vrefsrc vref_src 0 {vref}",
        "rref vref_src vref 20",
        "xcdec vref 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85",
        "vcal vcal 0 0",
        "",
        "* Clock through the bench's and the core's buffers, controller lines through the core's",
        "vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)",
        "xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "xbclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2",
    ]
    body += [
        "* The controller's lines change after the bench's buffered clock, so they pass one",
        "* buffer more than their timing from the clock source, to keep the race of R8 as it is.",
    ]
    for name in ("soc", "s", "t", "eoc"):
        body.append(f"v{name} {name}_src 0 {pwl(requests[name], False)}")
        body.append(f"xd{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        body.append(f"xb{name} {name} 0 0 vdd vdd {name}_b sky130_fd_sc_hd__buf_2")
    body.append(f"vrst rst_src 0 {pwl(requests['rst'], True)}")
    for index in (1, 2):
        body.append(f"xbrst{index} rst_src 0 0 vdd vdd rst{index}_b sky130_fd_sc_hd__buf_2")
        body.append(f"xirst{index} rst{index}_b 0 0 vdd vdd rst{index}_n sky130_fd_sc_hd__inv_2")
    for index, name in enumerate(BRANCHES):
        if name in idle:
            continue
        code = programme["codes"][name]
        body.append(f"vbit{index} bit{index}_src 0 {pwl(bit_changes(code, frames), False)}")
        body.append(f"xdbit{index} bit{index}_src 0 0 vdd vdd bit{index} sky130_fd_sc_hd__buf_2")
        body.append(f"xbbit{index} bit{index} 0 0 vdd vdd bit{index}_b sky130_fd_sc_hd__buf_2")
        body.append(f"cw_bit{index} bit{index}_b 0 15f")
    body += [
        "",
        "* Bias and phases",
        "xbias vdd 0 ib_ota1 ib_ota2 ib_cmp bias",
        "vibc ib_cmp vdd 0",
        "xphases clk_b soc_b s_b t_b eoc_b ps pt psoc peoc vdd 0 phases",
        "",
        "* Integrators, their outputs kept off the branch inputs",
        "xota1 vdd 0 vref sum1 out1 ib_ota1 ota",
        f"xarrd sum1 out1 {array_ports(programme['kd'])} rst1_b rst1_n vdd 0 intcap",
        "xota2 vdd 0 vref sum2 out2 ib_ota2 ota",
        f"xarrb sum2 out2 {array_ports(programme['kb'])} rst2_b rst2_n vdd 0 intcap",
        f"xicap vin sum2 vref {'vdd' if programme['hold_i'] else '0'} vdd 0 icap",
        "",
        "* Idle branches and offset trims as their measured port loads",
    ]
    for line in PHASE_LINES:
        farads = len(idle) * loads[f"branch_{line}"] + 2 * loads[f"trim_{line}"]
        body.append(f"cl_{line} {line} 0 {farads:.4e}")
    for index in (1, 2):
        count = sum(1 for name in idle if TARGETS[name] == index)
        farads = count * loads["branch_vsum"] + loads["trim_vsum"]
        body.append(f"cl_sum{index} sum{index} 0 {farads:.4e}")
    body += [
        "",
        "* Branch inputs: vin through the bench's 1 kOhm, v1 and vout through 300 Ohm",
        "* 300 Ohm gives the fixed charges of an OTA in hold within 0.1 fC at tt, at two thirds",
        "* of the CPU time (design notes).",
        level_source("vinsrc", "vin_src", frames),
        "rin vin_src vin 1k",
        level_source("vlev1", "lev1", frames),
        "rlev1 lev1 v1 300",
        level_source("vlev2", "lev2", frames),
        "rlev2 lev2 vout 300",
    ]
    body += ["", "* Active branches, each through its own ammeter"]
    for index, name in enumerate(BRANCHES):
        if name in idle:
            continue
        pos, neg = lines[name]
        body.append(f"vam_{name} sum{TARGETS[name]} bsum_{name} 0")
        body.append(f"xbr_{name} {SOURCES[name]} bsum_{name} vref vcal ps pt psoc peoc bit{index}_b "
                    f"{pos} {neg} 0 {trim_ports()} vdd 0 branch")
    body += [
        "",
        "* Estimated wire loads, as in the core",
        "cw_sum1 sum1 0 40f", "cw_sum2 sum2 0 40f", "cw_v1 v1 0 60f", "cw_vout vout 0 60f",
        "cw_out1 out1 0 60f", "cw_out2 out2 0 60f", "cw_vin vin 0 40f", "cw_vcal vcal 0 60f",
        "cw_ps ps 0 80f", "cw_pt pt 0 80f", "cw_psoc psoc 0 80f", "cw_peoc peoc 0 80f",
        "cw_ib1 ib_ota1 0 20f", "cw_ib2 ib_ota2 0 20f",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* The whole circuit runs at trtol 1, which ngspice sets for its XSPICE controller. At the",
        "* default of 7 the fixed charges here moved by up to 4 fC a branch at ff_hot (design notes).",
        f"option trtol={TRTOL}",
        "save " + " ".join([f"i(vam_{name})" for name in active(programme)]
                          + ["v(vref)", "v(sum1)", "v(sum2)", "v(vin)", "v(v1)", "v(vout)"]),
        f"tran 1n {ns(stop)} 0 10n",
    ]
    for frame in range(frames):
        start = frame_start(frame)
        eoc = start + 17 * SLOT
        window = f"from={ns(start + SLOT)} to={ns(start + 16 * SLOT)}"
        body.append(f"meas tran vref_{frame} avg v(vref) {window}")
        for node in ("vin", "v1", "vout"):
            body.append(f"meas tran {node}_{frame} avg v({node}) {window}")
            body.append(f"let dv_{node}_{frame} = {node}_{frame} - vref_{frame}")
            body.append(f"echo \"dv_{node}_{frame} = $&dv_{node}_{frame}\"")
        for index in (1, 2):
            body.append(f"meas tran sum{index}_{frame} find v(sum{index}) at={ns(eoc + SLOT - 1e-9)}")
            body.append(f"let vsum{index}_{frame} = sum{index}_{frame} - vref_{frame}")
            body.append(f"echo \"vsum{index}_{frame} = $&vsum{index}_{frame}\"")
        for name in active(programme):
            body.append(f"meas tran q_{name}_{frame} integ i(vam_{name}) "
                        f"from={ns(start)} to={ns(frame_start(frame + 1))}")
            body.append(f"echo \"q_{name}_{frame} = $&q_{name}_{frame}\"")
    body += ["rusage time", ".endc"]
    return "\n".join(body) + "\n"


# Supplies, reference and static levels of the OTA and capacitance decks
SUPPLIES = [
    "* Supplies and reference",
    "vdd vdd 0 {vdd}",
    "vref vref 0 {vref}",
    "vhi hi 0 {vdd}",
    "vlo lo 0 0",
    "vcal vcal 0 0",
    "",
]


def ota_deck():
    """The OTA in integrator 2 as the ota bench loads it: offset, gain, gm and output range."""
    body = SUPPLIES + [
        "* Integrator 2 at B = 1 pF, reset open, loop closed at dc only",
        "xbias vdd 0 ib1 ib2 ibc bias",
        "vinp inp 0 dc {vref} ac 1",
        "xdut vdd 0 inp sum out ib2 ota",
        "xarray sum out lo lo lo lo hi vdd 0 intcap",
        "vshift out fb dc 0",
        "lfb fb sum 1e12",
        "xbrc out vref vref vcal hi lo lo lo hi lo hi lo lo lo lo hi vdd 0 branch",
        "xbrf2 out sum vref vcal hi lo lo lo hi lo hi lo lo lo lo hi vdd 0 branch",
        "xcmp vdd 0 out vref hi lo lo hi cmpout ibc comparator",
        "cwout out 0 60f",
        "cwsum sum 0 40f",
        "",
        "* Transconductance copy, first stage held at ac ground by its flattened node name",
        "vgin gin 0 dc {vref} ac 0",
        "xgm vdd 0 gin vref gout ib1 ota",
        "vgout gout vref dc 0",
        "vfirst xgm.first gfirst dc 0",
        "cfirst gfirst 0 1",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Offset in unity feedback",
        "op",
        "let ota_offset = v(sum) - v(inp)",
        "echo \"ota_offset = $&ota_offset\"",
        "",
        "* Open-loop gain at the operating outputs",
    ]
    for name, shift in (("mid", 0.0), ("high", 0.15), ("low", -0.15)):
        body += [
            f"alter vshift dc = {shift}",
            "op",
            "ac lin 1 10 10",
            f"let gain_{name} = abs(v(out)/(v(inp) - v(sum)))",
            f"echo \"gain_{name} = $&gain_{name}\"",
        ]
    body += [
        "",
        "* Gain's fall at 5 MHz, which gives gm over Cc",
        f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
        "let gain_fast = abs(v(out)/(v(inp) - v(sum)))",
        "echo \"gain_fast = $&gain_fast\"",
        "",
        "* First-stage transconductance",
        "alter vinp acmag = 0",
        "alter vgin acmag = 1",
        "ac lin 1 10 10",
        "let ota_gm = abs(i(vfirst))",
        "echo \"ota_gm = $&ota_gm\"",
        "",
        "* Output range, the loop asked for more than it can give",
        "alter vshift dc = 1.5",
        "op",
        "let out_high = v(out) - v(inp)",
        "echo \"out_high = $&out_high\"",
        "alter vshift dc = -1.5",
        "op",
        "let out_low = v(out) - v(inp)",
        "echo \"out_low = $&out_low\"",
        "rusage time",
        ".endc",
    ]
    return "\n".join(body) + "\n"


def capacitance_deck(programme):
    """Capacitances at 1 MHz: branch and array capacitors, summing-node loads, port loads."""
    body = SUPPLIES + [
        "* Arrays at codes 0, 1, 2 and 4, charge read on the top plate",
    ]
    for code in (0, 1, 2, 4):
        body += [
            f"varr{code} at{code} 0 dc {{vref}}",
            f"xarr{code} at{code} ab{code} {array_ports(code)} lo hi vdd 0 intcap",
            f"vab{code} ab{code} 0 dc {{vref}} ac 1",
        ]
    body += ["", "* Arrays at the programme's codes, top plate driven, bottom at ac ground"]
    for index, code in ((1, programme["kd"]), (2, programme["kb"])):
        body += [
            f"vtop{index} top{index} 0 dc {{vref}} ac 1",
            f"xtop{index} top{index} bt{index} {array_ports(code)} lo hi vdd 0 intcap",
            f"vbt{index} bt{index} 0 dc {{vref}}",
        ]
    body += [
        "",
        "* OTA input with its output held",
        "xbias vdd 0 ib1 ib2 ibc bias",
        "vinn inn 0 dc {vref} ac 1",
        "voo oo 0 dc {vref}",
        "xota vdd 0 vref inn oo ib1 ota",
        "",
        "* I capacitor connected, and held for its summing-node load",
        "vci ci_in 0 dc {vref} ac 1",
        "vcisum ci_sum 0 dc {vref}",
        "xicapm ci_in ci_sum vref lo vdd 0 icap",
        "vih ih 0 dc {vref} ac 1",
        "xicaph vref ih vref hi vdd 0 icap",
        "",
        "* Idle branch and offset trim at code zero, one port driven in each copy",
    ]
    for port in ("vsum",) + PHASE_LINES:
        nodes = {name: "lo" for name in PHASE_LINES}
        nodes["vsum"] = "vref"
        nodes[port] = f"bp_{port}"
        level = "{vref}" if port == "vsum" else "0"
        body.append(f"vbp_{port} bp_{port} 0 dc {level} ac 1")
        body.append(f"xbp_{port} vref {nodes['vsum']} vref vcal {nodes['ps']} {nodes['pt']} "
                    f"{nodes['psoc']} {nodes['peoc']} lo lo lo lo {trim_ports()} vdd 0 branch")
        nodes[port] = f"tp_{port}"
        body.append(f"vtp_{port} tp_{port} 0 dc {level} ac 1")
        body.append(f"xtp_{port} {nodes['vsum']} vref {nodes['psoc']} {nodes['ps']} {nodes['pt']} "
                    f"{nodes['peoc']} lo lo lo lo lo lo lo lo vdd 0 offset_trim")
    body += ["", "* Replicas of C1a, C1b and the trim units", "vrep rep 0 dc 0 ac 1"]
    for unit in range(4):
        body.append(f"xca{unit} rep ca_b sky130_fd_pr__cap_mim_m3_1 w={C1A_UNIT} l={C1A_UNIT}")
        body.append(f"xcb{unit} rep cb_b sky130_fd_pr__cap_mim_m3_1 w={C1B_UNIT} l={C1B_UNIT}")
    body += ["vca ca_b 0 0", "vcb cb_b 0 0"]
    for bit, size in enumerate(TRIM_UNITS):
        body.append(f"xtrim{bit} rep tr{bit}_b sky130_fd_pr__cap_mim_m3_1 w={size} l={size}")
        body.append(f"vtr{bit} tr{bit}_b 0 0")
    readings = [f"array{code}:varr{code}" for code in (0, 1, 2, 4)]
    readings += ["top1:vtop1", "top2:vtop2", "ota_input:vinn", "ci:vcisum", "icap_vsum:vih"]
    readings += [f"branch_{port}:vbp_{port}" for port in ("vsum",) + PHASE_LINES]
    readings += [f"trim_{port}:vtp_{port}" for port in ("vsum",) + PHASE_LINES]
    readings += [f"cap_{name}:v{name}" for name in ("ca", "cb", "tr0", "tr1", "tr2", "tr3")]
    body += ["", ".control", "set num_threads=1", "op", f"ac lin 1 {ANALYSIS_HZ:g} {ANALYSIS_HZ:g}"]
    for reading in readings:
        name, source = reading.split(":")
        body.append(f"let {name} = abs(imag(i({source}))) / {2 * math.pi * ANALYSIS_HZ:.6e}")
        body.append(f"echo \"{name} = $&{name}\"")
    body += ["rusage time", ".endc"]
    return "\n".join(body) + "\n"


def converted(code, volts, ca, cb, negative, pa1=0.0, pa2=0.0, pb1=0.0, keep=0.0):
    """C1b's voltage after one conversion, by the model's own capacitor equations."""
    va = vb = 0.0
    for n in range(8):
        bit = (code >> n) & 1
        sample = volts if bit else 0.0
        if not negative:
            va = sample if bit else va * keep
            share = ((ca + pa1) * va + (cb + pb1) * vb) / (ca + pa1 + cb + pb1)
            va = vb = share
        else:
            node = (ca * (sample - va) + (cb + pb1) * vb) / (ca + cb + pa2 + pb1)
            va = sample - node
            vb = node
            va *= keep
    return vb


def trimmed(caps, code):
    return caps["cb"] + sum(caps[f"tr{k}"] for k in range(4) if (code >> k) & 1)


def check(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacteriseError(f"{deck}: no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise CharacteriseError(f"{deck}: {', '.join(bad)} not finite")


def fit_branch(name, programme, conversions, ca, cb):
    """Gain and fixed charge of one branch at each input sign, against the model's equations.

    Each frame's charge less what C1b takes from the summing node's own voltage is what the
    model calls gain times C1b times its voltage, plus the fixed charge. The frame at vref gives
    the fixed charge, the other two the gain at each sign.
    """
    code = programme["codes"][name]
    negative = bool(programme["signs"][name])
    direction = -1.0 if negative else 1.0
    net = []
    for frame in range(len(LEVELS)):
        charge = conversions[f"q_{name}_{frame}"]
        summing = conversions[f"vsum{TARGETS[name]}_{frame}"]
        volts = conversions[f"dv_{SOURCES[name]}_{frame}"]
        net.append((charge - cb * summing, volts))
    fixed = net[0][0] - direction * cb * converted(code, net[0][1], ca, cb, negative)
    gains = [1.0, 1.0]
    for frame in (1, 2):
        charge, volts = net[frame]
        held = converted(code, volts, ca, cb, negative)
        if abs(held) < 1e-6:
            raise CharacteriseError(f"{name}: frame {frame} converted no signal ({volts:+.4f} V)")
        sign = 1 if held < 0 else 0
        gains[sign] = direction * (charge - fixed) / (cb * held)
    # A gain of the wrong sign or far from 1 is a misread network, not a corner
    if not all(0.25 < gain < 4 for gain in gains):
        raise CharacteriseError(f"{name}: gains {gains} are out of reason")
    return gains, fixed


CAPACITANCES = (["array0", "array1", "array2", "array4", "top1", "top2", "ota_input", "ci",
                 "icap_vsum"]
                + [f"{cell}_{port}" for cell in ("branch", "trim") for port in ("vsum",) + PHASE_LINES]
                + [f"cap_{name}" for name in ("ca", "cb", "tr0", "tr1", "tr2", "tr3")])
OTA_FIGURES = ["ota_offset", "gain_mid", "gain_high", "gain_low", "gain_fast", "ota_gm",
               "out_high", "out_low"]
SUM_WIRE = 40e-15


def array_capacitance(units, code):
    return units[0] + sum(units[k + 1] for k in range(3) if (code >> k) & 1)


def summing_capacitance(programme, blocks, units, integrator):
    """Everything on a summing node but its array and the C1b that dump into it."""
    index = integrator + 1
    branches = sum(1 for name in BRANCHES if TARGETS[name] == index)
    farads = blocks["ota_input"] + blocks[f"top{index}"] - array_capacitance(
        units, programme["kd" if integrator == 0 else "kb"])
    farads += branches * blocks["branch_vsum"] + blocks["trim_vsum"] + SUM_WIRE
    if index == 2:
        farads += blocks["icap_vsum"]
    return farads


def parameters(programme, ota, blocks, conversions, vdd, vref):
    """Model parameters, a mapping of (name, i, j) to value."""
    check(ota, OTA_FIGURES, "ota")
    check(blocks, CAPACITANCES, "capacitances")
    params = {("vref", 0, 0): vref, ("vdd", 0, 0): vdd,
              ("vcal_high", 0, 0): (vdd - vref) / 3, ("vcal_low", 0, 0): -vref / 3}
    caps = {name: blocks[f"cap_{name}"] for name in ("ca", "cb", "tr0", "tr1", "tr2", "tr3")}
    ca = caps["ca"]
    cb = trimmed(caps, TRIM_CODE)
    if not 0.8e-12 < ca < 1.25e-12 or abs(cb / ca - 1) > 0.05:
        raise CharacteriseError(f"C1a {ca:.4e} F and C1b {cb:.4e} F are out of reason")
    for index in range(len(BRANCHES)):
        params[("ca", index, 0)] = ca
        for code in range(16):
            params[("cbt", index, code)] = trimmed(caps, code)

    # Integrators
    units = [blocks["array0"]] + [blocks[f"array{1 << k}"] - blocks["array0"] for k in range(3)]
    if not all(0.5e-12 * 2 ** k < unit < 1.5e-12 * 2 ** k for k, unit in enumerate(units)):
        raise CharacteriseError(f"array units {units} are out of reason")
    gain = min(ota["gain_mid"], ota["gain_high"], ota["gain_low"])
    cc = ota["ota_gm"] / (2 * math.pi * GAIN_HZ * ota["gain_fast"])
    for integrator in (0, 1):
        for k, unit in enumerate(units):
            params[("array_unit", integrator, k)] = unit
        sum_cap = summing_capacitance(programme, blocks, units, integrator)
        if not 0 < sum_cap < 5e-12:
            raise CharacteriseError(f"summing node {integrator + 1} reads {sum_cap:.3e} F")
        params[("sum_cap", integrator, 0)] = sum_cap
        params[("ota_gain", integrator, 0)] = gain
        params[("ota_offset", integrator, 0)] = ota["ota_offset"]
        params[("ota_gm", integrator, 0)] = ota["ota_gm"]
        params[("ota_cc", integrator, 0)] = cc
        params[("out_high", integrator, 0)] = ota["out_high"]
        params[("out_low", integrator, 0)] = ota["out_low"]
    params[("ci", 0, 0)] = blocks["ci"]

    # Branches at their programmed codes
    for index, name in enumerate(BRANCHES):
        if programme["codes"][name] == 0:
            continue
        gains, fixed = fit_branch(name, programme, conversions, ca, cb)
        network = "neg" if programme["signs"][name] else "pos"
        for sign in (0, 1):
            params[(f"gain_{network}", index, sign)] = gains[sign]
            params[(f"charge_{network}", index, sign)] = fixed
    return params


def characterise(programme):
    """Simulate the blocks at the run's corner and return the model's parameters.

    Also returns every figure that the decks printed, by deck.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    ota = spice.run_deck("model_ota", ota_deck())
    blocks = spice.run_deck("model_capacitances", capacitance_deck(programme))
    check(blocks, CAPACITANCES, "capacitances")
    conversions = spice.run_deck("model_conversions", conversion_deck(programme, blocks),
                                 kit_cells=True)
    names = [f"{kind}_{frame}" for frame in range(len(LEVELS))
             for kind in ("dv_vin", "dv_v1", "dv_vout", "vsum1", "vsum2")]
    names += [f"q_{name}_{frame}" for name in active(programme) for frame in range(len(LEVELS))]
    check(conversions, names, "conversions")
    params = parameters(programme, ota, blocks, conversions, vdd, vref)
    return params, {"ota": ota, "capacitances": blocks, "conversions": conversions}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join("build", "step_program.json")
    try:
        with open(path) as handle:
            programme = json.load(handle)
        params, _ = characterise(programme)
    except (OSError, ValueError, KeyError, spice.SpiceError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(params.items()):
        print(f"{name[0]}_{name[1]}_{name[2]} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
