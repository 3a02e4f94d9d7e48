# ==============================================================================
# router.py  Metal1 and poly wiring of one placed cell
# ==============================================================================

from dataclasses import dataclass, field

from muster.layout import primitives as P
from muster.layout.primitives import Box
from muster.tech import layers as L
from muster.tech.template import TEMPLATE


class RouterError(ValueError):
    """A net the router could not wire, named with the columns it lies on."""

    def __init__(self, net, columns, why):
        super().__init__(f"net {net} not routed ({why}) at columns {columns}")
        self.net = net


@dataclass
class Routing:
    drawing: object
    pins:    dict = field(default_factory=dict)   # port -> list of (layer, Box)


# ------------------------------------------------------------------------------
# Diffusion columns
# ------------------------------------------------------------------------------

def row_span(t, p_side, device_width):
    """Activ y range of one row for the given finger width."""
    if p_side:
        return t.pmos_bottom, t.pmos_bottom + device_width
    return t.nmos_top - device_width, t.nmos_top


def row_widths(placement):
    widths = {"n": 0, "p": 0}
    for column in placement.of("gate"):
        widths["n"] = max(widths["n"], column.n_device.width)
        widths["p"] = max(widths["p"], column.p_device.width)
    return widths


def contact_metal(drawing, placement, t):
    """Contact columns of every diffusion column, keyed by (x, row)."""
    widths = row_widths(placement)
    n_span = row_span(t, False, widths["n"])
    p_span = row_span(t, True, widths["p"])
    metal = {}
    for column in placement.of("diffusion"):
        metal[(column.x, "n")] = (column.n_net, P.contact_column(drawing, column.x, *n_span, t, column.n_net))
        metal[(column.x, "p")] = (column.p_net, P.contact_column(drawing, column.x, *p_span, t, column.p_net))
    return metal, n_span, p_span


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route(topology, placement, drawing, t=TEMPLATE):
    routing = Routing(drawing)
    if topology.role == "tap":
        for column in placement.of("tie"):
            tie_column(drawing, column, t)
        return routing
    metal, n_span, p_span = contact_metal(drawing, placement, t)
    half = t.wire // 2

    # devices
    for column in placement.of("gate"):
        P.mos_finger(drawing, column.x, n_span[0], p_span[1], t, column.net)
    for x0, x1 in placement.n_activ:
        P.activ(drawing, x0, x1, *n_span)
    for x0, x1 in placement.p_activ:
        P.activ(drawing, x0, x1, *p_span)

    # supplies to the rails
    for (x, row), (net, box) in metal.items():
        if (net, row) in (("VSS", "n"), ("VDD", "p")):
            strap_to_rail(drawing, box, net, t)
        elif net in ("VDD", "VSS"):
            raise RouterError(net, [x], "supply on the far row")

    # signal nets joining both rows
    signals = {}
    for (x, row), (net, box) in metal.items():
        if net not in ("VDD", "VSS"):
            signals.setdefault(net, []).append((x, row, box))
    for net, pieces in signals.items():
        xs = sorted({x for x, _, _ in pieces})
        if len(pieces) == 1 and net not in topology.ports_named:
            continue
        if len(xs) != 1 or len(pieces) != 2:
            raise RouterError(net, xs, "needs a channel track, which this router does not draw yet")
        x = xs[0]
        strap = Box(x - half, min(b.y0 for _, _, b in pieces), x + half, max(b.y1 for _, _, b in pieces))
        if net in topology.outputs:
            strap = reach_track(strap, placement, t)
        drawing.add(L.METAL1, strap, net)
        routing.pins.setdefault(net, []).append((L.METAL1, strap))

    # input pins with poly straps to their gates
    gates = placement.of("gate")
    for pin in placement.of("pin"):
        targets = [column for column in gates if column.net == pin.net]
        if not targets:
            raise RouterError(pin.net, [pin.x], "no gate")
        between = [column for column in gates if pin.x < column.x < targets[-1].x and column.net != pin.net]
        if between:
            raise RouterError(pin.net, [pin.x] + [column.x for column in between], "poly strap would cross a gate")
        y = t.contact_row_n
        pad, _ = P.gate_contact(drawing, pin.x, y, t, pin.net)
        strap_half = t.gate_length // 2
        drawing.add(L.GATPOLY, Box(pad.x1 - strap_half, y - strap_half, targets[-1].x, y + strap_half), pin.net)
        pin_half = t.pin_width // 2
        strip = Box(pin.x - pin_half, t.track_y(2) - half, pin.x + pin_half, t.track_y(6) + half)
        drawing.add(L.METAL1, strip, pin.net)
        routing.pins.setdefault(pin.net, []).append((L.METAL1, strip))

    # every port reached
    for port in topology.signal_ports:
        if port not in routing.pins:
            raise RouterError(port, [], "no pin shape")
    return routing


def tie_column(drawing, column, t):
    """An ntap1 under VDD or a ptap1 under VSS, strapped to its rail."""
    p_type = column.n_device.kind == "ptap1"
    half = t.tie_width // 2
    if p_type:
        y0, y1 = t.tie_inset, t.tie_inset + t.tie_height
    else:
        y0, y1 = t.height - t.tie_inset - t.tie_height, t.height - t.tie_inset
    box = P.tie(drawing, Box(column.x - half, y0, column.x + half, y1), t, column.net, p_type)
    strap_to_rail(drawing, box, column.net, t)


def strap_to_rail(drawing, box, net, t):
    """Metal1 from a contact column to the VSS rail below or the VDD rail above."""
    if net == "VSS":
        drawing.add(L.METAL1, Box(box.x0, 0, box.x1, box.y1), net)
    else:
        drawing.add(L.METAL1, Box(box.x0, box.y0, box.x1, t.height), net)


def reach_track(strap, placement, t):
    """Widen an output strap so that a Via1 on the nearest Metal2 track lands on it."""
    centre = (strap.x0 + strap.x1) // 2
    k = min(range(placement.width // t.m2_pitch), key=lambda k: abs(t.m2_track_x(k) - centre))
    track = t.m2_track_x(k)
    need = t.via // 2 + t.via_m1
    x0 = min(strap.x0, track - need)
    x1 = max(strap.x1, track + need)
    if x1 > placement.width - t.metal_margin or x0 < t.metal_margin:
        return strap
    return Box(x0, strap.y0, x1, strap.y1)
