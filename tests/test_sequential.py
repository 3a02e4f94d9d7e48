# ==============================================================================
# test_sequential.py  Characterisation of the clocked cells
# ==============================================================================

import dataclasses
import json
import re
import subprocess
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import engine, flop, measure, pool, sequential
from muster.char.pool import CharError, Job
from muster.circuits import library
from muster.views import liberty, verilog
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
                       low, high, high)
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


def test_search_result_lies_on_its_grid(tmp_path):
    value = toy_search(tmp_path, 0.3e-9, 0.5e-9)
    step = 0.2 / 2 ** flop.STEPS
    assert measure.on_grid(value, 0.3, step) == pytest.approx(value, abs=step / 1000)


def test_grid_step_is_a_sixty_fourth_of_the_range():
    trial = flop.Trial("toy", {}, 0.0, 1e-9, "high", -0.6e-9, 0.2e-9, 0.2e-9)
    origin, step = flop.grid(trial)
    assert origin == pytest.approx(-0.6)
    assert step == pytest.approx(0.8 / 64)


# ------------------------------------------------------------------------------
# Sweeps over the data slew on the same cell
# ------------------------------------------------------------------------------

def toy_sweep(tmp_path, boundaries):
    """Results (ns) of one sweep whose point k has its boundary at boundaries[k] (ns)."""
    netlist = tmp_path / "TOY.spice"
    netlist.write_text(TOY)
    at = 2e-9
    slews = C.CONSTRAINT_DATA_SLEWS[:len(boundaries)]
    trials = [flop.Trial("toy", {"D": flop.waveform(0, [(f"{at:.6e} + sep", 1e-12, 1)])}, at,
                         at + flop.SETTLE + boundary * 1e-9, "high", 0.0, 0.8e-9, 0.8e-9, step=30e-12)
              for boundary in boundaries]
    text, keys, count = flop.sweep_deck("TOY", ["D", "Q", "VDD", "VSS"], netlist, C.corner(TYPICAL), "Q", trials,
                                        slews)
    row, = run_job("toy", text, keys, count, tmp_path / "run")
    return [measure.on_grid(measure.bisection(flop.sweep_point(row, k), f"point {k}"), 0.0, flop.FINE * 1e9)
            for k in range(len(boundaries))], row


@pytest.mark.parametrize("boundaries, shifts", [
    (tuple(0.4 + 0.2 * (slew - 0.0186) for slew in C.CONSTRAINT_DATA_SLEWS[:4]), 0),   # on the predicted line
    ((0.4, 0.4, 0.4, 1.2),   8),        # a kink the bracket moves up to
    ((0.4, 0.4, 0.4, 0.1),   3),        # and down to
    ((0.4, 0.4, 0.4, 2.0),   16),       # the farthest move allowed
])
def test_sweep_finds_each_boundary(tmp_path, boundaries, shifts):
    values, row = toy_sweep(tmp_path, boundaries)
    for value, boundary in zip(values, boundaries):
        assert boundary <= value <= boundary + flop.bracket(boundary)
    assert row[f"shifts{len(boundaries) - 1}"] == shifts


def test_sweep_past_its_farthest_move_fails(tmp_path):
    with pytest.raises(ValueError, match="point 3: fails even at 2.05 ns"):
        toy_sweep(tmp_path, (0.4, 0.4, 0.4, 2.1))


def test_sweep_bisection_ends_at_its_resolution(tmp_path):
    # 1% of 1.6 ns is 16 ps, so the bracket ends at 12.5 ps, where 0.8 ns needs 6.25 ps
    values, row = toy_sweep(tmp_path, (0.4, 0.6, 0.8, 1.6))
    assert (row["highcount3"] - row["lowcount3"]) * flop.FINE * 1e9 == pytest.approx(0.0125)
    assert (row["highcount2"] - row["lowcount2"]) * flop.FINE * 1e9 == pytest.approx(0.00625)
    assert (row["highcount0"] - row["lowcount0"]) * flop.FINE * 1e9 == pytest.approx(0.0031250)


@pytest.mark.parametrize("time, expected", [
    (2e-9,                         (2e-9, 0)),
    ("2.000000e-09 - sep",          (2e-9, -1)),
    ("2.000000e-09 + sep + 1e-11",  (2.01e-9, 1)),
])
def test_pwl_time_split_into_constant_and_sep(time, expected):
    constant, coefficient = flop.affine(time)
    assert constant == pytest.approx(expected[0]) and coefficient == expected[1]


@pytest.mark.parametrize("time", ["2e-9 + 2 * sep", "2e-9 + sep * sep * 1e9", "2e-9 - sep / 2"])
def test_pwl_time_not_plus_or_minus_sep_fails(time):
    with pytest.raises(ValueError, match="is not a time plus or minus sep"):
        flop.affine(time)


def sweep_trials(kind):
    return [flop.data_trial(kind, NAND2, "A", {"B": 1}, "rise", slew, 0.0186) for slew in C.CONSTRAINT_DATA_SLEWS]


def test_sweep_times_are_parameters():
    lines, values = flop.sweep_sources(sweep_trials("hold"), 1.2)
    source, = [line for line in lines if line.startswith("va ")]
    assert "{t_a_3 + sep}" in source and "{t_a_1}" in source
    slowest = C.full_ramp(C.CONSTRAINT_DATA_SLEWS[-1]) * 1e-9
    assert values[-1]["t_a_2"] - values[-1]["t_a_1"] == pytest.approx(slowest)


def test_sweep_of_unlike_trials_fails():
    trials = sweep_trials("setup")
    trials[2] = flop.data_trial("setup", NAND2, "A", {"B": 1}, "fall", C.CONSTRAINT_DATA_SLEWS[2], 0.0186)
    with pytest.raises(ValueError, match="the level of A point 0 differs between slews"):
        flop.sweep_sources(trials, 1.2)


@pytest.mark.parametrize("slews, message", [
    (C.CONSTRAINT_DATA_SLEWS[::-1],  "trials for the rising slews"),
    (C.CONSTRAINT_DATA_SLEWS[:-1],   "trials for the rising slews"),
])
def test_sweep_over_wrong_slews_fails(slews, message):
    with pytest.raises(ValueError, match=message):
        flop.sweep_deck(CELL, ["A"], "x.spice", C.corner(TYPICAL), "QN", sweep_trials("setup"), slews)


def test_first_bracket_off_the_grid_fails():
    trials = [dataclasses.replace(trial, low=trial.low + 1e-12) for trial in sweep_trials("setup")]
    with pytest.raises(ValueError, match="is no whole first bracket"):
        flop.sweep_deck(CELL, ["A"], "x.spice", C.corner(TYPICAL), "QN", trials, C.CONSTRAINT_DATA_SLEWS)


@pytest.mark.parametrize("value, bracket", [(0.0, 0.0015625 * 1.5), (-0.1, 0.0015625 * 1.5),
                                            (1.0, 0.01 + 0.00078125), (-1.0, 0.01 + 0.00078125)])
def test_final_bracket_of_a_figure(value, bracket):
    assert flop.bracket(value) == pytest.approx(bracket)


@pytest.mark.parametrize("value, expected", [
    (1.29247e-17,    0.0),        # float noise at zero
    (-1.29247e-17,   0.0),        # and below it, never -0.0
    (-0.13750000002, -0.1375),
    (0.2125,         0.2125),
])
def test_grid_clears_float_noise(value, expected):
    result = measure.on_grid(value, -0.6, 0.0125)
    assert result == expected and str(result) == str(expected)


@pytest.mark.parametrize("offset, fits", [(0.0000124, True), (0.0000126, False),
                                          (-0.0000124, True), (-0.0000126, False)])
def test_value_off_the_grid_fails(offset, fits):
    # The grid allows a thousandth of its 12.5 ps step, 12.5 fs.
    if fits:
        assert measure.on_grid(0.2125 + offset, -0.6, 0.0125) == 0.2125
    else:
        with pytest.raises(ValueError, match="not on the search grid"):
            measure.on_grid(0.2125 + offset, -0.6, 0.0125)


@pytest.mark.parametrize("step", [0.0, -0.0125])
def test_grid_without_a_step_fails(step):
    with pytest.raises(ValueError, match="is not positive"):
        measure.on_grid(0.2125, -0.6, step)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worse_data_edge_stands(order):
    found = {"rise": [[0.10, -0.20], [0.30, 0.05]], "fall": [[0.20, -0.30], [0.25, 0.15]]}
    tables = {edge: found[edge] for edge in order}
    assert measure.worse_edge(tables) == [[0.20, -0.20], [0.30, 0.15]]


# ------------------------------------------------------------------------------
# Stimulus from the register function and the output polarity
# ------------------------------------------------------------------------------

MUX2 = flop.Flop.of(library.get("ELFF_MUX2"))
NAND2 = flop.Flop.of(library.get(CELL))


def test_polarity_from_the_function():
    assert (MUX2.output, MUX2.inverted, MUX2.data) == ("Q", False, ("D0", "D1", "S"))
    assert (NAND2.output, NAND2.inverted, NAND2.data) == ("QN", True, ("A", "B"))


def test_mux2_side_states():
    # D0 decides with S low, D1 with S high, whatever the other data pin; S
    # decides only when D0 and D1 differ, and its sense follows D1.
    assert MUX2.sides("D0") == [({"D1": 0, "S": 0}, "positive_unate"), ({"D1": 1, "S": 0}, "positive_unate")]
    assert MUX2.sides("D1") == [({"D0": 0, "S": 1}, "positive_unate"), ({"D0": 1, "S": 1}, "positive_unate")]
    assert MUX2.sides("S") == [({"D0": 0, "D1": 1}, "positive_unate"), ({"D0": 1, "D1": 0}, "negative_unate")]
    assert NAND2.sides("A") == [({"B": 1}, "positive_unate")]


# Q follows the captured level, QN its inverse. With D0 = 1 and D1 = 0 a
# rising S selects the 0, so Q falls on the setup trial; the hold trial
# captures the level before the edge.
EXPECTED = [
    (MUX2,  "D0", {"D1": 0, "S": 0}, "setup", "rise", "rise"),
    (MUX2,  "D0", {"D1": 1, "S": 0}, "setup", "fall", "fall"),
    (MUX2,  "D0", {"D1": 1, "S": 0}, "hold",  "rise", "fall"),
    (MUX2,  "D0", {"D1": 0, "S": 0}, "hold",  "fall", "rise"),
    (MUX2,  "D1", {"D0": 0, "S": 1}, "setup", "rise", "rise"),
    (MUX2,  "D1", {"D0": 1, "S": 1}, "setup", "fall", "fall"),
    (MUX2,  "D1", {"D0": 1, "S": 1}, "hold",  "rise", "fall"),
    (MUX2,  "D1", {"D0": 0, "S": 1}, "hold",  "fall", "rise"),
    (MUX2,  "S",  {"D0": 0, "D1": 1}, "setup", "rise", "rise"),
    (MUX2,  "S",  {"D0": 0, "D1": 1}, "setup", "fall", "fall"),
    (MUX2,  "S",  {"D0": 1, "D1": 0}, "setup", "rise", "fall"),
    (MUX2,  "S",  {"D0": 1, "D1": 0}, "setup", "fall", "rise"),
    (MUX2,  "S",  {"D0": 0, "D1": 1}, "hold",  "rise", "fall"),
    (MUX2,  "S",  {"D0": 0, "D1": 1}, "hold",  "fall", "rise"),
    (MUX2,  "S",  {"D0": 1, "D1": 0}, "hold",  "rise", "rise"),
    (MUX2,  "S",  {"D0": 1, "D1": 0}, "hold",  "fall", "fall"),
    (NAND2, "A",  {"B": 1},           "setup", "rise", "fall"),
    (NAND2, "B",  {"A": 1},           "hold",  "rise", "rise"),
]


@pytest.mark.parametrize("ff, pin, side, kind, direction, output", EXPECTED)
def test_expected_output_per_pin_and_edge(ff, pin, side, kind, direction, output):
    trial = flop.data_trial(kind, ff, pin, side, direction, C.CONSTRAINT_DATA_SLEWS[0], C.CONSTRAINT_CLOCK_SLEWS[0])
    assert trial.expect == output
    assert trial.fixed == {**side, "RN": 1}
    first_level = trial.sources[pin][0][1]
    assert first_level == (0 if (kind == "setup") == (direction == "rise") else 1)


def test_select_pin_constrained_at_both_levels(tmp_path):
    topology = library.get("ELFF_MUX2")
    jobs, _ = sequential.plan("ELFF_MUX2", topology, C.corner(TYPICAL), [port.name for port in topology.ports],
                              EXTRACTED / "ELFF_MUX2.spice", tmp_path)
    names = {job.folder.name for job in jobs}
    for number in (0, 1):
        for kind in ("setup", "hold"):
            for direction in ("rise", "fall"):
                assert f"{kind}_S_side{number}_{direction}_clock1" in names
    # three pins in two side states, two kinds, two edges and two CLK slews, each a sweep over the data slew
    assert len([name for name in names if name.startswith(("setup_", "hold_"))]) == 3 * 2 * 2 * 2 * 2


def test_clock_arc_captures_0_1_0_1_0():
    # 0, 1, 0 through D0 with S low, then 1, 0 through D1 with S high
    states = MUX2.capture_states()
    assert [MUX2.stored(state) for state in states] == [0, 1, 0, 1, 0]
    assert [state["S"] for state in states] == [0, 0, 0, 1, 1]
    assert flop.output_edges(MUX2) == [(1, "rise"), (2, "fall"), (3, "rise"), (4, "fall")]
    assert [(state["A"], state["B"]) for state in NAND2.capture_states()] == [(0, 1), (1, 1), (0, 1), (1, 1), (1, 0)]
    assert flop.output_edges(NAND2) == [(1, "fall"), (2, "rise"), (3, "fall"), (4, "rise")]


def test_clear_arc_of_q_and_qn():
    assert sequential.clear_arc(MUX2) == ("clear", "positive_unate")
    assert sequential.clear_arc(NAND2) == ("preset", "negative_unate")
    assert (MUX2.edge(0), NAND2.edge(0)) == ("fall", "rise")


@pytest.mark.parametrize("ff, recovery, removal, clear_low", [(MUX2, "rise", "low", "fall"),
                                                              (NAND2, "fall", "high", "rise")])
def test_clear_trials_of_q_and_qn(ff, recovery, removal, clear_low):
    slew = C.CONSTRAINT_DATA_SLEWS[0]
    assert flop.clear_trial("recovery", ff, slew, slew).expect == recovery
    assert flop.clear_trial("removal", ff, slew, slew).expect == removal
    assert flop.pulse_trial("clear_low", ff, 1, slew).expect == clear_low
    assert ff.stored(flop.clear_trial("recovery", ff, slew, slew).fixed) == 1


def test_pulse_trials_store_either_level():
    for stored, output in ((0, "fall"), (1, "rise")):
        trial = flop.pulse_trial("clock_high", MUX2, stored, C.PULSE_SLEWS["clock"][-1])
        assert trial.expect == output and trial.fixed == {"D1": 0, "S": 0, "RN": 1}
        assert trial.sources["D0"][-1][1] == stored


def drawn(points, sep):
    """(time ns, share of VDD) of pwl points at one separation (ns)."""
    names = {"sep": sep * 1e-9, "min": min, "max": max}
    value = lambda item: eval(item, {}, names) if isinstance(item, str) else item
    return [(value(time) * 1e9, value(level)) for time, level in points]


def crossing(points, level, rising):
    """First time at which straight segments through the points pass level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


@pytest.mark.parametrize("sep", [0.2, 0.583, 0.584, 1.5])
def test_pulse_crosses_half_at_begin_and_sep(sep):
    # A 0.35 ns slew ramps over 0.583 ns, so 0.2 ns gives a triangle.
    ramp = C.full_ramp(0.35)
    points = drawn([(0.0, 0)] + flop.pulse(0, "10e-9", ramp * 1e-9), sep)
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert crossing(points, 0.5, True) == pytest.approx(10.0)
    assert crossing(points, 0.5, False) == pytest.approx(10.0 + sep)
    assert max(v for _, v in points) == pytest.approx(min(1.0, 0.5 + sep / (2 * ramp)))


def test_low_pulse_mirrors_the_high_pulse():
    points = drawn([(0.0, 1)] + flop.pulse(1, "10e-9", 0.5e-9), 0.2)
    assert crossing(points, 0.5, False) == pytest.approx(10.0)
    assert crossing(points, 0.5, True) == pytest.approx(10.2)
    assert min(v for _, v in points) == pytest.approx(0.3)


@pytest.mark.parametrize("kind, slews", [("clock_high", "clock"), ("clock_low", "clock"), ("clear_low", "clear")])
def test_pulse_search_reaches_a_ramp_past_its_range(kind, slews):
    slew = C.PULSE_SLEWS[slews][-1]
    trial = flop.pulse_trial(kind, MUX2, 1, slew)
    assert trial.low == pytest.approx(flop.RANGES[kind][0])
    assert trial.high == pytest.approx(flop.RANGES[kind][1] + C.full_ramp(slew) * 1e-9)
    assert trial.far == trial.high and trial.stop > trial.at + trial.high


def ramp_of(points, sep, rising):
    """Start and end (ns) of the last edge of a drawn source."""
    points = drawn(points, sep)
    moves = [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v1 > v0) == rising and v1 != v0]
    return moves[-1]


def reference_trials():
    for data_slew in (C.CONSTRAINT_DATA_SLEWS[0], C.SLEW_MAX):
        for clock_slew in (C.CONSTRAINT_CLOCK_SLEWS[0], C.CLOCK_MAX):
            for kind in ("setup", "hold"):
                for direction in ("rise", "fall"):
                    yield flop.data_trial(kind, NAND2, "A", {"B": 1}, direction, data_slew, clock_slew), \
                          "A", direction == "rise", clock_slew
            for kind in ("recovery", "removal"):
                yield flop.clear_trial(kind, NAND2, data_slew, clock_slew), "RN", True, clock_slew


# A CLK ramp of 0.0186 ns spans 0.031 ns, and one of 0.35 ns 0.5833 ns.
@pytest.mark.parametrize("trial, pin, rising, clock_slew", list(reference_trials()),
                         ids=lambda item: item.kind.replace(" ", "_") if isinstance(item, flop.Trial) else None)
def test_reference_edge_clear_of_the_clock_ramps(trial, pin, rising, clock_slew):
    start, end = ramp_of(trial.sources[pin], trial.far * 1e9, rising)
    clock = drawn(trial.sources["CLK"], 0.0)
    half = C.full_ramp(clock_slew) / 2
    second = trial.at * 1e9
    fall = crossing(clock, 0.5, False)
    base = flop.TRIAL_BASE * 1e9
    if trial.kind.split()[0] in ("setup", "recovery"):
        assert start - (fall + half) == pytest.approx(base / 2, abs=1e-6)
        assert (second - half) - end == pytest.approx(base / 2, abs=1e-6)
    else:
        assert start - (second + half) == pytest.approx(base, abs=1e-6)
        assert end < trial.stop * 1e9


def test_reference_of_a_pulse_refused():
    with pytest.raises(ValueError, match="clock_high has no reference trial"):
        flop.reference_separation("clock_high", 0.031e-9, 0.031e-9)


# ------------------------------------------------------------------------------
# Assembly and views of a Q output
# ------------------------------------------------------------------------------

def uniform_results(cell, tmp_path):
    """Jobs, readers and rows of uniform values for one cell, with no simulation."""
    topology = library.get(cell)
    jobs, readers = sequential.plan(cell, topology, C.corner(TYPICAL), [port.name for port in topology.ports],
                                    EXTRACTED / f"{cell}.spice", tmp_path)
    results = []
    for job, reader in zip(jobs, readers):
        rows = [{key: 1e-10 for key in job.keys} for _ in range(job.count)]
        # an arc run per load names its one load in its sweep
        sweep = re.search(r"^foreach load (.*)$", job.deck, re.M)
        loads = [float(v) for v in sweep.group(1).split()] if sweep else [l * 1e-12 for l in C.LOADS]
        for row, load in zip(rows, loads):
            row["load"] = load
            if "passhigh" in row:
                # the grid point of the search nearest 0.1 ns
                origin, step = flop.grid(reader[3])
                row.update(broken=0.0, passhigh=1.0, passlow=0.0,
                           high=(origin + round((0.1 - origin) / step) * step) * 1e-9)
            for k in range(len(C.CONSTRAINT_DATA_SLEWS)):
                if f"highcount{k}" in row:
                    # every point of a sweep at the grid count nearest 0.1 ns
                    count = round(0.1e-9 / flop.FINE)
                    row.update({"broken": 0.0, f"passhigh{k}": 1.0, f"passlow{k}": 0.0, f"shifts{k}": 0.0,
                                f"highcount{k}": float(count), f"lowcount{k}": float(count - 1)})
        if reader[0] == "power":
            steady_levels(rows[0], reader[3], flop.Flop.of(topology))
        results.append(rows)
    return jobs, readers, results


def steady_levels(row, events, ff):
    """Output levels of a power run: held in every phase but a CLK rise that stores a new value."""
    vdd = C.corner(TYPICAL).vdd
    for k, event in enumerate(events):
        if event.tag is None:
            continue
        if event.tag[0].startswith("clock"):
            case = event.tag[1]
            level = vdd * ff.level(case["stored"])
            changes = event.tag[0] == "clock_rise" and case.get(ff.reset) == 1 and ff.stored(case) != case["stored"]
            row.update({f"va{k}": level, f"vb{k}": vdd - level if changes else level, f"vop{k}": level})
        else:
            row.update({f"va{k}": 0.0, f"vb{k}": 0.0})


def assembled(cell, tmp_path):
    """The record that assembly makes from uniform rows."""
    topology = library.get(cell)
    c = C.corner(TYPICAL)
    _, readers, results = uniform_results(cell, tmp_path)
    record = {"cell": cell, "corner": TYPICAL, "process": c.process, "vdd": c.vdd, "temp": c.temp,
              "sites": 1, "area_um2": 1.0, "role": topology.role, "function": dict(topology.function),
              "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in topology.ports],
              "slews_ns": list(C.SLEWS), "loads_pf": list(C.LOADS), "arcs": [], "pins": {}, "leakage": [],
              "register": {"next_state": topology.register.next_state,
                           "clocked_on": topology.register.clocked_on, "clear": topology.register.clear}}
    return sequential.assemble(record, topology, c, readers, results)


def test_q_output_gets_a_clear_arc(tmp_path):
    record = assembled("ELFF_MUX2", tmp_path)
    arc, = [arc for arc in record["arcs"] if arc["related_pin"] == "RN"]
    assert (arc["timing_type"], arc["sense"]) == ("clear", "positive_unate")
    assert "cell_fall" in arc and "cell_rise" not in arc
    select = [entry for entry in record["constraints"] if entry["pin"] == "S"]
    assert sorted(entry["timing_type"] for entry in select) == ["hold_rising", "setup_rising"]
    assert all(entry["side_states"] == 2 and set(entry["edges"]) == {"rise", "fall"} for entry in select)

    text = "\n".join(liberty.cell(record))
    assert 'ff (IQ, IQN) {' in text and 'clear : "!RN";' in text and 'function : "IQ";' in text
    assert "timing_type : clear;" in text and "timing_type : preset;" not in text
    assert "fall_power (energy_5x5)" in text


def test_verilog_of_a_q_output(tmp_path):
    path = tmp_path / "muster_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text("muster_typ_1p20V_25C", [assembled("ELFF_MUX2", tmp_path)]))
    text = verilog.write(library.get("ELFF_MUX2"), path)
    assert "assign Q = IQ;" in text and "else IQ <= (S&D1)|(!S&D0);" in text
    assert "(RN => Q) = (0.1000, 0.1000);" in text and "(CLK => Q) = (0.1000, 0.1000);" in text
    for check in ("$setup(S, posedge CLK", "$hold(posedge CLK, S", "$setup(D0, posedge CLK", "$hold(posedge CLK, D1",
                  "$recovery(posedge RN", "$removal(posedge RN", "$width(posedge CLK", "$width(negedge RN"):
        assert check in text, check


def test_clear_arc_against_the_polarity_refused(tmp_path):
    record = assembled("ELFF_MUX2", tmp_path)
    arc, = [arc for arc in record["arcs"] if arc["related_pin"] == "RN"]
    arc.update(timing_type="preset", sense="negative_unate", cell_rise=arc.pop("cell_fall"),
               rise_transition=arc.pop("fall_transition"), rise_power=arc.pop("fall_power"))
    path = tmp_path / "ELFF_MUX2.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match="Q = IQ needs one clear arc from RN, not preset"):
        liberty.load(path)


def test_power_groups_of_every_input(tmp_path):
    record = assembled("ELFF_MUX2", tmp_path)
    text = "\n".join(liberty.cell(record))
    clock = text.split("pin (CLK) {")[1].split("    pin (")[0]
    # two stored values in eight data states, and one group with RN low
    assert clock.count("internal_power ()") == 17
    assert 'when : "D0 & D1 & S & RN & Q";' in clock and 'when : "!D0 & !D1 & !S & !RN & !Q";' in clock
    for pin in ("D0", "D1", "S", "RN"):
        group = text.split(f"pin ({pin}) {{")[1].split("    pin (")[0]
        assert group.count("internal_power ()") == 2 and "rise_power (passive_input)" in group
    clocked = [entry for entry in record["leakage"] if entry["when"].get("RN") == 1]
    assert len(clocked) == 2 * 2 * 8 and {entry["when"]["CLK"] for entry in clocked} == {0, 1}


def test_phase_energy_by_hand():
    # 1.2 V x 10 fC = 12 fJ, less 1.2 V x 2 nA x 2 ns = 0.0048 fJ of leakage
    assert measure.phase_energy(-10e-15, -1e-9, -3e-9, 2e-9, C.corner(TYPICAL)) == pytest.approx(0.0119952)


def power_case(jobs, readers, results, edge, stored):
    """Row and event number of one measured CLK edge in the sharpest CLK power run."""
    position = next(k for k, job in enumerate(jobs) if job.folder.name == "clock_power_slew0")
    events = readers[position][3]
    k = next(k for k, event in enumerate(events) if event.tag and event.tag[0] == f"clock_{edge}"
             and event.tag[1]["stored"] == stored and event.tag[1].get("RN") == 1)
    return results[position][0], k


def test_clock_fall_that_moves_the_output_fails(tmp_path):
    jobs, readers, results = uniform_results("ELFF_MUX2", tmp_path)
    row, k = power_case(jobs, readers, results, "fall", 1)
    row[f"vb{k}"] = 0.0
    with pytest.raises(CharError, match="clock_fall .* moved the output"):
        sequential.assemble({"pins": {}, "leakage": [], "arcs": [], "cell": "ELFF_MUX2"},
                            library.get("ELFF_MUX2"), C.corner(TYPICAL), readers, results)


def test_state_lost_at_the_operating_point_fails(tmp_path):
    jobs, readers, results = uniform_results("ELFF_MUX2", tmp_path)
    row, k = power_case(jobs, readers, results, "rise", 0)
    row[f"vop{k}"] = C.corner(TYPICAL).vdd
    with pytest.raises(CharError, match="lost its stored value"):
        sequential.assemble({"pins": {}, "leakage": [], "arcs": [], "cell": "ELFF_MUX2"},
                            library.get("ELFF_MUX2"), C.corner(TYPICAL), readers, results)


@pytest.mark.parametrize("damage, message", [
    (lambda r: r["clock_power"]["groups"].pop(), "CLK power groups, not 17"),
    (lambda r: r["input_power"]["groups"].pop(), "no power group of RN with CLK at 1"),
    (lambda r: r["input_power"]["groups"][0]["rise_pj"].pop(), "is not 3 numbers"),
    (lambda r: r["pulse_widths"]["clock_high"]["widths_ns"].pop(), "no clock_high pulse width"),
    (lambda r: r.update(leakage=[e for e in r["leakage"] if e["when"].get("CLK") != 1]), "both CLK levels"),
])
def test_incomplete_power_view_refused(tmp_path, damage, message):
    record = assembled("ELFF_MUX2", tmp_path)
    damage(record)
    path = tmp_path / "ELFF_MUX2.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match=message):
        liberty.load(path)


@pytest.mark.parametrize("key, change, message", [
    ("constraint_data_slews_ns",  lambda axis: axis[:-1],     "data slew index ends at 1.0, short of the max_trans"),
    ("constraint_clock_slews_ns", lambda axis: axis[:-1],     "CLK slew index ends at 0.0186, short of the max_tra"),
    ("constraint_data_slews_ns",  lambda axis: axis + [2.6],  "data slew index 2.6 lies past the stated bound 2.5"),
    ("constraint_clock_slews_ns", lambda axis: axis + [0.36], "CLK slew index 0.36 lies past the stated bound 0.35"),
])
def test_constraint_axis_must_end_at_the_max_transition(tmp_path, key, change, message):
    record = assembled("ELFF_MUX2", tmp_path)
    record[key] = change(record[key])
    path = tmp_path / "ELFF_MUX2.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match=message):
        liberty.load(path)


def test_constraint_table_of_the_wrong_size_refused(tmp_path):
    record = assembled("ELFF_MUX2", tmp_path)
    record["constraints"][0]["edges"]["rise"].pop()
    path = tmp_path / "ELFF_MUX2.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match="rise is not a 5 x 2 table"):
        liberty.load(path)


def test_clock_tables_need_both_output_edges():
    row = {"load": C.LOADS[0] * 1e-12, "span": 1e-9, **{f"{name}{k}": 1e-10 for name in "dsqi" for k in (1, 2)}}
    with pytest.raises(ValueError, match="nothing to choose from"):
        measure.clock_tables([[row]], C.corner(TYPICAL), [(1, "rise"), (2, "rise")])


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


def test_missing_mux2_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="ELFF_MUX2: extracted netlist .* is missing"):
        engine.characterise(["ELFF_MUX2"], [TYPICAL], tmp_path / "none", tmp_path / "char")


def test_failed_constraint_search_fails(tmp_path):
    jobs, readers, results = uniform_results("ELFF_MUX2", tmp_path)
    position = next(k for k, job in enumerate(jobs) if job.folder.name == "setup_S_side1_fall_clock1")
    results[position][0]["passhigh2"] = 0.0
    record = {"pins": {}, "leakage": [], "arcs": []}
    with pytest.raises(CharError, match="setup_S_side1_fall_clock1 point 2: fails even at 0.1 ns"):
        sequential.assemble(record, library.get("ELFF_MUX2"), C.corner(TYPICAL), readers, results)


def test_record_without_constraints_refused(tmp_path):
    topology = library.get(CELL)
    record = {"cell": CELL, "corner": TYPICAL, "vdd": 1.2, "temp": 25, "area_um2": 1.0, "role": "sequential",
              "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in topology.ports],
              "function": dict(topology.function), "slews_ns": list(C.SLEWS), "loads_pf": list(C.LOADS),
              "arcs": [], "pins": {}, "leakage": [],
              "register": {"next_state": "A&B", "clocked_on": "CLK", "clear": "!RN"}}
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match="has no constraint_data_slews_ns"):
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
                            env=C.kit_environment())
    for line in result.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] == "tphl" and parts[1] == "=":
            return float(parts[2]) * 1e9
    return None


def test_setup_against_a_plain_deck(tmp_path):
    c = C.corner(TYPICAL)
    topology = library.get(CELL)
    ports = engine.netlist_ports(EXTRACTED / f"{CELL}.spice", CELL)
    ff = flop.Flop.of(topology)
    trial = flop.data_trial("setup", ff, "A", {"B": 1}, "rise", C.SLEWS[0], C.SLEWS[0])
    trial = dataclasses.replace(trial, step=flop.DEFAULT.trial_step)
    text, keys, count = flop.sweep_deck(CELL, ports, (EXTRACTED / f"{CELL}.spice").resolve(), c, "QN", [trial],
                                        [C.SLEWS[0]])
    sweep, = run_job("setup", text, keys, count, tmp_path / "engine")
    row = flop.sweep_point(sweep, 0)
    setup = measure.bisection(row, "setup")
    resolution = flop.bracket(setup)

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
    text, keys, count = flop.clock_arc_deck(CELL, ports, (EXTRACTED / f"{CELL}.spice").resolve(), c,
                                            flop.Flop.of(topology), C.SLEWS[0], [0.01])
    row, = run_job("clock", text, keys, count, tmp_path / "engine")
    fall = plain_delay(tmp_path, "fall", 2.0)
    assert row["d1"] * 1e9 == pytest.approx(fall, rel=0.05)
    assert row["d2"] > 1.3 * row["d1"]
