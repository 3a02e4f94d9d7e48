# ==============================================================================
# test_shared.py  Register of ELFF_MUX2 bits around one window generator
# ==============================================================================

import math
import re

import pytest

from muster.char import corners as C
from muster.circuits import elff
from muster.circuits.topology import NMOS, Device, Topology
from muster.study import shared as H
from muster.study import sizing as S
from muster.study.sizing import StudyError

TYPICAL = "typ_1p20V_25C"
METAL   = H.Metal(2.53519, 0.169121e-15)
ROW     = H.Row(METAL, 17.76)


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def subcircuits(lines):
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "body": []}
        elif words[0] == ".ends":
            name = None
        else:
            found[name]["body"].append(words)
    return found


def flatten(lines, top):
    """Every transistor of top as (path, name, drain, gate, source, width, length), and the R and C lines."""
    cells = subcircuits(lines)
    devices, resistors, capacitors = [], [], []

    def walk(cell, nets, path):
        def net(word):
            return nets.get(word, f"{path}{word}")
        for words in cells[cell]["body"]:
            if words[-1] in cells:
                inner = cells[words[-1]]
                walk(words[-1], dict(zip(inner["ports"], map(net, words[1:-1]))), f"{path}{words[0]}.")
            elif words[0].startswith("XM"):
                width = int(re.match(r"w=(\d+)n", words[6]).group(1))
                length = int(re.match(r"l=(\d+)n", words[7]).group(1))
                devices.append((path, words[0][1:], net(words[1]), net(words[2]), net(words[3]), width, length))
            elif words[0].startswith("R"):
                resistors.append((net(words[1]), net(words[2]), float(words[3])))
            elif words[0].startswith("C"):
                capacitors.append((net(words[1]), net(words[2]), float(words[3])))

    walk(top, {port: port for port in cells[top]["ports"]}, "")
    return devices, resistors, capacitors


def reached(start, resistors):
    found, grown = {start}, True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in found) != (b in found):
                found |= {a, b}
                grown = True
    return found


# ------------------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [1, 2, 4])
@pytest.mark.parametrize("row", [None, ROW], ids=["no wire", "wire"])
def test_bits_share_one_generator(bits, row):
    block = H.register_block(bits, row=row)
    devices, resistors, _ = flatten(block.lines, block.name)
    generator = [d for d in devices if d[1].startswith(H.GENERATOR)]
    expected, _ = H.split(elff.elff_mux2(H.SIZES))
    assert sorted(d[1] for d in generator) == sorted(d.name for d in expected)
    assert all(d[0] == "" for d in generator)

    clkb = reached(next(d[2] for d in generator if d[1] == "MNC2"), resistors)
    stacks = [d for d in devices if d[1] == "MNM2"]
    assert len(stacks) == bits
    assert all(d[3] in clkb for d in stacks)
    assert len({d[0] for d in stacks}) == bits


def test_one_bit_is_the_drawn_cell():
    block = H.register_block(1, row=ROW)
    devices, resistors, capacitors = flatten(block.lines, block.name)
    cell = elff.elff_mux2()

    def plain(net):
        name = net.split(".")[-1]
        return {"D0_0": "D0", "Q_0": "Q"}.get(name, name)

    assert not resistors and not capacitors
    assert sorted((d[1], plain(d[2]), plain(d[3]), plain(d[4]), d[5], d[6]) for d in devices) == \
        sorted((d.name, d.drain, d.gate, d.source, d.width, d.length) for d in cell.devices)


@pytest.mark.parametrize("bits", [0, -1, 1.5, True, "2", None])
def test_bad_bit_count_fails(bits):
    with pytest.raises(StudyError):
        H.register_block(bits)


def test_bit_on_a_generator_net_fails():
    cell = elff.elff_mux2()
    leak = Device("MNX", NMOS, "X1", "CLKN", "VSS", 300)
    with pytest.raises(StudyError, match="CLKN"):
        H.split(Topology(cell.name, cell.ports, [*cell.devices, leak]))


def test_cell_without_generator_fails():
    cell = elff.elff_mux2()
    bare = Topology(cell.name, cell.ports, [d for d in cell.devices if not d.name.startswith(H.GENERATOR)])
    with pytest.raises(StudyError, match="no generator"):
        H.split(bare)


def test_only_the_drivers_scale_and_only_in_width():
    generator, _ = H.split(elff.elff_mux2())
    factors = {"C2": 2.5, "C3": 1.5}
    after = {d.name: d for d in H.scaled(generator, factors)}
    for device in generator:
        factor = factors.get(H.stage(device), 1.0)
        assert after[device.name].width == round(device.width * factor)
        assert after[device.name].length == device.length
    assert after["MNC2"].length == 900 and after["MNC2"].width == 750
    assert not any(" m=" in line for line in H.register_block(2, {"C2": 2}).lines)


@pytest.mark.parametrize("factors", [{"C1": 2}, {"C2": "two"}, {"C3": -1}, {"C2": math.nan}, {"C3": 0}])
def test_bad_driver_factor_fails(factors):
    generator, _ = H.split(elff.elff_mux2())
    with pytest.raises(StudyError):
        H.scaled(generator, factors)


def test_gate_area_per_bit():
    generator, bit = H.split(elff.elff_mux2())
    area = {name: sum(d.width * d.length for d in devices) * 1e-6
            for name, devices in (("generator", generator), ("bit", bit))}
    assert H.gate_area(1) == pytest.approx(S.gate_area(elff.elff_mux2()))
    assert H.gate_area(1) == pytest.approx(3.392, abs=5e-4)
    assert H.gate_area(4) == pytest.approx((area["generator"] + 4 * area["bit"]) / 4)
    # C2 doubled adds 0.3 x 0.9 + 0.3 x 0.2 um2 once to the register
    assert H.gate_area(2, {"C2": 2}) - H.gate_area(2) == pytest.approx(0.33 / 2)
    with pytest.raises(StudyError):
        H.gate_area(0)


# ------------------------------------------------------------------------------
# Row wire
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [1, 3])
def test_ladder_adds_up_to_the_wire(segments):
    lines, taps = H.ladder("CLKB", segments, 135.1, 9.01e-15)
    assert sum(float(line.split()[3]) for line in lines if line.startswith("R")) == pytest.approx(135.1)
    assert sum(float(line.split()[3]) for line in lines if line.startswith("C")) == pytest.approx(9.01e-15)
    assert taps == ["CLKB"] + [f"CLKB_{k}" for k in range(1, segments + 1)]


def test_row_wire_by_hand():
    # four bits: three cell widths of 17.76 um at 0.169121 fF/um on each of CLK, CLKB and CLKD
    block = H.register_block(4, row=ROW)
    _, resistors, capacitors = flatten(block.lines, block.name)
    for net in H.ROW_NETS:
        assert sum(c for a, _, c in capacitors if a.rsplit("_", 1)[0] == net) == pytest.approx(9.011e-15, rel=1e-3)
        assert sum(r for _, b, r in resistors if b.rsplit("_", 1)[0] == net) == pytest.approx(135.07, rel=1e-3)
    assert ROW.length(1) == 0 and ROW.length(2) == pytest.approx(17.76)


@pytest.mark.parametrize("resistance, capacitance, segments", [
    ("8x", 1e-15, 2), (8.0, None, 2), (math.nan, 1e-15, 2), (8.0, -1e-15, 2), (8.0, 0.0, 2),
    (8.0, 1e-15, 0), (8.0, 1e-15, 1.5), (8.0, 1e-15, True)])
def test_bad_ladder_fails(resistance, capacitance, segments):
    with pytest.raises(StudyError):
        H.ladder("CLK", segments, resistance, capacitance)


LAYERS = """\
# RC fit
dict set ::env(LAYERS_RC) "*" Metal1 res 8.54576E-03
dict set ::env(LAYERS_RC) "*" Metal2 res 2.53519E-03
dict set ::env(LAYERS_RC) "*" Metal2 cap 1.69121E-04
#dict set ::env(LAYERS_RC) "*" Metal2 cap 9.302000e-05
"""


def test_metal2_from_the_kit_settings():
    metal = H.layer_rc(LAYERS, "test")
    assert metal.resistance == pytest.approx(2.53519)
    assert metal.capacitance == pytest.approx(0.169121e-15)


@pytest.mark.parametrize("text", [LAYERS.replace("Metal2 cap 1.69121E-04\n", "Metal3 cap 1.69121E-04\n"),
                                  LAYERS.replace("1.69121E-04", "1.69x21E-04"),
                                  LAYERS.replace("2.53519E-03", "-2.53519E-03"),
                                  LAYERS + 'dict set ::env(LAYERS_RC) "*" Metal2 cap 9.302000e-05\n'])
def test_missing_or_garbled_metal2_fails(text):
    with pytest.raises(StudyError):
        H.layer_rc(text, "test")


def test_kit_row():
    row = H.kit_row()
    assert row.pitch == pytest.approx(37 * 0.48)
    assert row.metal.capacitance == pytest.approx(0.169121e-15)


@pytest.mark.parametrize("text", ["MACRO X\n  ORIGIN 0 0 ;\n", "  SIZE 17.7x BY 3.36 ;\n",
                                  "  SIZE 1 BY 3.36 ;\n  SIZE 2 BY 3.36 ;\n"])
def test_bad_lef_fails(text):
    with pytest.raises(StudyError):
        H.cell_width(text)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(C, "KIT", "nokit")
    with pytest.raises(RuntimeError, match="nokit"):
        H.kit_row()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_row(first, second):
    """Two bits, bit 0 with the S = 0 ratio first and bit 1 the other way round."""
    row = {"t_pin": 1.0, "t_pin_fall": 3.0}
    for k, ratios in enumerate(((first, second), (second, first))):
        for register, ratio in zip(("w0", "w1"), ratios):
            row.update({f"t_clk_{register}_{k}": 1.0, f"t_x1b_{register}_{k}": 2.0,
                        f"t_clkb_{register}_{k}": 1.0 + ratio, f"t_clkd_{register}_{k}": 1.5 + ratio,
                        f"t_restore_{register}_{k}": 3.5})
    return row


def test_window_takes_the_smaller_ratio():
    figures = H.window_figures(window_row(1.6, 1.9), 2)
    assert [f["window_ratio"] for f in figures] == [pytest.approx(1.6), pytest.approx(1.6)]
    assert figures[0]["clkb_fall_ps"] == pytest.approx(1.6e12)
    assert figures[1]["clkb_fall_ps"] == pytest.approx(1.9e12)
    assert figures[0]["clkd_rise_ps"] == pytest.approx(0.5e12)
    assert figures[0]["clkb_rise_ps"] == pytest.approx(0.5e12)


def test_window_of_a_stuck_node_fails():
    row = window_row(1.6, 1.9)
    with pytest.raises(StudyError):
        H.window_figures({**row, "t_x1b_w1_0": 0.5}, 2)
    with pytest.raises(StudyError):
        H.window_figures({**row, "t_clkd_w0_1": 2.0}, 2)
    with pytest.raises(KeyError):
        H.window_figures({key: v for key, v in row.items() if key != "t_restore_w0_1"}, 2)


@pytest.mark.parametrize("fall, rise", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_chain_takes_the_smaller_race(fall, rise):
    row = {"t_x1b_1": 5e-9, "t_qfall_1": 5e-9 + fall, "t_clkb_1": 9e-9, "t_qrise_1": 9e-9 + rise}
    assert H.chain_figures(row, [1]) == {1: pytest.approx(20.0)}


def test_chain_groups_keep_drivers_and_receivers_apart():
    assert H.chain_groups(1) == [[1]] and H.chain_groups(2) == [[1]]
    for bits in (3, 4, 5):
        groups = H.chain_groups(bits)
        assert sorted(k for group in groups for k in group) == list(range(1, bits))
        assert all(not set(group) & {k - 1 for k in group} for group in groups)
    with pytest.raises(StudyError):
        H.chain_groups(0)


@pytest.mark.parametrize("widths", [[400.0, 990.0, 716.0], [990.0, 716.0, 400.0]])
def test_pulse_takes_the_widest(widths):
    assert H.widest(widths) == 990.0
    with pytest.raises(StudyError):
        H.widest([])


def test_pulse_decks_keep_their_edges():
    ff = H.flop.Flop.of(elff.elff_mux2())
    for kind, start in (("clock_high", 0), ("clock_low", 0)):
        trial = H.flop.pulse_trial(kind, ff, 1, C.CLOCK_MAX)
        levels = [level for _, level in trial.sources["CLK"] if not isinstance(level, str)]
        # a high pulse returns to 0 at its end, a low pulse to 1
        assert levels[0] == start and levels[-1] == (0 if kind == "clock_high" else 1)
    assert H.resolution(1) == pytest.approx(27.9, abs=0.05)
    assert H.resolution(2) == pytest.approx(H.resolution(1) / 64)


def test_energy_and_clk_load_per_bit():
    row = {"q_vdd": -160e-15, "q_rise": -12e-15, "q_fall": 12.6e-15}
    one, four = H.energy_figures(row, 1.2, 1), H.energy_figures(row, 1.2, 4)
    assert one["energy_fj"] == pytest.approx(96.0)
    assert one["clk_load_ff"] == pytest.approx(10.25)
    assert four["energy_fj"] == pytest.approx(24.0) and four["clk_load_ff"] == pytest.approx(10.25 / 4)
    for broken, bits in (({**row, "q_fall": -1e-15}, 1), ({**row, "q_vdd": 1e-15}, 1), (row, 0)):
        with pytest.raises(StudyError):
            H.energy_figures(broken, 1.2, bits)


def test_driver_search_picks_the_nearest_in_either_order():
    target = {"clkb_fall_ps": 374.0, "clkd_rise_ps": 39.0}
    near = ((2.0, 4.0), {"clkb_fall_ps": 638.0, "clkd_rise_ps": 114.0})
    far = ((1.0, 1.0), {"clkb_fall_ps": 606.0, "clkd_rise_ps": 213.0})
    assert H.nearest_factors(dict([near, far]), target) == (2.0, 4.0)
    assert H.nearest_factors(dict([far, near]), target) == (2.0, 4.0)
    tie = ((2.5, 4.0), near[1])
    assert H.nearest_factors(dict([tie, near]), target) == (2.0, 4.0)
    with pytest.raises(StudyError):
        H.nearest_factors({}, target)


@pytest.mark.parametrize("share, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_hand_agreement_limit(share, expected):
    assert H.agrees(share * 40.0, 40.0, H.HAND_AGREE) is expected


@pytest.mark.parametrize("share, expected", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_control_agreement_limit(share, expected):
    assert H.agrees(share * 75.7, 75.7, H.CONTROL_AGREE) is expected
    with pytest.raises(StudyError):
        H.agrees(math.nan, 75.7, H.CONTROL_AGREE)


def test_wire_check_catches_a_factor_of_two():
    # 3 x 17.76 um at 0.169121 fF/um per net, two nets switching at 1.2 V
    hand = 2 * 9.011 * 1.44
    bare = {"energy_fj": 20.0, "clk_load_ff": 2.0}
    good = {"energy_fj": 20.0 + hand / 4, "clk_load_ff": 2.0 + 9.011 / 4}
    check = H.wire_check(4, (2.0, 4.0), ROW, good, bare, 1.2)
    assert check["energy_hand_fj"] == pytest.approx(hand, rel=1e-3) and check["agrees"]
    half = {"energy_fj": 20.0 + hand / 8, "clk_load_ff": good["clk_load_ff"]}
    assert not H.wire_check(4, (2.0, 4.0), ROW, half, bare, 1.2)["agrees"]


def pulse_figures(low, high, restore):
    """One register's stored-1 pulse searches and its farthest bit's CLKB restore at slow."""
    return {"bits": 2, "clock_low_searches": {"bit0_stored0": [740.0, 716.0], "bit1_stored1": [low + 9, low]},
            "clock_high_searches": {"bit0_stored1": [406.0, high]},
            H.SLOW: {"window": [{"clkb_rise_ps": 0.0}, {"clkb_rise_ps": restore}]}}


@pytest.mark.parametrize("growth, expected", [(124.9, True), (125.1, False), (75.1, True), (74.9, False)])
def test_pulse_check_limit(growth, expected):
    single = pulse_figures(385.0, 400.0, 490.0)
    check = H.pulse_check(single, pulse_figures(385.0 + growth, 401.0, 590.0))
    assert check["restore_growth_ps"] == pytest.approx(100.0) and check["high_growth_ps"] == pytest.approx(1.0)
    assert check["agrees"] is expected


def test_cli_needs_the_cell():
    with pytest.raises(SystemExit):
        H.main(["--bits", "2", "4"])
    with pytest.raises(SystemExit):
        H.main(["--bits", "0"])


# ------------------------------------------------------------------------------
# One bit against the window bench in ngspice
# ------------------------------------------------------------------------------

def test_one_bit_runs_as_the_cell(tmp_path):
    typ = C.corner(TYPICAL)
    bench = S.bench_figures(S.ngspice(tmp_path / "bench", S.bench_deck("elff_mux2_window", elff.elff_mux2(), typ)),
                            ["window_margin"])
    window = H.window_run(H.register_block(1), typ, tmp_path / "window")[0]
    assert window["window_ratio"] == pytest.approx(bench["window_margin"], rel=0.005)
