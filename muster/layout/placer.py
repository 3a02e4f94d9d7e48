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
        """Whether two neighbouring gates can take pads two tracks apart.

        Two gates of one net never count as apart, because the router may
        land both on neighbouring tracks, or on one, and Gat.b holds between
        the pads of one net as between those of two.
        """
        if left.net == right.net:
            return False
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


# ------------------------------------------------------------------------------
# Exact placement
# ------------------------------------------------------------------------------

SEED       = 7       # CP-SAT random seed
WIDTH_WORK = 10.0    # deterministic seconds of the width stage
SHAPE_WORK = 3.0     # deterministic seconds of each shape stage
POOL       = 4       # placements of one width handed to the router
DENSITY    = 1000    # nm of net span worth one net less across a gap


@dataclass(frozen=True)
class Solve:
    """The width stage: the solver's status, the narrowest width found and the proven bound, in sites."""
    status: str
    sites:  int
    bound:  int

    @property
    def proven(self):
        return self.bound == self.sites

    def __str__(self):
        if self.proven:
            return f"{self.sites} sites, proven narrowest"
        return f"{self.sites} sites, not proven ({self.status}), lower bound {self.bound} sites"


class Exact:
    """Pairing, column order, flips and breaks of one cell as one CP-SAT model.

    Every device has an x. A PMOS paired with an NMOS of its gate net takes
    the NMOS's x and leaves the column order. The column order is a circuit
    over the remaining devices, the device order of each row a circuit of its
    own, and each arc carries the pitch that the order search's step gives.
    """

    def __init__(self, topology, t=TEMPLATE, spread=0, spans=None):
        # imported on first use, so that the order search alone never loads OR-Tools
        from ortools.sat.python import cp_model

        self.cp, self.topology, self.t = cp_model, topology, t
        self.pitch = pitch = Pitches(t, spread)
        self.private = private_nets(topology)
        self.spans = dict(topology.spans if spans is None else spans)
        self.devices = devices = list(topology.devices)
        if not devices:
            raise PlacementError(f"{topology.name}: no devices")
        self.model = m = cp_model.CpModel()
        horizon = sum(pitch.first(d.length) + pitch.broken(d.length, d.length) for d in devices)

        # positions, orientations and width
        self.x = [m.NewIntVar(0, horizon, f"x_{d.name}") for d in devices]
        self.flip = [m.NewBoolVar(f"flip_{d.name}") for d in devices]
        self.edge = m.NewIntVar(0, horizon, "edge")
        self.sites = m.NewIntVar(0, horizon // t.site + 1, "sites")
        m.Add(self.sites * t.site >= self.edge)
        m.Add(self.sites * t.site < self.edge + t.site)
        for i, d in enumerate(devices):
            m.Add(self.x[i] >= pitch.first(d.length))
            m.Add(self.edge >= self.x[i] + pitch.to_contact(d.length) + pitch.end + t.activ_margin)

        self.pairing()
        self.column_order()
        self.shares, self.row_next = {}, {}
        for row in ROWS:
            self.row_order(row)
        for net in sorted(self.private):
            m.Add(sum(self.shares.get(net, [])) == 1)
        self.span_limits()
        self.mirror = self.symmetry()

    # ------------------------------------------------------------------
    # Pairing
    # ------------------------------------------------------------------

    def pairing(self):
        m, devices = self.model, self.devices
        self.pair = {}
        for i, n in enumerate(devices):
            for j, p in enumerate(devices):
                if n.is_p or not p.is_p or n.gate != p.gate:
                    continue
                if self.pitch.tracks(Column(n.gate, n, p)):
                    self.pair[i, j] = m.NewBoolVar(f"pair_{n.name}_{p.name}")
                    m.Add(self.x[i] == self.x[j]).OnlyEnforceIf(self.pair[i, j])

        # each device's possible columns, with the literal that chooses each
        self.paired, self.choices, self.half = [], [], []
        for i, d in enumerate(devices):
            partners = [(b if a == i else a, lit) for (a, b), lit in self.pair.items() if i in (a, b)]
            paired = m.NewBoolVar(f"paired_{d.name}")
            m.Add(sum(lit for _, lit in partners) == paired)
            alone = Column(d.gate, None, d) if d.is_p else Column(d.gate, d, None)
            if not self.pitch.tracks(alone):
                raise PlacementError(f"{self.topology.name}: device {d.name} leaves no gate contact track")
            choices = [(paired.Not(), alone)]
            for k, lit in partners:
                n, p = (devices[k], d) if d.is_p else (d, devices[k])
                choices.append((lit, Column(d.gate, n, p)))
            half = m.NewIntVar(0, max(e.length for e in devices) // 2, f"half_{d.name}")
            other = m.NewIntVar(0, max(e.length for e in devices) // 2, f"other_{d.name}")
            m.Add(other == sum(lit * (devices[k].length // 2) for k, lit in partners))
            m.AddMaxEquality(half, [d.length // 2, other])
            self.paired.append(paired)
            self.choices.append(choices)
            self.half.append(half)
        self.apart_of = {}

    def apart(self, i, j):
        """A literal that holds only where the columns of two devices can take pads two tracks apart.

        None where they always can. The literal may be false where they can,
        which only asks for the wider pitch, so the solver sets it where it helps.
        """
        key = (min(i, j), max(i, j))
        if key in self.apart_of:
            return self.apart_of[key]
        never = []
        for li, ci in self.choices[i]:
            for lj, cj in self.choices[j]:
                if {id(ci.n), id(ci.p)} & {id(cj.n), id(cj.p)} - {id(None)}:
                    continue
                if not self.pitch.apart(ci, cj):
                    never.append((li, lj))
        lit = None
        if never:
            lit = self.model.NewBoolVar(f"apart_{i}_{j}")
            for li, lj in never:
                self.model.AddBoolOr([li.Not(), lj.Not(), lit.Not()])
        self.apart_of[key] = lit
        return lit

    # ------------------------------------------------------------------
    # Column order
    # ------------------------------------------------------------------

    def column_order(self):
        m, devices, pitch, t = self.model, self.devices, self.pitch, self.t
        arcs, self.next = [], {}
        for i, d in enumerate(devices):
            self.next[-1, i], self.next[i, -1] = m.NewBoolVar(""), m.NewBoolVar("")
            arcs += [(0, i + 1, self.next[-1, i]), (i + 1, 0, self.next[i, -1])]
            if d.is_p:
                arcs.append((i + 1, i + 1, self.paired[i]))
        for i in range(len(devices)):
            for j in range(len(devices)):
                if i == j:
                    continue
                lit = self.next[i, j] = m.NewBoolVar(f"next_{i}_{j}")
                arcs.append((i + 1, j + 1, lit))
                gap = self.x[j] - self.x[i]
                m.Add(gap >= pitch.pad + t.gate_space + self.half[j] + pitch.spread).OnlyEnforceIf(lit)
                m.Add(gap >= self.half[i] + t.gate_space + pitch.pad + pitch.spread).OnlyEnforceIf(lit)
                apart = self.apart(i, j)
                if apart is not None:
                    m.Add(gap >= 2 * pitch.pad + t.gate_space).OnlyEnforceIf([lit, apart.Not()])
        m.AddCircuit(arcs)

        # The edge is at least the sum of the pitches along the order. The
        # positions imply it, but as one linear row it gives the solver a
        # lower bound that it can prove.
        least = []
        for (i, j), lit in self.next.items():
            if i == -1:
                least.append(lit * pitch.first(devices[j].length))
            elif j == -1:
                least.append(lit * (pitch.to_contact(devices[i].length) + pitch.end + t.activ_margin))
            else:
                least.append(lit * pitch.plain(devices[i].length, devices[j].length))
        m.Add(self.edge >= sum(least))

    # ------------------------------------------------------------------
    # Row order, shared diffusions and breaks
    # ------------------------------------------------------------------

    def row_order(self, row):
        m, devices, pitch, t = self.model, self.devices, self.pitch, self.t
        members = [i for i, d in enumerate(devices) if d.is_p == (row == "p")]
        if not members:
            return
        arcs, least = [], []
        for i in members:
            d = devices[i]
            self.row_next[-1, i], self.row_next[i, -1] = m.NewBoolVar(""), m.NewBoolVar("")
            arcs += [(0, i + 1, self.row_next[-1, i]), (i + 1, 0, self.row_next[i, -1])]
            least.append(self.row_next[-1, i] * pitch.first(d.length))
            least.append(self.row_next[i, -1] * (pitch.to_contact(d.length) + pitch.end + t.activ_margin))
        for i in members:
            for j in members:
                if i == j:
                    continue
                a, b = devices[i], devices[j]
                lit = self.row_next[i, j] = m.NewBoolVar(f"row_{i}_{j}")
                arcs.append((i + 1, j + 1, lit))
                gap = self.x[j] - self.x[i]
                broken = pitch.broken(a.length, b.length)
                least.append(lit * broken)
                shares = []
                for flip_a in (False, True):
                    for flip_b in (False, True):
                        net = sides(a, flip_a)[1]
                        if net != sides(b, flip_b)[0]:
                            continue
                        share = m.NewBoolVar(f"share_{i}_{j}")
                        ends = [lit, self.flip[i] if flip_a else self.flip[i].Not(),
                                self.flip[j] if flip_b else self.flip[j].Not()]
                        m.AddBoolAnd(ends).OnlyEnforceIf(share)
                        m.AddBoolOr([end.Not() for end in ends] + [share])
                        least_gap = self.shared_gap(share, gap, i, j, net)
                        least.append(-share * (broken - least_gap))
                        shares.append(share)
                        self.shares.setdefault(net, []).append(share)
                m.Add(gap >= broken).OnlyEnforceIf([lit] + [share.Not() for share in shares])
        m.AddCircuit(arcs)
        m.Add(self.edge >= sum(least))

    def shared_gap(self, share, gap, i, j, net):
        """Pitch constraints of a shared diffusion; gives the least pitch it can take."""
        m, pitch = self.model, self.pitch
        a, b = self.devices[i], self.devices[j]
        contacted, least = pitch.contacted(a.length, b.length), pitch.contacted(a.length, b.length)
        if net in self.private:
            least = pitch.plain(a.length, b.length)
            m.Add(gap >= least).OnlyEnforceIf(share)
            apart = self.apart(i, j)
            if apart is not None:
                m.Add(gap >= contacted).OnlyEnforceIf([share, apart.Not()])
        else:
            m.Add(gap >= contacted).OnlyEnforceIf(share)
        if a.width != b.width:
            least = max(least, pitch.stepped(a.length, b.length))
            m.Add(gap >= pitch.stepped(a.length, b.length)).OnlyEnforceIf(share)
        return least

    # ------------------------------------------------------------------
    # Dynamic nets and mirror symmetry
    # ------------------------------------------------------------------

    def ends(self, net):
        return [i for i, d in enumerate(self.devices) if net in (d.gate, d.drain, d.source)]

    def span_limits(self):
        for net, limit in sorted(self.spans.items()):
            for i in self.ends(net):
                for j in self.ends(net):
                    if i != j:
                        self.model.Add(self.x[j] - self.x[i] <= limit)

    def symmetry(self):
        """Every placement mirrored is a placement of the same width, so one NMOS is held left of another."""
        nmos = [i for i, d in enumerate(self.devices) if not d.is_p]
        for i in nmos:
            for j in reversed(nmos):
                if self.devices[i].gate != self.devices[j].gate:
                    self.model.Add(self.x[i] < self.x[j])
                    return i, j
        return None

    # ------------------------------------------------------------------
    # Shape: channel density and net spans
    # ------------------------------------------------------------------

    def shape(self):
        m, devices = self.model, self.devices
        nets = sorted({net for d in devices for net in (d.gate, d.drain, d.source)} - {"VDD", "VSS"} - self.private)
        spans, lines = [], {}
        for net in nets:
            ends = self.ends(net)
            if len(ends) < 2:
                continue
            low, high = m.NewIntVar(0, 10 ** 7, f"low_{net}"), m.NewIntVar(0, 10 ** 7, f"high_{net}")
            m.AddMinEquality(low, [self.x[i] for i in ends])
            m.AddMaxEquality(high, [self.x[i] for i in ends])
            lines[net] = (low, high)
            if net not in self.spans:
                spans.append(high - low)
        density = m.NewIntVar(0, len(nets), "density")
        for i in range(len(devices)):
            crossing = []
            for low, high in lines.values():
                started, open_, crosses = m.NewBoolVar(""), m.NewBoolVar(""), m.NewBoolVar("")
                m.Add(low - self.x[i] >= 1).OnlyEnforceIf(started.Not())
                m.Add(self.x[i] - high >= 0).OnlyEnforceIf(open_.Not())
                m.AddBoolOr([started.Not(), open_.Not(), crosses])
                crossing.append(crosses)
            m.Add(density >= sum(crossing))
        return DENSITY * density + sum(spans)

    # ------------------------------------------------------------------
    # Known placement as a hint, solution as a placement
    # ------------------------------------------------------------------

    def hint(self, placement):
        m, devices = self.model, self.devices
        index = {id(d): i for i, d in enumerate(devices)}
        x, flips, heads, rows = {}, {}, [], {row: [] for row in ROWS}
        edge = max(node.x for node in placement.nodes) + self.pitch.end + self.t.activ_margin
        for gate, (_, n_flip, p_flip) in zip(placement.gates, placement.order):
            column = gate.column
            for device, flipped, row in ((column.n, n_flip, "n"), (column.p, p_flip, "p")):
                if device is not None:
                    x[index[id(device)]], flips[index[id(device)]] = gate.x, flipped
                    rows[row].append(index[id(device)])
            heads.append(index[id(column.n if column.n is not None else column.p)])
            if column.n is not None and column.p is not None:
                m.AddHint(self.pair[index[id(column.n)], index[id(column.p)]], True)
        if self.mirror and x[self.mirror[0]] > x[self.mirror[1]]:
            x = {i: edge - value for i, value in x.items()}
            flips = {i: not value for i, value in flips.items()}
            heads, rows = heads[::-1], {row: members[::-1] for row, members in rows.items()}
        for i in range(len(devices)):
            m.AddHint(self.x[i], x[i])
            m.AddHint(self.flip[i], flips[i])
        chain = [-1] + heads + [-1]
        links = set(zip(chain, chain[1:]))
        for key, lit in self.next.items():
            m.AddHint(lit, key in links)
        links = set()
        for members in rows.values():
            chain = [-1] + members + [-1]
            links |= set(zip(chain, chain[1:])) if members else set()
        for key, lit in self.row_next.items():
            m.AddHint(lit, key in links)

    def placement(self, values):
        """The solution's columns and order, placed again by the order search's step."""
        devices = self.devices
        partner = {}
        for (i, j), lit in self.pair.items():
            if values.Value(lit):
                partner[i], partner[j] = j, i
        heads = [i for i, d in enumerate(devices) if not (d.is_p and i in partner)]
        heads.sort(key=lambda i: (values.Value(self.x[i]), i))
        cols, order = [], []
        for index, i in enumerate(heads):
            d = devices[i]
            n, p = (None, d) if d.is_p else (d, devices[partner[i]] if i in partner else None)
            cols.append(Column(d.gate, n, p))
            n_flip = n is not None and bool(values.Value(self.flip[devices.index(n)]))
            p_flip = p is not None and bool(values.Value(self.flip[devices.index(p)]))
            order.append((index, n_flip, p_flip))
        state, _ = replay(cols, tuple(order), self.pitch, self.private)
        return layout_order(self.topology, state, cols, self.pitch, self.private, self.t)

    def solve(self, work, callback=None):
        solver = self.cp.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.interleave_search = True
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = work
        status = solver.Solve(self.model, callback)
        return solver, solver.StatusName(status)


def narrowest(topology, t=TEMPLATE, spread=0, work=WIDTH_WORK, spans=None, start=None):
    """The width stage: the narrowest placement found, with the solver's status and proven bound."""
    exact = Exact(topology, t, spread, spans)
    if start is not None:
        exact.hint(start)
    exact.model.Minimize(exact.edge)
    solver, status = exact.solve(work)
    if status not in ("OPTIMAL", "FEASIBLE"):
        raise PlacementError(f"{topology.name}: the exact placer found no placement ({status})")
    placement = exact.placement(solver)
    bound = -(-round(solver.BestObjectiveBound()) // t.site)
    return Solve(status, placement.width // t.site, bound), placement


def shaped(topology, sites, start, t=TEMPLATE, spread=0, work=SHAPE_WORK, pool=POOL, spans=None):
    """The shape stage: placements of at most the given width, least density and spans first."""
    exact = Exact(topology, t, spread, spans)
    exact.hint(start)
    exact.model.Add(exact.sites <= sites)
    exact.model.Minimize(exact.shape())
    found = []

    class Keep(exact.cp.CpSolverSolutionCallback):
        def on_solution_callback(self):
            found.append(exact.placement(self))

    exact.solve(work, Keep())
    best = []
    for placement in reversed(found):
        if placement.order not in [other.order for other in best]:
            best.append(placement)
    return best[:pool]
