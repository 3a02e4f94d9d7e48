# ==============================================================================
# placer.py  Gate columns and diffusion columns of one cell
# ==============================================================================

from dataclasses import dataclass, field

from muster.tech.template import TEMPLATE


class PlacementError(ValueError):
    """A topology the placer cannot arrange in the template."""


@dataclass
class Column:
    """One column of the cell, left to right.

    kind is "pin" (an input pin with its gate pad), "diffusion" (a source or
    drain contact column of each row), "gate" (one GatPoly finger across both
    rows) or "tie" (a well or substrate tie under its rail).
    """
    kind:   str
    x:      int = 0
    n_net:  str = None
    p_net:  str = None
    net:    str = None
    n_device: object = None
    p_device: object = None


@dataclass
class Placement:
    name:    str
    columns: list = field(default_factory=list)
    width:   int = 0
    n_activ: list = field(default_factory=list)   # (x0, x1) per NMOS diffusion strip
    p_activ: list = field(default_factory=list)

    def of(self, kind):
        return [column for column in self.columns if column.kind == kind]


# ------------------------------------------------------------------------------
# Pairing
# ------------------------------------------------------------------------------

def pairs(topology):
    """NMOS and PMOS devices that share a gate, in the netlist's order."""
    nmos = [d for d in topology.devices if not d.is_p]
    pmos = [d for d in topology.devices if d.is_p]
    found = []
    for n in nmos:
        partner = next((p for p in pmos if p.gate == n.gate), None)
        if partner is None:
            raise PlacementError(f"{topology.name}: {n.name} has no PMOS partner on {n.gate}")
        pmos.remove(partner)
        found.append((n, partner))
    if pmos:
        raise PlacementError(f"{topology.name}: {pmos[0].name} has no NMOS partner on {pmos[0].gate}")
    return found


def oriented(n, p, left_n, left_p):
    """The pair's (left, right) diffusion nets, flipped to share with the left."""
    n_sides = [(n.source, n.drain), (n.drain, n.source)]
    p_sides = [(p.source, p.drain), (p.drain, p.source)]
    best = None
    for ns in n_sides:
        for ps in p_sides:
            score = (ns[0] == left_n) + (ps[0] == left_p)
            if best is None or score > best[0]:
                best = (score, ns, ps)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(topology, t=TEMPLATE):
    placement = Placement(topology.name)
    if topology.role == "tap":
        placement.width = topology.sites * t.site
        for tie in topology.ties:
            placement.columns.append(Column("tie", x=placement.width // 2, net=tie.net, n_device=tie))
        return placement

    # input pin columns on the left
    x = t.m2_offset
    for name in topology.inputs:
        placement.columns.append(Column("pin", x=x, net=name))
        x += t.m2_pitch
    first_diffusion = x - t.m2_pitch + t.pin_width // 2 + t.m1_space + t.wire // 2 if topology.inputs else \
        t.activ_margin + t.contact_activ + t.contact // 2

    # gate pairs with shared diffusion
    x = first_diffusion
    left_n = left_p = None
    strip_start = None
    for n, p in pairs(topology):
        ns, ps = oriented(n, p, left_n, left_p)
        shares = ns[0] == left_n and ps[0] == left_p
        if not shares:
            if strip_start is not None:
                raise PlacementError(f"{topology.name}: diffusion break before {n.name} is not drawn yet")
            placement.columns.append(Column("diffusion", x=x, n_net=ns[0], p_net=ps[0]))
            strip_start = x
        x += t.pitch_contacted // 2
        placement.columns.append(Column("gate", x=x, net=n.gate, n_device=n, p_device=p))
        x += t.pitch_contacted // 2
        placement.columns.append(Column("diffusion", x=x, n_net=ns[1], p_net=ps[1]))
        left_n, left_p = ns[1], ps[1]

    # Activ strips and width
    reach = t.contact // 2 + t.contact_activ
    strip = (strip_start - reach, x + reach)
    placement.n_activ.append(strip)
    placement.p_activ.append(strip)
    edge = max(strip[1] + t.activ_margin, x + t.wire // 2 + t.m1_space)
    placement.width = -(-edge // t.site) * t.site
    return placement
