"""ngspice runs of characterisation decks inside a signoff run."""

import os
import re
import subprocess

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class SpiceError(Exception):
    """A characterisation run that failed or printed no figure."""


def run_environment():
    """Run folder, header and netlist that signoff gives a command bench or post script.

    A deck's post script is given a header file that signoff does not write, so the header is
    then taken from the deck's own run.sp, up to the line that includes the netlist.
    """
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist")}
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set; run under signoff") from None
    if not os.path.exists(env["header"]):
        env["header"] = header_from_deck(env["dir"], env["netlist"])
    return env


def header_from_deck(folder, netlist):
    """Write the corner's header from the lines of run.sp ahead of the netlist's include."""
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise SpiceError(f"no header file and no {deck} to take one from") from None
    name = os.path.basename(netlist)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and (
                os.path.basename(fields[1]) == name):
            break
    else:
        raise SpiceError(f"{deck} does not include {name}")
    header = lines[:index]
    if not any(line.lower().startswith(".temp") for line in header):
        raise SpiceError(f"{deck} holds no corner header ahead of {name}")
    path = os.path.join(folder, "model_header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return path


def defines(path, cell):
    """Whether a netlist holds a subcircuit of that name."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    with open(path) as handle:
        return bool(pattern.search(handle.read()))


def run_deck(name, body, kit_cells=False, timeout=900):
    """Run one deck in the signoff run folder and return the figures it echoes as name = value.

    The deck gets the corner's header and the run's cell netlist; body holds the circuit and a
    .control block. kit_cells adds the standard cells' SPICE unless the netlist already holds
    them, as a whole-circuit bench's netlist does.
    """
    env = run_environment()
    lines = [f"{name} characterisation", f".include {env['header']}", f".include {env['netlist']}"]
    if kit_cells and not defines(env["netlist"], "sky130_fd_sc_hd__buf_2"):
        lines.append(f".include {KIT_CELLS}")
    deck = os.path.join(env["dir"], f"{name}.sp")
    log = os.path.join(env["dir"], f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=env["dir"], stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    return parse_figures(text, name)


def parse_figures(text, name="deck"):
    """Figures echoed as 'name = value', the last of each name; a run with errors fails."""
    if re.search(r"^\s*(Error|error):", text, re.MULTILINE):
        raise SpiceError(f"{name}: ngspice reported an error")
    figures = {}
    for key, value in re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text,
                                 re.MULTILINE):
        try:
            figures[key] = float(value)
        except ValueError:
            raise SpiceError(f"{name}: {key} = {value} is not a number") from None
    if not figures:
        raise SpiceError(f"{name}: the run printed no figure")
    return figures
