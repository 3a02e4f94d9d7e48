# ==============================================================================
# cell.py  Topology to placement, routing and GDS
# ==============================================================================

from dataclasses import asdict, dataclass

import gdstk

from muster.layout import primitives as P
from muster.layout import router
from muster.layout.placer import breakdown, placements
from muster.layout.primitives import Box, Drawing
from muster.layout.router import RouterError
from muster.tech import layers as L
from muster.tech.template import TEMPLATE


@dataclass
class Layout:
    name:      str
    width:     int
    drawing:   Drawing
    pins:      dict       # port -> list of (layer, Box)
    placement: object
    tried:     int = 1    # placements whose routing began, this one included
    narrowest: int = 0    # nm, the narrowest placement of the first spread


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

SPREADS    = (0, 20, 40, 80, 120, 240)   # nm added to every gate pitch when a cell does not route
CANDIDATES = 5               # placements tried at each spread
TURN       = 25              # negotiation rounds a placement takes before the next one's turn


def generate(topology, t=TEMPLATE):
    """The narrowest placement that routes; the first placement's error otherwise.

    The placements of one spread and width share their negotiation rounds in
    turns, so a placement that routes in few rounds is not kept waiting
    behind ones that never route. Of those that finish in the same turn, the
    better ranked wins.
    """
    failure, tried, narrowest = None, 0, 0
    for spread in SPREADS:
        found = placements(topology, t, count=CANDIDATES, spread=spread)
        narrowest = narrowest or min(placement.width for placement in found)
        for width in sorted({placement.width for placement in found}):
            group = [placement for placement in found if placement.width == width]
            layout, error, started = race([rounds(topology, placement, t) for placement in group])
            tried += started
            if layout is not None:
                layout.tried = tried
                layout.narrowest = narrowest
                return layout
            failure = failure or error
    raise failure


def race(attempts, turn=TURN):
    """The result of the first attempt to finish, taking turns of so many rounds.

    Gives (result, None, started) for the winner, or (None, first error,
    started) when every attempt fails.
    """
    running = list(enumerate(attempts))
    if not running:
        raise ValueError("no placement to route")
    errors, started = {}, set()
    while running:
        waiting = []
        for index, attempt in running:
            started.add(index)
            try:
                for _ in range(turn):
                    next(attempt)
            except StopIteration as done:
                return done.value, None, len(started)
            except RouterError as error:
                errors[index] = error
                continue
            waiting.append((index, attempt))
        running = waiting
    return None, errors[min(errors)], len(started)


def rounds(topology, placement, t):
    """Placement to layout, yielding after each negotiation round of its routing."""
    drawing = Drawing()
    width = placement.width

    # devices and wires
    routing = yield from router.rounds(topology, placement, drawing, t)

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


# ------------------------------------------------------------------------------
# Placement record
# ------------------------------------------------------------------------------

def record(topology, layout, t=TEMPLATE):
    """The drawn placement's width and its breakdown, for the area report."""
    parts = breakdown(topology, layout.placement, t)
    return {
        "cell":      topology.name,
        "site":      t.site,
        "width":     layout.width,
        "narrowest": layout.narrowest,
        "tried":     layout.tried,
        "breakdown": asdict(parts),
    }
