# ==============================================================================
# cell.py  Topology to placement, routing and GDS
# ==============================================================================

from dataclasses import dataclass

import gdstk

from muster.layout import primitives as P
from muster.layout.placer import placements
from muster.layout.primitives import Box, Drawing
from muster.layout.router import RouterError, route
from muster.tech import layers as L
from muster.tech.template import TEMPLATE


@dataclass
class Layout:
    name:      str
    width:     int
    drawing:   Drawing
    pins:      dict       # port -> list of (layer, Box)
    placement: object


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

SPREADS    = (0, 20, 40, 80, 120, 240)   # nm added to every gate pitch when a cell does not route
CANDIDATES = 5               # placements tried at each spread


def generate(topology, t=TEMPLATE):
    """The narrowest placement that routes; the first placement's error otherwise."""
    failure = None
    for spread in SPREADS:
        for placement in placements(topology, t, count=CANDIDATES, spread=spread):
            try:
                return draw(topology, placement, t)
            except RouterError as error:
                failure = failure or error
    raise failure


def draw(topology, placement, t):
    drawing = Drawing()
    width = placement.width

    # devices and wires
    routing = route(topology, placement, drawing, t)

    # frame
    P.boundary(drawing, width, t)
    P.rails(drawing, width, t)
    P.wells(drawing, width, t, psd=topology.role != "tap")

    # supply pins on the rails
    pins = dict(routing.pins)
    half = t.rail_width // 2
    pins["VSS"] = [(L.METAL1, Box(0, -half, width, half))]
    pins["VDD"] = [(L.METAL1, Box(0, t.height - half, width, t.height + half))]
    return Layout(topology.name, width, drawing, pins, placement)


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def to_gds(layout, path):
    """Write the cell alone, with pin shapes and text labels on each port."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in layout.drawing.shapes:
        box = shape.box
        cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                 layer=shape.layer[0], datatype=shape.layer[1]))
    for port, shapes in layout.pins.items():
        for layer, box in shapes:
            pin = L.PIN_OF[layer]
            text = L.TEXT_OF[layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=pin[0], datatype=pin[1]))
            centre = ((box.x0 + box.x1) / 2000, (box.y0 + box.y1) / 2000)
            cell.add(gdstk.Label(port, centre, layer=text[0], texttype=text[1]))
    library.write_gds(str(path))
    return path
