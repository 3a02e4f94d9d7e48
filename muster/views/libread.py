# ==============================================================================
# libread.py  Reads tables back from a muster Liberty file
# ==============================================================================

import re
from pathlib import Path


class LibertyReadError(ValueError):
    """A Liberty file that lacks the cell or table asked for."""


DELAYS = {
    "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "rising_edge":   ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "preset":        ("cell_rise", "rise_transition"),
    "clear":         ("cell_fall", "fall_transition"),
}


def block(text, opener):
    """Text of the group that starts with opener, braces balanced."""
    start = text.find(opener)
    if start < 0:
        return None
    depth, position = 0, text.index("{", start)
    for index in range(position, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise LibertyReadError(f"group {opener!r} is not closed")


def values(group):
    rows = re.findall(r'"([^"]*)"', group[group.index("values"):])
    return [[float(v) for v in row.split(",")] for row in rows]


def index(group, number):
    found = re.search(rf'index_{number}\s*\("([^"]*)"\)', group)
    return [float(v) for v in found.group(1).split(",")]


def timing_groups(path, cell):
    """(pin, related pin, timing type, group text) of every timing group of one cell."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path} is missing")
    body = block(path.read_text(), f"cell ({cell})")
    if body is None:
        raise LibertyReadError(f"{path} has no cell {cell}")
    for pin_match in re.finditer(r"pin \((\w+)\)", body):
        pin = pin_match.group(1)
        pin_body = block(body[pin_match.start():], f"pin ({pin})")
        for timing_match in re.finditer(r"timing \(\)", pin_body):
            timing = block(pin_body[timing_match.start():], "timing ()")
            related = re.search(r'related_pin : "(\w+)"', timing)
            if related is None:
                raise LibertyReadError(f"{cell}: a timing group of {pin} has no related_pin")
            kind = re.search(r"timing_type : (\w+);", timing)
            yield pin, related.group(1), kind.group(1) if kind else "combinational", timing


def timing_tables(path, cell):
    """(related pin, output pin) -> {table name: (index_1, index_2, values)}."""
    found = {}
    for pin, related, kind, timing in timing_groups(path, cell):
        if kind not in DELAYS:
            continue
        tables = {}
        for name in DELAYS[kind]:
            group = block(timing, f"{name} (")
            if group is None:
                raise LibertyReadError(f"{cell} {related} to {pin} has no {name}")
            tables[name] = (index(group, 1), index(group, 2), values(group))
        found[(related, pin)] = tables
    return found


def constraints(path, cell):
    """(pin, related pin, timing type) -> {rise_constraint, fall_constraint: tables or scalars}."""
    found = {}
    for pin, related, kind, timing in timing_groups(path, cell):
        if kind in DELAYS:
            continue
        tables = {}
        for name in ("rise_constraint", "fall_constraint"):
            group = block(timing, f"{name} (")
            if group is not None:
                tables[name] = values(group)
        if not tables:
            raise LibertyReadError(f"{cell} {kind} of {pin} has no table")
        found[(pin, related, kind)] = tables
    return found
