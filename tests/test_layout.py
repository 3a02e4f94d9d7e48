# ==============================================================================
# test_layout.py  Placement, routing and views of the generated cells
# ==============================================================================

import dataclasses
import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from muster import build
from muster.circuits import library
from muster.layout import cell
from muster.layout import channel as C
from muster.layout import maze, placer, router
from muster.layout.cell import generate, to_gds
from muster.layout.channel import RouterError, Terminal
from muster.layout.placer import Pitches, place, placements
from muster.layout.primitives import Box, Drawing
from muster.tech import layers as L
from muster.tech.template import TEMPLATE
from muster.views import cdl, lef, verilog
from tests.cases import topologies

ROOT = Path(__file__).parents[1]


def rows_of(placement, row):
    return [node for node in placement.nodes if node.row == row]


def strips(placement, row):
    """Activ x spans of one row, touching boxes merged."""
    spans = sorted((box.x0, box.x1) for r, box, _ in placement.activ if r == row)
    merged = []
    for x0, x1 in spans:
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_inverter_places_one_gate_between_its_diffusions():
    placement = place(library.INV_1)
    assert [gate.x for gate in placement.gates] == [510]
    assert [(n.net, n.x) for n in rows_of(placement, "n")] == [("VSS", 255), ("Y", 765)]
    assert [(n.net, n.x) for n in rows_of(placement, "p")] == [("VDD", 255), ("Y", 765)]
    assert placement.width == 1440


def test_tap_is_two_sites():
    placement = place(library.TAP)
    assert placement.width == 960
    assert sorted(tie.net for _, tie in placement.ties) == ["VDD", "VSS"]


def test_filler_is_one_site_of_rails_and_wells(drawn):
    layout = drawn("FILL1")
    assert layout.width == 480
    assert not layout.drawing.on(L.ACTIV) and not layout.drawing.on(L.GATPOLY)
    assert layout.drawing.on(L.NWELL) and layout.drawing.on(L.PSD)
    assert sorted(layout.pins) == ["VDD", "VSS"]
    assert "CLASS CORE SPACER ;" in lef.macro(library.FILL1, layout)


def test_nand_shares_diffusion_along_both_rows():
    placement = place(topologies.NAND2)
    assert len(placement.gates) == 2
    assert len(strips(placement, "n")) == 1 and len(strips(placement, "p")) == 1
    middle = [node for node in rows_of(placement, "n") if node.net == "mid"]
    assert len(middle) == 1 and not middle[0].contacted


def test_stack_of_narrow_gates_takes_the_padded_pitch():
    # each gate takes its own pad, two tracks apart, with no contact between
    placement = place(topologies.NARROW_STACK)
    first, second = placement.gates
    assert second.x - first.x == TEMPLATE.pitch_padded == 395


def test_stack_of_wide_gates_keeps_pads_side_by_side():
    # 0.74 and 1.12 um fingers leave tracks 3 and 4 only, so pads cannot sit two tracks apart
    wide = Pitches(TEMPLATE)
    column = placements(topologies.NAND2, count=1)[0].gates[0].column
    assert wide.tracks(column) == {3, 4} and not wide.apart(column, column)
    assert wide.beside(130, 130) == 480


def test_unpaired_device_takes_a_column_of_its_own():
    placement = place(topologies.UNPAIRED)
    alone = [gate for gate in placement.gates if gate.column.p is None]
    assert [gate.net for gate in alone] == ["E"]
    assert len(placement.gates) == 2


def test_diffusion_breaks_where_no_path_continues():
    placement = place(topologies.THREE_INVERTERS)
    n_strips = strips(placement, "n")
    assert len(n_strips) == 2
    assert n_strips[1][0] - n_strips[0][1] >= TEMPLATE.activ_space


def test_spread_widens_every_pitch():
    tight, wide = place(topologies.NAND2), placements(topologies.NAND2, spread=120, count=1)[0]
    assert wide.gates[1].x - wide.gates[0].x == tight.gates[1].x - tight.gates[0].x + 120
    assert Pitches(TEMPLATE, 120).contacted(130, 130) == 630


def test_placement_refuses_an_empty_cell():
    with pytest.raises(ValueError, match="no devices"):
        place(topologies.EMPTY)


@pytest.mark.parametrize("starts, ends, expected", [
    ((("X1", 100), ("X2", 300)), (("X1", 500),), 400 + 600),
    ((("X1", 100), ("X2", 300)), (("X2", 700),), 800 + 400),
    ((), (), 0),
])
def test_span_reaches_the_last_column_while_a_net_is_open(starts, ends, expected):
    state = placer.State(900, 130, None, 0, (), (None, None), starts=starts, ends=ends)
    assert placer.span(state) == expected


def test_critical_nets_are_kept_short():
    topology = library.get("ELFF_MUX2")
    cols, pitch, private = placer.columns(topology), Pitches(TEMPLATE), placer.private_nets(topology)

    def reach(critical):
        state = placer.search(cols, pitch, private, frozenset(critical))[0]
        placement = placer.layout_order(topology, state, cols, pitch, private, TEMPLATE)
        xs = [g.x for g in placement.gates if g.net == "X1"] + [n.x for n in placement.nodes if n.net == "X1"]
        return max(xs) - min(xs)

    assert reach(topology.critical) < reach(())


# Hand widths of the template: a contact 255 nm from a 0.13 um gate's centre,
# Activ 150 nm past a contact, 105 nm from Activ to the cell side, 395 nm
# between gates on a private diffusion and 1020 nm across a break.
HAND = dict(contact=160, contact_activ=70, contact_gate=110, contact_poly=70, gate_space=180,
            activ_space=210, activ_margin=105, site=480, gate_length=130)


def test_hand_widths_hold_for_the_template():
    assert {key: getattr(TEMPLATE, key) for key in HAND} == HAND


@pytest.mark.parametrize("topology, columns, gates, sites", [
    (topologies.NAND2_HAND,  2, [510, 1020],       4),    # 510 + 510 shared Y, edge 1530
    (topologies.NAND2_MORE,  3, [510, 1020, 1530], 5),    # M on three devices, so contacted, edge 2040
    (topologies.NAND2_FEWER, 2, [510, 905],        3),    # B alone on private M, edge 905 + 510 = 1415
])
def test_placer_columns_and_narrowest_width_by_hand(topology, columns, gates, sites):
    assert len(placer.columns(topology)) == columns
    placement = place(topology)
    assert [gate.x for gate in placement.gates] == gates
    assert placement.width == sites * TEMPLATE.site


@pytest.mark.parametrize("topology", [topologies.STRAY_FIRST, topologies.STRAY_LAST])
def test_placer_pairs_the_inverter_in_either_order(topology):
    pairs = {(column.n and column.n.name, column.p and column.p.name) for column in placer.columns(topology)}
    assert pairs == {("MNI", "MPI"), ("MNX", None)}


def test_layout_search_also_tries_the_netlist_order_pairing():
    sets = placer.column_sets(topologies.STRAY_FIRST)
    assert [{(c.n and c.n.name, c.p and c.p.name) for c in cols} for cols in sets] == \
        [{("MNI", "MPI"), ("MNX", None)}, {("MNX", "MPI"), ("MNI", None)}]
    assert len(placer.column_sets(topologies.STRAY_LAST)) == 1
    found = placements(topologies.STRAY_FIRST, TEMPLATE, count=1)
    assert [len(placement.columns) for placement in found] == [2, 2]
    assert found[0].columns != found[1].columns


def test_breakdown_of_a_break_by_hand():
    # 510 to the first gate, 1020 across the break, 510 to the side: 2040 in 5 sites
    parts = placer.breakdown(topologies.APART, place(topologies.APART))
    assert (parts.columns, parts.devices, parts.breaks) == (2, 2, 1)
    assert (parts.packed, parts.broken, parts.long, parts.spread, parts.rounding) == (1530, 510, 0, 0, 360)


def test_breakdown_of_a_long_channel_device_by_hand():
    # 0.35 um puts each contact of MN1 110 nm further from its centre
    parts = placer.breakdown(topologies.APART_LONG, place(topologies.APART_LONG))
    assert (parts.packed, parts.broken, parts.long, parts.rounding) == (1530, 510, 220, 140)


def test_breakdown_of_a_spread_by_hand():
    # 20 nm more to each of the four contacts that the two gates reach
    placement = placements(topologies.APART, TEMPLATE, count=1, spread=40)[0]
    parts = placer.breakdown(topologies.APART, placement)
    assert (parts.spread, parts.rounding, parts.width) == (80, 280, 2400)


def test_breakdown_parts_must_add_up():
    with pytest.raises(placer.PlacementError, match="add up to 2401 nm"):
        placer.Breakdown(2, 2, 1, 1531, 510, 0, 0, 360, 2400)


def test_breakdown_of_an_unrecorded_order_fails():
    placement = place(topologies.APART)
    placement.order = ()
    with pytest.raises(placer.PlacementError, match="no column order"):
        placer.breakdown(topologies.APART, placement)


def test_breakdown_of_a_moved_gate_fails():
    placement = place(topologies.APART)
    placement.nodes[-1].x += 5
    with pytest.raises(placer.PlacementError, match="replayed order ends"):
        placer.breakdown(topologies.APART, placement)


# ------------------------------------------------------------------------------
# Channel router
# ------------------------------------------------------------------------------

def gate(net, x, tracks=(2, 3, 4, 5, 6)):
    return Terminal(net, x, "gate", tracks)


def test_one_net_more_than_the_tracks_fails_naming_it():
    rules = C.Rules(tracks=(2, 3), m2_tracks=())
    nets = [gate("a", 0), gate("a", 5100), gate("b", 1020), gate("b", 6120), gate("c", 2040), gate("c", 7140)]
    with pytest.raises(RouterError) as caught:
        C.assign(nets, rules)
    assert caught.value.net == "c" and caught.value.columns == [2040, 7140]
    assert "needs a track more than the 2 Metal1 and 0 Metal2 tracks" in str(caught.value)
    routed = C.assign(nets[:4], rules)
    assert sorted(routed.track.values()) == [2, 3]


def test_cyclic_constraint_routes_with_a_dogleg():
    rules = C.Rules(tracks=(2, 3, 4, 5, 6), m2_tracks=())
    nets = [Terminal("a", 0, "top"), Terminal("b", 0, "bottom"),
            Terminal("a", 1530, "bottom"),
            Terminal("b", 3060, "top"), Terminal("a", 3060, "bottom")]
    whole = C.subnets(nets, rules, doglegs=False)
    assert C.cycle(len(whole), C.vertical(whole, rules)) is not None
    routed = C.assign(nets, rules)
    tracks = {(s.net, s.terminals[0].x): routed.track[i] for i, s in enumerate(routed.subnets)}
    assert tracks[("a", 0)] > tracks[("b", 0)] > tracks[("a", 1530)]


@pytest.mark.parametrize("style, k", [(2, 4), (6, 4)])
def test_gate_riser_claims_every_metal2_track_it_crosses(style, k):
    # A gate pad two tracks from its trunk rises on Metal2 over three tracks.
    rules = C.Rules()
    claims = C.branch_claims(gate("a", 1000), k, 1, style, rules)
    crossed = sorted(j for layer, j, _, _ in claims if layer == 2)
    assert crossed == list(range(min(style, k), max(style, k) + 1))


# Default rules: a top and a bottom branch face each other closer than
# 2 x 80 + 180 = 340 nm, where their trunks must be ordered.
REACH = 340


@pytest.mark.parametrize("offset", [REACH - 1, -(REACH - 1), REACH, -REACH])
def test_facing_branches_are_ordered_only_inside_the_reach(offset):
    upper = C.Subnet("a", [Terminal("a", 2000, "top")])
    lower = C.Subnet("b", [Terminal("b", 2000 + offset, "bottom")])
    for subs, edge in (([upper, lower], (0, 1)), ([lower, upper], (1, 0))):
        edges = C.vertical(subs, C.Rules())
        assert edges == ({edge} if abs(offset) < REACH else set())


def test_empty_net_list_fails():
    with pytest.raises(RouterError, match="empty net list"):
        C.assign([])


@pytest.mark.parametrize("terminal", [Terminal("a", 0, "middle"), Terminal("a", "0", "top"),
                                      Terminal("", 0, "top"), ("a", 0, "top"), Terminal("a", 0, "gate", ())])
def test_garbled_net_list_fails(terminal):
    with pytest.raises(RouterError):
        C.assign([terminal, Terminal("a", 1020, "bottom")])


def test_single_terminal_that_is_no_pin_fails():
    with pytest.raises(RouterError, match="a single terminal that is no pin"):
        C.assign([gate("a", 0), gate("b", 1020), gate("b", 2040)])


# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------

def test_port_without_a_device_names_the_port():
    with pytest.raises(RouterError, match="net Z not routed"):
        generate(topologies.FLOATING)


def test_empty_box_refused():
    with pytest.raises(ValueError):
        Drawing().add(L.METAL1, Box(0, 0, 0, 100))


@pytest.mark.parametrize("name", ["INV_1", "ELFF_NAND2"])
def test_pins_reach_two_metal2_tracks(name, drawn):
    layout = drawn(name)
    tracks = [TEMPLATE.m2_track_x(k) for k in range(layout.width // TEMPLATE.site)]
    for port in library.get(name).signal_ports:
        (_, box) = layout.pins[port][0]
        # the flow's Via1_YX lands a 0.21 um wide Metal1 pad
        reached = [x for x in tracks if box.x0 <= x - 105 and x + 105 <= box.x1]
        assert len(reached) >= 2 and box.height >= TEMPLATE.pin_width, port


def test_dense_cell_uses_metal2(drawn):
    layout = drawn("ELFF_NAND2")
    assert layout.drawing.on(L.METAL2) and layout.drawing.on(L.VIA1)


# ------------------------------------------------------------------------------
# Layout search
# ------------------------------------------------------------------------------

def attempt(rounds, result="routed", error=None):
    """A stand-in routing that clashes for rounds - 1 rounds and then finishes or fails."""
    for number in range(1, rounds):
        yield number
    if error is not None:
        raise error
    return result


# A routing that converges in its turn-th round finishes in the first turn,
# and one round later in the second.
@pytest.mark.parametrize("first, second, winner, started", [
    (cell.TURN + 1, cell.TURN, "second", 2),
    (cell.TURN, cell.TURN + 1, "first", 1),
    (10, 60, "first", 1),
    (60, 10, "second", 2),
])
def test_race_takes_the_first_to_finish(first, second, winner, started):
    found = cell.race([attempt(first, "first"), attempt(second, "second")])
    assert found == (winner, None, started)


@pytest.mark.parametrize("first, second", [(2 * cell.TURN - 1, cell.TURN + 2), (cell.TURN + 2, 2 * cell.TURN - 1)])
def test_race_gives_a_tie_within_a_turn_to_the_better_rank(first, second):
    result, _, _ = cell.race([attempt(first, "first"), attempt(second, "second")])
    assert result == "first"


def test_race_starts_no_placement_after_one_has_routed():
    result, _, started = cell.race([attempt(3, "first"), attempt(2, "second"), attempt(1, "third")])
    assert (result, started) == ("first", 1)


def test_race_passes_over_a_placement_that_fails():
    failed = RouterError("X1", [100], "still shared")
    result, error, started = cell.race([attempt(5, error=failed), attempt(40, "second")])
    assert (result, error, started) == ("second", None, 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_race_of_failures_gives_the_error_of_the_better_rank(order):
    errors = [RouterError("X1", [100], "first"), RouterError("X2", [200], "second")]
    rounds = [60, 5]
    attempts = [attempt(rounds[k], error=errors[k]) for k in order]
    result, error, started = cell.race(attempts)
    assert result is None and error is errors[order[0]] and started == 2


def test_race_of_nothing_is_refused():
    with pytest.raises(ValueError, match="no placement"):
        cell.race([])


def test_search_counts_the_placements_it_tried(drawn):
    assert drawn("INV_1").tried == 1
    assert 1 <= drawn("ELFF_MUX2").tried <= len(cell.SPREADS) * cell.CANDIDATES


# widths in sites at which the exact placer and the search first routed each cell
NARROWEST = {"INV_1": 3, "TAP": 2, "FILL1": 1, "ELFF_NAND2": 28, "DDFF_ELM_NAND2": 23, "ELFF_MUX2": 37}


@pytest.mark.parametrize("name", sorted(NARROWEST))
def test_search_keeps_each_cell_as_narrow(name, drawn):
    assert drawn(name).width <= NARROWEST[name] * TEMPLATE.site


# ------------------------------------------------------------------------------
# Exact placer on the library cells
# ------------------------------------------------------------------------------

DYNAMIC = ("X1", "X1B", "X2")


# Three inverters at gate columns 510, 1530 and 2040 nm: VSS and VDD reach
# from the first column to the last, each input and output stays in one.
@pytest.mark.parametrize("limit, within", [(1530, True), (1529, False)])
def test_net_spans_by_hand(limit, within):
    found = place(topologies.THREE_INVERTERS)
    assert [gate.x for gate in found.gates] == [510, 1530, 2040]
    assert cell.net_spans(found) == {"A": 0, "B": 0, "C": 0, "X": 0, "Y": 0, "Z": 0, "VSS": 1530, "VDD": 1530}
    limited = dataclasses.replace(topologies.THREE_INVERTERS, spans={"VSS": limit, "A": 0})
    assert cell.within_spans(limited, found) is within


@pytest.mark.parametrize("name", ["INV_1", "ELFF_NAND2", "DDFF_ELM_NAND2", "ELFF_MUX2"])
def test_exact_placer_is_never_wider_than_the_order_search(name, drawn):
    layout = drawn(name)
    order_search = min(found.width for found in placements(library.get(name), count=cell.CANDIDATES))
    assert layout.solve.sites * TEMPLATE.site <= order_search
    assert layout.solve.bound <= layout.solve.sites


@pytest.mark.parametrize("name", ["ELFF_NAND2", "ELFF_MUX2"])
def test_dynamic_spans_never_exceed_the_order_search(name, drawn):
    exact, order_search = cell.net_spans(drawn(name).placement), cell.net_spans(drawn.by_search(name).placement)
    for net in DYNAMIC:
        assert exact[net] <= order_search[net], net
        assert exact[net] <= library.get(name).spans[net], net


@pytest.mark.parametrize("name", ["ELFF_NAND2", "ELFF_MUX2"])
def test_cells_are_no_wider_than_the_order_search_drew_them(name, drawn):
    assert drawn(name).width <= drawn.by_search(name).width


def test_exact_placer_gives_the_same_placement_twice():
    topology = library.get("DDFF_ELM_NAND2")
    found = placements(topology, count=cell.CANDIDATES)
    start = next(placement for placement in found if cell.within_spans(topology, placement))
    first, second = (placer.narrowest(topology, work=2.0, start=start) for _ in range(2))
    assert first[0] == second[0]
    assert first[1].columns == second[1].columns and first[1].order == second[1].order


@pytest.mark.parametrize("first, second, kept", [((13440, "wide"), (12960, "narrow"), (12960, "narrow")),
                                                 ((12960, "narrow"), (13440, "wide"), (12960, "narrow")),
                                                 ((), (13440, "wide"), (13440, "wide"))])
def test_merge_keeps_the_narrowest_failure_and_the_first_error(first, second, kept):
    search = cell.Search(library.get("INV_1"), TEMPLATE)
    search.tried, search.failed, search.first_error = 3, first, RouterError("A", [], "first") if first else None
    later = RouterError("B", [], "later")
    assert search.merge("layout", 4, second, later) == "layout"
    assert search.tried == 7 and search.failed == kept
    assert search.first_error.net == ("A" if first else "B")


@pytest.mark.parametrize("name, placer", [("DDFF_ELM_NAND2", "exact placer"), ("ELFF_MUX2", "order search")])
def test_record_names_the_placer_that_drew_the_cell(name, placer, drawn):
    layout = drawn(name)
    assert layout.placer == placer
    assert cell.record(library.get(name), layout)["placer"] == placer


@pytest.mark.xfail(strict=True, reason="miss:draw:mux2_order_35")
def test_order_search_narrowest_mux2_order_routes_unspread():
    topology = library.get("ELFF_MUX2")
    order = min(placements(topology, count=cell.CANDIDATES), key=lambda found: found.width)
    assert order.width == 35 * TEMPLATE.site
    layout, error, _ = cell.race([cell.rounds(topology, order, TEMPLATE)])
    assert layout is not None, str(error)


def test_build_prints_the_placements_tried(tmp_path, capsys):
    build.build(["INV_1"], tmp_path, ("lef",))
    assert "1.44 x 3.36 um, 1 placement tried" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Poly and Metal1 repairs
# ------------------------------------------------------------------------------

PAD_HALF = TEMPLATE.contact // 2 + TEMPLATE.contact_poly


@pytest.mark.parametrize("gap, closed", [(50, True), (TEMPLATE.gate_space - 5, True),
                                         (TEMPLATE.gate_space, False)])
def test_gap_between_pad_and_wider_finger(gap, closed):
    y = 1680
    above = Box(1000, y + PAD_HALF + gap, 1350, 3240)
    below = Box(1000, 90, 1350, y - PAD_HALF - gap)
    for finger, fill in ((above, Box(1025, y + PAD_HALF, 1325, above.y0)),
                         (below, Box(1025, below.y1, 1325, y - PAD_HALF))):
        assert router.pad_notches(1175, y, [finger], TEMPLATE) == ([fill] if closed else [])


def test_metal2_runs_over_the_contact_rows_without_vias():
    grid = maze.Grid([500], [240, 720, 1200, 1680], [500], [500], [], maze.Spacing())
    down = dict(grid.neighbours((2, 720, 2)))
    assert down[(2, 720, 1)] == "v2" and down[(1, 720, 2)] == "via"
    row = dict(grid.neighbours((2, 720, 1)))
    assert row == {(2, 1200, 1): "h2", (2, 720, 2): "v2"}
    assert (2, 720, 7) in dict(grid.neighbours((2, 720, 6)))


def test_metal2_on_a_contact_row_keeps_its_space():
    spacing = maze.Spacing()
    grid = maze.Grid([], [240, 720, 1200, 1680], [], [], [], spacing)
    a, b = maze.Net("A", []), maze.Net("B", [])
    a.route, b.route = {(2, 720, 1)}, {(2, 1200, 1)}
    assert not maze.clashes([a, b], grid)[1]
    b.route = {(2, 720 + 2 * spacing.wire2 + spacing.metal2 - 1, 1)}
    assert maze.clashes([a, b], grid)[1]


# A via (145 nm half width) beside a Metal1 wire (80 nm) must keep M1.b, so the
# look-up window of a line reaches as far as its widest shape.
@pytest.mark.parametrize("beside", ["via", "wire"])
@pytest.mark.parametrize("gap, near", [(0, False), (-1, True)])
def test_windowed_look_up_reaches_the_widest_shape(beside, gap, near):
    spacing = maze.Spacing()
    grid = maze.Grid([], [240, 720, 1200, 1680], [], [], [], spacing)
    nets = [maze.Net("A", []), maze.Net("B", []), maze.Net("C", [])]
    nets[1].edges = {((1, 3000, 4), (2, 3000, 4), "via")}
    nets[2].route = {(1, 6000, 4)}
    if beside == "via":
        node = (1, 3000 + spacing.via + spacing.wire1 + spacing.metal1 + gap, 4)
    else:
        node = (1, 6000 - 2 * spacing.wire1 - spacing.metal1 - gap, 4)
    holders = maze.spread(nets, nets[0], grid)
    assert holders.near(node, spacing.wire1, "A") == (1 if near else 0)


@pytest.mark.parametrize("gap, clash", [(0, False), (-1, True)])
def test_clash_sweep_reaches_the_widest_shape(gap, clash):
    spacing = maze.Spacing()
    grid = maze.Grid([], [240, 720, 1200, 1680], [], [], [], spacing)
    a, b = maze.Net("A", []), maze.Net("B", [])
    a.edges = {((1, 3000, 4), (2, 3000, 4), "via")}
    b.route = {(1, 3000 + spacing.via + spacing.wire1 + spacing.metal1 + gap, 4)}
    for nets in ([a, b], [b, a]):
        assert bool(maze.clashes(nets, grid)[1]) is clash


# ------------------------------------------------------------------------------
# Upright Via1 pads and Metal1 area
# ------------------------------------------------------------------------------

CENTRES = [240, 720, 1200, 1680, 2160]


def via_net(name, x, k, kind, extra=()):
    net = maze.Net(name, [])
    net.edges = {((1, x, k), (2, x, k), kind)} | set(extra)
    net.route = {node for a, b, _ in net.edges for node in (a, b)}
    return net


# Pads with end caps along the track (290 nm) on neighbouring site centres 480
# nm apart leave 190 nm of Metal2, under M2.b. Upright pads leave 280 nm.
@pytest.mark.parametrize("kind, clash", [("via", True), ("upright", False)])
def test_pads_on_neighbouring_site_centres(kind, clash):
    grid = maze.Grid([], CENTRES, [], [], [], maze.Spacing())
    a, b = via_net("A", 720, 4, kind), via_net("B", 1200, 4, kind)
    for nets in ([a, b], [b, a]):
        assert bool(maze.clashes(nets, grid)[1]) is clash


# An upright pad reaches 145 nm across its track, so a wire 420 nm away on the
# next track keeps only 175 nm of Metal2, under M2.b; two tracks away is clear.
@pytest.mark.parametrize("track, clash", [(3, True), (5, True), (6, False), (2, False)])
def test_upright_pad_end_caps_reach_the_next_track(track, clash):
    grid = maze.Grid([], CENTRES, [], [], [], maze.Spacing())
    a = via_net("A", 720, 4, "upright")
    b = maze.Net("B", [])
    b.route = {(2, 720, track)}
    for nets in ([a, b], [b, a]):
        assert bool(maze.clashes(nets, grid)[1]) is clash


def test_upright_pad_end_cap_is_covered_by_its_own_riser():
    up = {((2, 720, 4), (2, 720, 5), "v2")}
    assert maze.endcaps((2, 720, 4), up) == [(2, 720, 3)]
    assert maze.endcaps((2, 720, 4), {(b, a, kind) for a, b, kind in up}) == [(2, 720, 3)]
    assert maze.endcaps((2, 720, 4), set()) == [(2, 720, 3), (2, 720, 5)]
    assert maze.endcaps((2, 720, 1), set()) == [(2, 720, 2)]
    assert maze.endcaps((2, 720, 7), set()) == [(2, 720, 6)]
    halves = maze.halves(via_net("A", 720, 4, "upright", up), maze.Grid([], CENTRES, [], [], [], maze.Spacing()))
    assert halves[(1, 720, 4)] == maze.Spacing().via and halves[(2, 720, 4)] == maze.Spacing().wire2
    assert (2, 720, 3) in halves


# A pad along the track beside another net's pad on the next centre counts
# one clash (cost 300 x 6 at weight 5); the upright pad is free but holds two
# end caps (300 x 3), so the search takes it. Alone, the pad along the track
# (300) is cheaper.
@pytest.mark.parametrize("beside, kind", [(True, "upright"), (False, "via")])
def test_search_takes_the_cheaper_pad(beside, kind):
    grid = maze.Grid([], CENTRES, [], [], [], maze.Spacing())
    nets = [maze.Net("A", [])] + ([via_net("B", 1200, 4, "via")] if beside else [])
    holders = maze.spread(nets, nets[0], grid)
    target = (2, 720, 4)
    path, came = maze.search(grid, {(1, 720, 4)}, {target: 0}, "A", holders, {}, {}, 5.0, maze.Costs(), False)
    assert path == [(1, 720, 4), target]
    assert came[target][1] == kind


@pytest.mark.parametrize("kind, size", [("via", (290, 200)), ("upright", (200, 290))])
def test_pads_are_drawn_with_their_end_caps(kind, size):
    drawing = Drawing()
    router.draw_net(drawing, via_net("A", 720, 4, kind), TEMPLATE)
    pad = max((shape.box for shape in drawing.on(L.METAL2)), key=lambda box: box.width * box.height)
    assert (pad.width, pad.height) == size
    cut = drawing.on(L.VIA1)[0].box
    assert pad.x0 <= cut.x0 and pad.x1 >= cut.x1 and pad.y0 <= cut.y0 and pad.y1 >= cut.y1


# A lone via pad (290 by 210 nm, 0.0609 um2) needs 0.0291 um2 more for M1.d.
# Other nets 180 nm either side along its track leave it room only across.
PAD = Box(2855, 1575, 3145, 1785)


def boxed_pad(above=None, below=None):
    drawing = Drawing()
    drawing.add(L.METAL1, PAD, "A")
    drawing.add(L.METAL1, Box(2000, PAD.y0, PAD.x0 - TEMPLATE.m1_space, PAD.y1), "B")
    drawing.add(L.METAL1, Box(PAD.x1 + TEMPLATE.m1_space, PAD.y0, 4000, PAD.y1), "C")
    if above is not None:
        drawing.add(L.METAL1, Box(2000, above, 4000, above + 160), "D")
    if below is not None:
        drawing.add(L.METAL1, Box(2000, below - 160, 4000, below), "E")
    return drawing


@pytest.mark.parametrize("above, grown", [(None, Box(2855, 1575, 3145, 1890)),
                                          (1890 + 180, Box(2855, 1575, 3145, 1890)),
                                          (1890 + 179, Box(2855, 1470, 3145, 1785))])
def test_pad_without_room_along_its_track_grows_across_it(above, grown):
    drawing = boxed_pad(above=above)
    router.fill_area(drawing, TEMPLATE, 10000)
    added = [shape.box for shape in drawing.on(L.METAL1) if shape.net == "A" and shape.box != PAD]
    assert added == [grown]
    assert router.area([PAD, grown]) >= TEMPLATE.m1_area


def test_pad_without_room_either_way_fails():
    drawing = boxed_pad(above=PAD.y1 + TEMPLATE.m1_space, below=PAD.y0 - TEMPLATE.m1_space)
    with pytest.raises(RouterError, match="net A not routed .a Metal1 piece under M1.d with no room to grow"):
        router.fill_area(drawing, TEMPLATE, 10000)


def test_router_error_survives_a_worker_process():
    error = RouterError("CLK", [480, 960], "still shared after 150 rounds")
    again = pickle.loads(pickle.dumps(error))
    assert str(again) == str(error) and again.net == "CLK" and again.columns == [480, 960]


# ------------------------------------------------------------------------------
# Pin stubs for the block router
# ------------------------------------------------------------------------------

def test_pin_stub_nodes_keep_a_via_pad_where_the_net_has_one():
    spacing = maze.Spacing()
    grid = maze.Grid([], [240, 720, 1200, 1680], [], [], [], spacing)
    net = maze.Net("A", [])
    net.span = (4, 720, 1200)
    assert maze.access(net.span) == [(2, 720, 4), (2, 1200, 4)]
    assert maze.halves(net, grid)[(2, 720, 4)] == spacing.stub
    net.edges = {((1, 720, 4), (2, 720, 4), "via")}
    assert maze.halves(net, grid)[(2, 720, 4)] == spacing.via
    assert maze.halves(net, grid)[(2, 1200, 4)] == spacing.stub


def test_pin_stub_keeps_other_metal2_away():
    other = maze.Net("B", [])
    other.route = {(2, 1680, 4)}
    pin = maze.Net("A", [])
    pin.span = (4, 720, 1200)
    spacing = maze.Spacing()
    grid = maze.Grid([], [240, 720, 1200, 1680], [], [], [], spacing)
    assert not maze.clashes([pin, other], grid)[1]
    other.route = {(2, 1200 + spacing.stub + spacing.wire2 + spacing.metal2 - 1, 4)}
    assert maze.clashes([pin, other], grid)[1]


@pytest.mark.parametrize("gap, expected", [(209, True), (210, False), (0, False), (-50, False)])
def test_near_is_true_only_inside_the_spacing(gap, expected):
    a = Box(0, 0, 500, 200)
    b = Box(500 + gap, 0, 900 + gap, 200)
    assert router.near(a, b, 210) == expected
    assert router.near(b, a, 210) == expected


def test_pin_stub_refuses_other_metal2_too_close():
    drawing = Drawing()
    net = maze.Net("A", [])
    net.span = (4, 720, 1200)
    reach = -(-TEMPLATE.m2_area // TEMPLATE.m2_wire) // 2
    y = TEMPLATE.track_y(4)
    drawing.add(L.METAL2, Box(960 + reach + 200, y - 100, 2000, y + 100), "B")
    with pytest.raises(RouterError, match="net A not routed"):
        router.pin_stub(drawing, net, TEMPLATE)
    drawing.shapes.clear()
    drawing.add(L.METAL2, Box(960 + reach + 210, y - 100, 2000, y + 100), "B")
    stub = router.pin_stub(drawing, net, TEMPLATE)
    assert stub.width * stub.height >= TEMPLATE.m2_area
    assert [shape.box.x0 + shape.box.width // 2 for shape in drawing.on(L.VIA1)] == [960]


def test_pin_stub_uses_the_net_via_on_its_strip():
    drawing = Drawing()
    net = maze.Net("A", [])
    net.span = (4, 720, 1200)
    net.edges = {((1, 720, 4), (2, 720, 4), "via")}
    router.pin_stub(drawing, net, TEMPLATE)
    assert not drawing.on(L.VIA1)


# Risers on channel cell pins
RISER_Y = TEMPLATE.track_y(4)


def riser_strip(x0=95, x1=865, k=4):
    y, half = TEMPLATE.track_y(k), TEMPLATE.pin_width // 2
    return Box(x0, y - half, x1, y + half)


def test_pin_riser_spans_the_pin_track_and_both_neighbours():
    drawing = Drawing()
    riser = router.pin_riser(drawing, riser_strip(), "A", TEMPLATE)
    cap = TEMPLATE.via // 2 + TEMPLATE.m2_endcap
    assert (riser.y0, riser.y1) == (TEMPLATE.track_y(3) - cap, TEMPLATE.track_y(5) + cap)
    assert riser.x0 + riser.width // 2 == 240 and riser.width == TEMPLATE.m2_wire
    assert [(v.box.x0 + v.box.width // 2, v.box.y0 + v.box.height // 2) for v in drawing.on(L.VIA1)] \
        == [(240, RISER_Y)]


def test_pin_riser_stops_at_the_last_signal_track():
    drawing = Drawing()
    riser = router.pin_riser(drawing, riser_strip(k=6), "A", TEMPLATE)
    cap = TEMPLATE.via // 2 + TEMPLATE.m2_endcap
    assert (riser.y0, riser.y1) == (TEMPLATE.track_y(5) - cap, TEMPLATE.track_y(6) + cap)


@pytest.mark.parametrize("gap, centre", [(209, 240), (210, 720)])
def test_pin_riser_moves_off_a_site_centre_with_other_metal2_too_close(gap, centre):
    drawing = Drawing()
    right = 720 + TEMPLATE.m2_wire // 2
    drawing.add(L.METAL2, Box(right + gap, RISER_Y - 100, right + gap + 200, RISER_Y + 100), "B")
    riser = router.pin_riser(drawing, riser_strip(x0=95, x1=1345), "A", TEMPLATE)
    assert riser.x0 + riser.width // 2 == centre


def test_pin_riser_takes_the_centre_nearest_the_strip_middle():
    drawing = Drawing()
    riser = router.pin_riser(drawing, riser_strip(x0=575, x1=1825), "A", TEMPLATE)
    assert riser.x0 + riser.width // 2 == 1200


def test_pin_riser_refuses_a_strip_with_no_free_centre():
    drawing = Drawing()
    drawing.add(L.METAL2, Box(665, 695, 865, 2665), "Y")
    drawing.add(L.METAL2, Box(0, 2300, 400, 2500), "B")
    with pytest.raises(RouterError, match="no room for a pin riser"):
        router.pin_riser(drawing, riser_strip(), "A", TEMPLATE)


@pytest.mark.parametrize("gap, centre", [(219, 720), (220, 240)])
def test_pin_riser_keeps_its_via_from_another_via1(gap, centre):
    drawing = Drawing()
    half = TEMPLATE.via // 2
    assert TEMPLATE.via_space == 220
    drawing.add(L.VIA1, Box(240 - half, RISER_Y + half + gap, 240 + half, RISER_Y + half + gap + TEMPLATE.via))
    riser = router.pin_riser(drawing, riser_strip(), "A", TEMPLATE)
    assert riser.x0 + riser.width // 2 == centre


@pytest.mark.parametrize("name", ["DDFF_ELM_NAND2", "INV_1"])
def test_every_pin_offers_metal2_to_the_block_router(drawn, name):
    layout = drawn(name)
    if name == "INV_1":
        (_, strip), (layer, riser) = layout.pins["A"]
        assert layer == L.METAL2 and riser.height > 2 * TEMPLATE.m1_pitch
        assert strip.x0 <= riser.x0 and riser.x1 <= strip.x1
        assert any(shape.net == "Y" for shape in layout.drawing.on(L.METAL2))
        return
    for port in library.get(name).signal_ports:
        (_, strip), (layer, stub) = layout.pins[port]
        assert layer == L.METAL2 and stub.width * stub.height >= TEMPLATE.m2_area
        assert strip.x0 <= stub.x0 + 50 and stub.x1 - 50 <= strip.x1
        for shape in layout.drawing.on(L.METAL2):
            assert shape.net == port or not router.near(shape.box, stub, TEMPLATE.m2_space)


MARGIN = TEMPLATE.metal_margin


@pytest.mark.parametrize("x0, x1, inside", [
    (MARGIN,     2000 - MARGIN,     True),
    (MARGIN - 1, 2000 - MARGIN,     False),
    (MARGIN,     2000 - MARGIN + 1, False),
])
def test_span_may_reach_the_margin_but_not_past_it(x0, x1, inside):
    assert router.inside_sides(x0, x1, 2000, TEMPLATE) is inside


def boxed_across(drawing, x0, x1, y0, y1):
    """Metal1 of net C at M1.b above and below a track."""
    drawing.add(L.METAL1, Box(x0, y1 + TEMPLATE.m1_space, x1, y1 + TEMPLATE.m1_space + 160), "C")
    drawing.add(L.METAL1, Box(x0, y0 - TEMPLATE.m1_space - 160, x1, y0 - TEMPLATE.m1_space), "C")


def test_area_fill_grows_up_to_the_margin():
    # A 290 x 160 nm piece must reach 565 nm to meet M1.d (0.09 um2 over
    # 160 nm is 562.5 nm, and the fill grows in 5 nm steps). With nothing
    # left of the piece's margin it can grow only to the right, by 275 nm.
    # Other nets M1.b above and below keep it from growing across its track.
    width = MARGIN + 565 + MARGIN
    for side, fits in ((width, True), (width - 1, False)):
        drawing = Drawing()
        boxed_across(drawing, 0, side, 1180, 1340)
        drawing.add(L.METAL1, Box(MARGIN, 1180, MARGIN + 290, 1340), "A")
        if fits:
            router.fill_area(drawing, TEMPLATE, side)
            assert drawing.on(L.METAL1)[-1].box == Box(MARGIN, 1180, side - MARGIN, 1340)
        else:
            with pytest.raises(RouterError, match="no room to grow"):
                router.fill_area(drawing, TEMPLATE, side)


def test_area_fill_counts_pieces_grown_before_it():
    # A can grow only to the right and B only to the left; B's growth keeps
    # M1.b to A as drawn but not to A once grown, so the fill must give up.
    drawing = Drawing()
    boxed_across(drawing, 0, 1400, 1180, 1340)
    drawing.add(L.METAL1, Box(90, 1180, 380, 1340), "A")
    drawing.add(L.METAL1, Box(1000, 1180, 1310, 1340), "B")
    with pytest.raises(RouterError, match="net B not routed"):
        router.fill_area(drawing, TEMPLATE, 1400)


@pytest.mark.parametrize("name", ["DDFF_ELM_NAND2", "ELFF_MUX2"])
def test_metal1_keeps_its_space_to_the_pins(name, drawn):
    layout = drawn(name)
    for port, shapes in layout.pins.items():
        for _, pin in shapes:
            for shape in layout.drawing.on(L.METAL1):
                if shape.net in (port, "VDD", "VSS"):
                    continue
                apart = max(shape.box.x0 - pin.x1, pin.x0 - shape.box.x1, shape.box.y0 - pin.y1,
                            pin.y0 - shape.box.y1)
                assert apart >= TEMPLATE.m1_space, (port, shape)


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def lef_rects(text):
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", line)
        if match:
            found.append(Box(*(round(float(v) * 1000) for v in match.groups())))
    return found


@pytest.mark.parametrize("name", ["INV_1", "TAP", "FILL1", "DDFF_ELM_NAND2"])
def test_lef_covers_every_metal_shape(name, drawn):
    topology = library.get(name)
    layout = drawn(name)
    rects = lef_rects(lef.macro(topology, layout))
    for shape in layout.drawing.on(L.METAL1) + layout.drawing.on(L.METAL2):
        assert any(r.x0 <= shape.box.x0 and r.y0 <= shape.box.y0 and r.x1 >= shape.box.x1 and r.y1 >= shape.box.y1
                   for r in rects), shape


def test_cdl_from_topology():
    text = cdl.write(library.INV_1)
    assert ".SUBCKT INV_1 A Y VDD VSS" in text
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1" in text


def test_cdl_names_every_device_as_a_mosfet():
    # ngspice reads a name's first letter as the element type
    for line in cdl.write(library.ELFF_NAND2).splitlines()[2:-1]:
        assert line.startswith("M"), line


def test_views_name_their_generator(drawn):
    topology = library.INV_1
    layout = drawn("INV_1")
    for text in (cdl.write(topology), lef.macro(topology, layout), verilog.write(library.TAP), lef.site()):
        assert "written by muster.views." in text.splitlines()[0]


def test_register_model_clears_and_captures():
    typical = ROOT / "lib" / "muster_typ_1p20V_25C.lib"
    text = verilog.write(library.ELFF_NAND2, typical)
    assert "always @(posedge CLK or negedge RN)" in text
    assert "if (!RN) IQ <= 1'b0;" in text and "else IQ <= A&B;" in text
    assert "assign QN = IQN;" in text
    for check in ("$setup(A, posedge CLK", "$hold(posedge CLK, B", "$recovery(posedge RN", "$width(negedge RN"):
        assert check in text, check
    plain = verilog.write(library.DDFF_ELM_NAND2, typical)
    assert "always @(posedge CLK)\n" in plain and "input RN" not in plain and "negedge RN" not in plain


def test_site_lef():
    text = lef.site()
    assert "SITE MusterSite" in text and "SYMMETRY Y ;" in text and "SIZE 0.48 BY 3.36 ;" in text


def test_gds_labels_every_port(tmp_path, drawn):
    layout = drawn("INV_1")
    path = to_gds(layout, tmp_path / "INV_1.gds")
    top = gdstk.read_gds(str(path)).top_level()[0]
    labels = {(label.text, label.layer, label.texttype) for label in top.labels}
    assert labels == {(port, 8, 25) for port in ("A", "Y", "VDD", "VSS")} | {("A", 10, 25)}
    assert sum(1 for p in top.polygons if (p.layer, p.datatype) == (8, 2)) == 4


def test_layout_does_not_depend_on_hash_order(tmp_path):
    # a set iterated in hash order once made the committed LEF differ from a fresh build
    builds = {}
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed)
        builds[seed] = subprocess.Popen([sys.executable, "-m", "muster.build", "--out", str(tmp_path / seed),
                                         "--view", "lef", "DDFF_ELM_NAND2"], env=env, cwd=ROOT,
                                        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert all(build.wait() == 0 for build in builds.values())
    texts = [(tmp_path / seed / "lef" / "DDFF_ELM_NAND2.lef").read_text() for seed in builds]
    assert texts[0] == texts[1]


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_device_names_are_unique_and_inputs_drive_only_gates(name):
    topology = library.get(name)
    names = [device.name for device in topology.devices]
    assert len(names) == len(set(names))
    diffusions = {net for device in topology.devices for net in (device.drain, device.source)}
    assert not diffusions & set(topology.inputs)


def test_gate_landing_widens_to_the_whole_pin():
    # Metal2 centres at 240 and 720 put the pin either side of a gate at 480.
    rules = C.Rules(centres=(240, 720))
    assert C.landing_of(gate("a", 480), False, rules) == (480 - 215, 480 + 215)
    assert C.landing_of(gate("a", 480), True, rules) == (240 - 145, 720 + 145)


@pytest.mark.parametrize("gap, expected", [(-1, True), (0, True), (1, False)])
def test_boxes_that_meet_at_an_edge_touch_in_either_order(gap, expected):
    a = Box(0, 0, 500, 200)
    b = Box(500 + gap, 0, 900 + gap, 200)
    assert router.touch(a, b) == expected
    assert router.touch(b, a) == expected


def test_pin_subnet_extent_covers_the_whole_pin():
    # Metal2 centres at 240 and 720 put the pin either side of a gate at 480.
    rules = C.Rules(centres=(240, 720))
    subnet = C.Subnet("a", [gate("a", 480)], pin=True)
    C.extent(subnet, rules)
    assert (subnet.x0, subnet.x1) == (240 - 145, 720 + 145)
    assert subnet.bare == C.lengthened(480 - 145, 480 + 145, rules)
