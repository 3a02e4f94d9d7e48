# ==============================================================================
# test_char.py  Characterisation engine, Liberty and model writers
# ==============================================================================

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import engine, measure
from muster.char.pool import CharError
from muster.circuits import library
from muster.views import liberty, verilog
from muster.views.liberty import LibertyError

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES     = ROOT / "tests" / "cases"
TYPICAL   = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """INV_1 and TAP characterised at the typical corner into a folder of their own."""
    out = tmp_path_factory.mktemp("char")
    engine.characterise(["INV_1", "TAP"], [TYPICAL], EXTRACTED, out)
    return out


def netlists(tmp_path, inv):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(inv, folder / "INV_1.spice")
    return folder


# ------------------------------------------------------------------------------
# Failing inputs stop the stage
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="extracted netlist .* is missing"):
        engine.characterise(["INV_1"], [TYPICAL], tmp_path / "none", tmp_path / "char")


def test_garbled_netlist_fails(tmp_path):
    folder = netlists(tmp_path, CASES / "INV_1_garbled.spice")
    with pytest.raises(CharError, match="no complete .subckt INV_1"):
        engine.characterise(["INV_1"], [TYPICAL], folder, tmp_path / "char")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MUSTER_NGSPICE", "nongspice")
    with pytest.raises(CharError, match="ngspice not found"):
        engine.characterise(["INV_1"], [TYPICAL], EXTRACTED, tmp_path / "char")


def test_failed_measurement_fails(tmp_path):
    folder = netlists(tmp_path, CASES / "INV_1_open.spice")
    with pytest.raises(CharError, match="d1 has no value"):
        engine.characterise(["INV_1"], [TYPICAL], folder, tmp_path / "char")
    assert not (tmp_path / "char" / TYPICAL / "INV_1.json").exists()


def test_truncated_results_write_no_liberty(results, tmp_path):
    broken = tmp_path / "char" / TYPICAL
    broken.mkdir(parents=True)
    text = (results / TYPICAL / "INV_1.json").read_text()
    (broken / "INV_1.json").write_text(text[: len(text) // 2])
    shutil.copy(results / TYPICAL / "TAP.json", broken / "TAP.json")
    with pytest.raises(LibertyError, match="cannot be read"):
        liberty.write(["INV_1", "TAP"], [TYPICAL], tmp_path / "char", tmp_path / "lib")
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_missing_results_write_no_liberty(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        liberty.write(["INV_1"], [TYPICAL], tmp_path / "none", tmp_path / "lib")
    assert not (tmp_path / "lib").exists()


# ------------------------------------------------------------------------------
# Table bounds
# ------------------------------------------------------------------------------

def damaged(results, tmp_path, change):
    record = json.loads((results / TYPICAL / "INV_1.json").read_text())
    change(record)
    path = tmp_path / "INV_1.json"
    path.write_text(json.dumps(record))
    return path


def test_slew_index_past_bound_refused(results, tmp_path):
    path = damaged(results, tmp_path, lambda r: r["slews_ns"].__setitem__(-1, C.SLEW_MAX + 0.001))
    with pytest.raises(LibertyError, match="past the stated bound 2.5"):
        liberty.load(path)


def test_load_index_past_bound_refused(results, tmp_path):
    path = damaged(results, tmp_path, lambda r: r["loads_pf"].__setitem__(-1, C.LOAD_MAX + 0.001))
    with pytest.raises(LibertyError, match="past the stated bound 0.3"):
        liberty.load(path)


def test_index_at_bound_accepted(results, tmp_path):
    path = damaged(results, tmp_path, lambda r: None)
    assert liberty.load(path)["slews_ns"][-1] == C.SLEW_MAX


def test_short_table_refused(results, tmp_path):
    path = damaged(results, tmp_path, lambda r: r["arcs"][0]["cell_rise"].pop())
    with pytest.raises(LibertyError, match="not a 5 x 5 table"):
        liberty.load(path)


# ------------------------------------------------------------------------------
# Worst and greatest values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(37.0, 78.0), (78.0, 37.0)])
def test_cell_leakage_is_the_greatest_state(results, tmp_path, order):
    def change(record):
        record["leakage"][0]["power_pw"], record["leakage"][1]["power_pw"] = order
    record = liberty.load(damaged(results, tmp_path, change))
    assert "    cell_leakage_power : 78;" in liberty.cell(record)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_takes_the_greatest(values):
    assert measure.worst(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst([])


def test_slowest_side_state_stands_for_the_arc():
    slow = {"cell_rise": [[0, 0], [0, 0.2]], "cell_fall": [[0, 0], [0, 0.1]]}
    fast = {"cell_rise": [[0, 0], [0, 0.1]], "cell_fall": [[0, 0], [0, 0.1]]}
    key = lambda entry: max(entry[2]["cell_rise"][1][1], entry[2]["cell_fall"][1][1])
    for found in ([("a", "s", fast), ("b", "s", slow)], [("b", "s", slow), ("a", "s", fast)]):
        assert measure.worst(found, key=key)[0] == "b"


# ------------------------------------------------------------------------------
# Edge figures against a hand calculation
# ------------------------------------------------------------------------------

# One point with the pin rising from t1 to t2 and falling from t2 to t3. The
# supply currents are negative where the supply gives charge, as ngspice reads
# them. At 1.2 V and 0.01 pF the load takes CV2 = 14.4 fJ on its rise.
POINT = dict(load=0.01e-12, t1=1e-9, t2=3e-9, t3=5e-9, d1=50e-12, d2=40e-12, s1=30e-12, s2=25e-12,
             q1=-20e-15, q2=-16e-15, qin1=-2e-15, qin2=1.5e-15, i0=-1e-9, i1=-3e-9, i2=-5e-9)

# Hand calculation of the energies (pJ)
#   first edge   1.2 x 20 fC  - 1.2 x (1 + 3) / 2 nA x 2 ns = 24 - 0.0048  = 23.9952 fJ
#   second edge  1.2 x 16 fC  - 1.2 x (3 + 5) / 2 nA x 2 ns = 19.2 - 0.0096 = 19.1904 fJ
FIRST_EDGE  = 0.0239952
SECOND_EDGE = 0.0191904
SWITCHING   = 0.0144


def test_positive_unate_point_by_hand():
    rise, fall = measure.edge_figures(POINT, C.corner(TYPICAL), 0.01, "positive_unate")
    assert rise["energy"] == pytest.approx(FIRST_EDGE - SWITCHING, rel=1e-9)
    assert fall["energy"] == pytest.approx(SECOND_EDGE, rel=1e-9)
    assert (rise["delay"], fall["delay"]) == pytest.approx((0.050, 0.040))
    assert (rise["slew"], fall["slew"]) == pytest.approx((0.030, 0.025))


def test_negative_unate_point_by_hand():
    rise, fall = measure.edge_figures(POINT, C.corner(TYPICAL), 0.01, "negative_unate")
    assert rise["energy"] == pytest.approx(SECOND_EDGE - SWITCHING, rel=1e-9)
    assert fall["energy"] == pytest.approx(FIRST_EDGE, rel=1e-9)
    assert (rise["delay"], fall["delay"]) == pytest.approx((0.040, 0.050))


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_input_charges_follow_the_pin_edge(sense):
    # The pin takes 2 fC on its rise and gives back 1.5 fC on its fall in
    # either sense, because the pin always rises first.
    rows = [[dict(POINT, load=load * 1e-12) for load in C.LOADS] for _ in C.SLEWS]
    out = measure.tables(rows, C.corner(TYPICAL), sense)
    assert out["input_rise_charge"][0][0] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert out["input_fall_charge"][0][0] == pytest.approx(1.5e-15, rel=1e-9, abs=0)


def test_positive_unate_tables_by_hand():
    rows = [[dict(POINT, load=load * 1e-12) for load in C.LOADS] for _ in C.SLEWS]
    out = measure.tables(rows, C.corner(TYPICAL), "positive_unate")
    assert out["cell_rise"][0][1] == pytest.approx(0.050)
    assert out["cell_fall"][0][1] == pytest.approx(0.040)
    assert out["rise_power"][0][1] == pytest.approx(FIRST_EDGE - SWITCHING, rel=1e-9)
    assert out["fall_power"][0][1] == pytest.approx(SECOND_EDGE, rel=1e-9)


def test_table_point_for_another_load_fails():
    rows = [[dict(POINT, load=load * 1e-12) for load in reversed(C.LOADS)] for _ in C.SLEWS]
    with pytest.raises(ValueError, match="where 0.001 pF was asked"):
        measure.tables(rows, C.corner(TYPICAL), "positive_unate")


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_liberty_has_both_cells(results, tmp_path):
    path, = liberty.write(["INV_1", "TAP"], [TYPICAL], results, tmp_path / "lib")
    text = path.read_text()
    assert "cell (INV_1)" in text and "cell (TAP)" in text
    assert "timing_sense : negative_unate;" in text
    assert text.splitlines()[0].startswith("/* muster_typ_1p20V_25C.lib  written by muster.views.liberty")


def test_verilog_delays_from_the_stated_point(results, tmp_path):
    path, = liberty.write(["INV_1", "TAP"], [TYPICAL], results, tmp_path / "lib")
    record = json.loads((results / TYPICAL / "INV_1.json").read_text())
    i, j = C.CAP_SLEW_INDEX, C.CAP_LOAD_INDEX
    rise, fall = record["arcs"][0]["cell_rise"][i][j], record["arcs"][0]["cell_fall"][i][j]
    text = verilog.write(library.INV_1, path)
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text


# ------------------------------------------------------------------------------
# Second simulation and hand estimate
# ------------------------------------------------------------------------------

def run_plain(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "plain.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env=C.kit_environment())
    values = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("tphl", "tplh", "ion_n", "ion_p"):
            values[parts[0]] = float(parts[2])
    return values


def test_delay_against_a_plain_deck(results, tmp_path):
    # 0.35 ns 20-80% ramp is 0.5833 ns from rail to rail, into 40 fF
    c = C.corner(TYPICAL)
    deck = f"""* plain INV_1 delay deck
{C.model_lines(c)[0]}
.include {EXTRACTED / 'INV_1.spice'}
.temp 25
xinv in out vdd 0 INV_1
vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.5833n 1.2 6n 1.2 6.5833n 0)
cl out 0 40f
.tran 1p 12n
.meas tran tphl trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
.meas tran tplh trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
.end
"""
    plain = run_plain(deck, tmp_path / "plain")
    record = json.loads((results / TYPICAL / "INV_1.json").read_text())
    arc = record["arcs"][0]
    assert C.SLEWS[2] == 0.35 and C.LOADS[2] == 0.04
    assert arc["cell_fall"][2][2] == pytest.approx(plain["tphl"] * 1e9, rel=0.05)
    assert arc["cell_rise"][2][2] == pytest.approx(plain["tplh"] * 1e9, rel=0.05)


def test_delay_against_a_hand_estimate(results, tmp_path):
    # on-currents of the extracted devices with the output held at the far rail
    c = C.corner(TYPICAL)
    deck = f"""* INV_1 on-currents
{C.model_lines(c)[0]}
.include {EXTRACTED / 'INV_1.spice'}
.temp 25
xn a1 y1 vdd 0 INV_1
xp a0 y0 vdd 0 INV_1
vdd vdd 0 1.2
va1 a1 0 1.2
va0 a0 0 0
vy1 y1 0 1.2
vy0 y0 0 0
.op
.control
op
let ion_n = -i(vy1)
let ion_p = i(vy0)
print ion_n ion_p
.endc
.end
"""
    currents = run_plain(deck, tmp_path / "current")

    # output capacitance from the extraction, wiring plus drain junctions neglected
    wiring = 0.0
    for line in (EXTRACTED / "INV_1.spice").read_text().splitlines():
        parts = line.split()
        if parts and parts[0].startswith("Cw") and "Y" in parts[1:3]:
            wiring += float(parts[3])
    load = C.LOADS[4] * 1e-12 + wiring

    # t = C (VDD / 2) / I at the sharpest input edge and the largest load
    fall_estimate = load * 0.6 / currents["ion_n"] * 1e9
    rise_estimate = load * 0.6 / currents["ion_p"] * 1e9
    arc = json.loads((results / TYPICAL / "INV_1.json").read_text())["arcs"][0]
    fall, rise = arc["cell_fall"][0][4], arc["cell_rise"][0][4]
    print(f"hand estimate: fall {fall:.4f} ns against {fall_estimate:.4f} ns, rise {rise:.4f} ns against {rise_estimate:.4f} ns")
    assert 0.8 < fall / fall_estimate < 1.6
    assert 0.8 < rise / rise_estimate < 1.6
    assert (rise / fall) == pytest.approx(rise_estimate / fall_estimate, rel=0.15)
