# ==============================================================================
# test_sequential.py  Characterisation of the clocked cells
# ==============================================================================

import json
import os
import subprocess
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import engine, flop, measure, pool, sequential
from muster.char.pool import CharError, Job
from muster.circuits import library
from muster.views import liberty
from muster.views.liberty import LibertyError

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL   = "typ_1p20V_25C"
CELL      = "ELFF_NAND2"


def run_job(name, text, keys, count, folder):
    return pool.run_one(Job(name, folder, text, keys, count), pool.ngspice(), C.spiceinit_text())


# ------------------------------------------------------------------------------
# Bisection on a cell with a known boundary
# ------------------------------------------------------------------------------

# Q falls as soon as D rises, so Q stays high over the judged span (from
# at - 0.5 ns to stop - SETTLE) only if D rises after it: the boundary lies
# at stop - SETTLE - at = 0.4 ns.
TOY = """.subckt TOY D Q VDD VSS
bq q vss v = v(d) > 0.5 * v(vdd) ? 0 : v(vdd)
.ends
"""


def toy_search(tmp_path, low, high):
    netlist = tmp_path / "TOY.spice"
    netlist.write_text(TOY)
    at, stop = 2e-9, 2.5e-9
    trial = flop.Trial("toy", {"D": flop.waveform(0, [(f"{at:.6e} + sep", 1e-12, 1)])}, at, stop, "high",
                       low, high)
    c = C.corner(TYPICAL)
    text, keys, count = flop.trial_deck("TOY", ["D", "Q", "VDD", "VSS"], netlist, c, "Q", trial)
    row, = run_job("toy", text, keys, count, tmp_path / "run")
    return measure.bisection(row, "toy")


def test_boundary_inside_the_range(tmp_path):
    value = toy_search(tmp_path, 0.3e-9, 0.5e-9)
    assert 0.4 <= value <= 0.4 + 0.2 / 2 ** flop.STEPS + 0.002


def test_boundary_just_below_the_range_fails(tmp_path):
    with pytest.raises(ValueError, match="works already at 0.41 ns"):
        toy_search(tmp_path, 0.41e-9, 0.6e-9)


def test_search_that_never_passes_fails(tmp_path):
    with pytest.raises(ValueError, match="fails even at 0.39 ns"):
        toy_search(tmp_path, 0.2e-9, 0.39e-9)


def test_unjudged_trial_fails():
    row = {"broken": 2.0, "passhigh": 1.0, "passlow": 0.0, "low": 0.0, "high": 1e-10}
    with pytest.raises(ValueError, match="2 trials could not be judged"):
        measure.bisection(row, "setup")


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worse_data_edge_stands(order):
    found = {"rise": [[0.10, -0.20], [0.30, 0.05]], "fall": [[0.20, -0.30], [0.25, 0.15]]}
    tables = {edge: found[edge] for edge in order}
    assert measure.worse_edge(tables) == [[0.20, -0.20], [0.30, 0.15]]


# ------------------------------------------------------------------------------
# Failing inputs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="extracted netlist .* is missing"):
        engine.characterise([CELL], [TYPICAL], tmp_path / "none", tmp_path / "char")


def test_garbled_netlist_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = (EXTRACTED / f"{CELL}.spice").read_text()
    (folder / f"{CELL}.spice").write_text(text[: len(text) // 2])
    with pytest.raises(CharError, match=f"no complete .subckt {CELL}"):
        engine.characterise([CELL], [TYPICAL], folder, tmp_path / "char")


def test_record_without_constraints_refused(tmp_path):
    topology = library.get(CELL)
    record = {"cell": CELL, "corner": TYPICAL, "vdd": 1.2, "temp": 25, "area_um2": 1.0, "role": "sequential",
              "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in topology.ports],
              "function": dict(topology.function), "slews_ns": list(C.SLEWS), "loads_pf": list(C.LOADS),
              "arcs": [], "pins": {}, "leakage": [],
              "register": {"next_state": "A&B", "clocked_on": "CLK", "clear": "!RN"}}
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match="has no constraint_slews_ns"):
        liberty.load(path)


# ------------------------------------------------------------------------------
# Second simulation of one delay and one setup
# ------------------------------------------------------------------------------

PLAIN = """* plain ELFF_NAND2 deck
{models}
.include {netlist}
.temp 25
xflop a vdd clk vdd qn vdd 0 ELFF_NAND2
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 2n 0 2.031n 1.2 6n 1.2 6.031n 0 10n 0 10.031n 1.2)
va a 0 pwl(0 0 {change:.6e} 0 {done:.6e} 1.2)
cl qn 0 10f
.tran 5p 14n
.meas tran tphl trig v(clk) val=0.6 rise=2 targ v(qn) val=0.6 fall=1 td=9n
.end
"""


def plain_delay(tmp_path, name, before_ns):
    # CLK rises at 2 and 10 ns with a 0.0186 ns 20-80% edge; A rises before_ns ahead of the second 50% point
    c = C.corner(TYPICAL)
    clock_mid = 10.0155e-9
    change = clock_mid - before_ns * 1e-9 - 0.0155e-9
    deck = PLAIN.format(models=C.model_lines(c)[0], netlist=EXTRACTED / f"{CELL}.spice", change=change,
                        done=change + 0.031e-9)
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "plain.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    for line in result.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] == "tphl" and parts[1] == "=":
            return float(parts[2]) * 1e9
    return None


def test_setup_against_a_plain_deck(tmp_path):
    c = C.corner(TYPICAL)
    topology = library.get(CELL)
    ports = engine.netlist_ports(EXTRACTED / f"{CELL}.spice", CELL)
    data, _, reset = sequential.pins(topology)
    trial = flop.data_trial("setup", topology.register, data, "A", "rise", C.SLEWS[0], C.SLEWS[0], reset)
    text, keys, count = flop.trial_deck(CELL, ports, (EXTRACTED / f"{CELL}.spice").resolve(), c, "QN", trial)
    row, = run_job("setup", text, keys, count, tmp_path / "engine")
    setup = measure.bisection(row, "setup")
    resolution = (trial.high - trial.low) * 1e9 / 2 ** flop.STEPS

    reference = plain_delay(tmp_path, "reference", 2.0)
    at_setup = plain_delay(tmp_path, "at", setup)
    short = plain_delay(tmp_path, "short", setup - 2 * resolution)
    print(f"setup {setup:.4f} ns, delay {reference:.4f} ns far, {at_setup:.4f} ns at the setup")
    assert at_setup is not None and at_setup <= 1.1 * reference + 0.002
    assert short is None or short > 1.1 * reference
    assert row["reference"] * 1e9 == pytest.approx(reference, rel=0.03)


def test_clock_to_output_against_a_plain_deck(tmp_path):
    c = C.corner(TYPICAL)
    topology = library.get(CELL)
    ports = engine.netlist_ports(EXTRACTED / f"{CELL}.spice", CELL)
    data, _, _ = sequential.pins(topology)
    text, keys, count = flop.clock_arc_deck(CELL, ports, (EXTRACTED / f"{CELL}.spice").resolve(), c,
                                            topology.register, data, "QN", C.SLEWS[0], [0.01])
    row, = run_job("clock", text, keys, count, tmp_path / "engine")
    fall = plain_delay(tmp_path, "fall", 2.0)
    assert row["d1"] * 1e9 == pytest.approx(fall, rel=0.05)
    assert row["d2"] > 1.3 * row["d1"]
