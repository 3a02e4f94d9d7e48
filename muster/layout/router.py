# ==============================================================================
# router.py  Metal1 and Metal2 wiring of one placed cell
# ==============================================================================

from dataclasses import dataclass, field

from muster.layout import channel as C
from muster.layout import maze as M
from muster.layout import primitives as P
from muster.layout.channel import RouterError, Terminal
from muster.layout.primitives import Box
from muster.tech import layers as L
from muster.tech.template import TEMPLATE

SIGNAL_TRACKS = (2, 3, 4, 5, 6)

__all__ = ["RouterError", "Routing", "route"]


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
        pad_gap=2 * (t.contact // 2 + t.contact_poly) + t.gate_space + t.gate_length,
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
        finger = finger_box(gate, placement, t, y, pad_half)
        clear = True
        for _, box, device in placement.activ:
            if overlaps(pad, box):
                clear = False
            if id(device) not in own and overlaps(finger.grown(t.gate_activ), box):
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


def finger_box(gate, placement, t, pad_y=None, pad_half=0):
    """GatPoly of a column over its rows, with end caps, out to its pad."""
    half = gate.column.length // 2
    spans = rows_of(gate, placement, t)
    y0 = min(low for low, _ in spans.values()) - t.gate_endcap
    y1 = max(high for _, high in spans.values()) + t.gate_endcap
    if pad_y is not None:
        y0, y1 = min(y0, pad_y - pad_half), max(y1, pad_y + pad_half)
    return Box(gate.x - half, y0, gate.x + half, y1)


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


def pin_centres(topology, found):
    centres = {}
    for port in topology.signal_ports:
        xs = [terminal.x for terminal in found if terminal.net == port]
        if not xs:
            raise RouterError(port, [], "no pin shape")
        centres[port] = sum(xs) // len(xs)
    return centres


def route(topology, placement, drawing, t=TEMPLATE):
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
        return route_maze(topology, placement, drawing, found, supplies, t)
    routing.channel = channel
    for subnet in channel.subnets:
        if subnet.x0 < t.metal_margin or subnet.x1 > placement.width - t.metal_margin:
            raise RouterError(subnet.net, [m.x for m in subnet.terminals], "trunk beyond the cell side")

    # devices
    for _, box, _ in placement.activ:
        P.activ(drawing, box.x0, box.x1, box.y0, box.y1)
    pad_half = t.contact // 2 + t.contact_poly
    for gate in placement.gates:
        tracks = sorted({channel.style[i][("gate", gate.x)] for i, subnet in enumerate(channel.subnets)
                         if ("gate", gate.x) in channel.style[i] and subnet.net == gate.net})
        if not tracks:
            raise RouterError(gate.net, [gate.x], "gate on no trunk")
        finger = finger_box(gate, placement, t)
        for k in tracks:
            y = t.track_y(k)
            finger = Box(finger.x0, min(finger.y0, y - pad_half), finger.x1, max(finger.y1, y + pad_half))
            P.gate_contact(drawing, gate.x, y, t, gate.net)
        drawing.add(L.GATPOLY, finger, gate.net)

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
    return routing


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
        y0, y1 = t.height - t.tie_inset - t.tie_height, t.height - t.tie_inset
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
    _, _, k = node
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
        if len(net.terminals) < 2 and net.name not in topology.ports_named:
            raise RouterError(net.name, [c[1] for c in net.terminals[0]], "a single terminal that is no pin")
    routed = M.negotiate(grid, [net for net in nets.values() if len(net.terminals) > 1], owned)

    # devices and gate contacts
    for _, box, _ in placement.activ:
        P.activ(drawing, box.x0, box.x1, box.y0, box.y1)
    pad_half = t.contact // 2 + t.contact_poly
    contacts = {}
    for net in routed:
        for node in net.reached.values():
            if node[1] in grid.gates and 2 <= node[2] <= 6:
                contacts.setdefault(node[1], set()).add(node[2])
    single = {net.name: net for net in nets.values() if len(net.terminals) == 1}
    for name, net in single.items():
        contacts.setdefault(net.terminals[0][0][1], set()).add(net.terminals[0][len(net.terminals[0]) // 2][2])
    for gate in placement.gates:
        tracks = contacts.get(gate.x)
        if not tracks:
            raise RouterError(gate.net, [gate.x], "gate on no route")
        finger = finger_box(gate, placement, t)
        for k in sorted(tracks):
            y = t.track_y(k)
            finger = Box(finger.x0, min(finger.y0, y - pad_half), finger.x1, max(finger.y1, y + pad_half))
            P.gate_contact(drawing, gate.x, y, t, gate.net)
        drawing.add(L.GATPOLY, finger, gate.net)

    # supplies and diffusion contacts
    for node in supplies:
        strap_to_rail(drawing, diffusion_contact(drawing, node, t), node.net, t)
    for node in placement.contacts():
        if node.net not in ("VDD", "VSS"):
            diffusion_contact(drawing, node, t)

    # wires and vias
    for net in routed:
        draw_net(drawing, net, t)

    # pins
    for port in topology.signal_ports:
        if port in single:
            x, k = single[port].terminals[0][0][1], sorted(contacts[single[port].terminals[0][0][1]])[0]
            runs = [(k, x, x)]
        else:
            runs = horizontal_runs(nets[port], t)
        routing.pins[port] = [(L.METAL1, pin_shape(drawing, port, runs, routed, grid, centres, t))]
    return routing


def draw_net(drawing, net, t):
    half1, half2 = t.wire // 2, t.m2_wire // 2
    for layer, x, k in net.route:
        y = track_y((layer, x, k), t)
        if layer == 1:
            drawing.add(L.METAL1, Box(x - half1, y - half1, x + half1, y + half1), net.name)
        else:
            drawing.add(L.METAL2, Box(x - half2, y - half2, x + half2, y + half2), net.name)
    for a, b, kind in net.edges:
        (xa, ya), (xb, yb) = (a[1], track_y(a, t)), (b[1], track_y(b, t))
        if kind == "via":
            via(drawing, a[1], ya, t, net.name)
            m2 = (t.via + 2 * t.m2_endcap) // 2
            drawing.add(L.METAL2, Box(a[1] - m2, ya - half2, a[1] + m2, ya + half2), net.name)
            continue
        half = half1 if kind in ("h1", "v1") else half2
        layer = L.METAL1 if kind in ("h1", "v1") else L.METAL2
        drawing.add(layer, Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half),
                    net.name)


def horizontal_runs(net, t):
    """Metal1 stretches (track, x0, x1) of a net along one track."""
    runs = []
    for a, b, kind in net.edges:
        if kind == "h1":
            runs.append((a[2], min(a[1], b[1]), max(a[1], b[1])))
    for layer, x, k in net.route:
        if layer == 1 and 2 <= k <= 6:
            runs.append((k, x, x))
    merged = []
    for k, x0, x1 in sorted(runs):
        if merged and merged[-1][0] == k and x0 <= merged[-1][2]:
            merged[-1] = (k, merged[-1][1], max(merged[-1][2], x1))
        else:
            merged.append((k, x0, x1))
    return merged


def pin_shape(drawing, port, runs, routed, grid, centres, t):
    """A 0.21 um Metal1 strip over two Metal2 tracks, on a stretch of the net."""
    via_half = (t.via + 2 * t.via_m1_endcap) // 2
    foreign = [(node[2], node[1]) for net in routed if net.name != port for node in net.route if node[0] == 1]
    room = t.m1_space + via_half
    for k, x0, x1 in sorted(runs, key=lambda run: run[1] - run[2]):
        for left, right in zip(centres, centres[1:]):
            a, b = min(x0, left - via_half), max(x1, right + via_half)
            if b - a > (x1 - x0) + 2 * t.site + 2 * via_half:
                continue
            if a < t.metal_margin or b > centres[-1] + t.site // 2 - t.metal_margin:
                continue
            if any(j == k and a - room < x < b + room for j, x in foreign):
                continue
            half = t.pin_width // 2
            return drawing.add(L.METAL1, Box(a, t.track_y(k) - half, b, t.track_y(k) + half), port)
    raise RouterError(port, [x0 for _, x0, _ in runs], "no room for a pin over two Metal2 tracks")
