# ==============================================================================
# extract.py  Second extraction of a cell by klayout-pex
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from muster.char import corners as C
from muster.tech import layers as L

ROOT = Path(__file__).parents[2]

# klayout-pex runs only on Python 3.12, so it lives in a virtual environment
# of its own and is called as an external tool.
KPEX_DEFAULT = ROOT / ".venv-kpex" / "bin" / "kpex"
ROW_PREFIX   = "ROW_"


class ExtractionError(RuntimeError):
    """A second extraction that failed or cannot be read."""


@dataclass
class Netlist:
    path:       Path
    subckt:     str
    ports:      list
    devices:    dict                                  # name -> (nodes, model)
    capacitors: int = 0
    probes:     dict = field(default_factory=dict)    # topology net -> extracted node


def kpex():
    binary = os.environ.get("MUSTER_KPEX", str(KPEX_DEFAULT))
    path = shutil.which(binary)
    if path is None:
        raise ExtractionError(f"klayout-pex not found ({binary})")
    return path


# ------------------------------------------------------------------------------
# Row of a TAP and the cell
# ------------------------------------------------------------------------------

# A row cell has no ties of its own, so the cell is extracted beside a TAP,
# as in a placed row; the TAP then gives the wells and the substrate their
# supplies, and the bodies of the extracted devices are VDD and VSS.

def boundary_width(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == L.PR_BOUNDARY]
    if len(boxes) != 1:
        raise ExtractionError(f"{cell.name} has {len(boxes)} prBoundary shapes, not one")
    (x0, _), (x1, _) = boxes[0]
    return x1 - x0


def read_cell(path, name):
    if not Path(path).is_file():
        raise ExtractionError(f"{path} is missing")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise ExtractionError(f"{path} holds no cell {name}")
    return cells[name]


def write_row(cell_gds, tap_gds, name, out):
    """GDS of TAP at x = 0 and the cell abutted on its right, labels on top."""
    tap = read_cell(tap_gds, "TAP")
    cell = read_cell(cell_gds, name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(tap, cell)
    top = library.new_cell(ROW_PREFIX + name)
    offset = boundary_width(tap)
    top.add(gdstk.Reference(tap, (0, 0)))
    top.add(gdstk.Reference(cell, (offset, 0)))
    for label in cell.labels:
        x, y = label.origin
        top.add(gdstk.Label(label.text, (x + offset, y), layer=label.layer, texttype=label.texttype))
    library.write_gds(str(out))
    return out


def write_row_schematic(cdl, name, out):
    """The cell's CDL under the row's name; the TAP holds no device."""
    if not Path(cdl).is_file():
        raise ExtractionError(f"{cdl} is missing")
    text = Path(cdl).read_text()
    header = re.compile(rf"^\.SUBCKT {name}\b", re.MULTILINE | re.IGNORECASE)
    if not header.search(text):
        raise ExtractionError(f"{cdl} has no subcircuit {name}")
    text = header.sub(f".SUBCKT {ROW_PREFIX}{name}", text)
    text = re.sub(rf"^\.ENDS {name}\b", f".ENDS {ROW_PREFIX}{name}", text, flags=re.MULTILINE | re.IGNORECASE)
    Path(out).write_text(text)
    return out


# ------------------------------------------------------------------------------
# Reading the netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read_netlist(path, subckt):
    """Ports, devices and capacitors of one flat subcircuit; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    lines = logical_lines(path.read_text())
    heads = [k for k, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(heads) != 1:
        raise ExtractionError(f"{path} holds {len(heads)} subcircuits, not one")
    words = lines[heads[0]].split()
    if len(words) < 2 or words[1] != subckt:
        raise ExtractionError(f"{path} defines {words[1] if len(words) > 1 else 'nothing'}, not {subckt}")
    netlist = Netlist(path=path, subckt=subckt, ports=words[2:], devices={})
    ended = False
    for line in lines[heads[0] + 1:]:
        words = line.split()
        kind = words[0][0].upper()
        if ended:
            if words[0].upper() != ".END":
                raise ExtractionError(f"{path}: {line!r} follows the subcircuit")
        elif words[0].upper() == ".ENDS":
            ended = True
        elif kind == "X":
            if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise ExtractionError(f"{path}: cannot read the device line {line!r}")
            if words[0] in netlist.devices:
                raise ExtractionError(f"{path}: device {words[0]} appears twice")
            netlist.devices[words[0]] = (words[1:5], words[5])
        elif kind == "C":
            if len(words) != 4 or not re.fullmatch(r"[0-9.eE+-]+[fpa]?", words[3]):
                raise ExtractionError(f"{path}: cannot read the capacitor line {line!r}")
            netlist.capacitors += 1
        else:
            raise ExtractionError(f"{path}: cannot read {line!r}")
    if not ended:
        raise ExtractionError(f"{path}: subcircuit {subckt} is not closed")
    return netlist


def extracted_name(device):
    """klayout-pex writes schematic device MNAME as XNAME."""
    return "X" + device.name[1:]


def match(netlist, topology, probes):
    """Check the netlist against the topology and find the probed nets."""
    expected = [port.name for port in topology.ports]
    if netlist.ports != expected:
        raise ExtractionError(f"{netlist.path}: ports {' '.join(netlist.ports)}, "
                              f"not {' '.join(expected)}")
    names = {extracted_name(device): device for device in topology.devices}
    missing = sorted(set(names) - set(netlist.devices))
    extra = sorted(set(netlist.devices) - set(names))
    if missing or extra:
        raise ExtractionError(f"{netlist.path}: devices missing {missing or 'none'}, unexpected {extra or 'none'}")
    for name, device in names.items():
        nodes, model = netlist.devices[name]
        if model != device.model:
            raise ExtractionError(f"{netlist.path}: {name} is {model}, not {device.model}")
        if nodes[3] != device.bulk:
            raise ExtractionError(f"{netlist.path}: the body of {name} is {nodes[3]}, not {device.bulk}")
    if netlist.capacitors == 0:
        raise ExtractionError(f"{netlist.path} holds no capacitance")
    for net in probes:
        gates = [device for device in topology.devices if device.gate == net]
        if not gates:
            raise ExtractionError(f"{topology.name}: no device has its gate on {net}")
        netlist.probes[net] = netlist.devices[extracted_name(gates[0])][0][1]
    return netlist


def with_probes(netlist, out):
    """The netlist with its probed nets added to the subcircuit's ports."""
    text = netlist.path.read_text()
    header = re.compile(rf"^\.SUBCKT {netlist.subckt}\b.*$", re.MULTILINE | re.IGNORECASE)
    line = ".SUBCKT " + " ".join([netlist.subckt, *netlist.ports, *netlist.probes.values()])
    Path(out).write_text(header.sub(lambda _: line, text, count=1))
    return out


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def extract(topology, build, folder, probes=("CLKB",)):
    """klayout-pex 2.5D extraction, coupled capacitance, of the cell in a row."""
    name = topology.name
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    build = Path(build)
    gds = write_row(build / "gds" / f"{name}.gds", build / "gds" / "TAP.gds", name, folder / "row.gds")
    cdl = write_row_schematic(build / "cdl" / f"{name}.cdl", name, folder / "row.cdl")
    netlist_path = folder / f"{name}.kpex.spice"
    result_path = folder / "kpex_result.json"
    command = [kpex(), "extract", "--pdk", C.KIT, "--threads", "1",
               "--gds", str(gds.resolve()), "--schematic", str(cdl.resolve()),
               "--cell", ROW_PREFIX + name, "--port-labels", "top",
               "--2.5D", "--mode", "CC", "--check", "true",
               "--out-dir", "out", "--out-netlist", netlist_path.name, "--out-result", result_path.name]
    env = C.kit_environment()
    if not env.get("PDK_ROOT"):
        raise ExtractionError("PDK_ROOT is not set")
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    (folder / "kpex.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"{name}: klayout-pex exited with {result.returncode}; see {folder / 'kpex.log'}")
    try:
        summary = json.loads(result_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ExtractionError(f"{name}: no readable klayout-pex result ({error})") from None
    problems = summary.get("errors") or summary.get("check_problems")
    if problems:
        raise ExtractionError(f"{name}: klayout-pex reports {problems}")
    if summary.get("stage") != "done" or summary.get("exit_code") != 0:
        raise ExtractionError(f"{name}: klayout-pex stopped at stage {summary.get('stage')}")
    netlist = match(read_netlist(netlist_path, ROW_PREFIX + name), topology, probes)
    netlist.path = with_probes(netlist, folder / f"{name}.probed.spice")
    return netlist
