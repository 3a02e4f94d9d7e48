# ==============================================================================
# datasheet.py  Cell datasheets from the characterisation results
# ==============================================================================

import argparse
import sys
from pathlib import Path

from muster.char import corners as C
from muster.char.measure import worst
from muster.views.liberty import LibertyError, load

RUN = "make char"


def run_name(record):
    return f"{RUN}, {record['corner']}, {record['netlist']}"


def write(cell, results, corner_names):
    records = [load(Path(results) / corner / f"{cell}.json") for corner in corner_names]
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

    # pins
    lines += ["## 2. Pins", "", "The cell has the pins below.", "",
              "| Pin | Direction | Use |", "|---|---|---|"]
    lines += [f"| {port['name']} | {port['direction']} | {port['use']} |" for port in first["ports"]]
    inputs = [port["name"] for port in first["ports"] if port["direction"] == "input"]
    if inputs:
        lines += ["", "Input capacitance is charge over swing at the point of section 3.", "",
                  "| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |",
                  "|---|---|---|---|---|"]
        for pin in inputs:
            for record in records:
                cap = record["pins"][pin]
                lines.append(f"| {pin} | {record['corner']} | {cap['rise_capacitance_pf'] * 1000:.3f} | "
                             f"{cap['fall_capacitance_pf'] * 1000:.3f} | {run_name(record)} |")
    lines.append("")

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

    # leakage
    lines += ["## 4. Leakage", "", "Leakage power in each input state is given below.", "",
              "| State | Corner | Leakage (pW) | Run |", "|---|---|---|---|"]
    for record in records:
        for entry in record["leakage"]:
            state = " ".join(f"{k}={v}" for k, v in entry["when"].items())
            lines.append(f"| {state} | {record['corner']} | {entry['power_pw']:.1f} | {run_name(record)} |")
        if record["leakage"]:
            greatest = worst(record["leakage"], key=lambda entry: entry["power_pw"])
            lines.append(f"| greatest | {record['corner']} | {greatest['power_pw']:.1f} | {run_name(record)} |")
    if not first["leakage"]:
        lines.append("| none | | | |")
    lines.append("")
    return "\n".join(lines)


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
