# ==============================================================================
# libread.py  Reads tables back from a muster Liberty file
# ==============================================================================

import re
from pathlib import Path


class LibertyReadError(ValueError):
    """A Liberty file that lacks the cell or table asked for."""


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


def timing_tables(path, cell):
    """(related pin, output pin) -> {table name: (index_1, index_2, values)}."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path} is missing")
    text = path.read_text()
    body = block(text, f"cell ({cell})")
    if body is None:
        raise LibertyReadError(f"{path} has no cell {cell}")
    found = {}
    for pin_match in re.finditer(r"pin \((\w+)\)", body):
        pin_body = block(body[pin_match.start():], f"pin ({pin_match.group(1)})")
        for timing_match in re.finditer(r"timing \(\)", pin_body):
            timing = block(pin_body[timing_match.start():], "timing ()")
            related = re.search(r'related_pin : "(\w+)"', timing).group(1)
            tables = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                group = block(timing, f"{name} (")
                if group is None:
                    raise LibertyReadError(f"{cell} {related} to {pin_match.group(1)} has no {name}")
                tables[name] = (index(group, 1), index(group, 2), values(group))
            found[(related, pin_match.group(1))] = tables
    return found
