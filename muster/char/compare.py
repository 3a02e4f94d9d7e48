# ==============================================================================
# compare.py  Every table entry of two Liberty files compared
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from muster.char import corners as C
from muster.char import cost, flop

# ------------------------------------------------------------------------------
# Tolerances of the specification
# ------------------------------------------------------------------------------

DELAY_SHARE  = 0.05      # delays and slews, or
DELAY_FLOOR  = 0.002     # ns, whichever is larger
OTHER_SHARE  = 0.05      # energy, capacitance and leakage

DELAYS       = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS  = ("rise_constraint", "fall_constraint")
ENERGIES     = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
LEAKAGES     = ("cell_leakage_power", "value")

# timing types of the constraint searches
SEARCHES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")


class CompareError(ValueError):
    """A Liberty file that cannot be compared."""


@dataclass(frozen=True)
class Entry:
    kind:  str        # delay, constraint, energy, capacitance, leakage or attribute
    value: object     # float, or the text of an attribute
    step:  float      # ns, the search step of a constraint, else 0


@dataclass(frozen=True)
class Miss:
    key:       str
    kind:      str
    reference: object
    new:       object
    why:       str


# ------------------------------------------------------------------------------
# Liberty reading
# ------------------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip():
                raise CompareError(f"unreadable text at character {position}")
            break
        position = match.end()
        if match.group(1) or match.group(3):
            continue
        found.append(match.group(2) or match.group(4) or match.group(5))
    return found


def parse(text):
    """Nested groups as (name, arguments, attributes, groups); attributes keep their order."""
    items = tokens(text)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(items) or items[position] != token:
            seen = items[position] if position < len(items) else "the end"
            raise CompareError(f"expected {token!r}, found {seen!r} at token {position}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(items) and items[position] != ")":
            if items[position] != ",":
                found.append(items[position].strip('"'))
            position += 1
        expect(")")
        return found

    def group(name):
        nonlocal position
        args = arguments()
        expect("{")
        attributes, groups = [], []
        while True:
            if position >= len(items):
                raise CompareError(f"group {name} ({', '.join(args)}) is not closed")
            token = items[position]
            if token == "}":
                position += 1
                return name, args, attributes, groups
            position += 1
            if position < len(items) and items[position] == ":":
                position += 1
                value = []
                while position < len(items) and items[position] != ";":
                    if items[position] in "{}":
                        raise CompareError(f"attribute {token} has no ';'")
                    value.append(items[position])
                    position += 1
                expect(";")
                attributes.append((token, " ".join(value).strip('"')))
            elif position < len(items) and items[position] == "(":
                start = position
                args_inner = arguments()
                if position < len(items) and items[position] == "{":
                    position = start
                    groups.append(group(token))
                else:
                    expect(";")
                    attributes.append((token, args_inner))
            else:
                raise CompareError(f"{token!r} is neither an attribute nor a group")

    if not items:
        raise CompareError("the file is empty")
    name = items[position]
    position += 1
    top = group(name)
    if position != len(items):
        raise CompareError(f"text after the library group at token {position}")
    return top


def numbers(value):
    """Floats of a values or index attribute."""
    rows = value if isinstance(value, list) else [value]
    try:
        return [[float(v) for v in row.replace("\\", "").split(",") if v.strip()] for row in rows]
    except ValueError:
        raise CompareError(f"a table holds a value that is not a number: {rows[:1]}") from None


def label(name, args, attributes):
    """A group's name in a key, with the attributes that tell its siblings apart."""
    marks = [f"{key}={value}" for key, value in attributes
             if key in ("related_pin", "timing_type", "when", "related_pg_pin") and isinstance(value, str)]
    inside = ",".join(args)
    return f"{name}({inside})" + (f"[{';'.join(marks)}]" if marks else "")


def search_step(timing_type, index, value):
    """Widest final bracket (ns) of the search behind one constraint entry."""
    if timing_type in SEARCHES:
        return flop.bracket(value)
    if timing_type == "min_pulse_width":
        # the clock and the clear pulses share one range, the longest slew widening it
        low, high = flop.search_range("clock_high", C.full_ramp(index) * 1e-9)
        return (high - low) * 1e9 / 2 ** flop.STEPS
    raise CompareError(f"no search for timing type {timing_type}")


def constraint_step(here, table, timing_type, rows, i, j):
    """Search step (ns) of one constraint entry, at the slew of its index and its value.

    A vector's slews run along its one row, a table's along its rows.
    """
    index = numbers(table["index_1"])[0] if "index_1" in table else []
    position = j if len(rows) == 1 else i
    if position >= len(index):
        raise CompareError(f"{here} has no index_1 value for entry [{i}][{j}]")
    return search_step(timing_type, index[position], rows[i][j])


def entries(tree):
    """Every figure of a library as key -> Entry."""
    found = {}

    def add(key, entry):
        # keys start below the library group, which both files name after their corner
        key = key.split("/", 1)[1] if "/" in key else key
        if key in found:
            raise CompareError(f"{key} appears twice")
        found[key] = entry

    def walk(node, path, timing_type):
        name, args, attributes, groups = node
        here = f"{path}/{label(name, args, attributes)}" if path else label(name, args, attributes)
        types = [value for key, value in attributes if key == "timing_type"]
        timing_type = types[0] if types else timing_type
        table = dict(attributes)
        names = [key for key, _ in attributes]
        for key, value in attributes:
            if key == "values":
                rows = numbers(value)
                kind = kind_of(name)
                for i, row in enumerate(rows):
                    for j, number in enumerate(row):
                        step = constraint_step(here, table, timing_type, rows, i, j) if kind == "constraint" else 0.0
                        add(f"{here}/values[{i}][{j}]", Entry(kind, number, step))
            elif key in CAPACITANCES and name == "pin" or key == "cell_leakage_power" or \
                    key == "value" and name == "leakage_power":
                try:
                    add(f"{here}/{key}", Entry("capacitance" if key in CAPACITANCES else "leakage",
                                               float(value), 0.0))
                except (TypeError, ValueError):
                    raise CompareError(f"{here}/{key} is not a number: {value}") from None
            elif isinstance(value, list) and names.count(key) > 1:
                # a repeated complex attribute, such as voltage_map, is told apart by its first argument
                add(f"{here}/{key}({value[0] if value else ''})", Entry("attribute", ",".join(value), 0.0))
            else:
                add(f"{here}/{key}", Entry("attribute", value if isinstance(value, str) else ",".join(value), 0.0))
        for child in groups:
            walk(child, here, timing_type)

    walk(tree, "", None)
    return found


def kind_of(table):
    if table in DELAYS:
        return "delay"
    if table in CONSTRAINTS:
        return "constraint"
    if table in ENERGIES:
        return "energy"
    raise CompareError(f"no figure kind for table {table}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        return entries(parse(path.read_text()))
    except CompareError as error:
        raise CompareError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def deviation(entry, other):
    """How far a new entry lies from the reference, as a share of the entry's tolerance."""
    a, b = entry.value, other.value
    if entry.kind == "delay":
        return abs(b - a) / max(DELAY_SHARE * abs(a), DELAY_FLOOR)
    if entry.kind == "constraint":
        return abs(b - a) / max(entry.step, other.step)
    if abs(a) == 0.0:
        return 0.0 if b == 0.0 else float("inf")
    return abs(b - a) / (OTHER_SHARE * abs(a))


def compare(reference, new):
    """Misses and, for each kind, (entries compared, largest deviation and its key)."""
    misses, summary = [], {}
    for key in sorted(set(reference) | set(new)):
        if key not in new:
            misses.append(Miss(key, reference[key].kind, reference[key].value, None, "missing from the new file"))
            continue
        if key not in reference:
            misses.append(Miss(key, new[key].kind, None, new[key].value, "missing from the reference file"))
            continue
        a, b = reference[key], new[key]
        if a.kind != b.kind:
            misses.append(Miss(key, a.kind, a.value, b.value, f"a {a.kind} against a {b.kind}"))
            continue
        if a.kind == "attribute":
            if a.value != b.value:
                misses.append(Miss(key, a.kind, a.value, b.value, "attributes differ"))
            continue
        share = deviation(a, b)
        count, worst, where = summary.get(a.kind, (0, -1.0, None))
        summary[a.kind] = (count + 1, share, key) if share > worst else (count + 1, worst, where)
        # The Liberty prints six digits, so a constraint one whole step away
        # may read a few millionths of a step past it; a thousandth is allowed.
        if share > 1.0 + 1e-3:
            misses.append(Miss(key, a.kind, a.value, b.value, f"{share:.2f} of its tolerance"))
    return misses, summary


TOLERANCE = {"delay": "5% or 2 ps", "constraint": "one final search bracket", "energy": "5%",
             "capacitance": "5%", "leakage": "5%"}


def report(pairs, reference_cost, default_cost, argv):
    """Markdown of the runs' cost and of the comparisons of each corner."""
    a, b = reference_cost, default_cost
    lines = ["<!-- method_comparison.md  generated by python -m muster.char.compare from two Liberty files "
             "and their cost records -->",
             "# muster Characterisation Method Comparison", "",
             "## 1. Runs", "",
             "Each corner's Liberty of the default method is compared entry by entry with that of the reference "
             "method, both characterised on the same extracted netlists in one `make compare`. This document was "
             f"written by `python -m muster.char.compare {' '.join(argv)}`.", "",
             f"The reference method took {a['cpu_s']:.0f} s of ngspice CPU time, {a['wall_s']:.0f} s on "
             f"{a['workers']} workers. The default method took {b['cpu_s']:.0f} s, {b['wall_s']:.0f} s on "
             f"{b['workers']} workers, a share of {b['cpu_s'] / a['cpu_s']:.3f}. The table below gives each "
             "cell's CPU time under both methods.", "",
             *cost.summary(a, b), ""]
    number = 2
    for corner, (misses, summary, reference, new) in pairs.items():
        lines += [f"## {number}. {corner}", "",
                  f"The table below gives, for each kind of figure of {corner}, how many entries were compared "
                  f"and the largest deviation as a share of its tolerance ({reference} against {new}).", "",
                  "| Kind | Tolerance | Entries | Largest share | Entry |", "|---|---|---|---|---|"]
        for kind in ("delay", "constraint", "energy", "capacitance", "leakage"):
            count, worst, where = summary.get(kind, (0, 0.0, None))
            lines.append(f"| {kind} | {TOLERANCE[kind]} | {count} | {worst:.2f} | {where or 'none'} |")
        lines.append("")
        if misses:
            lines += [f"The {len(misses)} entries below lie past their tolerance or stand on one side only.", "",
                      "| Entry | Kind | Reference | Default | Why |", "|---|---|---|---|---|"]
            lines += [f"| {m.key} | {m.kind} | {m.reference} | {m.new} | {m.why} |" for m in misses]
        else:
            lines.append("Every entry lies within its tolerance, and no entry stands on one side only.")
        lines.append("")
        number += 1
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare every table entry of two Liberty folders")
    parser.add_argument("reference", help="folder of the reference method's muster_CORNER.lib")
    parser.add_argument("new", help="folder of the default method's muster_CORNER.lib")
    parser.add_argument("--out", default="build/doc/method_comparison.md")
    argv = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(argv)
    pairs, missed = {}, 0
    try:
        costs = [cost.load(Path(folder).parent / "char" / "cost.json") for folder in (args.reference, args.new)]
        for corner in C.CORNERS:
            reference = Path(args.reference) / f"muster_{corner}.lib"
            new = Path(args.new) / f"muster_{corner}.lib"
            misses, summary = compare(read(reference), read(new))
            pairs[corner] = (misses, summary, reference, new)
            missed += len(misses)
            print(f"{corner}: {sum(count for count, _, _ in summary.values())} entries, {len(misses)} past tolerance")
    except (CompareError, cost.CostError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(pairs, *costs, argv))
    print(f"wrote {out}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
