# ==============================================================================
# liberty.py  Liberty timing and power views from characterisation JSON
# ==============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

from muster.char import corners as C
from muster.char.measure import worst

TEMPLATE_DELAY      = "delay_5x5"
TEMPLATE_ENERGY     = "energy_5x5"
TEMPLATE_CONSTRAINT = f"constraint_{len(C.CONSTRAINT_DATA_SLEWS)}x{len(C.CONSTRAINT_CLOCK_SLEWS)}"
TEMPLATE_PASSIVE    = {"clock": "passive_clock", "input": "passive_input"}
TEMPLATE_PULSE      = {"clock": "pulse_clock", "clear": "pulse_clear"}
TABLES = {
    "cell_rise":       TEMPLATE_DELAY,
    "rise_transition": TEMPLATE_DELAY,
    "cell_fall":       TEMPLATE_DELAY,
    "fall_transition": TEMPLATE_DELAY,
}
ENERGY = ("rise_power", "fall_power")


class LibertyError(ValueError):
    """Characterisation results that cannot become a Liberty view."""


# ------------------------------------------------------------------------------
# Reading and checking the results
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} cannot be read: {error}") from None
    for key in ("cell", "corner", "vdd", "temp", "area_um2", "ports", "function", "slews_ns", "loads_pf",
                "arcs", "pins", "leakage", "role"):
        if key not in record:
            raise LibertyError(f"{path} has no {key}")
    check_index(record["slews_ns"], C.SLEW_MAX, f"{path} input slew")
    check_index(record["loads_pf"], C.LOAD_MAX, f"{path} load")
    for arc in record["arcs"]:
        if "slews_ns" in arc:
            check_index(arc["slews_ns"], C.SLEW_MAX, f"{path} {arc.get('related_pin')} slew")
        for name in arc_tables(arc):
            check_table(arc.get(name), len(arc.get("slews_ns", record["slews_ns"])), len(record["loads_pf"]),
                        f"{path} {arc.get('related_pin')} {name}", positive=name in TABLES)
    if record.get("register") is not None:
        check_sequential(record, path)
    return record


def arc_tables(arc):
    """Tables an arc must carry; a preset or clear arc has one output edge."""
    kind = arc.get("timing_type", "combinational")
    if kind == "preset":
        return ("cell_rise", "rise_transition", "rise_power")
    if kind == "clear":
        return ("cell_fall", "fall_transition", "fall_power")
    return (*TABLES, *ENERGY)


def clear_pin(register):
    """The pin named by a record's clear expression, or None."""
    return (register["clear"] or "").lstrip("!") or None


def check_sequential(record, path):
    for key in ("constraint_data_slews_ns", "constraint_clock_slews_ns", "constraints", "pulse_widths"):
        if key not in record:
            raise LibertyError(f"{path} has no {key}")
    rows, columns = len(record["constraint_data_slews_ns"]), len(record["constraint_clock_slews_ns"])
    # OpenSTA extrapolates past the last point, so each axis must reach its pin's max_transition.
    for key, bound, what in (("constraint_data_slews_ns", C.SLEW_MAX, "constraint data slew"),
                             ("constraint_clock_slews_ns", C.CLOCK_MAX, "constraint CLK slew")):
        check_index(record[key], bound, f"{path} {what}")
        if abs(record[key][-1] - bound) > 1e-9:
            raise LibertyError(f"{path} {what} index ends at {record[key][-1]}, short of the max_transition {bound}")
    register = record["register"]
    data = [p["name"] for p in record["ports"] if p["direction"] == "input" and p["use"] == "signal"
            and p["name"] not in (register["clocked_on"], clear_pin(register))]
    kinds = {(entry["pin"], entry["timing_type"]) for entry in record["constraints"]}
    for pin in data:
        for kind in ("setup_rising", "hold_rising"):
            if (pin, kind) not in kinds:
                raise LibertyError(f"{path} has no {kind} of {pin}")
    for entry in record["constraints"]:
        check_table(entry.get("worst"), rows, columns, f"{path} {entry['pin']} {entry['timing_type']}",
                    positive=False)
        for edge, values in entry.get("edges", {}).items():
            check_table(values, rows, columns, f"{path} {entry['pin']} {entry['timing_type']} {edge}",
                        positive=False)
    for kind in ("clock_high", "clock_low") + (("clear_low",) if register["clear"] else ()):
        entry = record["pulse_widths"].get(kind, {})
        slews = C.PULSE_SLEWS["clear" if kind == "clear_low" else "clock"]
        widths = entry.get("widths_ns")
        if entry.get("slews_ns") != list(slews) or not isinstance(widths, list) or len(widths) != len(slews) \
                or any(not isinstance(w, (int, float)) or not 0 < w < 100 for w in widths):
            raise LibertyError(f"{path} has no {kind} pulse width at each of {list(slews)} ns")
    check_power(record, path, data, clear_pin(register))
    if not any(arc.get("timing_type") == "rising_edge" for arc in record["arcs"]):
        raise LibertyError(f"{path} has no {register['clocked_on']} arc")
    clear = clear_pin(register)
    if clear:
        for pin, polarity in record["function"].items():
            expected = {"IQ": "clear", "IQN": "preset"}.get(polarity)
            kinds = [arc.get("timing_type") for arc in record["arcs"] if arc["pin"] == pin
                     and arc["related_pin"] == clear]
            if expected is None or kinds != [expected]:
                raise LibertyError(f"{path} {pin} = {polarity} needs one {expected} arc from {clear}, "
                                   f"not {', '.join(map(str, kinds)) or 'none'}")


def check_power(record, path, data, clear):
    """CLK groups in every stored value and data state, and data and RN groups at both CLK levels."""
    for which in ("clock", "input"):
        power = record.get(f"{which}_power")
        if not isinstance(power, dict) or power.get("slews_ns") != list(C.POWER_SLEWS[which]):
            raise LibertyError(f"{path} has no {which} power over {list(C.POWER_SLEWS[which])} ns")
        size = len(power["slews_ns"])
        for group in power.get("groups", []):
            for edge in ("rise_pj", "fall_pj"):
                values = group.get(edge)
                if values is None and which == "clock" and edge == "rise_pj":
                    continue
                if not isinstance(values, list) or len(values) != size \
                        or any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
                    raise LibertyError(f"{path} {which} power {group.get('when')} {edge} is not {size} numbers")
    expected = 2 * 2 ** len(data) + (1 if clear else 0)
    if len(record["clock_power"]["groups"]) != expected:
        raise LibertyError(f"{path} has {len(record['clock_power']['groups'])} CLK power groups, "
                           f"not {expected}")
    found = {(group.get("pin"), group["when"].get(record["register"]["clocked_on"]))
             for group in record["input_power"]["groups"]}
    for pin in data + ([clear] if clear else []):
        for level in (0, 1):
            if (pin, level) not in found:
                raise LibertyError(f"{path} has no power group of {pin} with CLK at {level}")
    clocked = [entry for entry in record["leakage"] if record["register"]["clocked_on"] in entry["when"]]
    if len({entry["when"][record["register"]["clocked_on"]] for entry in clocked}) != 2:
        raise LibertyError(f"{path} has no leakage at both CLK levels")


def check_index(values, bound, what):
    if not values or any(not isinstance(v, (int, float)) or not 0 < v for v in values):
        raise LibertyError(f"{what} index {values} is not a list of positive numbers")
    if list(values) != sorted(set(values)):
        raise LibertyError(f"{what} index {values} does not rise")
    if values[-1] > bound * (1 + 1e-9):
        raise LibertyError(f"{what} index {values[-1]} lies past the stated bound {bound}")


def check_table(table, rows, columns, what, positive):
    if not isinstance(table, list) or len(table) != rows or any(len(row) != columns for row in table):
        raise LibertyError(f"{what} is not a {rows} x {columns} table")
    for row in table:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or (positive and value <= 0):
                raise LibertyError(f"{what} holds {value}")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def numbers(values):
    return ", ".join(f"{v:.6g}" for v in values)


def table(name, template, values, slews, loads, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews)}");',
             f'{pad}  index_2 ("{numbers(loads)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{numbers(row)}"' for row in values]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def when(state):
    return " & ".join(name if value else f"!{name}" for name, value in state.items()) or "1"


def header(name, first):
    slews, loads = first["slews_ns"], first["loads_pf"]
    vdd, temp = first["vdd"], first["temp"]
    lines = [f"/* {name}.lib  written by muster.views.liberty from the characterisation results */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_voltage : {vdd};",
             f"  nom_temperature : {temp};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    voltage : {vdd};",
             f"    temperature : {temp};",
             "  }",
             f"  default_operating_conditions : {name};",
             f"  voltage_map (VDD, {vdd});",
             "  voltage_map (VSS, 0);",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             f"  default_max_transition : {C.SLEW_MAX};",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  default_inout_pin_cap : 0;",
             "  default_cell_leakage_power : 0;",
             "  default_leakage_power_density : 0;",
             "  default_fanout_load : 1;",
             f"  lu_table_template ({TEMPLATE_DELAY}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews)}");',
             f'    index_2 ("{numbers(loads)}");',
             "  }",
             f"  lu_table_template ({TEMPLATE_CONSTRAINT}) {{",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f'    index_1 ("{numbers(C.CONSTRAINT_DATA_SLEWS)}");',
             f'    index_2 ("{numbers(C.CONSTRAINT_CLOCK_SLEWS)}");',
             "  }",
             *[line for which, name in TEMPLATE_PASSIVE.items() for line in
               (f"  power_lut_template ({name}) {{",
                "    variable_1 : input_transition_time;",
                f'    index_1 ("{numbers(C.POWER_SLEWS[which])}");',
                "  }")],
             *[line for which, name in TEMPLATE_PULSE.items() for line in
               (f"  lu_table_template ({name}) {{",
                "    variable_1 : constrained_pin_transition;",
                f'    index_1 ("{numbers(C.PULSE_SLEWS[which])}");',
                "  }")],
             f"  power_lut_template ({TEMPLATE_ENERGY}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(slews)}");',
             f'    index_2 ("{numbers(loads)}");',
             "  }"]
    return lines


def cell(record):
    name = record["cell"]
    slews, loads = record["slews_ns"], record["loads_pf"]
    lines = [f"  cell ({name}) {{", f"    area : {record['area_um2']:.6g};"]
    if record["role"] in ("tap", "fill"):
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    register = record.get("register")
    if register is not None:
        lines += ['    ff (IQ, IQN) {',
                  f'      next_state : "{register["next_state"]}";',
                  f'      clocked_on : "{register["clocked_on"]}";']
        if register["clear"]:
            lines.append(f'      clear : "{register["clear"]}";')
        lines.append("    }")

    # supplies and leakage
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if record["leakage"]:
        greatest = worst(record["leakage"], key=lambda entry: entry["power_pw"])
        lines.append(f"    cell_leakage_power : {greatest['power_pw']:.6g};")
        for entry in record["leakage"]:
            lines += ["    leakage_power () {",
                      f'      when : "{when(entry["when"])}";',
                      f"      value : {entry['power_pw']:.6g};",
                      "      related_pg_pin : VDD;",
                      "    }"]

    # pins
    for port in record["ports"]:
        if port["use"] != "signal":
            continue
        pin = port["name"]
        lines += [f"    pin ({pin}) {{",
                  f"      direction : {port['direction']};",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if port["direction"] == "input":
            cap = record["pins"].get(pin)
            if cap is None:
                raise LibertyError(f"{name}: input {pin} has no capacitance")
            rise, fall = cap["rise_capacitance_pf"], cap["fall_capacitance_pf"]
            clock = register is not None and pin == register["clocked_on"]
            if clock:
                lines.append("      clock : true;")
            lines += [f"      capacitance : {(rise + fall) / 2:.6g};",
                      f"      rise_capacitance : {rise:.6g};",
                      f"      fall_capacitance : {fall:.6g};",
                      f"      max_transition : {C.CLOCK_MAX if clock else C.SLEW_MAX};"]
            if register is not None:
                lines += constraint_groups(record, pin)
                lines += power_groups(record, pin)
        else:
            lines += [f'      function : "{record["function"][pin]}";',
                      f"      max_capacitance : {C.LOAD_MAX};"]
            arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
            if not arcs and register is None:
                raise LibertyError(f"{name}: output {pin} has no arc")
            for arc in arcs:
                lines += ["      timing () {",
                          f'        related_pin : "{arc["related_pin"]}";',
                          f"        timing_sense : {arc['sense']};",
                          f"        timing_type : {arc.get('timing_type', 'combinational')};"]
                for table_name, template in TABLES.items():
                    if table_name in arc_tables(arc):
                        lines += table(table_name, template, arc[table_name], arc.get("slews_ns", slews), loads, 8)
                lines.append("      }")
            for arc in arcs:
                lines += ["      internal_power () {",
                          f'        related_pin : "{arc["related_pin"]}";',
                          "        related_pg_pin : VDD;"]
                for table_name in ENERGY:
                    if table_name in arc_tables(arc):
                        lines += table(table_name, TEMPLATE_ENERGY, arc[table_name], arc.get("slews_ns", slews),
                                       loads, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def constraint_groups(record, pin):
    """Setup, hold, recovery, removal and pulse width groups of one input."""
    data_slews, clock_slews = record["constraint_data_slews_ns"], record["constraint_clock_slews_ns"]
    register = record["register"]
    lines = []
    for entry in record["constraints"]:
        if entry["pin"] != pin:
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{entry["related_pin"]}";',
                  f"        timing_type : {entry['timing_type']};"]
        edges = ("rise_constraint",) if entry["timing_type"].startswith(("recovery", "removal")) else \
                ("rise_constraint", "fall_constraint")
        for edge in edges:
            values = entry["edges"].get(edge.split("_")[0])
            if values is None:
                raise LibertyError(f"{record['cell']}: {entry['timing_type']} of {pin} has no {edge}")
            lines += table(edge, TEMPLATE_CONSTRAINT, values, data_slews, clock_slews, 8)
        lines.append("      }")
    widths = record["pulse_widths"]
    groups = []
    if pin == register["clocked_on"]:
        groups = [("rise_constraint", widths["clock_high"]), ("fall_constraint", widths["clock_low"])]
    elif pin == clear_pin(register):
        groups = [("fall_constraint", widths["clear_low"])]
    if groups:
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        template = TEMPLATE_PULSE["clock" if pin == register["clocked_on"] else "clear"]
        for edge, entry in groups:
            lines += vector(edge, template, entry["widths_ns"], entry["slews_ns"], 8)
        lines.append("      }")
    return lines


def vector(name, template, values, slews, indent):
    """A one-index table, or a scalar of 0 where there are no values."""
    pad = " " * indent
    if values is None:
        return [f"{pad}{name} (scalar) {{", f'{pad}  values ("0");', f"{pad}}}"]
    return [f"{pad}{name} ({template}) {{",
            f'{pad}  index_1 ("{numbers(slews)}");',
            f'{pad}  values ("{numbers(values)}");',
            f"{pad}}}"]


def power_groups(record, pin):
    """internal_power of one input: CLK in each stored value and data state, a data pin or RN at each CLK level."""
    lines = []
    if pin == record["register"]["clocked_on"]:
        power, template = record["clock_power"], TEMPLATE_PASSIVE["clock"]
        groups = power["groups"]
    else:
        power, template = record["input_power"], TEMPLATE_PASSIVE["input"]
        groups = [group for group in power["groups"] if group["pin"] == pin]
    for group in groups:
        lines += ["      internal_power () {",
                  f'        when : "{when(group["when"])}";',
                  "        related_pg_pin : VDD;"]
        lines += vector("rise_power", template, group["rise_pj"], power["slews_ns"], 8)
        lines += vector("fall_power", template, group["fall_pj"], power["slews_ns"], 8)
        lines.append("      }")
    return lines


def library_text(name, records):
    if not records:
        raise LibertyError(f"{name}: no cell")
    first = records[0]
    for record in records[1:]:
        for key in ("vdd", "temp", "slews_ns", "loads_pf", "corner"):
            if record[key] != first[key]:
                raise LibertyError(f"{name}: {record['cell']} has another {key}")
    lines = header(name, first)
    for record in records:
        lines += cell(record)
    lines += ["}", ""]
    return "\n".join(lines)


def write(cells, corner_names, results, out):
    """Every corner's Liberty, written only once all of them are complete."""
    texts = {}
    for corner in corner_names:
        records = [load(Path(results) / corner / f"{cell}.json") for cell in cells]
        for record in records:
            if record["corner"] != corner:
                raise LibertyError(f"{record['cell']}: results of {record['corner']} under {corner}")
        name = f"muster_{corner}"
        texts[Path(out) / f"{name}.lib"] = library_text(name, records)
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        temporary = path.with_suffix(".lib.part")
        temporary.write_text(text)
        temporary.replace(path)
    return list(texts)


def main(argv=None):
    from muster.circuits import library
    parser = argparse.ArgumentParser(description="write the muster Liberty files")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", choices=sorted(C.CORNERS))
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells or list(library.CELLS), args.corner or list(C.CORNERS), args.results, args.out):
            print(f"wrote {path}")
    except LibertyError as error:
        print(f"liberty failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
