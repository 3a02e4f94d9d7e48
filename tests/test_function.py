# ==============================================================================
# test_function.py  Second extraction and vector check of the ELFF cells
# ==============================================================================

import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import pool
from muster.circuits import library
from muster.function import check, extract, model, sequence, spice
from muster.function.sequence import Event, Sample, SequenceError

ROOT    = Path(__file__).parents[1]
BUILD   = ROOT / "build"
TYPICAL = "typ_1p20V_25C"
NAND2   = library.get("ELFF_NAND2")
MUX2    = library.get("ELFF_MUX2")
DDFF    = library.get("DDFF_ELM_NAND2")
FAULT   = ROOT / "tests" / "faults" / "function_output_inverted.patch"

RECOVERY, REMOVAL = 388, -266


@pytest.fixture(scope="module")
def nand2_netlist(tmp_path_factory):
    return extract.extract(NAND2, BUILD, tmp_path_factory.mktemp("kpex") / "ELFF_NAND2")


def nand2_sequence():
    return sequence.build(NAND2, RECOVERY, REMOVAL)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [NAND2, MUX2, DDFF], ids=lambda cell: cell.name)
def test_sequence_sees_every_input_state(cell):
    built = sequence.build(cell, RECOVERY, REMOVAL)
    pins, space = sequence.input_space(built)
    seen = {tuple(built.value_at(pin, rise) for pin in pins) for rise in built.rises}
    assert seen == space
    assert len(space) == 2 ** (len(cell.inputs) - 1)


def test_sequence_shorter_than_the_input_space_is_refused():
    built = nand2_sequence()
    short = replace(built, rises=built.rises[:7])
    with pytest.raises(SequenceError, match="7 CLK rises are fewer than the 8 states"):
        sequence.validate(short, NAND2)


def test_sequence_that_misses_a_state_is_refused():
    builder = sequence.Builder(NAND2, RECOVERY, REMOVAL)
    builder.power_up()
    builder.every_vector()
    built = builder.finish()
    assert len(built.rises) >= 8
    with pytest.raises(SequenceError, match="no CLK rise sees"):
        sequence.validate(built, NAND2)


def test_sequence_without_a_mid_window_reset_is_refused():
    built = nand2_sequence()
    with pytest.raises(SequenceError, match="inside a window"):
        sequence.validate(replace(built, mid_window=[]), NAND2)


def test_events_out_of_order_are_refused():
    built = nand2_sequence()
    events = [built.events[1], built.events[0]] + built.events[2:]
    with pytest.raises(SequenceError, match="out of order"):
        sequence.validate(replace(built, events=events), NAND2)


def test_release_follows_recovery_and_removal():
    for removal, after in ((-266, sequence.GUARD), (120, 120 + sequence.GUARD)):
        built = sequence.build(NAND2, RECOVERY, removal)
        releases = [event.time for event in built.events if event.pin == "RN" and event.value == 1]
        offsets = {(time - sequence.RISE) % sequence.PERIOD for time in releases}
        before = sequence.PERIOD - RECOVERY - sequence.GUARD
        assert before in offsets and after in offsets


def test_recovery_past_the_cycle_is_refused():
    with pytest.raises(SequenceError, match="outside the cycle"):
        sequence.build(NAND2, 1300, REMOVAL)


def test_reset_case_needs_its_limits():
    with pytest.raises(SequenceError, match="recovery and removal"):
        sequence.build(NAND2)


def test_mid_window_falls_follow_the_offsets():
    built = nand2_sequence()
    assert sorted({fall - rise for rise, fall in built.mid_window}) == list(sequence.OFFSETS)
    for rise, fall in built.mid_window:
        assert built.value_at("RN", fall + 1) == 0 and built.value_at("RN", fall - 1) == 1
        assert built.value_at("CLK", rise + 1) == 1


@pytest.mark.parametrize("expression, values, expected", [
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("(S&D1)|(!S&D0)", {"S": 1, "D0": 0, "D1": 1}, 1),
    ("(S&D1)|(!S&D0)", {"S": 0, "D0": 0, "D1": 1}, 0),
])
def test_function_of_the_register(expression, values, expected):
    assert sequence.function(expression, values) == expected


@pytest.mark.parametrize("expression", ["A&B;", "__import__('os')", "A&C"])
def test_garbled_function_is_refused(expression):
    with pytest.raises(SequenceError):
        sequence.function(expression, {"A": 1, "B": 1})


# ------------------------------------------------------------------------------
# Second extraction
# ------------------------------------------------------------------------------

def test_extraction_has_the_ports_and_the_window_node(nand2_netlist):
    assert nand2_netlist.ports == [port.name for port in NAND2.ports]
    nodes, _ = nand2_netlist.devices["XNM2"]
    assert nand2_netlist.probes["CLKB"] == nodes[1]
    assert nand2_netlist.capacitors > 0
    header = nand2_netlist.path.read_text().split(".SUBCKT")[1].splitlines()[0].split()
    assert header[-1] == nodes[1]


def test_missing_klayout_pex_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MUSTER_KPEX", str(tmp_path / "nokpex"))
    with pytest.raises(extract.ExtractionError, match="not found"):
        extract.extract(NAND2, BUILD, tmp_path / "run")


def test_missing_klayout_pex_fails_the_check(tmp_path, monkeypatch):
    monkeypatch.setenv("MUSTER_KPEX", str(tmp_path / "nokpex"))
    assert check.main(["ELFF_NAND2", "--out", str(tmp_path / "out")]) == 1


def test_failing_klayout_pex_fails(tmp_path, monkeypatch):
    tool = tmp_path / "kpex"
    tool.write_text("#!/bin/sh\necho 'extraction broke' >&2\nexit 3\n")
    tool.chmod(0o755)
    monkeypatch.setenv("MUSTER_KPEX", str(tool))
    with pytest.raises(extract.ExtractionError, match="exited with 3"):
        extract.extract(NAND2, BUILD, tmp_path / "run")


def garble(netlist, tmp_path, old, new):
    text = netlist.path.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".ENDS", "* ends removed", "not closed"),
    ("sg13_lv_nmos", "sg13_hv_nmos", "cannot read the device line"),
    ("Cext_1 ", "Rext_1 ", "cannot read"),
    ("Cext_2 ", "Cext_2 a ", "capacitor line"),
])
def test_garbled_extraction_fails(nand2_netlist, tmp_path, old, new, message):
    path = garble(nand2_netlist, tmp_path, old, new)
    with pytest.raises(extract.ExtractionError, match=message):
        extract.read_netlist(path, nand2_netlist.subckt)


def reread(lines, tmp_path):
    """A rewritten netlist read back, without its probe port."""
    path = tmp_path / "rewritten.spice"
    path.write_text("\n".join(lines) + "\n")
    netlist = extract.read_netlist(path, "ROW_ELFF_NAND2")
    netlist.ports = netlist.ports[:len(NAND2.ports)]
    return netlist


def test_extraction_with_a_device_missing_fails(nand2_netlist, tmp_path):
    lines = nand2_netlist.path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("XNM2 "))
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    with pytest.raises(extract.ExtractionError, match="XNM2"):
        extract.match(reread(lines[:start] + lines[end:], tmp_path), NAND2, ("CLKB",))


def test_extraction_with_a_floating_body_fails(nand2_netlist, tmp_path):
    lines = nand2_netlist.path.read_text().splitlines()
    k = next(k for k, line in enumerate(lines) if line.startswith("XPM0 "))
    words = lines[k].split()
    words[4] = "FLOATING"
    lines[k] = " ".join(words)
    with pytest.raises(extract.ExtractionError, match="body of XPM0"):
        extract.match(reread(lines, tmp_path), NAND2, ("CLKB",))


def test_extraction_without_capacitance_fails(nand2_netlist, tmp_path):
    lines = [line for line in nand2_netlist.path.read_text().splitlines() if not line.startswith("Cext_")]
    with pytest.raises(extract.ExtractionError, match="no capacitance"):
        extract.match(reread(lines, tmp_path), NAND2, ())


def test_extraction_with_ports_out_of_order_fails(nand2_netlist, tmp_path):
    netlist = reread(nand2_netlist.path.read_text().splitlines(), tmp_path)
    netlist.ports[0], netlist.ports[1] = netlist.ports[1], netlist.ports[0]
    with pytest.raises(extract.ExtractionError, match="ports B A"):
        extract.match(netlist, NAND2, ())


def test_extraction_of_another_cell_fails(nand2_netlist):
    with pytest.raises(extract.ExtractionError, match="not ROW_ELFF_MUX2"):
        extract.read_netlist(nand2_netlist.path, "ROW_ELFF_MUX2")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.read_netlist(tmp_path / "none.spice", "ROW_ELFF_NAND2")


def test_row_abuts_the_cell_to_the_tap(tmp_path):
    import gdstk
    path = extract.write_row(BUILD / "gds" / "ELFF_NAND2.gds", BUILD / "gds" / "TAP.gds", "ELFF_NAND2",
                             tmp_path / "row.gds")
    top = next(cell for cell in gdstk.read_gds(str(path)).top_level())
    origins = {reference.cell.name: reference.origin for reference in top.references}
    assert origins["TAP"] == (0, 0)
    assert origins["ELFF_NAND2"] == pytest.approx((0.96, 0))
    assert {label.text for label in top.labels} == {port.name for port in NAND2.ports}


# ------------------------------------------------------------------------------
# ngspice and Icarus runs
# ------------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, body):
    tool = tmp_path / "fake_ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    monkeypatch.setenv("MUSTER_NGSPICE", str(tool))


@pytest.mark.parametrize("body, message", [
    ("exit 1\n", "exited with 1"),
    ("echo 'RESULT sample=0 volts=failed'\n", "has no value"),
    ("echo 'RESULT sample=0 volts=1.2'\n", "1 of"),
])
def test_ngspice_failure_fails(nand2_netlist, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    job = spice.job(nand2_sequence(), nand2_netlist, TYPICAL, tmp_path / "run")
    with pytest.raises(pool.CharError, match=message):
        pool.run([job])


def test_window_without_its_probe_is_refused(nand2_netlist):
    bare = replace(nand2_netlist, probes={})
    with pytest.raises(SequenceError, match="CLKB"):
        spice.deck(nand2_sequence(), bare, TYPICAL)


def test_unread_sample_fails():
    built = nand2_sequence()
    rows = [{"sample": k, "volts": 1.2} for k in range(len(built.samples) - 1)]
    with pytest.raises(SequenceError, match="samples read"):
        spice.trace(built, TYPICAL, rows)


def test_overlapping_edges_are_refused():
    built = nand2_sequence()
    events = built.events + [Event(built.events[0].time + 100, "CLK", 0)]
    events.sort(key=lambda event: event.time)
    with pytest.raises(SequenceError, match="overlap"):
        spice.waveform(replace(built, events=events), "CLK", 1.2)


def test_waveform_is_centred_on_the_event():
    built = nand2_sequence()
    ramp = C.full_ramp(sequence.SLEW / 1000) * 1e-9
    points = [float(value) for value in spice.waveform(built, "CLK", 1.2).split()]
    first_rise = built.rises[0] * 1e-12
    assert points[2] == pytest.approx(first_rise - ramp / 2)
    assert points[4] == pytest.approx(first_rise + ramp / 2)
    assert points[3] == 0 and points[5] == 1.2


def test_model_gives_the_register_at_each_sample(tmp_path):
    built = nand2_sequence()
    values = model.run(built, BUILD / "verilog" / "ELFF_NAND2.v", tmp_path)
    by_label = dict(zip((sample.label for sample in built.samples), values))
    assert by_label["A=1 B=1, captured, CLK high"] == "0"
    assert by_label["A=1 B=0, captured, CLK high"] == "1"
    assert by_label["A=1 B=1 with RN held low, CLK high"] == "1"
    assert by_label["RN released 50 ps after the CLK rise, F true, CLK high"] == "1"
    assert by_label["first capture after that release, CLK high"] == "0"


def test_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run(nand2_sequence(), tmp_path / "none.v", tmp_path)


def test_garbled_model_fails(tmp_path):
    garbled = tmp_path / "ELFF_NAND2.v"
    garbled.write_text((BUILD / "verilog" / "ELFF_NAND2.v").read_text().replace("endmodule", ""))
    with pytest.raises(model.ModelError, match="iverilog exited"):
        model.run(nand2_sequence(), garbled, tmp_path / "run")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

VDD = 1.2


@pytest.mark.parametrize("volts, expected", [
    (0.9 * VDD, "1"), (0.9 * VDD - 1e-4, "mid"),
    (0.1 * VDD, "0"), (0.1 * VDD + 1e-4, "mid"),
])
def test_level_limits(volts, expected):
    assert check.level(volts, VDD) == expected


def small_sequence(inverted=True, held=(1000, 2000), mid_window=((500, 550),)):
    return sequence.Sequence(cell="ELFF_NAND2", data=["A", "B"], clock="CLK", clear="RN", output="QN",
                             inverted=inverted, initial={}, samples=[Sample(100, "first"), Sample(200, "second")],
                             mid_window=list(mid_window), held_reset=held)


def trace(values, windows=(480.0,), held=(1.19, 1.2)):
    return spice.Trace(corner=TYPICAL, vdd=VDD, values=list(values), windows=list(windows), held=held)


def test_missing_model_value_is_refused():
    with pytest.raises(ValueError):
        check.compare(small_sequence(), trace([1.2, 0.0]), ["1"])


def test_agreeing_samples_pass():
    assert check.compare(small_sequence(), trace([1.2, 0.0]), ["1", "0"]) == []


@pytest.mark.parametrize("values, expected", [
    ([1.2, 0.0], ["0", "0"]),
    ([1.2, 0.0], ["1", "1"]),
    ([1.2, 0.6], ["1", "0"]),
    ([1.2, 0.0], ["1", "x"]),
])
def test_disagreeing_sample_is_a_fault(values, expected):
    faults = check.compare(small_sequence(), trace(values), expected)
    assert len(faults) == 1 and "sample" in faults[0]


@pytest.mark.parametrize("offset, window, caught", [
    (50, 51.0, False), (50, 50.0, True), (50, 49.0, True), (0, 480.0, True),
])
def test_reset_outside_the_window_is_a_fault(offset, window, caught):
    built = small_sequence(mid_window=((500, 500 + offset),))
    faults = check.compare(built, trace([1.2, 0.0], windows=(window,)), ["1", "0"])
    assert bool(faults) == caught


@pytest.mark.parametrize("inverted, held, caught", [
    (True,  (0.9 * VDD, VDD), False),
    (True,  (0.9 * VDD - 1e-4, VDD), True),
    (False, (0.0, 0.1 * VDD), False),
    (False, (0.0, 0.1 * VDD + 1e-4), True),
    (False, (-0.2, 0.05), False),
    (True,  (1.1, 1.3), False),
])
def test_output_pulse_while_reset_is_held(inverted, held, caught):
    faults = check.compare(small_sequence(inverted=inverted), trace([1.2, 0.0], held=held), ["1", "0"])
    assert bool(faults) == caught


def test_clear_limits_read_at_the_sequence_slew():
    recovery, removal = check.clear_limits(BUILD / "lib" / f"muster_{TYPICAL}.lib", NAND2)
    text = (BUILD / "lib" / f"muster_{TYPICAL}.lib").read_text()
    assert f"{recovery / 1000:.6g}" in text and f"{removal / 1000:.6g}" in text
    assert check.clear_limits(BUILD / "lib" / f"muster_{TYPICAL}.lib", DDFF) == (None, None)


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) { }\n")
    with pytest.raises(check.LibertyReadError):
        check.clear_limits(path, NAND2)


# ------------------------------------------------------------------------------
# Window figure against a second simulation
# ------------------------------------------------------------------------------

# The window of the function run on the klayout-pex netlist is compared with
# one CLK edge on the Magic extraction, whose CLKB net keeps its name.
WINDOW = """* ELFF_NAND2 window on the Magic extraction
{models}
.include {netlist}
.temp 25
xdut vdd vdd clk vdd qn vdd 0 ELFF_NAND2
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 {start} 0 {stop} 1.2)
cl qn 0 10f
.tran 1p 3n 0 20p
.meas tran rise when v(clk)=0.6 rise=1
.meas tran fall when v(xdut.clkb)=0.6 fall=1
.end
"""


def test_window_agrees_with_a_second_extraction(nand2_netlist, tmp_path):
    ramp = C.full_ramp(sequence.SLEW / 1000)
    folder = tmp_path / "magic"
    folder.mkdir()
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "window.sp").write_text(WINDOW.format(
        models=C.model_lines(C.corner(TYPICAL))[0], netlist=(BUILD / "extracted" / "ELFF_NAND2.spice").resolve(),
        start=f"{1 - ramp / 2:.4f}n", stop=f"{1 + ramp / 2:.4f}n"))
    result = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True,
                            env=C.kit_environment())
    found = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in ("rise", "fall"):
            found[words[0]] = float(words[1])
    magic = (found["fall"] - found["rise"]) * 1e12

    built = nand2_sequence()
    rows, = pool.run([spice.job(built, nand2_netlist, TYPICAL, tmp_path / "kpex_run")])
    windows = spice.trace(built, TYPICAL, rows).windows
    assert 300 < magic < 900
    for window in windows:
        assert window == pytest.approx(magic, rel=0.1)


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def copy_with(tmp_path, patch=None):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", ".venv-kpex", "build", ".git"))
    if patch:
        result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return copy


def tool_env():
    return {**os.environ, "MUSTER_KPEX": os.environ.get("MUSTER_KPEX", str(extract.KPEX_DEFAULT))}


def test_inverted_output_is_caught(tmp_path):
    copy = copy_with(tmp_path, FAULT)
    build = copy / "build"
    subprocess.run([sys.executable, "-m", "muster.build", "--out", "build", "--view", "gds", "--view", "cdl",
                    "DDFF_ELM_NAND2", "TAP"], cwd=copy, check=True, capture_output=True)
    shutil.copytree(ROOT / "lib", build / "lib")
    shutil.copytree(ROOT / "verilog", build / "verilog")
    result = subprocess.run([sys.executable, "-m", "muster.function.check", "DDFF_ELM_NAND2",
                             "--corner", TYPICAL], cwd=copy, capture_output=True, text=True, env=tool_env())
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"FAIL  DDFF_ELM_NAND2/{TYPICAL}" in result.stdout
    assert "the model gives" in result.stdout


def test_clean_copy_passes(tmp_path):
    copy = copy_with(tmp_path)
    result = subprocess.run([sys.executable, "-m", "muster.function.check", "DDFF_ELM_NAND2",
                             "--corner", TYPICAL, "--build", str(BUILD), "--out", "build/function"],
                            cwd=copy, capture_output=True, text=True, env=tool_env())
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS  DDFF_ELM_NAND2/{TYPICAL}" in result.stdout
