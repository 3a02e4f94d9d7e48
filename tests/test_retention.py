# ==============================================================================
# test_retention.py  X2 balance and trip of the clocked cells
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import engine, pool, retention
from muster.char.pool import CharError, Job

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SLOW      = "slow_1p08V_125C"
CELL      = "ELFF_NAND2"


def run_retention(cell, netlist, ports, output, c, folder):
    text, keys, count = retention.deck(cell, ports, netlist, c, output)
    row, = pool.run_one(Job("retention", folder, text, keys, count), pool.ngspice(), C.spiceinit_text())
    return retention.figures(row, c, cell)


# ------------------------------------------------------------------------------
# Balance against a captured 1
# ------------------------------------------------------------------------------

# A real capture stores the 1, and X2 is read after 2 ms of CLK low. The
# tolerances are tightened because X2 holds well under the default 10 fC.
# Gear integration is used because the trapezoidal rule at these tolerances
# collapsed its time step at the CLK edge on one drawn ELFF_NAND2. The CLK
# edges take 100 ps, because gear collapsed its time step at a 50 ps edge on
# the cell drawn with the minimum CLK stage.
CAPTURE = """* ELFF_NAND2 capture, then CLK low
{models}
.include {netlist}
.temp 125
.option abstol=1e-16 chgtol=1e-22 reltol=1e-5 vntol=1e-9 method=gear
xflop vdd vdd clk vdd qn vdd 0 ELFF_NAND2
vdd vdd 0 1.08
vclk clk 0 pwl(0 0 1n 0 1.1n 1.08 4n 1.08 4.1n 0)
cl qn 0 10f
.tran 1u 2m
.meas tran x2end find v(xflop.x2) at=2m
.meas tran qnend find v(qn) at=2m
.end
"""


def captured_x2(folder):
    c = C.corner(SLOW)
    folder.mkdir()
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "capture.sp").write_text(CAPTURE.format(models=C.model_lines(c)[0],
                                                      netlist=(EXTRACTED / f"{CELL}.spice").resolve()))
    result = subprocess.run(["ngspice", "-b", "capture.sp"], cwd=folder, capture_output=True, text=True,
                            env=C.kit_environment())
    found = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] in ("x2end", "qnend") and parts[1] == "=":
            found[parts[0]] = float(parts[2])
    return found


def test_balance_against_a_capture(tmp_path):
    c = C.corner(SLOW)
    netlist = (EXTRACTED / f"{CELL}.spice").resolve()
    ports = engine.netlist_ports(netlist, CELL)
    entry = run_retention(CELL, netlist, ports, "QN", c, tmp_path / "job")
    found = captured_x2(tmp_path / "capture")
    print(f"balance {entry['balance_v']:.4f} V, captured X2 {found.get('x2end')} V, trip {entry['trip_v']:.4f} V")
    assert found.get("qnend", c.vdd) < 0.1 * c.vdd
    assert entry["balance_v"] == pytest.approx(found["x2end"], abs=2e-3)
    assert entry["holds"] and entry["min_clock_khz"] is None
    assert 0.1 * c.vdd < entry["trip_v"] < 0.5 * c.vdd


# ------------------------------------------------------------------------------
# A cell whose X2 leaks away
# ------------------------------------------------------------------------------

# X2 decays through 300 Mohm on 1 pF towards VSS, and QB rises once X2 is
# below 0.3 V, so the trip comes after 0.3 ms * ln(1.08 / 0.3).
LEAKY = """.subckt LEAKY A CLK QN VDD VSS
rx1 x1 vdd 1k
cx2 x2 vss 1p
rx2 x2 vss 300meg
bqb drive vss v = v(x2) < 0.3 ? v(vdd) : 0
rqb drive qb 1k
rqk qk vdd 1k
rqn qn qb 1k
.ends
"""


def test_leaking_x2_gives_a_rate(tmp_path):
    netlist = tmp_path / "LEAKY.spice"
    netlist.write_text(LEAKY)
    c = C.corner(SLOW)
    entry = run_retention("LEAKY", netlist, ["A", "CLK", "QN", "VDD", "VSS"], "QN", c, tmp_path / "job")
    fall = 0.3e-3 * 1.280934
    assert not entry["holds"]
    assert entry["trip_v"] == pytest.approx(0.3, abs=1e-3)
    assert entry["fall_ns"] * 1e-9 == pytest.approx(fall, rel=0.02)
    assert entry["min_clock_khz"] == pytest.approx(1 / (2 * fall) / 1e3, rel=0.02)


# ------------------------------------------------------------------------------
# Failing results
# ------------------------------------------------------------------------------

GOOD = {"trip": 0.286, "qb_start": 3e-6, "balance": 1.0617, "middle": 1.0617, "lowest": 1.0617, "x1": 1.08,
        "qb": 4e-6, "holds": 1.0, "fall": 0.0}


def result_line(row):
    return "RESULT " + " ".join(f"{key}={value}" for key, value in row.items())


def test_good_row_is_read():
    job = Job("retention", Path("."), "", retention.KEYS, 1)
    row, = pool.parse(job, result_line(GOOD))
    entry = retention.figures(row, C.corner(SLOW), CELL)
    assert entry["holds"] and entry["balance_v"] == pytest.approx(1.0617)


def test_unparsed_result_fails():
    job = Job("retention", Path("."), "", retention.KEYS, 1)
    with pytest.raises(CharError, match="trip has no value"):
        pool.parse(job, result_line({**GOOD, "trip": "$&level"}))


def test_missing_result_fails():
    job = Job("retention", Path("."), "", retention.KEYS, 1)
    with pytest.raises(CharError, match="0 of 1 points"):
        pool.parse(job, "Error: no such vector level\n")
    with pytest.raises(CharError, match="balance missing"):
        pool.parse(job, result_line({key: value for key, value in GOOD.items() if key != "balance"}))


@pytest.mark.parametrize("change, message", [
    ({"qb": 1.08}, "QB lost the stored 1"),
    ({"qb_start": 1.08}, "QB starts the trip sweep"),
    ({"middle": 1.05}, "X2 still moves"),
    ({"holds": 0.0}, "disagree"),
    ({"trip": 0.0}, "outside the supply"),
])
def test_implausible_row_fails(change, message):
    with pytest.raises(CharError, match=message):
        retention.figures({**GOOD, **change}, C.corner(SLOW), CELL)


def test_record_without_retention_job_fails():
    record = {"cell": CELL}
    with pytest.raises(CharError, match="has no retention job"):
        retention.assemble(record, C.corner(SLOW), [("leakage", [])], [[{}]])
