# ==============================================================================
# router.py  Metal1 and Metal2 wiring of one placed cell
# ==============================================================================

from dataclasses import dataclass, field

import gdstk

from muster.layout import channel as C
from muster.layout import maze as M
from muster.layout import primitives as P
from muster.layout.channel import RouterError, Terminal
from muster.layout.primitives import Box
from muster.tech import layers as L
from muster.tech.template import TEMPLATE

SIGNAL_TRACKS = (2, 3, 4, 5, 6)

__all__ = ["RouterError", "Routing", "rounds"]


@dataclass
class Routing:
    drawing: object
    pins:    dict = field(default_factory=dict)    # port -> list of (layer, Box)
    channel: object = None


def rules_for(t, width, pins):
    """Channel rules of the template."""
    landing = -(-t.m1_area // (t.via + 2 * t.via_m1))
    return C.Rules(
        tracks=SIGNAL_TRACKS, m2_tracks=SIGNAL_TRACKS, space=t.m1_space, m2_space=t.m2_space,
        via_half=(t.via + 2 * t.via_m1_endcap) // 2, branch=t.wire // 2, m2_half=t.m2_wire // 2,
        landing=-(-landing // 10) * 5, via_pitch=t.via + t.via_space,
        pad_gap=2 * (t.contact // 2 + t.contact_poly) + t.gate_space,
        least=max(-(-t.m1_area // t.wire), -(-t.m2_area // t.m2_wire)),
        pins=tuple(pins), centres=tuple(t.m2_track_x(k) for k in range(width // t.site)),
    )


def contact_y(row, t):
    """Diffusion contacts sit on track 1 and just under track 7, inside Activ."""
    if row == "n":
        return t.track_y(1)
    return t.pmos_top - t.contact_activ - t.contact // 2


# ------------------------------------------------------------------------------
# Gate contact tracks
# ------------------------------------------------------------------------------

def gate_tracks(gate, placement, t, tracks):
    """Tracks on which the gate's pad keeps Gat.d and Cnt.e to every Activ."""
    pad_half = t.contact // 2 + t.contact_poly
    own = {id(gate.column.n), id(gate.column.p)}
    allowed = []
    for k in tracks:
        y = t.track_y(k)
        pad = Box(gate.x - pad_half, y - pad_half, gate.x + pad_half, y + pad_half).grown(t.gate_activ)
        poly = [box.grown(t.gate_activ) for box in poly_boxes(gate, placement, t, [k])]
        clear = True
        for _, box, device in placement.activ:
            if overlaps(pad, box):
                clear = False
            if id(device) not in own and any(overlaps(part, box) for part in poly):
                clear = False
        if clear:
            allowed.append(k)
    return tuple(allowed)


def rows_of(gate, placement, t):
    """Activ y span of the gate's own devices in each row."""
    spans = {}
    for row, box, device in placement.activ:
        if device is gate.column.n or device is gate.column.p:
            low, high = spans.get(row, (box.y0, box.y1))
            spans[row] = (min(low, box.y0), max(high, box.y1))
    return spans


def poly_boxes(gate, placement, t, tracks):
    """Each row's finger at its own length with end caps, and a joint at the shorter length out to the pads."""
    pad_half = t.contact // 2 + t.contact_poly
    spans = rows_of(gate, placement, t)
    boxes, lengths, low, high = [], [], [], []
    for row, (y0, y1) in spans.items():
        length = gate.column.device(row).length
        lengths.append(length)
        low.append(y0 - t.gate_endcap)
        high.append(y1 + t.gate_endcap)
        boxes.append(Box(gate.x - length // 2, y0 - t.gate_endcap, gate.x + length // 2, y1 + t.gate_endcap))
    for k in tracks:
        low.append(t.track_y(k) - pad_half)
        high.append(t.track_y(k) + pad_half)
    half = min(lengths) // 2
    boxes.append(Box(gate.x - half, min(low), gate.x + half, max(high)))
    return boxes


def draw_devices(drawing, placement, contacts, t):
    """Activ of every row and each gate with its contacts, given by gate x."""
    for _, box, _ in placement.activ:
        P.activ(drawing, box.x0, box.x1, box.y0, box.y1)
    for gate in placement.gates:
        tracks = contacts.get(gate.x)
        if not tracks:
            raise RouterError(gate.net, [gate.x], "gate with no contact")
        draw_gate(drawing, gate, placement, t, sorted(tracks))


def draw_gate(drawing, gate, placement, t, tracks):
    """The gate's poly and a contact on each of its tracks."""
    boxes = poly_boxes(gate, placement, t, tracks)
    for box in boxes:
        drawing.add(L.GATPOLY, box, gate.net)
    for k in tracks:
        P.gate_contact(drawing, gate.x, t.track_y(k), t, gate.net)
        for box in pad_notches(gate.x, t.track_y(k), boxes, t):
            drawing.add(L.GATPOLY, box, gate.net)


def pad_notches(x, y, boxes, t):
    """Poly closing a gap under Gat.b between a contact pad and its own wider finger."""
    half = t.contact // 2 + t.contact_poly
    pad = Box(x - half, y - half, x + half, y + half)
    found = []
    for box in boxes:
        x0, x1 = max(pad.x0, box.x0), min(pad.x1, box.x1)
        if x1 <= x0:
            continue
        if 0 < box.y0 - pad.y1 < t.gate_space:
            found.append(Box(x0, pad.y1, x1, box.y0))
        elif 0 < pad.y0 - box.y1 < t.gate_space:
            found.append(Box(x0, box.y1, x1, pad.y0))
    return found


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def terminals(topology, placement, t, tracks):
    found, supplies = [], []
    for node in placement.contacts():
        if node.net in ("VDD", "VSS"):
            if (node.net == "VSS") != (node.row == "n"):
                raise RouterError(node.net, [node.x], "supply on the far row")
            supplies.append(node)
        else:
            found.append(Terminal(node.net, node.x, "bottom" if node.row == "n" else "top"))
    for gate in placement.gates:
        found.append(Terminal(gate.net, gate.x, "gate", gate_tracks(gate, placement, t, tracks)))
    return found, supplies


def inside_sides(x0, x1, width, t):
    """True where a span keeps the metal margin to both cell sides."""
    return x0 >= t.metal_margin and x1 <= width - t.metal_margin


def pin_centres(topology, found):
    centres = {}
    for port in topology.signal_ports:
        xs = [terminal.x for terminal in found if terminal.net == port]
        if not xs:
            raise RouterError(port, [], "no pin shape")
        centres[port] = sum(xs) // len(xs)
    return centres


def rounds(topology, placement, drawing, t=TEMPLATE):
    """The routing of one placement, yielding after each maze negotiation round."""
    routing = Routing(drawing)
    if topology.role == "tap":
        for x, tie in placement.ties:
            tie_column(drawing, x, tie, t)
        return routing

    # channel, or the maze where the channel runs out of tracks
    found, supplies = terminals(topology, placement, t, SIGNAL_TRACKS)
    rules = rules_for(t, placement.width, pin_centres(topology, found))
    try:
        channel = C.assign(found, rules)
    except RouterError:
        return (yield from route_maze(topology, placement, drawing, found, supplies, t))
    routing.channel = channel
    for subnet in channel.subnets:
        if not inside_sides(subnet.x0, subnet.x1, placement.width, t):
            raise RouterError(subnet.net, [m.x for m in subnet.terminals], "trunk beyond the cell side")

    # devices
    contacts = {}
    for i, subnet in enumerate(channel.subnets):
        for (side, x), style in channel.style[i].items():
            if side == "gate":
                contacts.setdefault(x, set()).add(style)
    draw_devices(drawing, placement, contacts, t)

    # supplies to the rails
    for node in supplies:
        box = diffusion_contact(drawing, node, t)
        strap_to_rail(drawing, box, node.net, t)

    # trunks
    for i, subnet in enumerate(channel.subnets):
        k, level = channel.track[i], channel.layer[i]
        y = t.track_y(k)
        if level == 1:
            half = (t.pin_width if subnet.pin else t.wire) // 2
            trunk = drawing.add(L.METAL1, Box(subnet.x0, y - half, subnet.x1, y + half), subnet.net)
            if subnet.pin:
                routing.pins.setdefault(subnet.net, []).append((L.METAL1, trunk))
        else:
            half = t.m2_wire // 2
            x0, x1 = subnet.bare
            drawing.add(L.METAL2, Box(x0, y - half, x1, y + half), subnet.net)

        # gate branches
        for terminal in subnet.terminals:
            if terminal.side == "gate":
                pin = subnet.pin and level == 2 and terminal is subnet.anchor
                landing = gate_branch(drawing, terminal, k, level, channel.style[i][("gate", terminal.x)],
                                      rules, t, pin)
                if pin:
                    routing.pins.setdefault(subnet.net, []).append((L.METAL1, landing))

    # diffusion branches
    for node in placement.contacts():
        if node.net in ("VDD", "VSS"):
            continue
        side = "bottom" if node.row == "n" else "top"
        reached = [(channel.layer[i], channel.track[i], channel.style[i][(side, node.x)])
                   for i, subnet in enumerate(channel.subnets)
                   if subnet.net == node.net and (side, node.x) in channel.style[i]]
        branch(drawing, node, reached, t)

    # Metal2 risers on pins without Metal2
    for port in topology.signal_ports:
        if not any(shape.net == port for shape in drawing.on(L.METAL2)):
            strip = next(box for layer, box in routing.pins[port] if layer == L.METAL1)
            routing.pins[port].append((L.METAL2, pin_riser(drawing, strip, port, t)))
    return routing


def pin_riser(drawing, strip, net, t):
    """Metal2 over a Metal1 pin strip and the tracks on either side, where a block router lands.

    A pin strip next to the cell side meets the strip of a mirrored neighbour
    on the next Metal2 track, and two Via2 side by side on one Metal3 track
    break M3.b. A riser over three tracks lets the router set them apart.
    The riser takes the free site centre nearest the strip's middle.
    """
    y = (strip.y0 + strip.y1) // 2
    k = round(y / t.m1_pitch)
    ks = [j for j in (k - 1, k, k + 1) if j in SIGNAL_TRACKS]
    cap, pad, half = t.via // 2 + t.m2_endcap, t.via // 2 + t.via_m1_endcap, t.m2_wire // 2
    y0, y1 = t.track_y(min(ks)) - cap, t.track_y(max(ks)) + cap
    centres = [t.m2_track_x(j) for j in range(strip.x1 // t.m2_pitch + 1)]
    centres = [x for x in centres if strip.x0 <= x - pad and x + pad <= strip.x1]
    for x in sorted(centres, key=lambda x: abs(2 * x - strip.x0 - strip.x1)):
        riser = Box(x - half, y0, x + half, y1)
        cut = Box(x - t.via // 2, y - t.via // 2, x + t.via // 2, y + t.via // 2)
        if any(shape.net != net and (near(shape.box, riser, t.m2_space) or overlaps(shape.box, riser))
               for shape in drawing.on(L.METAL2)):
            continue
        if any(near(shape.box, cut, t.via_space) or overlaps(shape.box, cut) for shape in drawing.on(L.VIA1)):
            continue
        via(drawing, x, y, t, net)
        return drawing.add(L.METAL2, riser, net)
    raise RouterError(net, [strip.x0, strip.x1], "no room for a pin riser")


def gate_branch(drawing, terminal, k, level, contact_track, rules, t, pin):
    """Via1 and landing for a Metal2 trunk, or a Metal2 riser from another track."""
    land = max(t.via // 2 + t.via_m1, t.pin_width // 2)
    x0, x1 = C.landing_of(terminal, pin, rules)
    y = t.track_y(contact_track)
    if contact_track == k:
        if level == 2:
            box = drawing.add(L.METAL1, Box(x0, y - land, x1, y + land), terminal.net)
            via(drawing, terminal.x, y, t, terminal.net)
            return box
        return None
    low, high = sorted((t.track_y(contact_track), t.track_y(k)))
    box = drawing.add(L.METAL1, Box(x0, y - land, x1, y + land), terminal.net)
    via(drawing, terminal.x, y, t, terminal.net)
    if level == 1:
        via(drawing, terminal.x, t.track_y(k), t, terminal.net)
    cap = t.via // 2 + t.m2_endcap
    drawing.add(L.METAL2, Box(terminal.x - t.m2_wire // 2, low - cap, terminal.x + t.m2_wire // 2, high + cap),
                terminal.net)
    return box


def diffusion_contact(drawing, node, t):
    """One contact on the row's contact track, its Metal1 with end caps across."""
    y = contact_y(node.row, t)
    half = t.contact // 2
    drawing.add(L.CONT, Box(node.x - half, y - half, node.x + half, y + half))
    return drawing.add(L.METAL1, Box(node.x - half - t.m1_endcap, y - half, node.x + half + t.m1_endcap, y + half),
                       node.net)


def branch(drawing, node, reached, t):
    """Metal1 from the contact to each trunk, or to the near track and a riser on."""
    if not reached:
        raise RouterError(node.net, [node.x], "diffusion on no trunk")
    pad = diffusion_contact(drawing, node, t)
    half = t.wire // 2
    bottom = node.row == "n"
    near = min(SIGNAL_TRACKS) if bottom else max(SIGNAL_TRACKS)
    stubs = [k for _, k, style in reached if style == "stub"] + [near]
    end = t.track_y(max(stubs) if bottom else min(stubs))
    if bottom:
        drawing.add(L.METAL1, Box(node.x - half, pad.y0, node.x + half, end + half), node.net)
    else:
        drawing.add(L.METAL1, Box(node.x - half, end - half, node.x + half, pad.y1), node.net)
    for level, k, style in reached:
        if level == 2 and style == "stub":
            via(drawing, node.x, t.track_y(k), t, node.net)
        if style != "riser":
            continue
        ys = [t.track_y(near), t.track_y(k)]
        via(drawing, node.x, ys[0], t, node.net)
        if level == 1:
            via(drawing, node.x, ys[1], t, node.net)
        cap = t.via // 2 + t.m2_endcap
        drawing.add(L.METAL2, Box(node.x - t.m2_wire // 2, min(ys) - cap, node.x + t.m2_wire // 2, max(ys) + cap),
                    node.net)


def via(drawing, x, y, t, net):
    """Via1 with its Metal1 end caps along the trunk."""
    half = t.via // 2
    cut = drawing.add(L.VIA1, Box(x - half, y - half, x + half, y + half))
    drawing.add(L.METAL1, cut.grown(t.via_m1_endcap, t.via_m1), net)


# ------------------------------------------------------------------------------
# Ties and rails
# ------------------------------------------------------------------------------

def tie_column(drawing, x, tie, t):
    """An ntap1 under VDD or a ptap1 under VSS, strapped to its rail."""
    p_type = tie.kind == "ptap1"
    half = t.tie_width // 2
    if p_type:
        y0, y1 = t.tie_inset, t.tie_inset + t.tie_height
    else:
        y0, y1 = t.ntap_top - t.tie_height, t.ntap_top
    box = P.tie(drawing, Box(x - half, y0, x + half, y1), t, tie.net, p_type)
    strap_to_rail(drawing, box, tie.net, t)


def strap_to_rail(drawing, box, net, t):
    """Metal1 from a contact to the VSS rail below or the VDD rail above."""
    if net == "VSS":
        drawing.add(L.METAL1, Box(box.x0, 0, box.x1, box.y1), net)
    else:
        drawing.add(L.METAL1, Box(box.x0, box.y0, box.x1, t.height), net)


# ------------------------------------------------------------------------------
# Maze routes
# ------------------------------------------------------------------------------

def track_y(node, t):
    layer, _, k = node
    if layer == 2:
        return t.track_y(k)
    if k == 1:
        return contact_y("n", t)
    if k == 7:
        return contact_y("p", t)
    return t.track_y(k)


def route_maze(topology, placement, drawing, found, supplies, t):
    """Every signal net through a negotiated search, drawn node by node."""
    routing = Routing(drawing)
    centres = [t.m2_track_x(k) for k in range(placement.width // t.site)]
    bottoms = [m.x for m in found if m.side == "bottom"]
    tops = [m.x for m in found if m.side == "top"]
    gates = [m.x for m in found if m.side == "gate"]
    grid = M.Grid([m.x for m in found], centres, bottoms, tops, gates, M.Spacing())

    # nets and the contact nodes only they may use
    owned, nets = {}, {}
    for node in supplies:
        owned[(1, node.x, 1 if node.row == "n" else 7)] = node.net
    for terminal in found:
        if terminal.side == "gate":
            candidates = [(1, terminal.x, k) for k in terminal.tracks]
        else:
            candidates = [(1, terminal.x, 1 if terminal.side == "bottom" else 7)]
            owned[candidates[0]] = terminal.net
        nets.setdefault(terminal.net, M.Net(terminal.net, [])).terminals.append(candidates)
    for net in nets.values():
        if net.name in topology.signal_ports:
            net.pin = len(net.terminals)
            net.terminals.append([(1, c, k) for c in centres[:-1] for k in SIGNAL_TRACKS])
        elif len(net.terminals) < 2:
            raise RouterError(net.name, [c[1] for c in net.terminals[0]], "a single terminal that is no pin")
    for port in topology.signal_ports:
        if port not in nets:
            raise RouterError(port, [], "no pin shape")
    routed = yield from M.negotiation(grid, list(nets.values()), owned)

    # devices and gate contacts
    contacts = {}
    for net in routed:
        for index, node in net.reached.items():
            if index != net.pin and node[1] in grid.gates and 2 <= node[2] <= 6:
                contacts.setdefault(node[1], set()).add(node[2])
    draw_devices(drawing, placement, contacts, t)

    # supplies and diffusion contacts
    for node in supplies:
        strap_to_rail(drawing, diffusion_contact(drawing, node, t), node.net, t)
    for node in placement.contacts():
        if node.net not in ("VDD", "VSS"):
            diffusion_contact(drawing, node, t)

    # wires and vias
    for net in routed:
        draw_net(drawing, net, t)

    # pins, drawn before the area fill so that the fill keeps M1.b to them
    via_half = (t.via + 2 * t.via_m1_endcap) // 2
    for port in topology.signal_ports:
        k, x0, x1 = nets[port].span
        y, half = t.track_y(k), t.pin_width // 2
        pin = drawing.add(L.METAL1, Box(x0 - via_half, y - half, x1 + via_half, y + half), port)
        routing.pins[port] = [(L.METAL1, pin), (L.METAL2, pin_stub(drawing, nets[port], t))]

    fill_notches(drawing, L.METAL1, t.m1_space)
    fill_notches(drawing, L.METAL2, t.m2_space)
    fill_area(drawing, t, placement.width)
    return routing


def pin_stub(drawing, net, t):
    """Metal2 over a pin strip, where a block router lands its Via2.

    The stub is centred on the strip and just long enough for the Metal2 area
    rule (M2.d). Its Via1 sits between the two site centres unless the net
    already has a via on either of them, which would lie too close (V1.b).
    """
    k, x0, x1 = net.span
    y, middle = t.track_y(k), (x0 + x1) // 2
    half, reach = t.m2_wire // 2, -(-t.m2_area // t.m2_wire) // 2
    stub = Box(middle - reach, y - half, middle + reach, y + half)
    for shape in drawing.on(L.METAL2):
        if shape.net != net.name and near(shape.box, stub, t.m2_space):
            raise RouterError(net.name, [x0, x1], "a pin stub too close to other Metal2")
    own = {node[1] for a, b, kind in net.edges if kind in ("via", "upright") for node in (a, b) if node[2] == k}
    if not own & {x0, x1}:
        cut = Box(middle - t.via // 2, y - t.via // 2, middle + t.via // 2, y + t.via // 2)
        if any(near(shape.box, cut, t.via_space) for shape in drawing.on(L.VIA1)):
            raise RouterError(net.name, [x0, x1], "a pin stub via too close to another Via1")
        via(drawing, middle, y, t, net.name)
    return drawing.add(L.METAL2, stub, net.name)


def near(a, b, space):
    """Whether two boxes come closer than the spacing without touching."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    touching = dx <= 0 and dy <= 0
    return not touching and dx < space and dy < space


def draw_net(drawing, net, t):
    half1, half2 = t.wire // 2, t.m2_wire // 2
    for layer, x, k in sorted(net.route):
        y = track_y((layer, x, k), t)
        if layer == 1:
            drawing.add(L.METAL1, Box(x - half1, y - half1, x + half1, y + half1), net.name)
        else:
            drawing.add(L.METAL2, Box(x - half2, y - half2, x + half2, y + half2), net.name)
    for a, b, kind in sorted(net.edges):
        (xa, ya), (xb, yb) = (a[1], track_y(a, t)), (b[1], track_y(b, t))
        if kind in ("via", "upright"):
            via(drawing, a[1], ya, t, net.name)
            m2 = (t.via + 2 * t.m2_endcap) // 2
            if kind == "via":
                drawing.add(L.METAL2, Box(a[1] - m2, ya - half2, a[1] + m2, ya + half2), net.name)
            else:
                drawing.add(L.METAL2, Box(a[1] - half2, ya - m2, a[1] + half2, ya + m2), net.name)
            continue
        half = half1 if kind in ("h1", "v1") else half2
        layer = L.METAL1 if kind in ("h1", "v1") else L.METAL2
        drawing.add(layer, Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half),
                    net.name)


# ------------------------------------------------------------------------------
# Least Metal1 area
# ------------------------------------------------------------------------------

def pieces(boxes):
    """Groups of touching boxes."""
    groups = []
    for box in boxes:
        joined = [g for g in groups if any(touch(box, other) for other in g)]
        merged = [box] + [b for g in joined for b in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return groups


def touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def area(boxes):
    shapes = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes]
    return sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))


def fill_notches(drawing, layer, space):
    """Bridge gaps under the spacing rule between two shapes of one net."""
    shapes = [shape for shape in drawing.shapes if shape.layer == layer and shape.net not in (None, "VDD", "VSS")]
    bridges = []
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a.net != b.net or touch(a.box, b.box):
                continue
            p, q = a.box, b.box
            y0, y1 = max(p.y0, q.y0), min(p.y1, q.y1)
            x0, x1 = max(p.x0, q.x0), min(p.x1, q.x1)
            if y1 > y0 and 0 < max(p.x0, q.x0) - min(p.x1, q.x1) < space:
                bridges.append((a.net, Box(min(p.x1, q.x1), y0, max(p.x0, q.x0), y1)))
            elif x1 > x0 and 0 < max(p.y0, q.y0) - min(p.y1, q.y1) < space:
                bridges.append((a.net, Box(x0, min(p.y1, q.y1), x1, max(p.y0, q.y0))))
    for net, box in bridges:
        drawing.add(layer, box, net)


def fill_area(drawing, t, width):
    """Lengthen each Metal1 piece under M1.d along its widest band where it is free.

    A band that has no room along its track grows across it instead, short of
    the neighbouring tracks' shapes and the rails, which are drawn later.
    """
    rail = t.rail_width // 2 + t.m1_space
    along = lambda box: inside_sides(box.x0, box.x1, width, t)
    across = lambda box: along(box) and box.y0 >= rail and box.y1 <= t.height - rail
    metal = [shape for shape in drawing.shapes if shape.layer == L.METAL1]
    for net in sorted({shape.net for shape in metal if shape.net not in ("VDD", "VSS")}):
        # other nets' pieces grown earlier in this loop count as well
        metal = [shape for shape in drawing.shapes if shape.layer == L.METAL1]
        own = [shape.box for shape in metal if shape.net == net]
        foreign = [shape.box for shape in metal if shape.net != net]
        for piece in pieces(own):
            short = t.m1_area - area(piece)
            if short <= 0:
                continue
            band = max(piece, key=lambda b: (b.width, b.height, -b.x0, -b.y0))
            grown = grow(piece, band, foreign, t, 0, along) or grow(piece, band, foreign, t, 1, across)
            if grown is None:
                raise RouterError(net, [band.x0, band.x1], "a Metal1 piece under M1.d with no room to grow")
            drawing.add(L.METAL1, grown, net)


def grow(piece, band, foreign, t, axis, allowed):
    """The shortest growth of a band in x (axis 0) or y (axis 1) that brings its piece to M1.d."""
    for before, after in ((0, 1), (1, 0), (1, 1)):
        for step in range(5, 800, 5):
            low, high = before * step, after * step
            if axis == 0:
                box = Box(band.x0 - low, band.y0, band.x1 + high, band.y1)
            else:
                box = Box(band.x0, band.y0 - low, band.x1, band.y1 + high)
            if not allowed(box) or any(touch(box.grown(t.m1_space - 1), other) for other in foreign):
                break
            if area(piece + [box]) >= t.m1_area:
                return box
    return None
