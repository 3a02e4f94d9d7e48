# ==============================================================================
# ppa.py  Delay and power report against the kit pairs
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from muster.char import corners as C
from muster.char import flop
from muster.circuits import library
from muster.reports import energy as E

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

PERIOD   = E.PERIOD * 1e9     # ns, 100 MHz
SLEW     = E.SLEW             # ns, every input pin
LOAD     = E.LOAD             # pF on the output
EDGES    = ("rise", "fall")

# each library cell beside the kit pair that it replaces
PAIRS = (("ELFF_NAND2",     "nand2_1 + dfrbp_1"),
         ("DDFF_ELM_NAND2", "nand2_1 + dfrbp_1"),
         ("ELFF_MUX2",      "mux2_1 + dfrbp_1"))

# energy scenarios, each a sequence of data levels over the measured cycles
SCENARIOS = ("clock_0", "clock_1", "toggle", "random")


class PPAError(ValueError):
    """A report that cannot be made."""


@dataclass(frozen=True)
class Figures:
    """What OpenSTA read for one design at one corner (ns, pJ per cycle, pW)."""
    clock_to_output: dict       # output edge -> delay
    setup:           dict       # (port, data edge) -> data arrival before CLK that setup allows
    hold:            dict       # (port, data edge) -> data arrival after CLK that hold allows
    energy:          dict       # scenario -> energy per cycle
    leakage:         list       # leakage of every state


# ------------------------------------------------------------------------------
# Senses and scenarios
# ------------------------------------------------------------------------------

def output_edges(cell):
    """Output edges that a rise of each data pin can cause, from the cell's function.

    A kit pair of the same function has the same ports and the same senses.
    """
    ff = flop.Flop.of(library.get(cell))
    found = {}
    for pin in ff.data:
        found[pin] = sorted({ff.edge(1 if sense == "positive_unate" else 0) for _, sense in ff.sides(pin)})
        if not found[pin]:
            raise PPAError(f"{cell}: data pin {pin} decides no stored value")
    return found


def caused(rise_edges, data_edge):
    """Output edges of one data edge, given those of its rise."""
    if data_edge == "rise":
        return set(rise_edges)
    return {"fall" if edge == "rise" else "rise" for edge in rise_edges}


def levels_of(scenario, data):
    """Data levels of each cycle, the first one setting the register."""
    count = E.CYCLES + 1
    if scenario in ("clock_0", "clock_1"):
        level = int(scenario[-1])
        return [{pin: level for pin in data} for _ in range(count)]
    if scenario == "toggle":
        return [{pin: k % 2 for pin in data} for k in range(count)]
    if scenario == "random":
        return E.sequence(data)
    raise PPAError(f"no energy scenario {scenario}")


def states(entry):
    """Leakage states: every data level, CLK level and output level, with RN high."""
    found = []
    pins = [*entry.data, "CLK"]
    for number in range(2 ** (len(pins) + 1)):
        bits = [(number >> k) & 1 for k in range(len(pins) + 1)]
        state = dict(zip(pins, bits))
        state[entry.output] = bits[-1]
        found.append(state)
    return found


def held_pins(entry):
    """Instance pins that carry the stored value, with their level against the output."""
    found = []
    for number, (cell, pins) in enumerate(entry.instances):
        for port, net in pins:
            if net == entry.output:
                found.append((f"u{number}/{port}", False))
            elif net == "QB":
                found.append((f"u{number}/{port}", True))
    if not found:
        raise PPAError(f"{entry.name}: no instance pin drives {entry.output}")
    return found


# ------------------------------------------------------------------------------
# OpenSTA scripts
# ------------------------------------------------------------------------------

def timing_script(entry, liberty):
    """Delays, constraints and energies of one design, each printed on a figure line."""
    data = " ".join(entry.data)
    others = " ".join([*entry.data, *([entry.reset] if entry.reset else [])])
    lines = [f"read_liberty {Path(liberty).resolve()}",
             "read_verilog top.v",
             # a cell missing from the Liberty must stop the link, not become a black box
             "link_design -no_black_boxes top",
             f"create_clock -name CLK -period {PERIOD:g} [get_ports CLK]",
             # a propagated clock takes the CLK pin's slew from its input transition
             "set_propagated_clock [all_clocks]",
             f"set_input_transition {SLEW:g} [all_inputs]",
             f"set_input_delay 0 -clock CLK [get_ports {{{others}}}]",
             f"set_output_delay 0 -clock CLK [get_ports {entry.output}]",
             f"set_load {LOAD:g} [get_ports {entry.output}]",
             "proc slack {args} {",
             "  set ends [find_timing_paths {*}$args]",
             "  if {[llength $ends] != 1} { error \"[llength $ends] paths for $args\" }",
             "  return [get_property [lindex $ends 0] slack]",
             "}",
             "foreach edge {rise fall} {",
             f"  puts \"figure output $edge [slack -path_delay max -${{edge}}_to [get_ports {entry.output}]]\"",
             f"  foreach port {{{data}}} {{",
             "    puts \"figure setup $port $edge [slack -path_delay max -${edge}_from [get_ports $port]]\"",
             "    puts \"figure hold $port $edge [slack -path_delay min -${edge}_from [get_ports $port]]\"",
             "  }",
             "}"]
    # sta::design_power returns the Total group first: internal, switching, leakage, total (W)
    for scenario in SCENARIOS:
        lines += [f"read_vcd -scope top {scenario}.vcd",
                  f"puts \"figure energy {scenario} [lindex [sta::design_power [sta::cmd_scene]] 3]\""]
    return "\n".join(lines) + "\n"


def leakage_script(entry, liberty):
    """Leakage of each state, every pin's level held by a power activity."""
    lines = [f"read_liberty {Path(liberty).resolve()}",
             "read_verilog top.v",
             # a cell missing from the Liberty must stop the link, not become a black box
             "link_design -no_black_boxes top",
             # CLK must not be a clock here, as a clock port takes no activity
             f"create_clock -name virtual -period {PERIOD:g}"]
    inputs = [*entry.data, "CLK", *([entry.reset] if entry.reset else [])]
    for number, state in enumerate(states(entry)):
        levels = {**state, **({entry.reset: 1} if entry.reset else {})}
        for pin in inputs:
            lines.append(f"set_power_activity -input_ports [get_ports {pin}] -activity 0 -duty {levels[pin]}")
        for pin, inverted in held_pins(entry):
            level = 1 - state[entry.output] if inverted else state[entry.output]
            lines.append(f"set_power_activity -pins [get_pins {pin}] -activity 0 -duty {level}")
        lines.append(f"puts \"figure leakage {number} [lindex [sta::design_power [sta::cmd_scene]] 2]\"")
    return "\n".join(lines) + "\n"


def run_sta(folder, script, name):
    folder = Path(folder)
    (folder / f"{name}.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                            capture_output=True, text=True, env=C.kit_environment())
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise PPAError(f"OpenSTA failed in {folder / name}.tcl, see {folder / name}.log")
    return text


# the lines that OpenSTA may print besides the figures
QUIET = (re.compile(r"^Annotated \d+ pin activities\.$"),)
FIGURE = re.compile(r"^figure (output|setup|hold|energy|leakage) (.+)$")


def parse(text, entry):
    """Figures from the printed lines of both scripts; any other line fails."""
    clock, setup, hold, energy, leakage = {}, {}, {}, {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line or any(pattern.match(line) for pattern in QUIET):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise PPAError(f"{entry.name}: OpenSTA printed an unexpected line: {line}")
        kind, fields = match.group(1), match.group(2).split()
        try:
            value = float(fields[-1])
        except ValueError:
            raise PPAError(f"{entry.name}: no number in {line!r}") from None
        if not math.isfinite(value):
            raise PPAError(f"{entry.name}: {line!r} is not a finite figure")
        if kind == "output" and len(fields) == 2 and fields[0] in EDGES:
            # output delay 0, so the slack is the period less the arrival
            clock[fields[0]] = PERIOD - value
        elif kind in ("setup", "hold") and len(fields) == 3 and fields[1] in EDGES:
            # input delay 0: setup allows arrival up to slack, hold from -slack
            target = setup if kind == "setup" else hold
            target[(fields[0], fields[1])] = PERIOD - value if kind == "setup" else -value
        elif kind == "energy" and len(fields) == 2:
            energy[fields[0]] = value * E.PERIOD * 1e12
        elif kind == "leakage" and len(fields) == 2:
            leakage[int(fields[0])] = value * 1e12
        else:
            raise PPAError(f"{entry.name}: garbled figure line {line!r}")

    # every figure once
    wanted = {(port, edge) for port in entry.data for edge in EDGES}
    if set(clock) != set(EDGES) or set(setup) != wanted or set(hold) != wanted:
        raise PPAError(f"{entry.name}: OpenSTA printed incomplete timing figures")
    if set(energy) != set(SCENARIOS):
        raise PPAError(f"{entry.name}: OpenSTA printed energy of {sorted(energy)}, not {list(SCENARIOS)}")
    if sorted(leakage) != list(range(len(states(entry)))):
        raise PPAError(f"{entry.name}: OpenSTA printed {len(leakage)} leakage states of {len(states(entry))}")
    return Figures(clock, setup, hold, energy, [leakage[k] for k in sorted(leakage)])


def liberty_of(entry, corner, folder, library_folder):
    """The library's Liberty, or the kit's with the state groups alone, as the energy test reads it."""
    if entry.liberty == "kit":
        return E.control_liberty(corner, Path(folder) / "lib")
    path = Path(library_folder) / f"muster_{corner}.lib"
    if not path.is_file():
        raise PPAError(f"Liberty {path} is missing")
    return path


def read(entry, corner, liberty, folder):
    """Figures of one design at one corner, read by OpenSTA from one Liberty file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(E.verilog(entry))
    for scenario in SCENARIOS:
        (folder / f"{scenario}.vcd").write_text(E.vcd(entry, levels_of(scenario, entry.data)))
    text = run_sta(folder, timing_script(entry, liberty), "timing")
    text += run_sta(folder, leakage_script(entry, liberty), "leakage")
    return parse(text, entry)


# ------------------------------------------------------------------------------
# Figures of the report
# ------------------------------------------------------------------------------

def data_to_output(figures, rises):
    """Worst data-to-output time (ns) for each output edge, and the pin and data edge that set it.

    For each data pin and edge, the arrival before CLK that setup allows,
    plus CLK to the output edge that the data edge causes.
    """
    found = {}
    for (pin, edge), before in sorted(figures.setup.items()):
        for output in caused(rises[pin], edge):
            value = before + figures.clock_to_output[output]
            if output not in found or value > found[output][0]:
                found[output] = (value, pin, edge)
    if set(found) != set(EDGES):
        raise PPAError("no data edge causes one of the output edges")
    return found


def worst_hold(figures):
    """Latest hold (ns after CLK) of each data edge over the data pins, with its pin."""
    found = {}
    for (pin, edge), after in sorted(figures.hold.items()):
        if edge not in found or after > found[edge][0]:
            found[edge] = (after, pin)
    return found


def leakage_summary(values):
    if not values:
        raise PPAError("no leakage states")
    return max(values), sum(values) / len(values)


def ratio(own, kit):
    if kit <= 0:
        raise PPAError(f"kit figure {kit} cannot divide")
    return own / kit


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

ROWS = (("CLK to output, rise (ps)",               "ps"),
        ("CLK to output, fall (ps)",               "ps"),
        ("data to output, rise (ps)",              "ps"),
        ("data to output, fall (ps)",              "ps"),
        ("hold, data rise (ps after CLK)",         "hold"),
        ("hold, data fall (ps after CLK)",         "hold"),
        ("energy per cycle, clock only, data 0 (fJ)", "fJ"),
        ("energy per cycle, clock only, data 1 (fJ)", "fJ"),
        ("energy per cycle, output toggling (fJ)", "fJ"),
        ("energy per cycle, activity 0.5 (fJ)",    "fJ"),
        ("leakage, greatest (pW)",                 "pW"),
        ("leakage, mean (pW)",                     "pW"))


def values(figures, rises):
    """Printed figures of one design in the order of ROWS."""
    through = data_to_output(figures, rises)
    holds = worst_hold(figures)
    greatest, mean = leakage_summary(figures.leakage)
    return [figures.clock_to_output["rise"] * 1e3, figures.clock_to_output["fall"] * 1e3,
            through["rise"][0] * 1e3, through["fall"][0] * 1e3,
            holds["rise"][0] * 1e3, holds["fall"][0] * 1e3,
            *(figures.energy[s] * 1e3 for s in SCENARIOS), greatest, mean]


def table(cell, pair, own, kit, rises):
    """Rows of one cell beside its kit pair."""
    mine, theirs = values(own, rises), values(kit, rises)
    lines = [f"| Figure | {cell} | {pair} | Ratio |", "|---|---|---|---|"]
    for (label, unit), a, b in zip(ROWS, mine, theirs):
        # a hold may be negative, so its comparison is a difference
        compared = f"{a - b:+.1f} ps" if unit == "hold" else f"{ratio(a, b):.2f}"
        digits = 2 if unit == "pW" else 1
        lines.append(f"| {label} | {a:.{digits}f} | {b:.{digits}f} | {compared} |")
    through = data_to_output(own, rises)
    words = {"rise": "rising", "fall": "falling"}
    pins = " and ".join(f"{through[edge][1]} {words[through[edge][2]]} for the output {edge}" for edge in EDGES)
    return lines, pins


def document(found, library_folder, argv):
    text = ["<!-- ppa.md  generated by make reports (python -m muster.reports.ppa) from the built Liberty files "
            "and the kit Liberty -->",
            "# muster Delay and Power against the Kit Pairs",
            "",
            "## 1. Method",
            "",
            "Each ELFF cell and the DDFF-ELM baseline are set beside the kit pair that they replace, a kit gate "
            "of the same function driving D of sg13g2_dfrbp_1. Every figure is read by OpenSTA from the "
            f"library's Liberty ({library_folder}/muster_CORNER.lib) and from the kit's "
            "($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib). The kit Liberty is "
            "read without its internal_power groups that have neither when nor related_pin, because OpenSTA "
            "adds them to the state groups and counts the CLK energy twice (the energy test's control).",
            "",
            f"Every input has a {SLEW:g} ns transition, the output carries {LOAD * 1000:g} fF and CLK runs at "
            f"{PERIOD:g} ns. The clock is propagated, so the CLK pin sees the same transition as the data pins.",
            "",
            "The figures are defined as follows.",
            "",
            "| Figure | Definition |",
            "|---|---|",
            "| CLK to output | delay from the CLK rise to the output edge |",
            "| data to output | the data arrival before the CLK rise that setup allows, plus CLK to the output "
            "edge that the data edge causes, the worst over data pins and data edges |",
            "| hold | the earliest data arrival after the CLK rise that hold allows, the worst over data pins |",
            f"| energy per cycle | OpenSTA's total power times the period, over {E.CYCLES} cycles of a value "
            "change dump, with the load's switching and leakage |",
            "| clock only | CLK toggles and every data pin is held at 0, or at 1 |",
            "| output toggling | every data pin changes in each cycle, so the output toggles in each cycle |",
            f"| activity 0.5 | each data pin takes a random level in each cycle (seed {E.SEED}) |",
            "| leakage | each state of the data pins, CLK and the output, with RN high, held by power activities |",
            "",
            "A data arrival before the CLK rise is counted positive, so the ELFF's data to output is shorter than "
            "its CLK to output. The muster-rows Architecture, section 6.4, gives transistor-level figures with data to output "
            "taken as the least over data arrivals, a different definition. A hold of the kit pair is often "
            "negative, so holds are compared by their difference and every other figure by its ratio to the kit "
            "pair.",
            "",
            f"The figures were made by `make reports`, which runs `python -m muster.reports.ppa {' '.join(argv)}`.",
            ""]
    section = 2
    for corner in C.CORNERS:
        text += [f"## {section}. {corner}", ""]
        for cell, pair in PAIRS:
            rises = output_edges(cell)
            lines, pins = table(cell, pair, found[(cell, corner)], found[(pair, corner)], rises)
            text += [f"The table below sets {cell} beside {pair} at {corner}. The worst data to output of "
                     f"{cell} comes from {pins}.", "", *lines, ""]
        section += 1
    text += [f"## {section}. Transistor-Level Check", "",
             "The unit test tests/test_ppa.py runs ngspice on the extracted ELFF_MUX2 and on the extracted "
             "sg13g2_mux2_1 driving sg13g2_dfrbp_1 at typ_1p20V_25C, with the characterisation's setup and hold "
             "searches at the transition and load above. It compares CLK to output of each edge, data to output "
             "as defined above and hold with the figures of this report within 10%, and the ratio of the clock-only "
             "energies within 20%. A comparison that misses stands on its own miss row in signoff/pending.", "",
             "The kit pairs' energies are the kit Liberty's and are known to run high. The energy test "
             "(tests/test_energy.py) finds OpenSTA 66% to 75% above ngspice for the kit pairs on a random "
             "sequence, and the transistor-level check finds the kit pair's clock-only energy with data 1 "
             "about 40% above ngspice. The ratios of the energy rows therefore understate the ELFF's cost "
             "where the data or the stored value is 1.", ""]
    return "\n".join(text)


def collect(corners, library_folder, folder):
    found = {}
    names = sorted({name for pair in PAIRS for name in pair})
    for corner in corners:
        for name in names:
            entry = E.design(name)
            liberty = liberty_of(entry, corner, folder, library_folder)
            safe = re.sub(r"[^A-Za-z0-9]+", "_", name)
            found[(name, corner)] = read(entry, corner, liberty, Path(folder) / corner / safe)
    return found


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description="delay and power report of the clocked cells against the kit")
    parser.add_argument("--liberty", default="build/lib")
    parser.add_argument("--work",    default="build/ppa")
    parser.add_argument("--out",     default="build/doc/ppa.md")
    args = parser.parse_args(argv)
    try:
        found = collect(list(C.CORNERS), args.liberty, args.work)
        text = document(found, args.liberty, argv)
    except (PPAError, E.EnergyError, OSError) as error:
        print(f"delay and power report failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
