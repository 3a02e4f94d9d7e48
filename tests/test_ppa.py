# ==============================================================================
# test_ppa.py  Delay and power report against the kit pairs
# ==============================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import engine, flop, measure, pool
from muster.char.pool import Job
from muster.circuits import library
from muster.reports import energy as E
from muster.reports import ppa as P

ROOT      = Path(__file__).parents[1]
BUILD     = ROOT / "build"
TYPICAL   = "typ_1p20V_25C"
CELL      = "ELFF_MUX2"
PAIR      = "mux2_1 + dfrbp_1"
DELAY_TOL = 0.10          # delays, data to output and hold
RATIO_TOL = 0.20          # ratio of the clock-only energies
CYCLES    = 8             # measured cycles of the clock-only ngspice runs

# search ranges (s) of the kit pair, whose setup and hold lie outside the library's
PAIR_RANGES = {"setup": (-0.2e-9, 0.6e-9), "hold": (-0.6e-9, 0.2e-9)}


def pending_misses():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len("miss:ppa:"):] for row in rows if row.startswith("miss:ppa:")}


def safe(name):
    return re.sub(r"[^A-Za-z0-9]+", "_", name)


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return P.collect([TYPICAL], BUILD / "lib", tmp_path_factory.mktemp("ppa"))


def figures(setup=None, hold=None, clock=None, leakage=(1.0,)):
    return P.Figures(clock or {"rise": 0.5, "fall": 0.3}, setup or {}, hold or {},
                     {s: 0.01 for s in P.SCENARIOS}, list(leakage))


# ------------------------------------------------------------------------------
# The worse figure, in both orders
# ------------------------------------------------------------------------------

NAND = {"A": ["fall"], "B": ["fall"]}


@pytest.mark.parametrize("late", ["A", "B"])
def test_data_to_output_takes_the_later_pin(late):
    setup = {("A", "rise"): 0.1, ("A", "fall"): 0.0, ("B", "rise"): 0.1, ("B", "fall"): 0.0}
    setup[(late, "rise")] = 0.2
    found = P.data_to_output(figures(setup), NAND)
    assert found["fall"] == (pytest.approx(0.2 + 0.3), late, "rise")
    assert found["rise"][0] == pytest.approx(0.0 + 0.5)


@pytest.mark.parametrize("late", ["rise", "fall"])
def test_data_to_output_takes_the_later_edge_of_a_select(late):
    # a select pin causes either output edge with either of its own edges
    setup = {("S", "rise"): 0.1, ("S", "fall"): 0.1}
    setup[("S", late)] = 0.25
    found = P.data_to_output(figures(setup), {"S": ["fall", "rise"]})
    assert found["rise"] == (pytest.approx(0.75), "S", late)
    assert found["fall"] == (pytest.approx(0.55), "S", late)


def test_data_to_output_adds_the_edge_that_the_data_causes():
    # A rising makes QN fall, so the fall delay is added to A's rising setup
    found = P.data_to_output(figures({("A", "rise"): -0.1, ("A", "fall"): -0.2}, clock={"rise": 0.7, "fall": 0.4}),
                             {"A": ["fall"]})
    assert found["fall"][0] == pytest.approx(0.3)
    assert found["rise"][0] == pytest.approx(0.5)


def test_data_to_output_without_an_output_edge_fails():
    with pytest.raises(P.PPAError, match="causes one of the output edges"):
        P.data_to_output(figures({("A", "rise"): 0.1}), {"A": ["fall"]})


@pytest.mark.parametrize("late", ["A", "B"])
def test_hold_takes_the_later_pin(late):
    hold = {("A", "rise"): -0.1, ("B", "rise"): -0.1, ("A", "fall"): 0.05, ("B", "fall"): 0.02}
    hold[(late, "rise")] = 0.2
    found = P.worst_hold(figures(hold=hold))
    assert found["rise"] == (pytest.approx(0.2), late)
    assert found["fall"] == (pytest.approx(0.05), "A")


@pytest.mark.parametrize("values", [(500.0, 700.0, 600.0), (700.0, 500.0, 600.0)])
def test_leakage_takes_the_greatest_and_the_mean(values):
    assert P.leakage_summary(values) == (pytest.approx(700.0), pytest.approx(600.0))


def test_no_leakage_state_fails():
    with pytest.raises(P.PPAError, match="no leakage"):
        P.leakage_summary([])


def test_a_fall_causes_the_opposite_edges():
    assert P.caused(["fall"], "rise") == {"fall"}
    assert P.caused(["fall"], "fall") == {"rise"}
    assert P.caused(["fall", "rise"], "fall") == {"fall", "rise"}


def test_senses_follow_the_cell_function():
    assert P.output_edges("ELFF_NAND2") == {"A": ["fall"], "B": ["fall"]}
    assert P.output_edges("ELFF_MUX2") == {"D0": ["rise"], "D1": ["rise"], "S": ["fall", "rise"]}


def test_leakage_states_cover_every_level():
    entry = E.design(PAIR)
    found = P.states(entry)
    assert len(found) == 2 ** 5
    assert len({tuple(sorted(state.items())) for state in found}) == len(found)


# ------------------------------------------------------------------------------
# Reading OpenSTA's lines
# ------------------------------------------------------------------------------

def printed(entry):
    lines = []
    for edge in P.EDGES:
        lines.append(f"figure output {edge} 9.7")
        for pin in entry.data:
            lines += [f"figure setup {pin} {edge} 9.8", f"figure hold {pin} {edge} 0.1"]
    lines += [f"figure energy {s} 1e-6" for s in P.SCENARIOS]
    lines += [f"figure leakage {k} 5e-10" for k in range(len(P.states(entry)))]
    return lines


def test_complete_lines_are_read():
    entry = E.design("ELFF_NAND2")
    found = P.parse("\n".join(printed(entry)), entry)
    assert found.clock_to_output["rise"] == pytest.approx(0.3)
    assert found.setup[("A", "rise")] == pytest.approx(0.2)
    assert found.hold[("B", "fall")] == pytest.approx(-0.1)
    assert found.energy["random"] == pytest.approx(1e-6 * 10e-9 * 1e12)
    assert found.leakage[0] == pytest.approx(500.0)


@pytest.mark.parametrize("line, match", [("figure setup A rise", "no number"),
                                         ("figure hold A sideways 0.1", "garbled"),
                                         ("figure output rise INF", "not a finite"),
                                         ("Warning: something else", "unexpected line")])
def test_garbled_lines_fail(line, match):
    entry = E.design("ELFF_NAND2")
    with pytest.raises(P.PPAError, match=match):
        P.parse("\n".join(printed(entry) + [line]), entry)


@pytest.mark.parametrize("drop", [0, 1, -1])
def test_truncated_report_fails(drop):
    entry = E.design("ELFF_NAND2")
    lines = printed(entry)
    del lines[drop]
    with pytest.raises(P.PPAError, match="incomplete|energy of|leakage states"):
        P.parse("\n".join(lines), entry)


def test_kit_cell_missing_from_the_kit_liberty_fails(tmp_path):
    text = E.control_liberty(TYPICAL, tmp_path).read_text()
    start = text.index("cell (sg13g2_mux2_1)")
    end = text.index("cell (", start + 1)
    broken = tmp_path / "without_mux2.lib"
    broken.write_text(text[:start] + text[end:])
    with pytest.raises(P.PPAError, match="OpenSTA failed"):
        P.read(E.design(PAIR), TYPICAL, broken, tmp_path / "sta")
    assert "sg13g2_mux2_1 not found" in (tmp_path / "sta" / "timing.log").read_text()


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (ELFF_MUX2) {\n")
    with pytest.raises(P.PPAError, match="OpenSTA failed"):
        P.read(E.design(CELL), TYPICAL, broken, tmp_path / "sta")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(P.PPAError, match="is missing"):
        P.liberty_of(E.design(CELL), TYPICAL, tmp_path, tmp_path / "nokit")


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# sg13g2_dfrbp_1 CLK to Q rise at typ, bilinear in the kit table between CLK
# slews 0.0966 and 0.174 ns and loads 0.001 and 0.0234 pF:
#   at 0.0966 ns  0.227802 + 0.401786 x 0.058839 = 0.251443
#   at 0.174 ns   0.253596 + 0.401786 x 0.058835 = 0.277235
#   at 0.1 ns     0.251443 + 0.043928 x 0.025792 = 0.252576
# An ideal clock would read it at 0 ns, near 0.21 ns.
KIT_CLOCK_RISE = 0.252576

# sg13g2_nand2_1 with A and B high (164.789 pW) and sg13g2_dfrbp_1 with CLK
# low, D low, RESET_B high and Q high (652.115 pW), the kit pair's greatest state
KIT_NAND_LEAKAGE = 164.789 + 652.115


def test_kit_clock_to_output_by_hand(report):
    assert report[(PAIR, TYPICAL)].clock_to_output["rise"] == pytest.approx(KIT_CLOCK_RISE, abs=5e-4)


def test_kit_leakage_by_hand(report):
    assert P.leakage_summary(report[("nand2_1 + dfrbp_1", TYPICAL)].leakage)[0] == \
        pytest.approx(KIT_NAND_LEAKAGE, abs=0.01)


def table_entry(liberty, cell, pin, related, name, slew, load):
    """One entry of a timing table of the built Liberty at index values on its grid."""
    text = liberty.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    timing = body[body.index(f'related_pin : "{related}"'):]
    table = timing[timing.index(f"{name} ("):]
    index_1 = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', table).group(1).split(",")]
    index_2 = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', table).group(1).split(",")]
    rows = re.search(r"values \((.*?)\);", table, re.S).group(1)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
    return rows[index_1.index(slew)][index_2.index(load)]


def test_one_ratio_by_hand(report, tmp_path):
    # ELFF_MUX2's table holds the point itself, so its figure is one entry
    own = table_entry(BUILD / "lib" / f"muster_{TYPICAL}.lib", CELL, "Q", "CLK", "cell_rise", P.SLEW, P.LOAD)
    lines, _ = P.table(CELL, PAIR, report[(CELL, TYPICAL)], report[(PAIR, TYPICAL)], P.output_edges(CELL))
    row = next(line for line in lines if line.startswith("| CLK to output, rise"))
    assert float(row.split("|")[-2]) == pytest.approx(own / KIT_CLOCK_RISE, abs=0.006)


# ------------------------------------------------------------------------------
# One point against transistor-level runs
# ------------------------------------------------------------------------------

def pair_netlist(entry, ports, folder):
    """The kit pair as one subcircuit with the library cell's ports."""
    lines = [f"* {entry.name} as one subcircuit"]
    for cell in entry.cells:
        lines.append(f".include {(BUILD / 'extracted' / f'{cell}.spice').resolve()}")
    lines.append(f".subckt PAIR {' '.join(ports)}")
    for number, (cell, pins) in enumerate(entry.instances):
        text = (BUILD / "extracted" / f"{cell}.spice").read_text()
        order = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
        nets = dict(pins, VDD="VDD", VSS="VSS")
        lines.append(f"x{number} {' '.join(nets[port] for port in order)} {cell}")
    lines.append(".ends PAIR")
    path = Path(folder) / "pair.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def searches(figures, rises):
    """The (kind, pin, data edge) searches behind the report's data to output and hold."""
    through = P.data_to_output(figures, rises)
    holds = P.worst_hold(figures)
    wanted = {("setup", pin, edge) for _, pin, edge in through.values()}
    wanted |= {("hold", pin, edge) for edge, (_, pin) in holds.items()}
    return sorted(wanted), through, holds


@pytest.fixture(scope="module")
def transistor(report, tmp_path_factory):
    """ngspice figures of ELFF_MUX2 and its kit pair at the report's point."""
    folder = tmp_path_factory.mktemp("transistor")
    c = C.corner(TYPICAL)
    ff = flop.Flop.of(library.get(CELL))
    rises = P.output_edges(CELL)
    netlist = (BUILD / "extracted" / f"{CELL}.spice").resolve()
    ports = engine.netlist_ports(netlist, CELL)
    sides = {E.design(CELL).name: (CELL, netlist, False),
             PAIR: ("PAIR", pair_netlist(E.design(PAIR), ports, folder).resolve(), True)}

    jobs, plans, found = [], [], {}
    for name, (subckt, path, kit) in sides.items():
        wanted, through, holds = searches(report[(name, TYPICAL)], rises)
        found[name] = {"through": through, "holds": holds, "setup": {}, "hold": {}, "clock": {}}
        for kind, pin, edge in wanted:
            for number, (side, _) in enumerate(ff.sides(pin)):
                trial = flop.data_trial(kind, ff, pin, side, edge, P.SLEW, P.SLEW)
                if kit:
                    low, high = PAIR_RANGES[kind]
                    trial = dataclasses.replace(trial, low=low, high=high)
                text, keys, count = flop.trial_deck(subckt, ports, path, c, ff.output, trial)
                label = f"{safe(name)}_{kind}_{pin}_{edge}_side{number}"
                jobs.append(Job(label, folder / label, text, keys, count))
                plans.append(("trial", name, kind, pin, edge, trial, label))
        for scenario in ("clock_0", "clock_1"):
            levels = P.levels_of(scenario, E.design(name).data)[:CYCLES + 1]
            text, keys = E.deck(E.design(name), c, levels, BUILD / "extracted")
            label = f"{safe(name)}_{scenario}"
            jobs.append(Job(label, folder / label, text, keys, 1))
            plans.append(("energy", name, scenario))

    for plan, rows in zip(plans, pool.run(jobs)):
        row, entry = rows[0], found[plan[1]]
        if plan[0] == "energy":
            entry[plan[2]] = -c.vdd * row["charge"] * 1e12 / CYCLES
            continue
        _, _, kind, pin, edge, trial, label = plan
        value = measure.on_grid(measure.bisection(row, label), *flop.grid(trial))
        entry[kind][(pin, edge)] = max(entry[kind].get((pin, edge), value), value)
        if kind == "setup":
            delay = row["reference"] * 1e9
            entry["clock"][trial.expect] = max(entry["clock"].get(trial.expect, delay), delay)
    return found


FIGURES = ("clock_to_output_rise", "clock_to_output_fall", "data_to_output_rise", "data_to_output_fall",
           "hold_rise", "hold_fall")
CASES = [(name, figure) for name in (CELL, PAIR) for figure in FIGURES]


def pair_of(name, figure, report, transistor):
    """(OpenSTA, ngspice) of one figure in ns."""
    sta, spice = report[(name, TYPICAL)], transistor[name]
    kind, edge = figure.rsplit("_", 1)
    if kind == "clock_to_output":
        return sta.clock_to_output[edge], spice["clock"][edge]
    if kind == "data_to_output":
        value, pin, data_edge = spice["through"][edge]
        return value, spice["setup"][(pin, data_edge)] + spice["clock"][edge]
    value, pin = spice["holds"][edge]
    return value, spice["hold"][(pin, edge)]


@pytest.mark.parametrize("name, figure", CASES, ids=[f"{safe(n)}:{f}" for n, f in CASES])
def test_report_agrees_with_transistor_level(name, figure, report, transistor, request):
    if f"{safe(name)}:{figure}" in pending_misses():
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"miss:ppa:{safe(name)}:{figure}"))
    sta, spice = pair_of(name, figure, report, transistor)
    assert abs(sta - spice) <= DELAY_TOL * abs(spice), \
        f"OpenSTA {sta * 1e3:.1f} ps against ngspice {spice * 1e3:.1f} ps"


@pytest.mark.parametrize("scenario", ["clock_0", "clock_1"])
def test_clock_energy_ratio_agrees_with_transistor_level(scenario, report, transistor, request):
    if f"ratio:{scenario}" in pending_misses():
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"miss:ppa:ratio:{scenario}"))
    sta = report[(CELL, TYPICAL)].energy[scenario] / report[(PAIR, TYPICAL)].energy[scenario]
    spice = transistor[CELL][scenario] / transistor[PAIR][scenario]
    assert abs(sta - spice) <= RATIO_TOL * spice, f"OpenSTA ratio {sta:.2f} against ngspice {spice:.2f}"
