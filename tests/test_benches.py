# ==============================================================================
# test_benches.py  Spec benches on the extracted cells and by hand
# ==============================================================================

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import pool
from muster.circuits import elff

ROOT    = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
BENCH   = BENCHES / "elff_nand2.sp"
SLOW    = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_25C"

# A factor of 2 in either leakage must show, so the two currents at the
# reported balance may differ by at most this ratio.
AGREE = 1.4

FIGURE = re.compile(r"^\s*([\w()]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def subcircuit(topology):
    ports = " ".join(port.name for port in topology.ports)
    lines = [f".subckt {topology.name} {ports}"]
    for d in topology.devices:
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.width}n l={d.length}n")
    lines.append(".ends")
    return lines


def header(corner):
    return [f"* {corner.name}", *C.model_lines(corner), f".temp {corner.temp}",
            f".param vdd={corner.vdd}", ".option seed=1", *subcircuit(elff.elff_nand2())]


def ngspice(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=C.kit_environment())
    if done.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}")
    return done.stdout


def figures(text, names):
    """The named figures of a bench log, each printed once as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def agrees(upward, downward):
    if upward <= 0 or downward <= 0:
        raise BenchError("a leakage current is not positive")
    ratio = max(upward / downward, downward / upward)
    return ratio <= AGREE


def retention_time(capacitance, swing, current):
    """Time for a leakage current to move a node through swing."""
    if current <= 0:
        return math.inf
    return capacitance * swing / current


# ------------------------------------------------------------------------------
# Leakage and capacitance of X2 by operating point
# ------------------------------------------------------------------------------

def leakages(folder, corner, level):
    """Current of the off PM1 into X2 and of the NM3-NM5-NM6 stack out of it."""
    s = elff.SIZES
    up, down = s["x2_pullup"], s["x2_pulldown"]
    lines = [f"* X2 leakage at {level} V", *C.model_lines(corner), f".temp {corner.temp}",
             f"vvdd  vdd  0  {corner.vdd}",
             f"vup   up   0  {level}",
             f"vdown down 0  {level}",
             f"xpm1  up   vdd vdd vdd sg13_lv_pmos w={up.width}n l={up.length}n",
             f"xnm3  down 0   x3  0   sg13_lv_nmos w={down.width}n l={down.length}n",
             f"xnm5  x3   0   x4  0   sg13_lv_nmos w={down.width}n l={down.length}n",
             f"xnm6  x4   vdd 0   0   sg13_lv_nmos w={down.width}n l={down.length}n",
             ".control", "op", "print i(vup) i(vdown)", ".endc", ".end"]
    text = ngspice(folder, lines)
    found = figures(text, ["i(vup)", "i(vdown)"])
    return found["i(vup)"], -found["i(vdown)"]


def x2_capacitance(folder, corner):
    """X2 node capacitance of a resting cell, from its reactance at 1 GHz."""
    lines = [*header(corner),
             "vvdd vdd 0 {vdd}",
             "xcell 0 0 0 vdd qn vdd 0 ELFF_NAND2",
             "iprobe 0 xcell.x2 dc 0 ac 1",
             ".control", "ac lin 1 1e9 1e9", "print abs(v(xcell.x2))", ".endc", ".end"]
    text = ngspice(folder, lines)
    match = re.search(r"abs\(v\(xcell\.x2\)\)\s*=\s*(\S+)", text)
    if not match:
        raise BenchError("the capacitance run printed no reactance")
    return 1 / (2 * math.pi * 1e9 * float(match.group(1)))


# ------------------------------------------------------------------------------
# Nominal runs of every bench on the extracted cells
# ------------------------------------------------------------------------------

# bench -> cell it instantiates
CELL_OF = {"elff_nand2": "ELFF_NAND2", "elff_nand2_window": "ELFF_NAND2",
           "elff_mux2": "ELFF_MUX2", "elff_mux2_window": "ELFF_MUX2", "elff_mux2_chain": "ELFF_MUX2"}


def bench_lines(bench, corner):
    """The kit's models, the corner and the extracted cell, then the bench's own lines."""
    c = C.corner(corner)
    netlist = (ROOT / "build" / "extracted" / f"{CELL_OF[bench]}.spice").resolve()
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    return [f"* {bench} at {corner}", *C.model_lines(c), f".temp {c.temp}", f".param vdd={c.vdd}",
            ".option seed=1", f".include {netlist}", *body]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """Log of every bench at both corners, the runs side by side."""
    folder = tmp_path_factory.mktemp("benches")
    runs = [(bench, corner) for bench in CELL_OF for corner in (TYPICAL, SLOW)]
    with ThreadPoolExecutor(max_workers=pool.workers()) as workers:
        logs = workers.map(lambda run: ngspice(folder / f"{run[0]}_{run[1]}", bench_lines(*run)), runs)
        return dict(zip(runs, logs))


@pytest.fixture(scope="module")
def slow_bench(nominal):
    text = nominal[("elff_nand2", SLOW)]
    return text, figures(text, ["balance_level", "trip_level", "min_clock_khz"])


# ------------------------------------------------------------------------------
# Hand check of the bench
# ------------------------------------------------------------------------------

def test_leakages_balance_where_the_bench_says(slow_bench, tmp_path):
    _, found = slow_bench
    upward, downward = leakages(tmp_path, C.corner(SLOW), found["balance_level"])
    assert agrees(upward, downward), f"PM1 {upward:.3e} A against stack {downward:.3e} A"


def test_balance_above_trip_is_stated_as_a_bound(slow_bench, tmp_path):
    text, found = slow_bench
    corner = C.corner(SLOW)
    capacitance = x2_capacitance(tmp_path, corner)
    assert 0.5e-15 < capacitance < 20e-15
    if found["balance_level"] > found["trip_level"]:
        assert "X2 holds indefinitely" in text
        assert "search bound and not a measured rate" in text
        assert found["min_clock_khz"] == pytest.approx(0.5)
    else:
        _, downward = leakages(tmp_path / "trip", corner, found["trip_level"])
        hand = retention_time(capacitance, corner.vdd - found["trip_level"], downward)
        bench = 1 / (2 * found["min_clock_khz"] * 1e3)
        assert max(hand / bench, bench / hand) <= 2


def test_balance_off_by_a_factor_of_two_is_caught(slow_bench, tmp_path):
    _, found = slow_bench
    corner = C.corner(SLOW)
    level = found["balance_level"]
    upward, downward = leakages(tmp_path, corner, level)
    assert not agrees(upward, 2 * downward)
    assert not agrees(2 * upward, downward)


@pytest.mark.parametrize("ratio, expected", [(1.39, True), (1.41, False)])
def test_agreement_limit(ratio, expected):
    assert agrees(ratio * 1e-12, 1e-12) is expected
    assert agrees(1e-12, ratio * 1e-12) is expected


def test_retention_time_of_a_decaying_node():
    assert retention_time(2e-15, 0.5, 1e-12) == pytest.approx(1e-3)
    assert retention_time(2e-15, 0.5, -1e-12) == math.inf


# ------------------------------------------------------------------------------
# CLK-high pulse of each bench on the extracted cell
# ------------------------------------------------------------------------------

PULSE_CASES = [("elff_nand2", "ELFF_NAND2", 0), ("elff_mux2", "ELFF_MUX2", 1)]
TITLE       = "* CLK-high pulse"


def pulse_section(bench):
    """The bench's ramp parameters and its CLK-high pulse section."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    start = lines.index(TITLE) + 2
    end = next(k for k in range(start, len(lines)) if lines[k].startswith("* ----"))
    parameters = [line for line in lines if line.startswith((".param slew", ".param ramp"))]
    return parameters + lines[start:end]


def liberty_width(cell, corner="slow_1p08V_125C"):
    """The CLK-high min_pulse_width at the CLK max_transition in the committed Liberty."""
    text = (ROOT / "lib" / f"muster_{corner}.lib").read_text()
    block = text.split(f"cell ({cell})")[1].split("timing_type : min_pulse_width;")[1]
    match = re.search(r'rise_constraint \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*values \("([^"]+)"\);', block)
    slews = [float(v) for v in match.group(1).split(",")]
    widths = [float(v) for v in match.group(2).split(",")]
    return widths[slews.index(C.CLOCK_MAX)]


@pytest.mark.parametrize("bench, cell, stored_one_high", PULSE_CASES)
def test_bench_pulse_is_the_liberty_width(bench, cell, stored_one_high):
    line = next(line for line in pulse_section(bench) if line.startswith(".param clk_high_pulse"))
    assert float(line.split("=")[1].strip().rstrip("n")) == pytest.approx(liberty_width(cell), abs=1e-6)


@pytest.mark.parametrize("corner", [SLOW, "typ_1p20V_25C"])
@pytest.mark.parametrize("bench, cell, stored_one_high", PULSE_CASES)
def test_liberty_pulse_captures_a_zero_after_a_one(bench, cell, stored_one_high, corner, tmp_path):
    c = C.corner(corner)
    netlist = (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()
    lines = [f"* {cell} CLK-high pulse, {corner}", *C.model_lines(c), f".include {netlist}",
             f".temp {c.temp}", f".param vdd={c.vdd}", "vvdd vdd 0 {vdd}", *pulse_section(bench),
             ".control", "tran 2p 10n", "meas tran one find v(qp) at=4.5n", "meas tran zero find v(qp) at=9n",
             ".endc", ".end"]
    found = figures(ngspice(tmp_path, lines), ["one", "zero"])
    high = {"one": found["one"], "zero": found["zero"]}["one" if stored_one_high else "zero"]
    low = {"one": found["one"], "zero": found["zero"]}["zero" if stored_one_high else "one"]
    assert high > 0.9 * c.vdd and low < 0.1 * c.vdd, found


# ------------------------------------------------------------------------------
# Short benches against the full benches
# ------------------------------------------------------------------------------

# short bench, full bench, figure, tolerance: relative, or absolute in the figure's unit
SHORT = [("elff_nand2_window", "elff_nand2", "window_margin",        ("relative", 0.01)),
         ("elff_mux2_window",  "elff_mux2",  "window_margin",        ("relative", 0.01)),
         ("elff_mux2_chain",   "elff_mux2",  "chain_hold_margin_ps", ("absolute", 2.0))]


def same_figure(short, full, tolerance):
    kind, amount = tolerance
    if kind == "relative":
        if full == 0:
            raise BenchError("a relative tolerance of a zero figure")
        return abs(short - full) <= amount * abs(full)
    if kind == "absolute":
        return abs(short - full) <= amount
    raise BenchError(f"no tolerance kind {kind}")


def instances(bench):
    """Instance lines of a bench deck, spacing aside."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    return [" ".join(line.split()) for line in lines if line[:1].lower() == "x"]


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("short, full, name, tolerance", SHORT, ids=[row[0] for row in SHORT])
def test_short_bench_gives_the_full_bench_figure(nominal, short, full, name, tolerance, corner):
    brief = figures(nominal[(short, corner)], [name])[name]
    whole = figures(nominal[(full, corner)], [name])[name]
    assert same_figure(brief, whole, tolerance), f"{short} {brief} against {full} {whole}"


@pytest.mark.parametrize("short, full, name, tolerance", SHORT, ids=[row[0] for row in SHORT])
def test_short_bench_holds_only_cells_of_the_full_bench(short, full, name, tolerance):
    cells = instances(short)
    assert cells and set(cells) <= set(instances(full))


@pytest.mark.parametrize("short, full, tolerance, same", [
    (1.5149, 1.5,  ("relative", 0.01), True),
    (1.5151, 1.5,  ("relative", 0.01), False),
    (1.4851, 1.5,  ("relative", 0.01), True),
    (1.4849, 1.5,  ("relative", 0.01), False),
    (76.9,   75.0, ("absolute", 2.0),  True),
    (77.1,   75.0, ("absolute", 2.0),  False),
    (73.1,   75.0, ("absolute", 2.0),  True),
    (72.9,   75.0, ("absolute", 2.0),  False),
])
def test_figure_tolerance_limits(short, full, tolerance, same):
    assert same_figure(short, full, tolerance) is same


def test_relative_tolerance_of_a_zero_figure_fails():
    with pytest.raises(BenchError, match="zero figure"):
        same_figure(0.1, 0.0, ("relative", 0.01))


def test_unknown_tolerance_fails():
    with pytest.raises(BenchError, match="no tolerance kind"):
        same_figure(1.0, 1.0, ("ratio", 0.01))


# ------------------------------------------------------------------------------
# Environment of a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", [None, "nokit"])
def test_bench_runs_whatever_kit_the_shell_names(kit, tmp_path, monkeypatch):
    # The kit's .spiceinit loads the PSP models from $PDK_ROOT/$PDK.
    if kit is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", kit)
    upward, downward = leakages(tmp_path, C.corner(SLOW), 0.6)
    assert upward > 0 and downward > 0


# ------------------------------------------------------------------------------
# Failing inputs
# ------------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no trip_level"):
        figures("balance_level = 1.06\nmin_clock_khz = 0.5\n", ["balance_level", "trip_level"])


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        figures("balance_level = 1.0x6\ntrip_level = 0.29\n", ["balance_level", "trip_level"])


def test_zero_leakage_fails():
    with pytest.raises(BenchError, match="not positive"):
        agrees(0.0, 1e-12)


def test_failed_run_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        ngspice(tmp_path, ["* broken", "xnone a b nosuchcell", ".end"])
