# ==============================================================================
# maze.py  Negotiated maze routing on Metal1 and Metal2
# ==============================================================================

import bisect
import heapq
from dataclasses import dataclass, field

from muster.layout.channel import RouterError

ITERATIONS = 150      # negotiation rounds before the router gives up
TRACKS     = (2, 3, 4, 5, 6)
M2_TRACKS  = (1, 2, 3, 4, 5, 6, 7)   # Metal2 also runs over the diffusion contact rows


@dataclass
class Costs:
    """Path costs per nm and per step, and the negotiation schedule."""
    metal1:   float = 1.0
    metal1_v: float = 1200.0
    metal2:   float = 1.6
    metal2_v: float = 500.0
    via:      float = 700.0
    node:     float = 300.0    # base cost of taking a node, which sharing multiplies
    present:  float = 0.6      # first weight of a shared node
    growth:   float = 1.15     # its growth per round
    history:  float = 1.0      # weight added to a node each round it is shared


@dataclass
class Spacing:
    """Shape half widths along a track and the spacings between nets, in nm."""
    metal1: int = 180       # M1.b
    metal2: int = 210       # M2.b
    wire1:  int = 80
    wire2:  int = 100
    contact: int = 130      # gate contact Metal1 with its end caps
    via:    int = 145       # Via1 pad with its end caps
    pad:    int = 480       # gate pads closer than this on neighbouring tracks (Gat.b)
    stub:   int = 120       # pin stub end beyond its site centre, 0.72 um long for M2.d


@dataclass
class Net:
    name:      str
    terminals: list          # each a list of candidate nodes
    route:     set = field(default_factory=set)
    edges:     set = field(default_factory=set)
    reached:   dict = field(default_factory=dict)   # terminal index -> node
    pin:       int = None    # index of the terminal that places the pin
    span:      tuple = None  # (track, x0, x1) of the pin's Metal1 strip


class Grid:
    """Metal1 nodes on every terminal and Metal2 track, Metal2 nodes on the Metal2 tracks.

    A node is (layer, x, track). Layer 1 is Metal1, layer 2 Metal2, and
    layer 0 marks a gate pad, which only its own net may take.
    """

    def __init__(self, xs, centres, bottoms, tops, gates, spacing):
        self.x1 = sorted(set(xs) | set(centres))
        self.centres = sorted(set(centres))
        self.x2 = self.centres[1:-1]
        self.bottoms, self.tops, self.gates = set(bottoms), set(tops), set(gates)
        self.spacing = spacing
        self.known  = {}      # node -> neighbours
        self.priced = None    # the costs that the steps below were priced with
        self.steps  = {}      # node -> neighbours with step costs

    def neighbours(self, node):
        found = self.known.get(node)
        if found is None:
            found = self.known[node] = self.around(node)
        return found

    def links(self, node, costs):
        """Neighbours with the cost of the step to each, kept for one set of costs."""
        if costs is not self.priced:
            self.priced, self.steps = costs, {}
        found = self.steps.get(node)
        if found is None:
            found = self.steps[node] = [(after, kind, step_cost(kind, node, after, costs))
                                        for after, kind in self.neighbours(node)]
        return found

    def around(self, node):
        layer, x, k = node
        found = []
        if layer == 1:
            if k == 1:
                return [((1, x, 2), "v1")]
            if k == 7:
                return [((1, x, 6), "v1")]
            i = self.x1.index(x)
            for j in (i - 1, i + 1):
                if 0 <= j < len(self.x1):
                    found.append(((1, self.x1[j], k), "h1"))
            for j in (k - 1, k + 1):
                if j in TRACKS:
                    found.append(((1, x, j), "v1"))
            if k == 2 and x in self.bottoms:
                found.append(((1, x, 1), "v1"))
            if k == 6 and x in self.tops:
                found.append(((1, x, 7), "v1"))
            if x in self.x2 and x not in self.gates:
                found.append(((2, x, k), "via"))
        else:
            i = self.x2.index(x)
            for j in (i - 1, i + 1):
                if 0 <= j < len(self.x2):
                    found.append(((2, self.x2[j], k), "h2"))
            for j in (k - 1, k + 1):
                if j in M2_TRACKS:
                    found.append(((2, x, j), "v2"))
            if x not in self.gates and k in TRACKS:
                found.append(((1, x, k), "via"))
        return found


def halves(net, grid):
    """Half width along its track of each node a net holds, gate pads apart."""
    space = grid.spacing
    found = {}
    for node in net.route:
        found[node] = space.wire1 if node[0] == 1 else space.wire2
    for a, b, kind in net.edges:
        if kind == "via":
            found[a] = found[b] = space.via
        elif kind == "upright":
            lower, upper = sorted((a, b))
            found[lower] = space.via
            found[upper] = max(found.get(upper, 0), space.wire2)
            for node in endcaps(upper, net.edges):
                found[node] = max(found.get(node, 0), space.wire2)
    for index, node in net.reached.items():
        if node[0] == 1 and node[1] in grid.gates and 2 <= node[2] <= 6 and index != net.pin:
            found[node] = max(found.get(node, 0), space.contact)
            found[(0,) + node[1:]] = 0
    if net.span is not None:
        k, x0, x1 = net.span
        found[(1, x0, k)] = found[(1, x1, k)] = space.via
        for node in access(net.span):
            found[node] = max(found.get(node, 0), space.stub)
    return found


def endcaps(node, edges):
    """Metal2 nodes on the neighbouring tracks that an upright Via1 pad comes too near.

    An upright pad takes its Metal2 end caps across the track, so it is no
    wider than a wire along it, and two pads fit on neighbouring site centres.
    Each end cap reaches within M2.b of a wire on the next track, unless the
    net's own riser to that track covers it.
    """
    _, x, k = node
    risers = {b for a, b, kind in edges if kind == "v2" and a == node} | \
             {a for a, b, kind in edges if kind == "v2" and b == node}
    return [(2, x, j) for j in (k - 1, k + 1) if j in M2_TRACKS and (2, x, j) not in risers]


def access(span):
    """Metal2 nodes of the stub over a pin strip, where a block router lands."""
    k, x0, x1 = span
    return [(2, x0, k), (2, x1, k)]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def step_cost(kind, a, b, costs):
    if kind == "h1":
        return costs.metal1 * abs(a[1] - b[1])
    if kind == "h2":
        return costs.metal2 * abs(a[1] - b[1])
    return {"v1": costs.metal1_v, "v2": costs.metal2_v, "via": costs.via, "upright": costs.via}[kind]


def congestion(node, net, holders, history, weight, half, grid):
    """How many other nets a shape of this half width at the node comes too close to."""
    return (1 + history.get(node, 0)) * (1 + weight * holders.near(node, half, net))


def entry(node, net, grid, holders, history, weight, costs, target, via=False):
    """What taking a node costs, its gate pad included where a contact lands."""
    key = (node, target, via)
    cost = holders.entries.get(key)
    if cost is None:
        cost = holders.entries[key] = taking(node, net, grid, holders, history, weight, costs, target, via)
    return cost


def taking(node, net, grid, holders, history, weight, costs, target, via):
    space = grid.spacing
    if via == "upright":
        half = space.via if node[0] == 1 else space.wire2
        return costs.node * (congestion(node, net, holders, history, weight, half, grid)
                             + sum(congestion(cap, net, holders, history, weight, space.wire2, grid)
                                   for cap in endcaps(node, ())))
    if via:
        half = space.via
    elif target and node[0] == 1 and node[1] in grid.gates:
        half = space.contact
    else:
        half = space.wire1 if node[0] == 1 else space.wire2
    cost = costs.node * congestion(node, net, holders, history, weight, half, grid)
    if target and node[0] == 1 and node[1] in grid.gates:
        cost += costs.node * congestion((0,) + node[1:], net, holders, history, weight, 0, grid)
    return cost


def strip_nodes(grid, node):
    _, x, k = node
    right = grid.centres[grid.centres.index(x) + 1]
    return [(1, x2, k) for x2 in grid.x1 if x < x2 <= right]


def search(grid, sources, targets, net, holders, owned, history, weight, costs, fresh, pins=()):
    """Cheapest path from any source to any target, with pad use for gates and pin strips."""
    best = {node: (entry(node, net, grid, holders, history, weight, costs, True) if fresh else 0.0)
            for node in sources}
    came = {}
    queue = [(best[node], node) for node in sorted(sources)]
    heapq.heapify(queue)
    unreached, entries = float("inf"), holders.entries
    while queue:
        cost, node = heapq.heappop(queue)
        if cost > best.get(node, unreached):
            continue
        if node in targets:
            path = [node]
            while path[-1] in came:
                path.append(came[path[-1]][0])
            return path[::-1], came
        for after, kind, step in grid.links(node, costs):
            if owned.get(after, net) != net:
                continue
            target, via = after in targets, kind == "via"
            key = (after, target, via)
            taken = entries.get(key)
            if taken is None:
                taken = entries[key] = taking(after, net, grid, holders, history, weight, costs, target, via)
            if via:
                # the upright pad where it costs less than the pad along the track
                key = (after, target, "upright")
                upright = entries.get(key)
                if upright is None:
                    upright = entries[key] = taking(after, net, grid, holders, history, weight, costs, target,
                                                    "upright")
                if upright < taken:
                    taken, kind = upright, "upright"
            extra = step + taken
            if after in pins:
                strip = strip_nodes(grid, after)
                extra += sum(entry(other, net, grid, holders, history, weight, costs, False)
                             for other in strip + access((after[2], after[1], strip[-1][1])))
            total = cost + extra
            if total < best.get(after, unreached):
                best[after] = total
                came[after] = (node, kind)
                heapq.heappush(queue, (total, after))
    return None, came


def route_net(grid, net, holders, owned, history, weight, costs):
    """A tree from the first terminal to each other terminal in turn."""
    net.route, net.edges, net.reached = set(), set(), {}
    waiting = list(range(len(net.terminals)))
    first = waiting.pop(0)
    tree = set(net.terminals[first])
    while waiting:
        targets = {node: index for index in waiting for node in net.terminals[index]}
        pins = set(net.terminals[net.pin]) if net.pin in waiting else set()
        path, came = search(grid, tree, targets, net.name, holders, owned, history, weight, costs,
                            first not in net.reached, pins)
        if path is None:
            return False
        index = targets[path[-1]]
        net.reached[index] = path[-1]
        if first not in net.reached:
            net.reached[first] = path[0]
            tree = set()
        for a, b in zip(path, path[1:]):
            net.edges.add((a, b, came[b][1]))
        tree |= set(path)
        waiting.remove(index)
    if first not in net.reached:
        net.reached[first] = min(tree & set(net.terminals[first]))
    if net.pin is not None:
        pin_strip(grid, net)
    keep = {node for a, b, _ in net.edges for node in (a, b)} | set(net.reached.values())
    net.route = keep
    return True


def pin_strip(grid, net):
    """Metal1 along the pin's track from its Metal2 track to the next one."""
    start = net.reached[net.pin]
    line = [start] + strip_nodes(grid, start)
    for a, b in zip(line, line[1:]):
        net.edges.add((a, b, "h1"))
    net.span = (start[2], start[1], line[-1][1])


def held(net, grid):
    """Every node the net holds, gate pads included."""
    return set(halves(net, grid))


def too_close(a, half_a, b, half_b, grid):
    if a[0] != b[0]:
        return False
    if a[0] == 0:
        return abs(a[1] - b[1]) < grid.spacing.pad and abs(a[2] - b[2]) <= 1
    if a[2] != b[2] or a[0] == 1 and a[2] in (1, 7):
        return False
    space = grid.spacing.metal1 if a[0] == 1 else grid.spacing.metal2
    return abs(a[1] - b[1]) < half_a + half_b + space


def clashes(nets, grid, shapes=None):
    """Nodes where two nets come closer than the spacing allows.

    Each line is swept in x, so a shape is compared only with those that lie
    within the widest spacing of its line.
    """
    spacing = grid.spacing
    by_line = {}
    for net in nets:
        own = halves(net, grid) if shapes is None else shapes[net.name]
        for node, half in own.items():
            by_line.setdefault((node[0], node[2] if node[0] else 0), []).append((node[1], node, half, net.name))
    found = {}
    for (layer, k), line in by_line.items():
        if layer == 1 and k in (1, 7):
            continue
        line.sort()
        if layer == 0:
            window = spacing.pad
        else:
            widest = max(half for _, _, half, _ in line)
            window = 2 * widest + (spacing.metal1 if layer == 1 else spacing.metal2)
        for i, (x, a, half_a, name_a) in enumerate(line):
            for x2, b, half_b, name_b in line[i + 1:]:
                if x2 - x >= window:
                    break
                if name_a != name_b and too_close(a, half_a, b, half_b, grid):
                    found.setdefault(a, set()).update((name_a, name_b))
                    found.setdefault(b, set()).update((name_a, name_b))
    return None, found


def negotiation(grid, nets, owned, costs=None):
    """PathFinder rounds until no two nets share a node or its surroundings.

    The first round routes every net. Later rounds rip up and route again
    only the nets that still clash, in an order that turns each round. The
    generator yields after each round that leaves a clash, so that several
    placements can take their rounds in turn.
    """
    costs = costs or Costs()
    history, weight = {}, costs.present
    order = sorted(nets, key=lambda net: (-len(net.terminals), net.name))
    waiting = list(order)
    shapes = {net.name: halves(net, grid) for net in nets}
    for round_ in range(ITERATIONS):
        for net in waiting:
            holders = spread(nets, net, grid, shapes)
            if not route_net(grid, net, holders, owned, history, weight, costs):
                raise RouterError(net.name, sorted({node[1] for t in net.terminals for node in t}),
                                  "no path on Metal1 or Metal2")
            shapes[net.name] = halves(net, grid)
        _, found = clashes(nets, grid, shapes)
        if not found:
            return nets
        for node in found:
            history[node] = history.get(node, 0) + costs.history
        weight *= costs.growth
        names = {name for pair in found.values() for name in pair}
        waiting = [net for net in order if net.name in names]
        turn = round_ % len(waiting)
        waiting = waiting[turn:] + waiting[:turn]
        yield round_ + 1
    worst = max(found, key=lambda node: (len(found[node]), node))
    raise RouterError(sorted(found[worst])[0], sorted({node[1] for node in found}),
                      f"still shared after {ITERATIONS} rounds")


class Holders:
    """The other nets' shapes by track and their gate pads, seen from one net.

    The count of nets near a node is kept once found, because the searches of
    one net ask for the same nodes many times while no other net moves.
    """

    def __init__(self, grid):
        self.grid    = grid
        self.lines   = {}     # (layer, track) -> xs, shapes (x, half width, net), widest half
        self.pads    = []     # (x, track, net)
        self.known   = {}     # (node, half width) -> count of nets too close
        self.entries = {}     # (node, target, via kind) -> cost of taking the node

    def near(self, node, half, net):
        key = (node, half)
        count = self.known.get(key)
        if count is None:
            count = self.known[key] = len(self.names(node, half, net))
        return count

    def names(self, node, half, net):
        layer, x, k = node
        spacing = self.grid.spacing
        others = set()
        if layer == 0:
            for x2, k2, name in self.pads:
                if name != net and abs(x2 - x) < spacing.pad and abs(k2 - k) <= 1:
                    others.add(name)
            return others
        line = self.lines.get((layer, k))
        if not line:
            return others
        xs, shapes, widest = line
        if layer == 1 and k in (1, 7):
            low, high = bisect.bisect_left(xs, x), bisect.bisect_right(xs, x)
            return {name for _, _, name in shapes[low:high] if name != net}
        space = spacing.metal1 if layer == 1 else spacing.metal2
        reach = half + widest + space
        low, high = bisect.bisect_right(xs, x - reach), bisect.bisect_left(xs, x + reach)
        for x2, half2, name in shapes[low:high]:
            if name != net and abs(x2 - x) < half + half2 + space:
                others.add(name)
        return others

    def sort(self):
        """Each track's shapes in x, with its widest half width, for a windowed look-up."""
        for key, shapes in self.lines.items():
            shapes.sort()
            self.lines[key] = ([x for x, _, _ in shapes], shapes, max(half for _, half, _ in shapes))


def spread(nets, current, grid, shapes=None):
    """The other nets' shapes by track: (x, half width, net), and their gate pads."""
    holders = Holders(grid)
    for net in nets:
        if net is current:
            continue
        own = halves(net, grid) if shapes is None else shapes[net.name]
        for (layer, x, k), half in own.items():
            if layer == 0:
                holders.pads.append((x, k, net.name))
            else:
                holders.lines.setdefault((layer, k), []).append((x, half, net.name))
    holders.sort()
    return holders
