"""Cell netlists extracted from the kit's layouts, with the card's device names."""
import re
import shutil
import subprocess
from pathlib import Path

from lutrim import paths
from lutrim.errors import DataError, KitError, LutrimError
from lutrim.files import Outputs
from lutrim.ngspice import workers

CORNERS = ("tt", "ref", "fit")

# the node each supply and bias port of a cell is tied to in a deck
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CONFIGURATION = "signoff/sky130_cells.toml"


def full_name(config, cell):
    return f"{config.section('cells')['library']}__{cell}"


def cell_names(config, chosen=None):
    """Short names in the configuration's order, from short or full names."""
    known = list(config.section("cells")["functions"])
    if not chosen:
        return known
    prefix = full_name(config, "")
    short = {c: c[len(prefix):] if c.startswith(prefix) else c for c in chosen}
    unknown = [c for c in chosen if short[c] not in known]
    if unknown:
        raise DataError(f"unknown cell {', '.join(unknown)} (cells: {', '.join(known)})")
    return [c for c in known if c in short.values()]


def extracted(config):
    return paths.build(config.kit) / "extracted"


def netlist(config, corner, cell):
    return paths.build(config.kit) / "cells" / corner / f"{full_name(config, cell)}.sp"


def _subcircuit(text, name, where):
    """The port order of subcircuit NAME in text, which must close with its .ends;
    where names the netlist in a message."""
    lines = text.splitlines()
    head = re.compile(rf"\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    start = next((i for i, line in enumerate(lines) if head.match(line)), None)
    if start is None:
        raise DataError(f"no subcircuit {name} in {where}")
    found, rest = lines[start].split()[2:], lines[start + 1:]
    while rest and rest[0].startswith("+"):  # ports continued on the next lines
        found += rest.pop(0)[1:].split()
    depth = 0  # subcircuits defined inside this one
    for line in rest:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends" and depth:
            depth -= 1
        elif word == ".ends":
            if len(fields) == 1 or fields[1].lower() == name.lower():
                return found
            break
    raise DataError(f"subcircuit {name} in {where} has no .ends {name} (a truncated netlist)")


def ports(text, name):
    """The port order of a subcircuit, from a netlist's text."""
    return _subcircuit(text, name, "its netlist")


def read_ports(path, name):
    """The port order of subcircuit NAME in the netlist file at path."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DataError(f"no netlist {path}") from None
    if not text.strip():
        raise DataError(f"netlist {path} is empty")
    return _subcircuit(text, name, str(path))


def rename(text, config, card):
    """The netlist with every fitted device named as the card's. A device line may go on
    over continuation lines, and its model may stand on any of them."""
    models = "|".join(re.escape(device.model) for device in config.devices)
    model = re.compile(rf"(?<![^\s+])({models})(?!\S)", re.IGNORECASE)
    lines, device = [], False
    for line in text.splitlines():
        start = line.lstrip()[:1]
        if start and start not in "*+":
            device = start in "xX"
        if device and start != "*":
            line = model.sub(rf"\g<1>__{card}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def extract(config, cells):
    """The C-only extractions of sign-off, which its own checks simulate too."""
    if shutil.which("signoff") is None:
        raise KitError("signoff is not on PATH, and the cell netlists come from signoff extract")
    folder = extracted(config)
    command = ["signoff", "extract", CONFIGURATION, *[full_name(config, c) for c in cells],
               "-j", str(workers()), "--to", str(folder), "--out", str(folder / "log")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise LutrimError(f"signoff extract failed ({done.returncode}):\n{tail}")
    for cell in cells:
        path = folder / f"{full_name(config, cell)}.spice"
        if not path.is_file():
            raise DataError(f"signoff extract wrote no {path}")


def write(config, cells=None, run_extract=True):
    """build/KIT/cells/CORNER/CELL.sp for every corner. The tt netlists are the
    extractions as they are."""
    cells = cell_names(config, cells)
    if run_extract:
        extract(config, cells)
    written = []
    with Outputs() as outputs:
        for cell in cells:
            name = full_name(config, cell)
            source = extracted(config) / f"{name}.spice"
            if not source.is_file():
                raise DataError(f"no extracted netlist {source}; run lutrim netlists")
            read_ports(source, name)
            text = source.read_text()
            for corner in CORNERS:
                body = text if corner == "tt" else rename(text, config, corner)
                head = f"* {name} for the {corner} corner, from {source.name}\n"
                path = netlist(config, corner, cell)
                path.parent.mkdir(parents=True, exist_ok=True)
                outputs.write_text(path, head + body)
                written.append(path)
    return written
