# ==============================================================================
# test_study.py  Sizing study measurements and the generator hand check
# ==============================================================================

from pathlib import Path

import pytest

from muster.char import corners as C
from muster.circuits import elff
from muster.study import sizing as Z
from muster.study.sizing import StudyError

ROOT    = Path(__file__).parents[1]
TYPICAL = C.corner("typ_1p20V_25C")
NODES   = ["clki", "clkn", "clkb", "clkd"]


# ------------------------------------------------------------------------------
# Energy, capacitance and delay readings
# ------------------------------------------------------------------------------

def test_energy_per_cycle_from_the_supply_charge():
    row = {"q_vvdd": -1e-15, "q_vvddg": -40e-15, "q_vvddx": -2e-15, "q_rise": -6e-15, "q_fall": 4.8e-15}
    found = Z.energy_figures(row, 1.2)
    assert found["generator_fj"] == pytest.approx(24.0)
    assert found["x1_fj"] == pytest.approx(1.2)
    assert found["rest_fj"] == pytest.approx(0.6)
    assert found["total_fj"] == pytest.approx(25.8)
    assert found["clk_capacitance_ff"] == pytest.approx(4.5)


@pytest.mark.parametrize("rise, fall", [(6e-15, 4.8e-15), (-6e-15, -4.8e-15)])
def test_clock_charge_of_the_wrong_sign_fails(rise, fall):
    row = {"q_vvdd": 0, "q_vvddg": -1e-15, "q_vvddx": 0, "q_rise": rise, "q_fall": fall}
    with pytest.raises(StudyError):
        Z.energy_figures(row, 1.2)


def test_delays_follow_the_output_sense():
    row = {"t_one": 11e-9, "t_zero": 21e-9, "t_rise": 21.7e-9, "t_fall": 11.3e-9}
    assert Z.delay_figures(row, inverted=True) == pytest.approx({"clk_out_rise_ps": 700, "clk_out_fall_ps": 300})
    row = {"t_one": 11e-9, "t_zero": 21e-9, "t_rise": 11.5e-9, "t_fall": 21.8e-9}
    assert Z.delay_figures(row, inverted=False) == pytest.approx({"clk_out_rise_ps": 500, "clk_out_fall_ps": 800})


def test_delays_of_a_swapped_sense_fail():
    row = {"t_one": 11e-9, "t_zero": 21e-9, "t_rise": 11.5e-9, "t_fall": 21.8e-9}
    with pytest.raises(StudyError):
        Z.delay_figures(row, inverted=True)


def test_bench_figures_missing_or_garbled_fail():
    assert Z.bench_figures("window_margin = 1.64\n", ["window_margin"]) == {"window_margin": 1.64}
    with pytest.raises(StudyError):
        Z.bench_figures("window_margin = 1.64\n", ["window_margin", "chain_hold_margin_ps"])
    with pytest.raises(StudyError):
        Z.bench_figures("window_margin = nan(x)\n", ["window_margin"])


@pytest.mark.parametrize("values", [[1.5, 1.7, 1.6], [1.7, 1.6, 1.5]])
def test_spread_takes_the_least_in_either_order(values):
    found = Z.spread(values)
    assert found["least"] == 1.5
    assert found["mean"] == pytest.approx(1.6)
    assert found["three_sigma"] == pytest.approx(1.6 - 3 * 0.1)


def test_spread_of_one_sample_fails():
    with pytest.raises(StudyError):
        Z.spread([1.5])


# ------------------------------------------------------------------------------
# Supplies of the energy split
# ------------------------------------------------------------------------------

def test_schematic_supplies():
    cell = elff.elff_nand2()
    supply = {d.name: Z.supply_of(d) for d in cell.devices if d.is_p}
    assert {supply[name] for name in ("MPC0", "MPC1A", "MPC1B", "MPC2", "MPC3")} == {"VDDG"}
    assert {supply[name] for name in ("MPM0", "MPK1", "MPK2A", "MPK2B")} == {"VDDX"}
    assert supply["MPM1"] == supply["MPM2"] == supply["MPO"] == "VDD"


def test_extracted_supplies(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A CLK VDD VSS\n"
                       "X0 clki CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n"
                       "X1 VDD CLK x1 VDD sg13_lv_pmos w=0.6u l=0.13u\n"
                       "X2 qb x2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u\n"
                       "X3 clki CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                       "Cw0 clki VDD 1f\n.ends\n")
    lines = Z.extracted(netlist, split=True)
    assert lines[0] == ".subckt CELL_SPLIT A CLK VDD VSS VDDG VDDX"
    assert lines[1].split()[:5] == ["X0", "clki", "CLK", "VDDG", "VDDG"]
    assert lines[2].split()[:5] == ["X1", "VDDX", "CLK", "x1", "VDDX"]
    assert lines[3].split()[:5] == ["X2", "qb", "x2", "VDD", "VDD"]
    assert lines[4].split()[3] == "VSS"
    assert lines[5] == "Cw0 clki VDD 1f"


def test_extracted_with_two_subcircuits_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ONE A\n.ends\n.subckt TWO A\n.ends\n")
    with pytest.raises(StudyError):
        Z.extracted(netlist)


# ------------------------------------------------------------------------------
# Capacitance by hand
# ------------------------------------------------------------------------------

UNITS = {"gate": 10e-3, "overlap": 0.2e-9, "bottom": (1e-3, 1.0, 0.0), "sti": (0.1e-9, 1.0, 0.0),
         "edge": (0.05e-9, 1.0, 0.0)}


def test_node_capacitance_by_hand():
    lines = [".subckt CELL A Y VDD VSS",
             "X0 y a VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.5p pd=3u as=0.5p ps=3u",
             "Cw0 a VSS 2f",
             "Cw1 a y 1f",
             ".ends"]
    units = {elff.NMOS: UNITS}
    # gate 5 fF, overlap 0.4 fF and 3 fF of wire on a
    assert Z.node_capacitance(lines, "a", units, 1.2) == pytest.approx(8.4e-15)
    # bottom 0.5 fF, STI 0.2 fF, gate edge 0.05 fF and 1 fF of wire on y
    assert Z.node_capacitance(lines, "y", units, 1.2) == pytest.approx(1.75e-15)


def test_node_capacitance_of_an_unread_line_fails():
    with pytest.raises(StudyError):
        Z.node_capacitance(["R0 a b 10"], "a", {elff.NMOS: UNITS}, 1.2)
    with pytest.raises(StudyError):
        Z.node_capacitance(["X0 y a VSS VSS othermodel w=1u l=1u"], "a", {elff.NMOS: UNITS}, 1.2)


def test_junction_factor():
    assert Z.junction_factor(1.2, 0.7, 0.0) == pytest.approx(1.0)
    # a graded junction holds less charge than its zero-bias capacitance gives
    assert Z.junction_factor(1.2, 0.7, 0.5) == pytest.approx(0.7 / 0.6 * ((1 + 1.2 / 0.7) ** 0.5 - 1))
    with pytest.raises(StudyError):
        Z.junction_factor(1.2, 0.7, 1.0)


def test_kit_model_card():
    card = C.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    found = Z.model_parameters(card, "sg13g2_lv_nmos_psp")
    assert found["toxo"] == pytest.approx(2.2404e-9)
    assert found["lov"] == pytest.approx(2.9423e-8 - 9e-9)
    with pytest.raises(StudyError):
        Z.model_parameters(card, "nokit_nmos")
    with pytest.raises(StudyError):
        Z.unit_capacitances({"toxo": 2e-9})


@pytest.mark.parametrize("share, expected", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_hand_agreement_limit(share, expected):
    assert Z.agrees(40.0, share * 40.0) is expected


# ------------------------------------------------------------------------------
# Hand check of the generator's energy on the extracted cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["ELFF_NAND2", "ELFF_MUX2"])
def test_generator_energy_against_the_node_sum(cell, tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    topology = Z.topology(cell, elff.SIZES if cell == "ELFF_NAND2" else elff.MUX2_SIZES)
    row = Z.result(tmp_path, Z.energy_deck(topology, TYPICAL, 0, netlist),
                   ["q_vvdd", "q_vvddg", "q_vvddx", "q_rise", "q_fall"])
    simulated = Z.energy_figures(row, TYPICAL.vdd)["generator_fj"]
    _, hand = Z.hand_energy(netlist, NODES, TYPICAL)
    assert Z.agrees(simulated, hand), f"run {simulated:.1f} fJ, hand {hand:.1f} fJ"
    assert not Z.agrees(simulated, 2 * hand) and not Z.agrees(2 * simulated, hand)
