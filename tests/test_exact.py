# ==============================================================================
# test_exact.py  Exact placer on small topologies worked out by hand
# ==============================================================================

import pytest

from muster.layout import placer
from muster.layout.placer import PlacementError, Solve
from muster.tech.template import TEMPLATE
from tests.cases import topologies

SITE = TEMPLATE.site

def edge(placement):
    return max(node.x for node in placement.nodes) + placer.Pitches(TEMPLATE).end + TEMPLATE.activ_margin


def members(placement):
    return {(column.net, column.n and column.n.name, column.p and column.p.name) for column in placement.columns}


# ------------------------------------------------------------------------------
# Hand cases
# ------------------------------------------------------------------------------

def test_nand_and_inverter_share_every_diffusion_by_hand():
    # Every column pairs, both rows run Y mid VSS Z and VDD Y VDD Z without a
    # break, and the wide fingers keep the pads beside each other, so every
    # gap is a contacted pitch of 510 nm after a first gate at 510 nm.
    solve, placement = placer.narrowest(topologies.NAND2_INVERTER, work=5.0)
    assert [gate.x for gate in placement.gates] == [510, 1020, 1530]
    assert edge(placement) == 2040
    assert placement.width == 5 * SITE
    assert solve == Solve("OPTIMAL", 5, 5) and solve.proven
    assert members(placement) == {("A", "MN0", "MP0"), ("B", "MN1", "MP1"), ("Y", "MN2", "MP2")}


def test_narrowest_order_pairs_past_the_order_search_by_hand():
    # MN0 b c, MN3 c a and MN1 a VSS share along the NMOS row, MP2 c VDD, MP5
    # VDD c and MP4 c b along the PMOS row. Net a is private and the narrow
    # fingers leave pads two tracks apart, so MN1 takes the plain pitch.
    # Gates at 510, 1020, 1415 and 1810 end the cell at 2320 nm, 5 sites.
    # Four columns at the plain pitch of 395 nm need 2205 nm, so 5 is least.
    solve, placement = placer.narrowest(topologies.REPAIRED, work=5.0)
    assert [gate.x for gate in placement.gates] == [510, 1020, 1415, 1810]
    assert edge(placement) == 2320
    assert solve.sites == 5 and solve.bound == 5
    assert ("B", "MN3", "MP5") in members(placement)
    assert min(found.width for found in placer.placements(topologies.REPAIRED, count=8)) == 6 * SITE


# ------------------------------------------------------------------------------
# Reports and errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("solve, text", [
    (Solve("OPTIMAL", 23, 23), "23 sites, proven narrowest"),
    (Solve("FEASIBLE", 23, 23), "23 sites, proven narrowest"),
    (Solve("FEASIBLE", 28, 25), "28 sites, not proven (FEASIBLE), lower bound 25 sites"),
    (Solve("FEASIBLE", 28, 27), "28 sites, not proven (FEASIBLE), lower bound 27 sites"),
])
def test_width_stage_prints_a_bound_unless_it_is_reached(solve, text):
    assert str(solve) == text


def test_span_limit_just_under_one_pitch_fails_naming_the_cell():
    # Y reaches the gates of A and B, whose columns lie at least 510 nm apart.
    with pytest.raises(PlacementError, match="NAND2: the exact placer found no placement .INFEASIBLE."):
        placer.narrowest(topologies.NAND2, work=5.0, spans={"Y": 509})


def test_span_limit_at_one_pitch_is_met():
    solve, placement = placer.narrowest(topologies.NAND2, work=5.0, spans={"Y": 510})
    assert solve.proven
    assert [gate.x for gate in placement.gates][1] - placement.gates[0].x == 510


def test_exact_placer_refuses_an_empty_cell():
    with pytest.raises(PlacementError, match="EMPTY: no devices"):
        placer.narrowest(topologies.EMPTY)


def test_device_without_a_gate_contact_track_is_refused():
    with pytest.raises(PlacementError, match="WIDE: device MP0 leaves no gate contact track"):
        placer.narrowest(topologies.WIDE)
