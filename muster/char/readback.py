# ==============================================================================
# readback.py  Constraints read by OpenSTA, placed on the cells
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from muster.char import corners as C
from muster.char import engine, flop, pool
from muster.char.sequential import EDGES
from muster.char.pool import CharError, Job
from muster.circuits import library

PERIOD      = 10.0                        # ns
DATA_SLEWS  = (C.SLEW_MAX,)               # ns, data and RN edges
CLOCK_SLEWS = (0.0186, C.CLOCK_MAX)       # ns, CLK edges
CELLS       = tuple(name for name, cell in library.CELLS.items() if cell.role == "sequential")
KINDS       = ("setup", "hold", "recovery", "removal")


class ReadbackError(ValueError):
    """A reading or a placement that cannot be made."""


@dataclass(frozen=True)
class Case:
    """One constraint of one cell at one pair of slews."""
    kind:        str      # setup, hold, recovery or removal
    pin:         str
    edge:        str      # edge of the constrained pin
    data_slew:   float    # ns
    clock_slew:  float    # ns

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{self.edge}_{self.data_slew:g}_{self.clock_slew:g}"


def cases(cell, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS):
    """Setup and hold of each data edge, and recovery and removal of the clear pin."""
    ff = flop.Flop.of(library.get(cell))
    found = []
    for clock_slew in clock_slews:
        for data_slew in data_slews:
            for pin in ff.data:
                for kind in ("setup", "hold"):
                    found += [Case(kind, pin, edge, data_slew, clock_slew) for edge in EDGES]
            if ff.reset:
                found += [Case(kind, ff.reset, "rise", data_slew, clock_slew) for kind in ("recovery", "removal")]
    return found


# ------------------------------------------------------------------------------
# OpenSTA reading
# ------------------------------------------------------------------------------

def top_verilog(cell):
    """One instance of the cell with a port on every signal pin."""
    topology = library.get(cell)
    pins = [port.name for port in topology.ports if port.use == "signal"]
    lines = [f"module top ({', '.join(pins)});"]
    lines += [f"  {'output' if name in topology.outputs else 'input'} {name};" for name in pins]
    lines += [f"  {cell} u0 ({', '.join(f'.{name}({name})' for name in pins)});", "endmodule"]
    return "\n".join(lines) + "\n"


def sta_script(cell, liberty, found):
    """Prints one figure line for each case, each slack taken at once."""
    ff = flop.Flop.of(library.get(cell))
    inputs = " ".join([*ff.data, *([ff.reset] if ff.reset else [])])
    lines = [f"read_liberty {Path(liberty).resolve()}",
             "read_verilog top.v",
             "link_design -no_black_boxes top",
             f"create_clock -name CLK -period {PERIOD:g} [get_ports {ff.clock}]",
             # a propagated clock takes the CLK pin's slew from its input transition
             "set_propagated_clock [all_clocks]",
             f"set_input_delay 0 -clock CLK [get_ports {{{inputs}}}]",
             # A path end is freed by the next search, so its slack is read at once.
             "proc slack {args} {",
             "  set ends [find_timing_paths {*}$args]",
             "  if {[llength $ends] != 1} { error \"[llength $ends] paths for $args\" }",
             "  return [get_property [lindex $ends 0] slack]",
             "}"]
    slews = sorted({(case.clock_slew, case.data_slew) for case in found})
    for clock_slew, data_slew in slews:
        lines += [f"set_input_transition {clock_slew:g} [get_ports {ff.clock}]",
                  f"set_input_transition {data_slew:g} [get_ports {{{inputs}}}]"]
        for case in found:
            if (case.clock_slew, case.data_slew) != (clock_slew, data_slew):
                continue
            delay = "max" if case.kind in ("setup", "recovery") else "min"
            lines.append(f"puts \"figure {case.name} [slack -path_delay {delay} -{case.edge}_from "
                         f"[get_ports {case.pin}]]\"")
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^figure (\S+) (\S+)$")


def parse(text, found):
    """Constraint (ns) of each case from the printed slacks; any other line fails."""
    names = {case.name: case for case in found}
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match is None or match.group(1) not in names:
            raise ReadbackError(f"OpenSTA printed an unexpected line: {line}")
        try:
            slack = float(match.group(2))
        except ValueError:
            raise ReadbackError(f"no number in {line!r}") from None
        if not math.isfinite(slack):
            raise ReadbackError(f"{line!r} is not a finite slack")
        case = names[match.group(1)]
        if case in values:
            raise ReadbackError(f"{case.name} printed twice")
        # input delay 0: a late check allows arrival up to its slack, an early one from -slack
        values[case] = PERIOD - slack if case.kind in ("setup", "recovery") else -slack
    missing = [case.name for case in found if case not in values]
    if missing:
        raise ReadbackError(f"OpenSTA printed no figure for {', '.join(missing)}")
    return values


def read(cell, liberty, found, folder):
    """The constraint that OpenSTA reads for each case (ns)."""
    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise ReadbackError(f"Liberty {liberty} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(top_verilog(cell))
    (folder / "read.tcl").write_text(sta_script(cell, liberty, found))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder,
                            capture_output=True, text=True, env=C.kit_environment())
    text = result.stdout + result.stderr
    (folder / "read.log").write_text(text)
    if result.returncode != 0:
        raise ReadbackError(f"OpenSTA failed in {folder / 'read.tcl'}, see {folder / 'read.log'}")
    return parse(text, found)


# ------------------------------------------------------------------------------
# Placement on the extracted cell
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Placement:
    case:    Case
    side:    dict     # levels of the other data pins
    value:   float    # ns, the separation that OpenSTA reads
    trial:   flop.Trial


def placements(cell, readings):
    """Every side state of each case, its judged edge at the reading."""
    ff = flop.Flop.of(library.get(cell))
    found = []
    for case, value in readings.items():
        if case.kind in ("recovery", "removal"):
            trials = [({}, flop.clear_trial(case.kind, ff, case.data_slew, case.clock_slew))]
        else:
            trials = [(side, flop.data_trial(case.kind, ff, case.pin, side, case.edge, case.data_slew,
                                             case.clock_slew)) for side, _ in ff.sides(case.pin)]
        found += [Placement(case, side, value, replace(trial, step=flop.DEFAULT.trial_step))
                  for side, trial in trials]
    return found


def placed(cell, ports, netlist, c, output, placement):
    """Deck of a placement with its edge at the reading."""
    return flop.placed_deck(cell, ports, netlist, c, output, placement.trial, placement.value * 1e-9)


def jobs(cell, corner, netlist, found, folder, deck=placed, prefix=""):
    """One ngspice run for each placement."""
    c = C.corner(corner)
    ports = engine.netlist_ports(netlist, cell)
    output = flop.Flop.of(library.get(cell)).output
    made = []
    for number, placement in enumerate(found):
        text, keys, count = deck(cell, ports, Path(netlist).resolve(), c, output, placement)
        name = f"{prefix}{placement.case.name}_side{number}"
        made.append(Job(f"{cell}/{corner}/{name}", Path(folder) / name, text, keys, count))
    return made


def outcomes(found, results):
    """(placement, verdict) pairs, 1 where the cell is right, 0 where wrong, -1 where unjudged."""
    if len(found) != len(results):
        raise ReadbackError(f"{len(results)} results for {len(found)} placements")
    return [(placement, int(rows[0]["verdict"])) for placement, rows in zip(found, results)]


def planned(cells, corners, liberty_folder, out, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS,
            kinds=KINDS):
    """(cell, corner, placements) of each cell at each corner, every side state of every case read."""
    found = []
    for corner in corners:
        for cell in cells:
            chosen = [case for case in cases(cell, data_slews, clock_slews) if case.kind in kinds]
            readings = read(cell, Path(liberty_folder) / f"muster_{corner}.lib", chosen,
                            Path(out) / corner / cell / "sta")
            found.append((cell, corner, placements(cell, readings)))
    return found


def run(cells, corners, liberty_folder, extracted, out, data_slews, clock_slews, kinds=KINDS, deck=placed,
        prefix="", workers=None):
    """(cell, corner, placement) of every placement read, and its result rows."""
    found, made = [], []
    for cell, corner, group in planned(cells, corners, liberty_folder, out, data_slews, clock_slews, kinds):
        made += jobs(cell, corner, Path(extracted) / f"{cell}.spice", group, Path(out) / corner / cell,
                     deck, prefix)
        found += [(cell, corner, placement) for placement in group]
    results = pool.run(made, workers)
    if len(results) != len(found):
        raise ReadbackError(f"{len(results)} results for {len(found)} placements")
    return found, results


def check(cells, corners, liberty_folder, extracted, out, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS,
          workers=None):
    """Every placement of every cell at every corner, with its verdict."""
    found, results = run(cells, corners, liberty_folder, extracted, out, data_slews, clock_slews, workers=workers)
    verdicts = outcomes([placement for *_, placement in found], results)
    return [(cell, corner, placement, verdict) for (cell, corner, _), (placement, verdict) in zip(found, verdicts)]


def line(cell, corner, placement, verdict):
    side = " ".join(f"{name}={level}" for name, level in placement.side.items()) or "none"
    word = {1: "right", 0: "WRONG", -1: "UNJUDGED"}[verdict]
    case = placement.case
    return (f"{word:<9} {cell:<15} {corner:<16} {case.kind:<9} {case.pin:<3} {case.edge:<5} "
            f"data {case.data_slew:<6g} CLK {case.clock_slew:<7g} side {side:<10} at {placement.value:8.4f} ns")


# ------------------------------------------------------------------------------
# Hold against a settled reference
# ------------------------------------------------------------------------------

# tolerance of a table reading, 5% or 2 ps
SHARE = 0.05
FLOOR = 0.002    # ns

# The reference run keeps the judged data level to its end, as its returning
# edge is set 1 s out, far past the stop time.
STILL = 1.0      # s


def tolerated(value):
    """The separation (ns) at the tolerance beyond a reading."""
    return value + max(SHARE * abs(value), FLOOR)


def settled_placed(cell, ports, netlist, c, output, placement):
    """Deck of a hold placement at the tolerance beyond its reading, against a settled reference."""
    return flop.settled_deck(cell, ports, netlist, c, output, placement.trial,
                             tolerated(placement.value) * 1e-9, STILL)


def settled(cells, corners, liberty_folder, extracted, out, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS,
            workers=None):
    """Each hold at the given slews placed at its tolerance, against a settled reference.

    Each entry holds the cell, the corner, the placement, the reference
    delay (ns), the placed run's delay over it and the verdict.
    """
    found, results = run(cells, corners, liberty_folder, extracted, out, data_slews, clock_slews, ("hold",),
                         settled_placed, "settled_", workers)
    return [(cell, corner, placement, rows[0]["reference"] * 1e9, rows[0]["ratio"], int(rows[0]["verdict"]))
            for (cell, corner, placement), rows in zip(found, results)]


def settled_line(cell, corner, placement, reference, ratio, verdict):
    sep = tolerated(placement.value)
    return (f"{line(cell, corner, placement, verdict)} placed {sep:8.4f} ns "
            f"delay {ratio:6.3f} of {reference:7.4f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="place data and RN edges at the constraints OpenSTA reads")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--liberty", default="lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/readback")
    parser.add_argument("--corner", action="append", choices=sorted(C.CORNERS))
    parser.add_argument("--data-slew", action="append", type=float)
    parser.add_argument("--settled", action="store_true",
                        help="place each hold at its tolerance against a settled reference")
    args = parser.parse_args(argv)
    if args.settled:
        bench, describe = settled, settled_line
        failing = "holds placed at the tolerance fail against a settled reference"
    else:
        bench, describe = check, line
        failing = "placements leave the wrong value or could not be judged"
    try:
        found = bench(args.cells, args.corner or list(C.CORNERS), args.liberty, args.extracted, args.out,
                      tuple(args.data_slew or DATA_SLEWS))
    except (ReadbackError, CharError) as error:
        print(f"readback failed: {error}", file=sys.stderr)
        return 1
    for entry in found:
        print(describe(*entry))
    wrong = sum(entry[-1] != 1 for entry in found)
    print(f"{wrong} of {len(found)} {failing}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
