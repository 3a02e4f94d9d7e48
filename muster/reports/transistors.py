# ==============================================================================
# transistors.py  Transistor counts from the cell CDL
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from muster.circuits.elff import mux2_network

CELLS = ("ELFF_NAND2", "DDFF_ELM_NAND2", "ELFF_MUX2")
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RUN   = "make reports"

# ELFF_MUX4 network
MUX4_BRANCHES         = 4   # one per data input
MUX4_SERIES           = 3   # data device, S1 level, S0 level
MUX4_SELECT_INVERTERS = 2   # S0 and S1, each inverted in the cell
REGISTER_BITS         = 4

# paper's shift register counts
PAPER_TITLE    = "Design and Implementation of Embedded Logic Flip-Flop for Low Power Applications"
PAPER_ELFF     = 164
PAPER_DISCRETE = 328


class CountError(Exception):
    pass


@dataclass(frozen=True)
class Count:
    nmos: int
    pmos: int

    @property
    def total(self):
        return self.nmos + self.pmos

    def __add__(self, other):
        return Count(self.nmos + other.nmos, self.pmos + other.pmos)

    def __sub__(self, other):
        return Count(self.nmos - other.nmos, self.pmos - other.pmos)

    def times(self, factor):
        return Count(self.nmos * factor, self.pmos * factor)


# ------------------------------------------------------------------------------
# CDL reading
# ------------------------------------------------------------------------------

def logical_lines(path):
    """The file's lines with '+' continuations joined, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"CDL {path} is missing")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("+"):
            if not joined:
                raise CountError(f"{path} line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def subcircuits(path):
    """Devices of every subcircuit in the file, each as a name and a kind."""
    found = {}
    current = None
    for number, text in logical_lines(path):
        if not text or text.startswith("*"):
            continue
        words = text.split()
        keyword = words[0].upper()
        where = f"{path} line {number}"

        if keyword == ".SUBCKT":
            if current is not None:
                raise CountError(f"{where}: subcircuit inside {current}")
            if len(words) < 2 or words[1] in found:
                raise CountError(f"{where}: unnamed or repeated subcircuit")
            current = words[1]
            found[current] = []
            continue
        if keyword == ".ENDS":
            if current is None:
                raise CountError(f"{where}: .ENDS outside a subcircuit")
            current = None
            continue
        if current is None:
            raise CountError(f"{where}: line outside a subcircuit '{text}'")

        if keyword[0] != "M" or len(words) < 6:
            raise CountError(f"{where}: unknown device line '{text}'")
        model = words[5]
        if model not in KINDS:
            raise CountError(f"{where}: unknown device kind {model} of {words[0]}")
        for parameter in words[6:]:
            key, _, value = parameter.partition("=")
            if key.lower() == "m" and value != "1":
                raise CountError(f"{where}: multiplier {parameter} on {words[0]}")
        found[current].append((words[0], KINDS[model]))

    if current is not None:
        raise CountError(f"{path}: subcircuit {current} has no .ENDS")
    return found


def devices(path, cell):
    """Name and kind (nmos or pmos) of every device of the cell."""
    found = subcircuits(path)
    if cell not in found:
        raise CountError(f"{path} has no subcircuit {cell}")
    if not found[cell]:
        raise CountError(f"{path}: subcircuit {cell} holds no device")
    return found[cell]


def tally(found):
    kinds = [kind for _, kind in found]
    return Count(kinds.count("nmos"), kinds.count("pmos"))


def count(path, cell):
    return tally(devices(path, cell))


# ------------------------------------------------------------------------------
# ELFF_MUX4 and the shift register
# ------------------------------------------------------------------------------

def mux4_estimate(mux2_devices):
    """Parts of the ELFF_MUX4 estimate, in order, ending with the cell and the register."""
    network = {device.name for device in mux2_network()}
    names = {name for name, _ in mux2_devices}
    absent = sorted(network - names)
    if absent:
        raise CountError(f"ELFF_MUX2 CDL lacks its network devices {', '.join(absent)}")

    core = tally([(name, kind) for name, kind in mux2_devices if name not in network])
    branches = Count(MUX4_BRANCHES * MUX4_SERIES, 0)
    selects = Count(MUX4_SELECT_INVERTERS, MUX4_SELECT_INVERTERS)
    cell = core + branches + selects
    return [
        ("ELFF_MUX2 without its network", core),
        (f"{MUX4_BRANCHES} branches of {MUX4_SERIES} series nMOS", branches),
        (f"{MUX4_SELECT_INVERTERS} local select inverters", selects),
        ("ELFF_MUX4", cell),
        (f"register of {REGISTER_BITS} ELFF_MUX4", cell.times(REGISTER_BITS)),
    ]


def cdl_path(folder, cell):
    return Path(folder) / f"{cell}.cdl"


def report(folder, cells=CELLS):
    """Counts of the cells and the ELFF_MUX4 estimate from ELFF_MUX2."""
    counts = {cell: count(cdl_path(folder, cell), cell) for cell in cells}
    mux2 = devices(cdl_path(folder, "ELFF_MUX2"), "ELFF_MUX2")
    return counts, mux4_estimate(mux2)


# ------------------------------------------------------------------------------
# Document section
# ------------------------------------------------------------------------------

def section(counts, estimate, folder, first):
    """Two numbered Markdown sections, the counts and the shift register."""
    mux2_source = cdl_path(folder, "ELFF_MUX2")
    register = estimate[-1][1].total
    lines = [f"## {first}. Transistor Count", "",
             "Every device line of a cell's CDL counts as one transistor, whatever its "
             "number of fingers. A device of any kind other than sg13_lv_nmos and "
             "sg13_lv_pmos stops the report.", "",
             "The counts of the cells are given in the table below.", "",
             "| Cell | NMOS | PMOS | Total | Run |", "|---|---|---|---|---|"]
    for cell, value in counts.items():
        lines.append(f"| {cell} | {value.nmos} | {value.pmos} | {value.total} "
                     f"| {RUN}, {cdl_path(folder, cell)} |")

    lines += ["", f"## {first + 1}. Universal Shift Register", "",
              "ELFF_MUX4 is not drawn yet, so its count is an estimate made from the CDL of "
              "ELFF_MUX2. Every device of ELFF_MUX2 outside its logic network is kept "
              "(precharge, evaluation stack, clock delay, both keepers, X2 stage, output "
              "stage and driver). The network is replaced by that of a four-input "
              f"multiplexer, which has {MUX4_BRANCHES} branches of {MUX4_SERIES} series nMOS "
              "devices (the data input and one device for each select level) and a local "
              f"inverter for each of its {MUX4_SELECT_INVERTERS} selects (S0 and S1). The register is "
              f"{REGISTER_BITS} ELFF_MUX4 cells and nothing else, as in the paper.", "",
              "The estimate is built up in the table below.", "",
              "| Part | NMOS | PMOS | Total |", "|---|---|---|---|"]
    for part, value in estimate:
        lines.append(f"| {part} | {value.nmos} | {value.pmos} | {value.total} |")

    lines += ["", "The register is set beside the transistor counts of the paper "
              f"({PAPER_TITLE}, Section 4.2, Table 3) in the table below. The paper's "
              "figures come from a 180 nm design and are a comparison only, never a pass "
              "mark. The paper does not list the devices of its cell, so the difference is "
              "not divided among parts.", "",
              "| Register | Transistors | Per bit | Source |", "|---|---|---|---|",
              f"| {REGISTER_BITS} ELFF_MUX4 of this library, estimate | {register} "
              f"| {register / REGISTER_BITS:g} | {RUN}, {mux2_source} |",
              f"| paper, ELFF | {PAPER_ELFF} | {PAPER_ELFF / REGISTER_BITS:g} | paper, Table 3 |",
              f"| paper, master-slave flip-flops and multiplexers | {PAPER_DISCRETE} "
              f"| {PAPER_DISCRETE / REGISTER_BITS:g} | paper, Table 3 |", ""]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def printed(counts, estimate):
    lines = [f"{'cell':<36} {'nmos':>5} {'pmos':>5} {'total':>6}"]
    for cell, value in counts.items():
        lines.append(f"{cell:<36} {value.nmos:>5} {value.pmos:>5} {value.total:>6}")
    lines.append("ELFF_MUX4 estimate, from the ELFF_MUX2 CDL:")
    for part, value in estimate:
        lines.append(f"  {part:<34} {value.nmos:>5} {value.pmos:>5} {value.total:>6}")
    register = estimate[-1][1].total
    lines.append(f"shift register {register} against the paper's {PAPER_ELFF} (ELFF) "
                 f"and {PAPER_DISCRETE} (discrete), a comparison only")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="count the transistors of muster cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--cdl", default="cdl", help="folder of CELL.cdl, cdl or build/cdl")
    args = parser.parse_args(argv)
    try:
        counts, estimate = report(args.cdl, args.cells)
    except CountError as error:
        print(f"transistor count failed: {error}", file=sys.stderr)
        return 1
    print(printed(counts, estimate))
    return 0


if __name__ == "__main__":
    sys.exit(main())
