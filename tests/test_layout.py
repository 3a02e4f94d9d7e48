# ==============================================================================
# test_layout.py  Placement, routing and views of the first cells
# ==============================================================================

import re

import gdstk
import pytest

from muster.circuits import library
from muster.layout.cell import generate, to_gds
from muster.layout.placer import PlacementError, place
from muster.layout.primitives import Box, Drawing
from muster.layout.router import RouterError
from muster.tech import layers as L
from muster.views import cdl, lef, verilog
from tests.cases import topologies


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_inverter_columns():
    placement = place(library.INV_1)
    assert [column.kind for column in placement.columns] == ["pin", "diffusion", "gate", "diffusion"]
    assert [column.x for column in placement.columns] == [240, 605, 860, 1115]
    assert placement.width == 1440


def test_inverter_source_faces_the_pin():
    _, source, _, drain = place(library.INV_1).columns
    assert (source.n_net, source.p_net) == ("VSS", "VDD")
    assert (drain.n_net, drain.p_net) == ("Y", "Y")


def test_tap_is_two_sites():
    placement = place(library.TAP)
    assert placement.width == 960
    assert sorted(column.net for column in placement.of("tie")) == ["VDD", "VSS"]


def test_unpaired_device_refused():
    with pytest.raises(PlacementError, match="MN1 has no PMOS partner on E"):
        place(topologies.UNPAIRED)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_diffusion_break_refused():
    with pytest.raises(PlacementError, match="diffusion break before MN1"):
        place(topologies.NAND2)


def test_output_on_two_columns_names_the_net():
    with pytest.raises(RouterError) as caught:
        generate(topologies.NOR2)
    assert caught.value.net == "Y"
    assert "at columns [1595, 2105]" in str(caught.value)


def test_port_without_shape_names_the_port():
    with pytest.raises(RouterError, match="net Z not routed"):
        generate(topologies.FLOATING)


def test_empty_box_refused():
    with pytest.raises(ValueError):
        Drawing().add(L.METAL1, Box(0, 0, 0, 100))


def test_inverter_pins_reach_metal2_tracks():
    layout = generate(library.INV_1)
    for port in ("A", "Y"):
        (_, box), = layout.pins[port]
        tracks = [240 + 480 * k for k in range(3)]
        # the flow's Via1_YX lands a 0.21 um wide Metal1 pad
        assert any(box.x0 <= x - 105 and x + 105 <= box.x1 for x in tracks), port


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


@pytest.mark.parametrize("name", ["INV_1", "TAP"])
def test_lef_covers_every_metal_shape(name):
    topology = library.get(name)
    layout = generate(topology)
    rects = lef_rects(lef.macro(topology, layout))
    for shape in layout.drawing.on(L.METAL1):
        assert any(r.x0 <= shape.box.x0 and r.y0 <= shape.box.y0 and r.x1 >= shape.box.x1 and r.y1 >= shape.box.y1
                   for r in rects), shape


def test_cdl_from_topology():
    text = cdl.write(library.INV_1)
    assert ".SUBCKT INV_1 A Y VDD VSS" in text
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1" in text


def test_views_name_their_generator():
    topology = library.INV_1
    layout = generate(topology)
    for text in (cdl.write(topology), lef.macro(topology, layout), verilog.write(library.TAP), lef.site()):
        assert "written by muster.views." in text.splitlines()[0]


def test_site_lef():
    text = lef.site()
    assert "SITE MusterSite" in text and "SYMMETRY Y ;" in text and "SIZE 0.48 BY 3.36 ;" in text


def test_gds_labels_every_port(tmp_path):
    layout = generate(library.INV_1)
    path = to_gds(layout, tmp_path / "INV_1.gds")
    cell = gdstk.read_gds(str(path)).top_level()[0]
    labels = {(label.text, label.layer, label.texttype) for label in cell.labels}
    assert labels == {(port, 8, 25) for port in ("A", "Y", "VDD", "VSS")}
    assert sum(1 for p in cell.polygons if (p.layer, p.datatype) == (8, 2)) == 4
