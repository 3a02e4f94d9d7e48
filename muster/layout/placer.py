# ==============================================================================
# placer.py  Gate columns, diffusion sharing and breaks of one cell
# ==============================================================================

from dataclasses import dataclass, field, replace

from muster.layout.primitives import Box
from muster.tech.template import TEMPLATE

BEAM = 96          # orders kept at each step of the search
ROWS = ("n", "p")


class PlacementError(ValueError):
    """A topology the placer cannot arrange in the template."""


@dataclass(frozen=True)
class Column:
    """One gate column: a device in either row or both, on one gate net."""
    net:    str
    n:      object = None
    p:      object = None

    @property
    def length(self):
        return max(device.length for device in (self.n, self.p) if device is not None)

    def device(self, row):
        return self.n if row == "n" else self.p


@dataclass
class Gate:
    x:      int
    column: Column

    @property
    def net(self):
        return self.column.net


@dataclass
class Node:
    """A source or drain region of one row; contacted unless the net is private to it."""
    x:         int
    net:       str
    row:       str
    contacted: bool


@dataclass
class Placement:
    name:   str
    width:  int = 0
    gates:  list = field(default_factory=list)
    nodes:  list = field(default_factory=list)
    activ:  list = field(default_factory=list)    # (row, Box, device)
    ties:   list = field(default_factory=list)    # (x, Tie) of a tap cell
    columns: tuple = ()                           # the gate columns that order indexes
    order:  tuple = ()                            # (column index, n flipped, p flipped)
    spread: int = 0                               # nm added to every gate pitch

    def contacts(self, row=None):
        return [node for node in self.nodes if node.contacted and (row is None or node.row == row)]


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def shared(n, p):
    """Signal nets that an NMOS and a PMOS both reach with their diffusion."""
    return len({n.drain, n.source} & {p.drain, p.source} - {"VDD", "VSS"})


def gate_groups(topology):
    groups = {}
    for device in topology.devices:
        groups.setdefault(device.gate, ([], []))[device.is_p].append(device)
    return groups


def columns(topology):
    """Pair NMOS and PMOS of one gate, the pairs that share most diffusion nets first.

    Pairs are taken over all devices of a gate net at once, so that an NMOS
    sharing nothing cannot take the PMOS of an inverter whose NMOS comes later.
    Ties keep the netlist order. Devices left without a partner stand alone.
    """
    found = []
    for net, (nmos, pmos) in gate_groups(topology).items():
        pairs = sorted(((i, j) for i in range(len(nmos)) for j in range(len(pmos))),
                       key=lambda pair: (-shared(nmos[pair[0]], pmos[pair[1]]), pair))
        taken_n, taken_p, partner = set(), set(), {}
        for i, j in pairs:
            if i not in taken_n and j not in taken_p:
                taken_n.add(i)
                taken_p.add(j)
                partner[i] = pmos[j]
        found += [Column(net, n, partner.get(i)) for i, n in enumerate(nmos)]
        found += [Column(net, None, p) for j, p in enumerate(pmos) if j not in taken_p]
    return found


def columns_in_order(topology):
    """Pair each NMOS in netlist order with the free PMOS that shares most diffusion nets."""
    found = []
    for net, (nmos, pmos) in gate_groups(topology).items():
        pmos = list(pmos)
        for n in nmos:
            partner = max(pmos, key=lambda p: shared(n, p), default=None)
            if partner is not None:
                pmos.remove(partner)
            found.append(Column(net, n, partner))
        found += [Column(net, None, p) for p in pmos]
    return found


def column_sets(topology):
    """The pairings that the search tries: best pairs first, then netlist order where it differs.

    The best pairing gives the narrowest placements, but a placement of the
    other can route where the narrower ones cannot (ELFF_MUX2), so both go to
    the layout search.
    """
    best, in_order = columns(topology), columns_in_order(topology)
    return [best] if set(best) == set(in_order) else [best, in_order]


def private_nets(topology):
    """Nets that join exactly two diffusions of one row and nothing else."""
    ports = topology.ports_named
    gates = {device.gate for device in topology.devices}
    ends = {}
    for device in topology.devices:
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device.is_p)
    return {net for net, rows in ends.items()
            if len(rows) == 2 and rows[0] == rows[1] and net not in ports and net not in gates}


# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

class Pitches:
    """Centre-to-centre distances between gates, from the template, plus any spread."""

    def __init__(self, t, spread=0):
        self.t = t
        self.spread = spread
        self.end = t.contact // 2 + t.contact_activ
        self.pad = t.contact // 2 + t.contact_poly

    def to_contact(self, length):
        return length // 2 + self.t.contact_gate + self.t.contact // 2 + self.spread // 2

    def contacted(self, left, right):
        return self.to_contact(left) + self.to_contact(right)

    def plain(self, left, right):
        return max(self.pad + self.t.gate_space + right // 2, left // 2 + self.t.gate_space + self.pad) + \
            self.spread

    def beside(self, left, right):
        """Two gates whose pads may sit on one track."""
        return max(self.plain(left, right), 2 * self.pad + self.t.gate_space)

    def tracks(self, column):
        """Gate contact tracks the column's own Activ leaves free."""
        t = self.t
        reach = self.pad + t.gate_activ
        low, high = 2, 6
        if column.n is not None:
            low = -(-(t.nmos_bottom + column.n.width + reach) // t.m1_pitch)
        if column.p is not None:
            high = (t.pmos_top - column.p.width - reach) // t.m1_pitch
        return set(range(low, high + 1))

    def apart(self, left, right):
        """Whether two neighbouring gates can take pads two tracks apart."""
        return any(abs(a - b) >= 2 for a in self.tracks(left) for b in self.tracks(right))

    def broken(self, left, right):
        return self.to_contact(left) + 2 * self.end + self.t.activ_space + self.to_contact(right)

    def first(self, length):
        return self.t.activ_margin + self.end + self.to_contact(length)

    def stepped(self, left, right):
        """Shared uncontacted diffusion between fingers of unequal width (Act.c, Gat.d)."""
        return left // 2 + self.t.activ_extension + self.t.gate_activ + right // 2 + self.spread


# ------------------------------------------------------------------------------
# Order search
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    x:      int
    length: int
    column: object
    breaks: int
    order:  tuple     # (column index, n flipped, p flipped)
    rows:   tuple     # per row: (right net, gate x, length, column) or None
    cut:    int = 0   # most nets open across one gap so far
    split:  int = 0   # private nets whose two diffusions are not shared
    starts: tuple = ()  # (net, x) where each critical net was first touched
    ends:   tuple = ()  # (net, x) where each critical net was last touched


def sides(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def step(state, index, column, flips, pitch, private):
    """The state after appending one column with the given orientations."""
    x = 0
    if state.order:
        near = pitch.plain if pitch.apart(state.column, column) else pitch.beside
        x = state.x + near(state.length, column.length)
    breaks, split = state.breaks, state.split
    rows = list(state.rows)
    for k, row in enumerate(ROWS):
        device = column.device(row)
        if device is None:
            continue
        left, _ = sides(device, flips[k])
        last = rows[k]
        if last is None:
            x = max(x, pitch.first(device.length))
            split += left in private
        elif last[0] == left:
            share = pitch.plain if left in private and pitch.apart(last[3], column) else pitch.contacted
            x = max(x, last[1] + share(last[2], device.length))
            if last[3].device(row).width != device.width:
                x = max(x, last[1] + pitch.stepped(last[2], device.length))
        else:
            x = max(x, last[1] + pitch.broken(last[2], device.length))
            breaks += 1
            split += (last[0] in private) + (left in private)
    for k, row in enumerate(ROWS):
        device = column.device(row)
        if device is not None:
            rows[k] = (sides(device, flips[k])[1], x, device.length, column)
    return State(x, column.length, column, breaks, state.order + ((index, flips[0], flips[1]),), tuple(rows),
                 state.cut, split)


FLIPS = ((False, False), (False, True), (True, False), (True, True))


def touched(column, private):
    """Signal nets a column brings to the channel."""
    nets = {column.net}
    for device in (column.n, column.p):
        if device is not None:
            nets |= {device.drain, device.source}
    return nets - {"VDD", "VSS"} - private


def open_nets(used, touches, totals):
    counts = {}
    for index in used:
        for net in touches[index]:
            counts[net] = counts.get(net, 0) + 1
    return sum(1 for net, count in counts.items() if count < totals[net])


def spans(state, index, x, touches, totals, critical):
    """First and last x of each critical net once the column at index is placed at x."""
    starts, ends = dict(state.starts), dict(state.ends)
    used = {entry[0] for entry in state.order} | {index}
    for net in critical & touches[index]:
        starts.setdefault(net, x)
        if sum(net in touches[i] for i in used) == totals[net]:
            ends[net] = x
    return tuple(sorted(starts.items())), tuple(sorted(ends.items()))


def search(cols, pitch, private, critical=frozenset(), beam_width=BEAM):
    """Column orders along Euler paths of both rows, narrowest and least crowded first."""
    touches = [touched(column, private) for column in cols]
    totals = {}
    for nets in touches:
        for net in nets:
            totals[net] = totals.get(net, 0) + 1
    beam = [State(0, 0, None, 0, (), (None, None))]
    for _ in cols:
        grown = {}
        for state in beam:
            used = {entry[0] for entry in state.order}
            for index, column in enumerate(cols):
                if index in used:
                    continue
                cut = max(state.cut, open_nets(used | {index}, touches, totals))
                for flips in FLIPS:
                    if (column.n is None and flips[0]) or (column.p is None and flips[1]):
                        continue
                    new = step(state, index, column, flips, pitch, private)
                    starts, ends = spans(state, index, new.x, touches, totals, critical)
                    new = State(new.x, new.length, new.column, new.breaks, new.order, new.rows, cut, new.split,
                                starts, ends)
                    key = (frozenset(used | {index}),
                           tuple(None if r is None else (r[0], r[2], new.x - r[1], id(r[3])) for r in new.rows))
                    if key not in grown or rank(new) < rank(grown[key]):
                        grown[key] = new
        beam = sorted(grown.values(), key=rank)[:beam_width]
    return beam


CUT_WEIGHT  = 300   # nm of cell width traded for one net less across a gap
SPAN_WEIGHT = 0.5   # nm of cell width traded for one nm less of a critical net


def span(state):
    """Length of the critical nets so far, an open net reaching to the last column."""
    ends = dict(state.ends)
    return sum(ends.get(net, state.x) - x for net, x in state.starts)


def rank(state):
    return (state.split, state.x + CUT_WEIGHT * state.cut + SPAN_WEIGHT * span(state), state.breaks, state.order)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def layout_order(topology, state, cols, pitch, private, t):
    """Gate positions, diffusion nodes and Activ of one column order."""
    placement = Placement(topology.name, columns=tuple(cols), order=state.order, spread=pitch.spread)
    replay = State(0, 0, None, 0, (), (None, None))
    open_rows = {row: None for row in ROWS}      # row -> (node, device, gate x)
    n_base, p_top = t.nmos_bottom, t.pmos_top

    def activ(row, device, x0, x1):
        y0, y1 = (n_base, n_base + device.width) if row == "n" else (p_top - device.width, p_top)
        placement.activ.append((row, Box(x0, y0, x1, y1), device))

    for index, n_flip, p_flip in state.order:
        column = cols[index]
        replay = step(replay, index, column, (n_flip, p_flip), pitch, private)
        x = replay.x
        placement.gates.append(Gate(x, column))
        for k, row in enumerate(ROWS):
            device = column.device(row)
            if device is None:
                continue
            left, right = sides(device, (n_flip, p_flip)[k])
            last = open_rows[row]
            if last is not None and last[0].net == left:
                node = last[0]
                if not node.contacted:
                    node.x = (last[2] + x) // 2 // 5 * 5
                start = step_at(node, last[1], last[2], device, x, t)
                activ(row, last[1], last[3], start)
            else:
                if last is not None:
                    close(placement, last, pitch, activ)
                node = Node(x - pitch.to_contact(device.length), left, row, True)
                placement.nodes.append(node)
                start = node.x - pitch.end
            right_node = Node(x + pitch.to_contact(device.length), right, row, right not in private)
            placement.nodes.append(right_node)
            open_rows[row] = (right_node, device, x, start)

    for row in ROWS:
        if open_rows[row] is not None:
            close(placement, open_rows[row], pitch, activ)

    # width in whole sites
    edge = max(node.x for node in placement.nodes) + pitch.end + t.activ_margin
    placement.width = -(-edge // t.site) * t.site
    for node in placement.nodes:
        if not node.contacted and node.net not in private:
            raise PlacementError(f"{topology.name}: net {node.net} left without a contact")
    return placement


def step_at(node, left, left_x, right, right_x, t):
    """Where a shared diffusion changes width: Act.c beyond the wider finger."""
    if left.width > right.width:
        return left_x + left.length // 2 + t.activ_extension
    if right.width > left.width:
        return right_x - right.length // 2 - t.activ_extension
    return node.x


def close(placement, last, pitch, activ):
    """End a diffusion strip at its last node, which must carry a contact."""
    node, device, _, start = last
    if not node.contacted:
        node.contacted = True
    activ(node.row, device, start, node.x + pitch.end)


def placements(topology, t=TEMPLATE, count=8, spread=0):
    """The narrowest placements of a cell, best first, with the gates spread apart if asked."""
    if topology.role in ("tap", "fill"):
        placement = Placement(topology.name, width=topology.sites * t.site)
        placement.ties = [(placement.width // 2, tie) for tie in topology.ties]
        return [placement]
    if not topology.devices:
        raise PlacementError(f"{topology.name}: no devices")
    pitch = Pitches(t, spread)
    private = private_nets(topology)
    found = []
    for cols in column_sets(topology):
        for state in search(cols, pitch, private, frozenset(topology.critical))[:count]:
            found.append(layout_order(topology, state, cols, pitch, private, t))
    return found


def place(topology, t=TEMPLATE):
    return placements(topology, t, count=1)[0]


# ------------------------------------------------------------------------------
# Width breakdown
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Breakdown:
    """Parts of a placement's width in nm; they add up to the width in whole sites."""
    columns:  int
    devices:  int
    breaks:   int
    packed:   int     # the columns at the shortest length with shared contacts, sides included
    broken:   int     # extra of the diffusion breaks over a shared contact
    long:     int     # extra of the long-channel devices
    spread:   int     # extra of the gate pitches spread for routing
    rounding: int     # up to the next whole site
    width:    int

    def __post_init__(self):
        parts = self.packed + self.broken + self.long + self.spread + self.rounding
        if parts != self.width:
            raise PlacementError(f"breakdown parts add up to {parts} nm, not the width of {self.width} nm")


class Joined(Pitches):
    """Pitches with every diffusion break priced as a shared contact."""

    def broken(self, left, right):
        return self.contacted(left, right)


def replay(cols, order, pitch, private):
    """The final state of an order, and the number of gaps that break a diffusion."""
    state, gaps = State(0, 0, None, 0, (), (None, None)), 0
    for index, n_flip, p_flip in order:
        before = state.breaks
        state = step(state, index, cols[index], (n_flip, p_flip), pitch, private)
        gaps += state.breaks > before
    return state, gaps


def edge(state, pitch, t):
    """Right end of the outermost Activ plus the side margin."""
    ends = [x + pitch.to_contact(length) for _, x, length, _ in filter(None, state.rows)]
    return max(ends) + pitch.end + t.activ_margin


def shortest(column, length):
    """The column with every device at the given channel length."""
    shorten = lambda device: None if device is None else replace(device, length=length)
    return Column(column.net, shorten(column.n), shorten(column.p))


def breakdown(topology, placement, t=TEMPLATE):
    """Where the width of a placement goes, found by replaying its column order.

    The order is replayed with the same spread, without it, with every device
    at the template's gate length, and with every diffusion break priced as a
    shared contact. Each part is the width that one change takes off.
    """
    if not placement.order or not placement.columns:
        raise PlacementError(f"{topology.name}: the placement has no column order")
    cols = list(placement.columns)
    private = private_nets(topology)
    short = [shortest(column, t.gate_length) for column in cols]
    spread, plain, joined = Pitches(t, placement.spread), Pitches(t), Joined(t)

    def width(columns_of, pitch):
        state, gaps = replay(columns_of, placement.order, pitch, private)
        return edge(state, pitch, t), gaps

    drawn, gaps = width(cols, spread)
    unspread, _ = width(cols, plain)
    minimum, _ = width(short, plain)
    packed, _ = width(short, joined)
    placed = max(node.x for node in placement.nodes) + plain.end + t.activ_margin
    if drawn != placed:
        raise PlacementError(f"{topology.name}: the replayed order ends at {drawn} nm, the placement at {placed} nm")
    return Breakdown(
        columns=len(cols),
        devices=len(topology.devices),
        breaks=gaps,
        packed=packed,
        broken=minimum - packed,
        long=unspread - minimum,
        spread=drawn - unspread,
        rounding=placement.width - drawn,
        width=placement.width,
    )
