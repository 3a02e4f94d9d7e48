# ==============================================================================
# test_readback.py  Constraints read by OpenSTA, placed on the cells
# ==============================================================================

from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import flop, pool, readback
from muster.char.pool import CharError, Job
from muster.char.readback import Case, ReadbackError

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
HAND      = ROOT / "tests" / "cases" / "readback_nand2.lib"
TYPICAL   = "typ_1p20V_25C"
MISS      = "miss:liberty:constraint_range"
SETTLED   = "miss:liberty:hold_settled"


def pending_rows():
    return [row.split()[0] for row in (ROOT / "signoff" / "pending").read_text().splitlines() if row.strip()]


# ------------------------------------------------------------------------------
# Committed Liberty at the data max_transition
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_committed_liberty_holds_at_the_data_max_transition(corner, tmp_path, request):
    if MISS in pending_rows():
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISS))
    found = readback.check(readback.CELLS, [corner], ROOT / "lib", EXTRACTED, tmp_path)
    wrong = [readback.line(*entry) for entry in found if entry[-1] != 1]
    assert len(found) == 88
    assert not wrong, "\n".join(wrong)


# Each hold at 2.5 ns data is placed 5% or 2 ps beyond its reading and
# judged against a run whose data keep their level to the end.
@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_committed_hold_against_a_settled_reference(corner, tmp_path, request):
    if SETTLED in pending_rows():
        request.applymarker(pytest.mark.xfail(strict=True, reason=SETTLED))
    found = readback.settled(readback.CELLS, [corner], ROOT / "lib", EXTRACTED, tmp_path)
    wrong = [readback.settled_line(*entry) for entry in found if entry[-1] != 1]
    assert len(found) == 40
    assert {entry[2].case.kind for entry in found} == {"hold"}
    assert not wrong, "\n".join(wrong)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, count, placed", [("ELFF_NAND2", 20, 20), ("DDFF_ELM_NAND2", 16, 16),
                                                 ("ELFF_MUX2", 28, 52)])
def test_every_check_of_each_cell(cell, count, placed):
    found = readback.cases(cell)
    assert len(found) == count
    assert {case.data_slew for case in found} == {C.SLEW_MAX}
    assert {case.clock_slew for case in found} == {0.0186, C.CLOCK_MAX}
    assert len(readback.placements(cell, {case: 0.1 for case in found})) == placed


def test_select_pin_placed_in_both_side_states():
    case = Case("hold", "S", "rise", 2.5, 0.0186)
    sides = [placement.side for placement in readback.placements("ELFF_MUX2", {case: 0.2})]
    assert sides == [{"D0": 0, "D1": 1}, {"D0": 1, "D1": 0}]


# ------------------------------------------------------------------------------
# OpenSTA reading against a hand extrapolation
# ------------------------------------------------------------------------------

def extrapolated(table, data, clock):
    """Bilinear reading of a 2 x 2 table over 0.0186 and 0.35 ns, by hand."""
    x = (data - 0.0186) / (0.35 - 0.0186)
    y = (clock - 0.0186) / (0.35 - 0.0186)
    (a, b), (c, d) = table
    return a * (1 - x) * (1 - y) + b * (1 - x) * y + c * x * (1 - y) + d * x * y


# -0.04 + 0.16 x (2.5 - 0.0186) / 0.3314 = 1.158 ns
@pytest.mark.parametrize("case, table", [
    (Case("setup",    "A",  "rise", 2.5, 0.0186), [[-0.04, -0.14], [0.12, 0.0]]),
    (Case("setup",    "A",  "rise", 2.5, 0.35),   [[-0.04, -0.14], [0.12, 0.0]]),
    (Case("setup",    "B",  "fall", 2.5, 0.0186), [[-0.1, -0.2], [-0.05, -0.1]]),
    (Case("hold",     "A",  "rise", 2.5, 0.0186), [[0.26, 0.35], [0.14, 0.24]]),
    (Case("hold",     "B",  "rise", 2.5, 0.35),   [[0.25, 0.35], [0.14, 0.24]]),
    (Case("hold",     "A",  "fall", 1.0, 0.1),    [[0.15, 0.25], [0.2, 0.3]]),
    (Case("recovery", "RN", "rise", 2.5, 0.0186), [[0.21, 0.14], [0.31, 0.25]]),
    (Case("removal",  "RN", "rise", 2.5, 0.35),   [[-0.12, -0.09], [-0.25, -0.19]]),
])
def test_reading_against_a_hand_extrapolation(case, table, tmp_path):
    value = readback.read("ELFF_NAND2", HAND, [case], tmp_path)[case]
    assert value == pytest.approx(extrapolated(table, case.data_slew, case.clock_slew), abs=1e-4)


def test_hand_extrapolation_of_the_first_case():
    assert extrapolated([[-0.04, -0.14], [0.12, 0.0]], 2.5, 0.0186) == pytest.approx(1.158, abs=1e-3)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ReadbackError, match="is missing"):
        readback.read("ELFF_NAND2", tmp_path / "none.lib", readback.cases("ELFF_NAND2"), tmp_path)


def test_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(ReadbackError, match="OpenSTA failed"):
        readback.read("ELFF_MUX2", HAND, readback.cases("ELFF_MUX2"), tmp_path)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

SETUP = Case("setup", "A", "rise", 2.5, 0.0186)
HOLD  = Case("hold",  "A", "rise", 2.5, 0.0186)


def test_slacks_become_constraints():
    values = readback.parse(f"figure {SETUP.name} 8.82\nfigure {HOLD.name} -1.45\n", [SETUP, HOLD])
    assert values[SETUP] == pytest.approx(1.18) and values[HOLD] == pytest.approx(1.45)


@pytest.mark.parametrize("text, message", [
    (f"figure {SETUP.name} 8.82\n",                                    "no figure for hold_A_rise"),
    (f"figure {SETUP.name} 8.82\nfigure {HOLD.name} nan\n",            "not a finite slack"),
    (f"figure {SETUP.name} 8.82\nfigure {HOLD.name} x1\n",             "no number"),
    (f"figure {SETUP.name} 8.82\nWarning: table extrapolated\n",       "unexpected line"),
    (f"figure {SETUP.name} 8.82\nfigure {SETUP.name} 8.82\n",          "printed twice"),
])
def test_garbled_reading_fails(text, message):
    with pytest.raises(ReadbackError, match=message):
        readback.parse(text, [SETUP, HOLD])


def test_result_count_must_match():
    with pytest.raises(ReadbackError, match="1 results for 2 placements"):
        readback.outcomes([None, None], [[{"verdict": 1.0}]])


def test_missing_netlist_fails(tmp_path):
    found = readback.placements("ELFF_NAND2", {SETUP: 0.1})
    with pytest.raises(CharError, match="is missing"):
        readback.jobs("ELFF_NAND2", TYPICAL, tmp_path / "ELFF_NAND2.spice", found, tmp_path)


# ------------------------------------------------------------------------------
# Placed edge on a cell with a known boundary
# ------------------------------------------------------------------------------

# Q follows D, and D rises at at + sep, so Q ends high at stop - SETTLE only
# for sep below 0.4 ns; FOLLOW stays low until then only for sep above it.
FOLLOW = """.subckt TOY D Q VDD VSS
bq q vss v = v(d) > 0.5 * v(vdd) ? v(vdd) : 0
.ends
"""
STEADY = """.subckt TOY D Q VDD VSS
bq q vss v = v(d) > 0.5 * v(vdd) ? 0 : v(vdd)
.ends
"""


def placed(tmp_path, body, expect, sep):
    netlist = tmp_path / "TOY.spice"
    netlist.write_text(body)
    at, stop = 2e-9, 2.5e-9
    trial = flop.Trial("toy", {"D": flop.waveform(0, [(f"{at:.6e} + sep", 1e-12, 1)])}, at, stop, expect,
                       0.0, 1e-9, 1e-9)
    text, keys, count = flop.placed_deck("TOY", ["D", "Q", "VDD", "VSS"], netlist, C.corner(TYPICAL), "Q",
                                         trial, sep * 1e-9)
    row, = pool.run_one(Job("toy", tmp_path / f"run_{sep}", text, keys, count), pool.ngspice(),
                        C.spiceinit_text())
    return int(row["verdict"])


@pytest.mark.parametrize("sep, verdict", [(0.39, 1), (0.41, 0)])
def test_edge_must_end_at_its_level(tmp_path, sep, verdict):
    assert placed(tmp_path, FOLLOW, "rise", sep) == verdict


@pytest.mark.parametrize("sep, verdict", [(0.39, 0), (0.41, 1)])
def test_level_must_hold_to_the_end(tmp_path, sep, verdict):
    assert placed(tmp_path, STEADY, "high", sep) == verdict


# ------------------------------------------------------------------------------
# Settled reference on a cell with a known delay
# ------------------------------------------------------------------------------

# Q charges toward D through 1 mS while E is high and 0.5 mS after E falls,
# into 90 fF and the 10 fF load: 100 ps, then 200 ps. D rises at at and E
# falls at at + sep, so for sep below 69.3 ps Q crosses half way at
# sep + 200 (0.6931 - sep / 100) ps = 138.6 - sep ps, against 69.3 ps with
# E held. The run's delay reaches 1.1 times the reference at sep = 62.4 ps.
SLOWED = """.subckt TOY D E Q VDD VSS
bq vss q i = ((v(d) > 0.5 * v(vdd)) ? v(vdd) - v(q) : -v(q)) * ((v(e) > 0.5 * v(vdd)) ? 1e-3 : 0.5e-3)
cq q vss 90f
.ends
"""


def slowed(tmp_path, sep):
    netlist = tmp_path / "TOY.spice"
    netlist.write_text(SLOWED)
    at, stop = 2e-9, 4e-9
    sources = {"D": flop.waveform(0, [(at, 1e-12, 1)]),
               "E": flop.waveform(1, [(f"{at:.6e} + sep", 1e-12, 0)])}
    trial = flop.Trial("toy", sources, at, stop, "rise", 0.0, 1e-9, 1e-9, step=0.5e-12)
    text, keys, count = flop.settled_deck("TOY", ["D", "E", "Q", "VDD", "VSS"], netlist, C.corner(TYPICAL), "Q",
                                          trial, sep * 1e-12, readback.STILL)
    row, = pool.run_one(Job("toy", tmp_path / f"run_{sep}", text, keys, count), pool.ngspice(),
                        C.spiceinit_text())
    return row


def test_settled_reference_against_a_hand_calculation(tmp_path):
    row = slowed(tmp_path, 50)
    assert row["reference"] * 1e12 == pytest.approx(69.31, abs=0.5)
    assert row["ratio"] == pytest.approx((138.63 - 50) / 69.31, abs=0.01)
    assert row["verdict"] == 0


@pytest.mark.parametrize("sep, verdict", [(61, 0), (64, 1)])
def test_settled_run_just_past_the_growth_limit(tmp_path, sep, verdict):
    assert slowed(tmp_path, sep)["verdict"] == verdict


def test_level_has_no_settled_reference(tmp_path):
    trial = flop.Trial("toy", {}, 2e-9, 3e-9, "high", 0.0, 1e-9, 1e-9)
    with pytest.raises(ValueError, match="no reference delay"):
        flop.settled_deck("TOY", ["D", "Q", "VDD", "VSS"], tmp_path / "TOY.spice", C.corner(TYPICAL), "Q",
                          trial, 1e-10, readback.STILL)


@pytest.mark.parametrize("value, placed", [
    (1.0,    1.05),      # share larger
    (0.02,   0.022),     # floor larger
    (0.0404, 0.04242),   # share just past the floor
    (0.0396, 0.0416),    # floor just past the share
    (-0.47,  -0.4465),   # a negative hold moves later
])
def test_tolerance_beyond_a_reading(value, placed):
    assert readback.tolerated(value) == pytest.approx(placed, abs=1e-9)


def test_settled_bench_reads_the_holds_alone(tmp_path):
    (cell, corner, group), = readback.planned(["ELFF_MUX2"], [TYPICAL], ROOT / "lib", tmp_path, kinds=("hold",))
    assert len(group) == 24 and {placement.case.kind for placement in group} == {"hold"}
    assert {placement.case.data_slew for placement in group} == {C.SLEW_MAX}


def test_settled_missing_netlist_fails(tmp_path):
    found = readback.placements("ELFF_NAND2", {HOLD: 0.1})
    with pytest.raises(CharError, match="is missing"):
        readback.jobs("ELFF_NAND2", TYPICAL, tmp_path / "ELFF_NAND2.spice", found, tmp_path, readback.settled_placed)


def test_settled_result_count_must_match(tmp_path, monkeypatch):
    monkeypatch.setattr(readback, "planned", lambda *args: [("ELFF_NAND2", TYPICAL, [])])
    monkeypatch.setattr(readback.pool, "run", lambda jobs, workers=None: [[{"reference": 1e-9, "ratio": 1.0,
                                                                             "verdict": 1.0}]])
    with pytest.raises(ReadbackError, match="1 results for 0 placements"):
        readback.settled(["ELFF_NAND2"], [TYPICAL], HAND, EXTRACTED, tmp_path)
