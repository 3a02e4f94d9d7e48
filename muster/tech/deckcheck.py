# ==============================================================================
# deckcheck.py  Rule table against the installed DRC deck
# ==============================================================================

import json
import os
import re
from pathlib import Path

from muster.tech import rules as ruletable


def drc_root():
    """Folder of the kit's KLayout DRC deck."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def lef_root():
    return drc_root().parents[3]


def load_values(path):
    """The deck's value file as a dictionary of floats."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"value file {path} is missing")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"value file {path} cannot be read: {error}") from error
    if not isinstance(values, dict):
        raise ValueError(f"value file {path} has no rule table")
    return values


def _deck_line(path, line):
    if not path.is_file():
        raise FileNotFoundError(f"deck file {path} is missing")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    if not 1 <= line <= len(lines):
        return None
    return lines[line - 1]


def _names_rule(text, name):
    """True where a deck line outputs the named rule."""
    layer, _, suffix = name.partition(".")
    spelled = {name}
    if re.fullmatch(r"M[2-5]", layer):
        spelled.add(f"M#{{met_no}}.{suffix}")
    return any(re.search(r"output\(\s*['\"]" + re.escape(s) + r"['\"]", text) for s in spelled)


def check(root=None, table=None, pitches=None, lef=None):
    """Problems of the rule table, one string each; an empty list passes."""
    root = Path(root) if root is not None else drc_root()
    table = table if table is not None else ruletable.TABLE
    pitches = pitches if pitches is not None else ruletable.PITCHES
    values = load_values(root / ruletable.VALUE_FILE)
    problems = []

    # cited lines and values
    for rule in table:
        text = _deck_line(root / rule.deck, rule.line)
        if text is None or not _names_rule(text, rule.name):
            problems.append(f"{rule.name}: {rule.deck} line {rule.line} does not output the rule")
        printed = re.search(r"=\s*([0-9.]+)\)?\"", text or "")
        if rule.key is None:
            if not printed or abs(float(printed.group(1)) - rule.value) > 1e-9:
                problems.append(f"{rule.name}: deck does not print {rule.value}")
        elif rule.key not in values:
            problems.append(f"{rule.name}: value file has no key {rule.key}")
        elif abs(float(values[rule.key]) - rule.value) > 1e-9:
            problems.append(f"{rule.name}: table {rule.value}, value file {values[rule.key]}")

        # the extra rules print their own value after an equals sign
        if printed and rule.key == rule.name.replace(".", "_") and abs(float(printed.group(1)) - rule.value) > 1e-9:
            problems.append(f"{rule.name}: table {rule.value}, deck prints {printed.group(1)}")

    # technology LEF pitches
    lef = Path(lef) if lef is not None else lef_root() / ruletable.TECH_LEF
    if not lef.is_file():
        raise FileNotFoundError(f"technology LEF {lef} is missing")
    lines = lef.read_text().splitlines()
    for entry in pitches:
        layer_line = next((n for n, text in enumerate(lines) if text.strip() == f"LAYER {entry.layer}"), None)
        ok = False
        if layer_line is not None and layer_line < entry.line <= len(lines):
            found = re.fullmatch(r"\s*PITCH\s+([0-9.]+)\s*;\s*", lines[entry.line - 1])
            ends = [n for n, text in enumerate(lines[layer_line:entry.line], layer_line) if text.strip().startswith("END ")]
            ok = bool(found) and not ends and abs(float(found.group(1)) - entry.value) < 1e-9
        if not ok:
            problems.append(f"{entry.layer} pitch: {ruletable.TECH_LEF} line {entry.line} does not give {entry.value}")
    return problems


if __name__ == "__main__":
    found = check()
    for problem in found:
        print(problem)
    print(f"rule table: {len(ruletable.TABLE)} rules, {len(found)} problems")
    raise SystemExit(1 if found else 0)
