# ==============================================================================
# test_datasheet.py  Datasheets of clocked cells from written records
# ==============================================================================

import json

import pytest

from muster.char import corners as C
from muster.views import datasheet
from muster.views.liberty import LibertyError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def grid(base, slews):
    """A table whose entry [i][j] is base + i / 10 + j / 100."""
    return [[base + i / 10 + j / 100 for j in range(len(C.LOADS))] for i in range(len(slews))]


def arc(pin, related, kind, slews, base):
    edges = {"rising_edge": ("rise", "fall"), "preset": ("rise",), "clear": ("fall",)}[kind]
    entry = {"pin": pin, "related_pin": related, "timing_type": kind, "slews_ns": list(slews)}
    for number, edge in enumerate(edges):
        entry[f"cell_{edge}"] = grid(base + number, slews)
        entry[f"{edge}_transition"] = grid(base / 10 + number, slews)
        entry[f"{edge}_power"] = grid(base / 1000, slews)
    return entry


def record(corner, output="QN", clear_type="preset", holds=True):
    inputs = ["A", "B", "CLK", "RN"]
    constraints = []
    for number, (pin, kind) in enumerate([("A", "setup_rising"), ("A", "hold_rising"), ("B", "setup_rising"),
                                          ("B", "hold_rising"), ("RN", "recovery_rising"),
                                          ("RN", "removal_rising")]):
        # the sharpest data edge in the first row, the max_transition 1 ns later in the last
        middle = [[0.5, 0.5]] * (len(C.CONSTRAINT_DATA_SLEWS) - 2)
        edges = {"rise": [[0.1 * number, 0.5], *middle, [0.1 * number + 1.0, 0.6]],
                 "fall": [[0.1 * number + 0.02, 0.5], *middle, [0.1 * number + 1.02, 0.6]]}
        constraints.append({"pin": pin, "related_pin": "CLK", "timing_type": kind, "edges": edges,
                            "worst": [[0.1 * number + 0.02, 0.5], *middle, [0.1 * number + 1.02, 0.6]]})
    retention = {"balance_v": 1.062, "trip_v": 0.286, "holds": True, "span_ns": 1e7, "fall_ns": None,
                 "min_clock_khz": None}
    if not holds:
        retention = {"balance_v": 0.1, "trip_v": 0.286, "holds": False, "span_ns": 1e7, "fall_ns": 2.5e5,
                     "min_clock_khz": 2.0}
    return {"cell": "FLOP", "corner": corner, "vdd": 1.08, "temp": 125, "netlist": "build/extracted/FLOP.spice",
            "sites": 34, "area_um2": 54.8352, "role": "sequential",
            "function": {output: "IQN" if output == "QN" else "IQ"},
            "ports": [{"name": pin, "direction": "input", "use": "signal"} for pin in inputs]
                     + [{"name": output, "direction": "output", "use": "signal"},
                        {"name": "VDD", "direction": "inout", "use": "power"},
                        {"name": "VSS", "direction": "inout", "use": "ground"}],
            "register": {"next_state": "A&B", "clocked_on": "CLK", "clear": "!RN"},
            "slews_ns": list(C.SLEWS), "loads_pf": list(C.LOADS),
            "arcs": [arc(output, "CLK", "rising_edge", C.CLOCK_SLEWS, 0.4),
                     arc(output, "RN", clear_type, C.SLEWS, 0.7)],
            "pins": {pin: {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.0021} for pin in inputs},
            "leakage": [{"when": {"A": 0, "CLK": 0}, "power_pw": 300.0},
                        {"when": {"A": 1, "CLK": 1}, "power_pw": 450.0}],
            "constraint_data_slews_ns": list(C.CONSTRAINT_DATA_SLEWS),
            "constraint_clock_slews_ns": list(C.CONSTRAINT_CLOCK_SLEWS), "constraints": constraints,
            "pulse_widths": {"clock_high": pulse("CLK", "clock", 0.513), "clock_low": pulse("CLK", "clock", 0.419),
                             "clear_low": pulse("RN", "clear", 0.438)},
            "clock_power": clock_power(), "input_power": input_power(),
            "trials": 10, "retention": retention}


def pulse(pin, which, width):
    """A pulse width that grows by 0.2 ns from the sharpest edge to the max_transition."""
    slews = list(C.PULSE_SLEWS[which])
    return {"pin": pin, "slews_ns": slews, "widths_ns": [width - 0.2, width], "width_ns": width}


def clock_power():
    """CLK groups of A&B: the 0.1 ns entry is 0.02 pJ on the rise and 0.03 pJ on the fall, 0.05 pJ stored 1."""
    slews = list(C.POWER_SLEWS["clock"])
    groups = []
    for stored in (0, 1):
        for a in (0, 1):
            for b in (0, 1):
                keeps = (a & b) == stored
                extra = 0.02 * stored
                groups.append({"when": {"A": a, "B": b, "RN": 1, "QN": 1 - stored},
                               "rise_pj": [0.01, 0.02 + extra, 0.03] if keeps else None,
                               "fall_pj": [0.02, 0.03 + extra, 0.04]})
    groups.append({"when": {"A": 0, "B": 0, "RN": 0, "QN": 1}, "rise_pj": [0.001] * 3, "fall_pj": [0.002] * 3})
    cycles = {"0": {"state": {"A": 0, "B": 1}, "energy_pj": [0.03, 0.05, 0.07]},
              "1": {"state": {"A": 1, "B": 1}, "energy_pj": [0.03, 0.09, 0.07]}}
    return {"slews_ns": slews, "groups": groups, "cycle_pj": cycles}


def input_power():
    slews = list(C.POWER_SLEWS["input"])
    groups = [{"pin": pin, "when": {"CLK": level}, "rise_pj": [0.001] * 3, "fall_pj": [0.002] * 3}
              for pin in ("A", "B", "RN") for level in (0, 1)]
    return {"slews_ns": slews, "groups": groups}


def render(tmp_path, change=lambda entry: entry, cell="FLOP", **options):
    for corner in CORNERS:
        (tmp_path / corner).mkdir(exist_ok=True)
        entry = change(record(corner, **options))
        entry["cell"] = cell
        (tmp_path / corner / f"{cell}.json").write_text(json.dumps(entry))
    return datasheet.write(cell, tmp_path, list(CORNERS))


def row(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start!r} found {len(found)} times"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_clocked_record_renders(tmp_path):
    text = render(tmp_path)
    assert text.splitlines()[0].startswith("<!-- FLOP.md  written by muster.views.datasheet")
    assert "stores A&B at the rising edge of CLK" in text
    assert "so QN goes high" in text

    # CLK at 0.1 ns is the third CLK slew, RN at 0.1 ns the second input slew; 0.01 pF is the second load
    assert row(text, "| CLK to QN | rise | slow_1p08V_125C")[3:6] == ["610.0", "250.0", "210.400"]
    assert row(text, "| CLK to QN | fall | typ_1p20V_25C")[3] == "1610.0"
    assert row(text, "| RN to QN | rise | slow_1p08V_125C")[3] == "810.0"
    assert "| RN to QN | fall" not in text

    # worse data edge at the sharpest data edge and at its max_transition
    assert row(text, "| Setup | A | typ_1p20V_25C")[3:5] == ["20.0", "1020.0"]
    assert row(text, "| Hold | B | slow_1p08V_125C")[3:5] == ["320.0", "1320.0"]
    assert row(text, "| Removal | RN | slow_1p08V_125C")[3:5] == ["520.0", "1520.0"]
    assert row(text, "| high | CLK | typ_1p20V_25C | 0.35")[4] == "513.0"
    assert row(text, "| high | CLK | typ_1p20V_25C | 0.0186")[4] == "313.0"
    assert row(text, "| low | RN | slow_1p08V_125C | 2.5")[4] == "438.0"

    # a whole CLK cycle at 0.1 ns, the second CLK power slew
    assert row(text, "| 1 | A = 1, B = 1 | typ_1p20V_25C")[3] == "90.0"
    assert row(text, "| 0 | A = 0, B = 1 | slow_1p08V_125C")[3] == "50.0"
    assert row(text, "| greatest | slow_1p08V_125C")[2] == "450.0"
    assert row(text, "| A | slow_1p08V_125C")[2:4] == ["2.000", "2.100"]

    # retention
    assert row(text, "| slow_1p08V_125C | 1.062")[1:4] == ["1.062", "0.286", "none"]
    assert "balance of 1.062 V lies above the MPM2 trip level of 0.286 V" in text
    assert "X2 holds a stored 1 with CLK stopped low" in text
    for number, title in enumerate(["Function", "Pins", "Delay and Energy", "Timing Checks", "Clock Energy",
                                    "Pulse Widths", "Leakage", "X2 Retention"], start=1):
        assert f"## {number}. {title}" in text


def test_clear_with_output_falling(tmp_path):
    text = render(tmp_path, output="Q", clear_type="clear")
    assert "output Q is the stored value (IQ)" in text
    assert "so Q goes low" in text
    assert row(text, "| RN to Q | fall | slow_1p08V_125C")[3] == "810.0"
    assert "| RN to Q | rise" not in text


def without_clear(entry):
    """The record of a register without RN."""
    entry["register"]["clear"] = None
    entry["ports"] = [port for port in entry["ports"] if port["name"] != "RN"]
    entry["arcs"] = [arc for arc in entry["arcs"] if arc["related_pin"] != "RN"]
    entry["constraints"] = [item for item in entry["constraints"] if item["pin"] != "RN"]
    entry["clock_power"]["groups"] = [group for group in entry["clock_power"]["groups"]
                                      if group["when"].get("RN") != 0]
    entry["input_power"]["groups"] = [group for group in entry["input_power"]["groups"] if group["pin"] != "RN"]
    del entry["pulse_widths"]["clear_low"]
    return entry


@pytest.mark.parametrize("change, note", [
    (lambda entry: entry, "below. The states with RN high leave out the gate leakage that the input drivers give."),
    (without_clear,       "below. Every state leaves out the gate leakage that the input drivers give."),
])
def test_leakage_names_the_states_without_gate_leakage(tmp_path, change, note):
    assert note in render(tmp_path, change=change)


@pytest.mark.parametrize("cell, function, retention", [
    ("DDFF_ELM_NAND2", True,  False),
    ("ELFF_NAND2",     False, True),
    ("ELFF_MUX2",      False, True),
    ("FLOP",           False, False),
])
def test_failures_at_the_fs_corner_stand_where_they_apply(tmp_path, cell, function, retention):
    text = render(tmp_path, cell=cell)
    section_1 = text.split("## 2.")[0]
    section_8 = text.split("## 8.")[1]
    assert ("MPM0 cannot precharge X1 against the keeper MNK2" in section_1) == function
    assert ("At the fs corner at 125 C, X2 leaks below the MPM2 trip level" in section_8) == retention
    assert text.count("fs corner") == function + retention


def test_leaking_x2_gives_a_clock_rate(tmp_path):
    text = render(tmp_path, holds=False)
    assert "in 250 us of CLK low, so the lowest clock rate at 50% duty is 2 kHz" in text
    assert row(text, "| slow_1p08V_125C | 0.100")[3] == "2 kHz"


# ------------------------------------------------------------------------------
# Missing or contradicting sections
# ------------------------------------------------------------------------------

def without(key):
    def change(entry):
        del entry[key]
        return entry
    return change


@pytest.mark.parametrize("key, message", [
    ("retention", "has no retention"),
    ("pulse_widths", "has no pulse_widths"),
    ("constraints", "has no constraints"),
    ("arcs", "has no arcs"),
])
def test_record_missing_a_section_fails(tmp_path, key, message):
    with pytest.raises(LibertyError, match=message):
        render(tmp_path, change=without(key))


def test_preset_on_a_true_output_fails(tmp_path):
    with pytest.raises(LibertyError, match="Q = IQ needs one clear arc from RN, not preset"):
        render(tmp_path, output="Q", clear_type="preset")


def test_missing_record_stops_the_writer(tmp_path):
    (tmp_path / CORNERS[0]).mkdir()
    (tmp_path / CORNERS[0] / "FLOP.json").write_text(json.dumps(record(CORNERS[0])))
    assert datasheet.main(["--results", str(tmp_path), "--out", str(tmp_path / "out"), "FLOP"]) == 1
