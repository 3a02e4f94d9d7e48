# ==============================================================================
# cell.py  Topology to placement, routing and GDS
# ==============================================================================

import multiprocessing
from dataclasses import asdict, dataclass

import gdstk

from muster.layout import primitives as P
from muster.layout import router
from muster.layout import placer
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
    solve:     object = None   # the exact placer's width stage
    failed:    tuple = ()      # (nm, router error) of the narrowest placement that did not route
    placer:    str = "order search"   # the placer whose placement was drawn


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

SPREADS    = (0, 20, 40, 80, 120, 240)   # nm added to every gate pitch when a cell does not route
CANDIDATES = 5               # placements tried at each spread
TURN       = 25              # negotiation rounds a placement takes before the next one's turn


class Search:
    """Placements raced by width, with the count tried and the narrowest failure."""

    def __init__(self, topology, t):
        self.topology, self.t = topology, t
        self.tried, self.failed, self.first_error, self.seen = 0, (), None, set()

    def race_widths(self, found):
        fresh = []
        for placement in found:
            if key(placement) not in self.seen:
                self.seen.add(key(placement))
                fresh.append(placement)
        for width in sorted({placement.width for placement in fresh}):
            group = [placement for placement in fresh if placement.width == width]
            layout, error, started = race([rounds(self.topology, placement, self.t) for placement in group])
            self.tried += started
            if layout is not None:
                return layout
            self.first_error = self.first_error or error
            if not self.failed or width < self.failed[0]:
                self.failed = (width, str(error))
        return None

    def merge(self, layout, tried, failed, error):
        """Counts of placements routed in another process; gives its layout."""
        self.tried += tried
        self.first_error = self.first_error or error
        if failed and (not self.failed or failed[0] < self.failed[0]):
            self.failed = failed
        return layout


def key(placement):
    """What makes two placements the same drawing."""
    return placement.columns, placement.order, placement.spread


def net_spans(placement):
    """Each net's span in nm, from its first to its last gate column."""
    xs = {}
    for gate in placement.gates:
        for device in (gate.column.n, gate.column.p):
            if device is not None:
                for net in (device.gate, device.drain, device.source):
                    xs.setdefault(net, []).append(gate.x)
    return {net: max(found) - min(found) for net, found in xs.items()}


def within_spans(topology, placement):
    """Whether a placement keeps every dynamic net inside its span limit."""
    spans = net_spans(placement)
    return all(spans[net] <= limit for net, limit in topology.spans.items() if net in spans)


def generate(topology, t=TEMPLATE, exact=True):
    """The narrowest placement that routes; the first placement's error otherwise.

    The order search routes its placements a spread at a time, from the
    least, until one routes. Where the exact placer runs, it places and
    routes in a process of its own beside the order search, and a third
    process routes the order search's second spread ahead of time, which is
    dropped where the first spread routes. The narrower layout is kept, the
    exact placer's where both are as wide. The placements of one width share
    their negotiation rounds in turns, so a placement that routes in few
    rounds is not kept waiting behind ones that never route. Of those that
    finish in the same turn, the better ranked wins.
    """
    search, solve = Search(topology, t), None
    found = placements(topology, t, count=CANDIDATES)
    narrowest = min(placement.width for placement in found)
    spreads = list(SPREADS[1:])
    if exact and topology.devices:
        start = next((placement for placement in found if within_spans(topology, placement)), None)
        context = multiprocessing.get_context("spawn")
        with context.Pool(1) as exact_pool, context.Pool(1) as ahead_pool:
            exact_job = exact_pool.apply_async(exact_stage, (topology, t, start, {key(p) for p in found}))
            ahead_job = ahead_pool.apply_async(spread_stage, (topology, t, spreads.pop(0)))
            layout = search.race_widths(found)
            if layout is None:
                layout = search.merge(*ahead_job.get())
            ahead_pool.terminate()
            solve, first, exact_layout, *counts = exact_job.get()
        narrowest = min(narrowest, first)
        search.merge(None, *counts)
        if exact_layout is not None and (layout is None or exact_layout.width <= layout.width):
            layout = exact_layout
            layout.placer = "exact placer"
    else:
        layout = search.race_widths(found)
    for spread in spreads:
        if layout is not None:
            break
        layout = search.race_widths(placements(topology, t, CANDIDATES, spread))
    if layout is None:
        raise search.first_error
    layout.tried = search.tried
    layout.narrowest, layout.solve, layout.failed = narrowest, solve, search.failed
    return layout


def exact_stage(topology, t, start, seen=()):
    """The exact placer's narrowest width, its shapes there and the first of them that routes.

    Placements in seen are left to the order search, which routes them anyway.
    """
    search = Search(topology, t)
    search.seen = set(seen)
    solve, first = placer.narrowest(topology, t, start=start)
    layout = search.race_widths(placer.shaped(topology, solve.sites, first, t))
    return solve, first.width, layout, search.tried, search.failed, search.first_error


def spread_stage(topology, t, spread):
    """The order search's placements at one spread, raced by width."""
    search = Search(topology, t)
    layout = search.race_widths(placements(topology, t, CANDIDATES, spread))
    return layout, search.tried, search.failed, search.first_error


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
    solve = layout.solve
    return {
        "cell":      topology.name,
        "site":      t.site,
        "width":     layout.width,
        "narrowest": layout.narrowest,
        "tried":     layout.tried,
        "placer":    layout.placer,
        "exact":     None if solve is None else {"status": solve.status, "sites": solve.sites, "bound": solve.bound},
        "failed":    None if not layout.failed else {"width": layout.failed[0], "error": layout.failed[1]},
        "breakdown": asdict(parts),
    }
