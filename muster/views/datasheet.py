# ==============================================================================
# datasheet.py  Cell datasheets from the characterisation results
# ==============================================================================

import argparse
import sys
from pathlib import Path

from muster.char import corners as C
from muster.char.measure import worst
from muster.views.liberty import LibertyError, clear_pin, load

RUN = "make char"


def run_name(record):
    return f"{RUN}, {record['corner']}, {record['netlist']}"


def write(cell, results, corner_names):
    records = [load(Path(results) / corner / f"{cell}.json") for corner in corner_names]
    if records[0]["role"] == "sequential":
        return clocked(cell, records)
    first = records[0]
    i, j = C.CAP_SLEW_INDEX, C.CAP_LOAD_INDEX
    slew, load_pf = C.SLEWS[i], C.LOADS[j]
    lines = [f"<!-- {cell}.md  written by muster.views.datasheet from the characterisation results -->",
             f"# {cell} Datasheet", ""]

    # function
    lines += ["## 1. Function", ""]
    if first["function"]:
        for output, expression in first["function"].items():
            lines.append(f"The output is {output} = {expression}.")
    else:
        lines.append("The cell has no logic function.")
    lines += ["", f"The cell is {first['sites']} sites wide, {first['area_um2']:.4f} um2.", ""]
    lines += pin_lines(records, 2)

    # delay and energy
    lines += ["## 3. Delay and Energy", "",
              f"Delays and energies are read at an input slew of {slew} ns and a load of {load_pf} pF. "
              "Energy is internal energy per output edge, from the supplies less leakage and the load's "
              "charge.", "",
              "| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Rise energy (fJ) | Fall energy (fJ) | Run |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        for arc in record["arcs"]:
            lines.append(f"| {arc['related_pin']} to {arc['pin']} | {record['corner']} | "
                         f"{arc['cell_rise'][i][j] * 1000:.1f} | {arc['cell_fall'][i][j] * 1000:.1f} | "
                         f"{arc['rise_power'][i][j] * 1000:.3f} | {arc['fall_power'][i][j] * 1000:.3f} | "
                         f"{run_name(record)} |")
    if not first["arcs"]:
        lines.append("| none | | | | | | |")
    lines.append("")
    lines += leakage_lines(records, 4)
    return "\n".join(lines)


def pin_lines(records, number):
    first = records[0]
    lines = [f"## {number}. Pins", "", "The cell has the pins below.", "",
             "| Pin | Direction | Use |", "|---|---|---|"]
    lines += [f"| {port['name']} | {port['direction']} | {port['use']} |" for port in first["ports"]]
    inputs = [port["name"] for port in first["ports"] if port["direction"] == "input"]
    if inputs:
        lines += ["", f"Input capacitance is charge over swing at the point of section {number + 1}.", "",
                  "| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |",
                  "|---|---|---|---|---|"]
        for pin in inputs:
            for record in records:
                cap = record["pins"].get(pin)
                if cap is None:
                    raise LibertyError(f"{record['cell']}, {record['corner']}: input {pin} has no capacitance")
                lines.append(f"| {pin} | {record['corner']} | {cap['rise_capacitance_pf'] * 1000:.3f} | "
                             f"{cap['fall_capacitance_pf'] * 1000:.3f} | {run_name(record)} |")
    lines.append("")
    return lines


def leakage_lines(records, number, note=None):
    lines = [f"## {number}. Leakage", "",
             " ".join(["Leakage power in each input state is given below.", *([note] if note else [])]), "",
             "| State | Corner | Leakage (pW) | Run |", "|---|---|---|---|"]
    for record in records:
        for entry in record["leakage"]:
            state = " ".join(f"{k}={v}" for k, v in entry["when"].items())
            lines.append(f"| {state} | {record['corner']} | {entry['power_pw']:.1f} | {run_name(record)} |")
        if record["leakage"]:
            greatest = worst(record["leakage"], key=lambda entry: entry["power_pw"])
            lines.append(f"| greatest | {record['corner']} | {greatest['power_pw']:.1f} | {run_name(record)} |")
    if not records[0]["leakage"]:
        lines.append("| none | | | |")
    lines.append("")
    return lines


# ------------------------------------------------------------------------------
# Clocked cells
# ------------------------------------------------------------------------------

RETENTION_CORNER = "slow_1p08V_125C"

# failures at the fs corner, which is not characterised
FS_FUNCTION = {
    "DDFF_ELM_NAND2": "At the fs corner at 25 C the cell fails: after a stored 1, MPM0 cannot precharge X1 "
                      "against the keeper MNK2, and every later capture stores 1.",
}
FS_RETENTION = "At the fs corner at 125 C, X2 leaks below the MPM2 trip level with CLK stopped low and a " \
               "stored 1 is lost, so the cell has a lowest clock rate there. It is not characterised."
FS_RETENTION_CELLS = ("ELFF_NAND2", "ELFF_MUX2")

# output edge that each arc type gives
EDGES = {"rising_edge": ("rise", "fall"), "preset": ("rise",), "clear": ("fall",)}

CHECKS = (("setup_rising", "Setup"), ("hold_rising", "Hold"), ("recovery_rising", "Recovery"),
          ("removal_rising", "Removal"))
PULSES = (("clock_high", "high"), ("clock_low", "low"), ("clear_low", "low"))


def index_of(values, value, what):
    for k, entry in enumerate(values):
        if abs(entry - value) <= 1e-9 * max(1.0, abs(value)):
            return k
    raise LibertyError(f"{what} has no point at {value}")


def level(edge):
    return "high" if edge == "rise" else "low"


def clocked_checks(record):
    """Sections a clocked cell's datasheet needs beyond the Liberty view."""
    where = f"{record['cell']}, {record['corner']}"
    retention = record.get("retention")
    if not isinstance(retention, dict):
        raise LibertyError(f"{where} has no retention")
    for key in ("balance_v", "trip_v", "holds", "span_ns", "min_clock_khz", "fall_ns"):
        if key not in retention:
            raise LibertyError(f"{where} retention has no {key}")
    if retention["holds"] != (retention["balance_v"] > retention["trip_v"]):
        raise LibertyError(f"{where} retention verdict disagrees with its balance and trip levels")
    if not retention["holds"] and not (retention["min_clock_khz"] or 0) > 0:
        raise LibertyError(f"{where} retention has no lowest clock rate")
    for arc in record["arcs"]:
        if arc.get("timing_type") not in EDGES:
            raise LibertyError(f"{where} arc from {arc.get('related_pin')} has timing type {arc.get('timing_type')}")


def clocked(cell, records):
    """Datasheet of a register cell: function, pins, timing, retention."""
    for record in records:
        clocked_checks(record)
    first = records[0]
    register = first["register"]
    clock = register["clocked_on"]
    reset = clear_pin(register)
    output, expression = next(iter(first["function"].items()))
    inverted = expression.strip() == "IQN"
    slew, load_pf = C.SLEWS[C.CAP_SLEW_INDEX], C.LOADS[C.CAP_LOAD_INDEX]
    j = index_of(first["loads_pf"], load_pf, f"{cell} load index")
    reset_arc = next((arc for arc in first["arcs"] if arc["related_pin"] == reset), None)
    lines = [f"<!-- {cell}.md  written by muster.views.datasheet from the characterisation results -->",
             f"# {cell} Datasheet", ""]

    # function
    value = "the inverse of the stored value" if inverted else "the stored value"
    lines += ["## 1. Function", "",
              f"The register stores {register['next_state']} at the rising edge of {clock}, and the output "
              f"{output} is {value} ({expression})."]
    if reset:
        # the record loader has refused an RN arc that does not match the output
        edge, = EDGES[reset_arc["timing_type"]]
        active = "low" if register["clear"].startswith("!") else "high"
        lines[-1] += (f" {reset} is an asynchronous clear, active {active}. It sets the stored value to 0 "
                      f"whatever {clock} does, so {output} goes {level(edge)}.")
    else:
        lines[-1] += " The cell has no clear."
    lines += ["", f"The cell is {first['sites']} sites wide, {first['area_um2']:.4f} um2.", ""]
    if cell in FS_FUNCTION:
        lines += [FS_FUNCTION[cell], ""]
    lines += pin_lines(records, 2)

    # delay, slew and energy
    lines += ["## 3. Delay and Energy", "",
              f"Delays, slews and energies are read at an input slew of {slew} ns and a load of {load_pf} pF. "
              f"For each output edge, {clock} to {output} gives the slower of two captures."]
    if reset:
        lines[-1] += f" {reset} to {output} is the edge that the clear forces."
    lines[-1] += (" Energy is internal energy per output edge, from the supply less leakage and, on a rise, "
                  "the load's charge.")
    lines += ["",
              "| Arc | Output edge | Corner | Delay (ps) | Slew (ps) | Energy (fJ) | Run |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        for arc in record["arcs"]:
            i = index_of(arc.get("slews_ns", record["slews_ns"]), slew, f"{cell} {arc['related_pin']} slew index")
            for edge in EDGES[arc["timing_type"]]:
                lines.append(f"| {arc['related_pin']} to {arc['pin']} | {edge} | {record['corner']} | "
                             f"{arc[f'cell_{edge}'][i][j] * 1000:.1f} | "
                             f"{arc[f'{edge}_transition'][i][j] * 1000:.1f} | "
                             f"{arc[f'{edge}_power'][i][j] * 1000:.3f} | {run_name(record)} |")
    lines.append("")

    # setup, hold, recovery and removal
    data_slews, clock_slews = first["constraint_data_slews_ns"], first["constraint_clock_slews_ns"]
    sharp, slowest = data_slews[0], data_slews[-1]
    k = index_of(clock_slews, sharp, f"{cell} constraint CLK slew index")
    against = f"recovery and removal of {reset} to the {clock} rise" if reset else ""
    lines += ["## 4. Timing Checks", "",
              f"Setup and hold of each data pin are taken to the rising edge of {clock}"
              + (f", and {against}." if reset else ".")
              + f" The Liberty view holds each check as a {len(data_slews)} x {len(clock_slews)} table over the "
              f"input slew ({', '.join(f'{value:g}' for value in data_slews)} ns, up to the pin's max_transition) "
              f"and the {clock} slew ({' and '.join(f'{value:g}' for value in clock_slews)} ns), with the rising "
              f"and falling data edges apart. The table below gives the worse data edge at a {clock} slew of "
              f"{clock_slews[k]:g} ns, with the input edge at {sharp:g} ns and at {slowest:g} ns. A negative time "
              f"means that the input may change after the {clock} rise.",
              "", f"| Check | Pin | Corner | Time at {sharp:g} ns (ps) | Time at {slowest:g} ns (ps) | Run |",
              "|---|---|---|---|---|---|"]
    for kind, title in CHECKS:
        for record in records:
            for entry in record["constraints"]:
                if entry["timing_type"] == kind:
                    lines.append(f"| {title} | {entry['pin']} | {record['corner']} | "
                                 f"{entry['worst'][0][k] * 1000:.1f} | {entry['worst'][-1][k] * 1000:.1f} | "
                                 f"{run_name(record)} |")
    lines.append("")

    # clock energy
    power_slews = first["clock_power"]["slews_ns"]
    m = index_of(power_slews, slew, f"{cell} clock power slew index")
    lines += ["## 5. Clock Energy", "",
              f"The table below gives the energy of one whole {clock} cycle at a {clock} slew of "
              f"{power_slews[m]} ns while the output stays, once with the data storing 0 again and once storing "
              f"1 again. It is the sum of the {clock} rise and fall energies of the Liberty's {clock} power "
              "groups, from the supply less leakage. Energy per output edge is given in section 3.", "",
              "| Stored value | Data | Corner | Energy per cycle (fJ) | Run |", "|---|---|---|---|---|"]
    for stored in ("0", "1"):
        for record in records:
            cycle = record["clock_power"]["cycle_pj"][stored]
            data = ", ".join(f"{pin} = {level}" for pin, level in cycle["state"].items())
            lines.append(f"| {stored} | {data} | {record['corner']} | {cycle['energy_pj'][m] * 1000:.1f} | "
                         f"{run_name(record)} |")
    lines.append("")

    # pulse widths
    lines += ["## 6. Pulse Widths", "",
              "The minimum pulse widths below are found with the pin's edges at the sharpest slew and at its "
              f"max_transition. The {clock} widths are the worse of a stored 0 and a stored 1.", "",
              "| Pulse | Pin | Corner | Edge slew (ns) | Width (ps) | Run |", "|---|---|---|---|---|---|"]
    for kind, phase in PULSES:
        for record in records:
            width = record["pulse_widths"].get(kind)
            if width is not None:
                for slew_ns, value in zip(width["slews_ns"], width["widths_ns"]):
                    lines.append(f"| {phase} | {width['pin']} | {record['corner']} | {slew_ns} | "
                                 f"{value * 1000:.1f} | {run_name(record)} |")
    lines.append("")
    # Only the states with RN low come from the input drivers as well as the supply.
    left_out = f"The states with {reset} high leave out" if reset else "Every state leaves out"
    lines += leakage_lines(records, 7, f"{left_out} the gate leakage that the input drivers give.")
    lines += retention_lines(cell, records, clock, 8)
    return "\n".join(lines)


def retention_lines(cell, records, clock, number):
    span = records[0]["retention"]["span_ns"] / 1e6
    lines = [f"## {number}. X2 Retention", "",
             f"While {clock} is low, X2 floats with a stored 1 and is moved only by leakage, through the off "
             "MPM1 towards VDD and through the MNM3, MNM5 and MNM6 stack towards VSS. The leakage balance is "
             f"the level that X2 reaches after {span:g} ms of {clock} low from a stored 1. The trip level is "
             "the X2 level at which MPM2 drives QB past mid-rail against the QB keeper. Both are given below "
             "for each corner.", "",
             "| Corner | X2 leakage balance (V) | MPM2 trip level (V) | Lowest clock rate | Run |",
             "|---|---|---|---|---|"]
    for record in records:
        entry = record["retention"]
        rate = "none" if entry["holds"] else f"{entry['min_clock_khz']:.3g} kHz"
        lines.append(f"| {record['corner']} | {entry['balance_v']:.3f} | {entry['trip_v']:.3f} | {rate} | "
                     f"{run_name(record)} |")
    slow = next((record for record in records if record["corner"] == RETENTION_CORNER), None)
    if slow is None:
        raise LibertyError(f"{cell}: no results at {RETENTION_CORNER} for the lowest clock rate")
    entry = slow["retention"]
    lines.append("")
    if entry["holds"]:
        lines.append(f"At {RETENTION_CORNER} the X2 leakage balance of {entry['balance_v']:.3f} V lies above "
                     f"the MPM2 trip level of {entry['trip_v']:.3f} V, so X2 holds a stored 1 with {clock} "
                     "stopped low and the cell has no lowest clock rate.")
    else:
        lines.append(f"At {RETENTION_CORNER} X2 falls from VDD to the MPM2 trip level of {entry['trip_v']:.3f} V "
                     f"in {entry['fall_ns'] / 1000:.3g} us of {clock} low, so the lowest clock rate at 50% duty "
                     f"is {entry['min_clock_khz']:.3g} kHz.")
    if cell in FS_RETENTION_CELLS:
        lines += ["", FS_RETENTION]
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write muster cell datasheets")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--out", default="build/doc/datasheets")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells:
            (out / f"{cell}.md").write_text(write(cell, args.results, list(C.CORNERS)))
    except LibertyError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
