# ==============================================================================
# channel.py  Left-edge track assignment under vertical constraints
# ==============================================================================

from dataclasses import dataclass, field

SIDES = ("bottom", "top", "gate")


class RouterError(ValueError):
    """A net the router could not wire, named with the columns it lies on."""

    def __init__(self, net, columns, why):
        super().__init__(f"net {net} not routed ({why}) at columns {list(columns)}")
        self.net = net
        self.columns = list(columns)
        self.why = why

    def __reduce__(self):
        # rebuilt from its three parts, as a worker process hands it back
        return RouterError, (self.net, self.columns, self.why)


@dataclass(frozen=True)
class Terminal:
    """A contact the channel must reach.

    A bottom terminal is an NMOS diffusion whose Metal1 branch rises to its
    trunk, a top terminal a PMOS diffusion whose branch falls to it, and a
    gate terminal takes its contact on its trunk's track, which must be one
    of the tracks given.
    """
    net:    str
    x:      int
    side:   str
    tracks: tuple = ()


@dataclass
class Rules:
    """Channel geometry in nm."""
    tracks:     tuple = (2, 3, 4, 5, 6)   # Metal1 trunk tracks
    m2_tracks:  tuple = (2, 3, 4, 5, 6)   # Metal2 trunk tracks
    space:      int = 180     # Metal1 shape to shape
    m2_space:   int = 210
    via_half:   int = 145     # trunk end beyond a contact or a Via1
    branch:     int = 80      # half a Metal1 branch
    m2_half:    int = 100     # half a Metal2 wire
    landing:    int = 215     # half the Metal1 landing under a gate's Via1
    via_pitch:  int = 410     # Via1 to Via1 of one net on one track
    pad_gap:    int = 480     # gate pads closer than this need two tracks between
    least:      int = 720     # shortest trunk
    pins:       tuple = ()    # nets whose trunk or landing is their pin
    centres:    tuple = ()    # Metal2 track x where the flow reaches a pin


@dataclass
class Subnet:
    net:       str
    terminals: list
    x0:        int = 0
    x1:        int = 0
    pin:       bool = False
    bare:      tuple = (0, 0)     # extent without the pin, for a Metal2 trunk

    def span(self, level):
        return (self.x0, self.x1) if level == 1 else self.bare

    @property
    def anchor(self):
        """The terminal that carries the pin: the first gate, else the first terminal."""
        return next((t for t in self.terminals if t.side == "gate"), self.terminals[0])


@dataclass
class Channel:
    subnets: list
    track:   dict      # subnet index -> track
    layer:   dict      # subnet index -> 1 (Metal1) or 2 (Metal2)
    style:   dict = field(default_factory=dict)   # subnet index -> {(side, x): branch style}

    def of(self, net):
        return [(self.layer[i], self.track[i], s) for i, s in enumerate(self.subnets) if s.net == net]


# ------------------------------------------------------------------------------
# Net list
# ------------------------------------------------------------------------------

def check(terminals):
    if not terminals:
        raise RouterError("(none)", [], "empty net list")
    for terminal in terminals:
        if not isinstance(terminal, Terminal) or not isinstance(terminal.net, str) or not terminal.net \
                or not isinstance(terminal.x, int) or terminal.side not in SIDES \
                or not isinstance(terminal.tracks, tuple):
            raise RouterError(getattr(terminal, "net", "?"), [getattr(terminal, "x", "?")],
                              f"garbled terminal {terminal!r}")
        if terminal.side == "gate" and not terminal.tracks:
            raise RouterError(terminal.net, [terminal.x], "gate with no allowed track")


def deutsch(members):
    """Doglegs at every diffusion terminal: one group per neighbouring pair."""
    splits = [m for m in members if m.side != "gate"]
    if len(splits) < 3:
        return [members]
    groups = []
    for left, right in zip(splits, splits[1:]):
        inner = [m for m in members if m.side == "gate" and left.x <= m.x < right.x]
        if left is splits[0]:
            inner += [m for m in members if m.side == "gate" and m.x < left.x]
        if right is splits[-1]:
            inner += [m for m in members if m.side == "gate" and m.x >= right.x]
        groups.append([left, right] + inner)
    return groups


def subnets(terminals, rules, doglegs):
    """One trunk per net, or one per pair of neighbouring diffusions."""
    nets, found = {}, []
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    for net, members in nets.items():
        members.sort(key=lambda terminal: (terminal.x, terminal.side))
        if len(members) < 2 and net not in rules.pins:
            raise RouterError(net, [m.x for m in members], "a single terminal that is no pin")
        groups = deutsch(members) if doglegs and net not in rules.pins else [members]
        for group in groups:
            subnet = Subnet(net, sorted(group, key=lambda m: m.x), pin=net in rules.pins)
            extent(subnet, rules)
            found.append(subnet)
    return found


def pin_span(x, rules):
    """Two neighbouring Metal2 tracks around x, with a Via1 landing on each."""
    centres = list(rules.centres)
    if len(centres) < 2:
        raise RouterError("(pin)", [x], "a cell narrower than two Metal2 tracks")
    left = max([c for c in centres[:-1] if c <= x] or centres[:1])
    right = centres[centres.index(left) + 1]
    return left - rules.via_half, right + rules.via_half


def lengthened(x0, x1, rules):
    short = rules.least - (x1 - x0)
    if short > 0:
        grow = -(-short // 10) * 5
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def extent(subnet, rules):
    x0 = min(t.x for t in subnet.terminals) - rules.via_half
    x1 = max(t.x for t in subnet.terminals) + rules.via_half
    subnet.bare = lengthened(x0, x1, rules)
    if subnet.pin:
        span = pin_span(subnet.anchor.x, rules)
        x0, x1 = min(x0, span[0]), max(x1, span[1])
    subnet.x0, subnet.x1 = lengthened(x0, x1, rules)


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def vertical(subs, rules):
    """Edges (upper, lower): a top branch must end above a bottom branch it faces."""
    reach = 2 * rules.branch + rules.space
    edges = set()
    for i, upper in enumerate(subs):
        for j, lower in enumerate(subs):
            if upper.net == lower.net:
                continue
            for top in (t for t in upper.terminals if t.side == "top"):
                if any(b.side == "bottom" and abs(b.x - top.x) < reach for b in lower.terminals):
                    edges.add((i, j))
    return edges


def cycle(count, edges):
    """A subnet on a cycle of the vertical constraint graph, or None."""
    below = {i: [j for a, j in edges if a == i] for i in range(count)}
    state = {}

    def visit(i):
        state[i] = 1
        for j in below[i]:
            if state.get(j) == 1 or (j not in state and visit(j) is not None):
                return j
        state[i] = 2
        return None

    for i in range(count):
        if i not in state:
            found = visit(i)
            if found is not None:
                return found
    return None


def pad_clash(net, pads, placed, gap):
    """Gate pads (x, track) of neighbouring gates on neighbouring tracks."""
    return any(other != net and abs(x - x2) < gap and abs(k - k2) <= 1
               for x, k in pads for x2, k2, other in placed)


# ------------------------------------------------------------------------------
# Shapes a subnet claims
# ------------------------------------------------------------------------------

def landing_of(terminal, pin, rules):
    """Metal1 under a gate's Via1, widened to the pin where the gate carries it."""
    x0, x1 = terminal.x - rules.landing, terminal.x + rules.landing
    if pin:
        span = pin_span(terminal.x, rules)
        x0, x1 = min(x0, span[0]), max(x1, span[1])
    return x0, x1


def branch_claims(terminal, k, level, style, rules, pin=False):
    """Metal1 and Metal2 (layer, track, x0, x1) of one branch to a trunk on track k."""
    x, low, high = terminal.x, min(rules.tracks), max(rules.tracks)
    via = (x - rules.via_half, x + rules.via_half)
    if terminal.side == "gate":
        if style == k:
            return [(1, k) + (landing_of(terminal, pin, rules) if level == 2 else via)]
        claims = [(1, style) + landing_of(terminal, pin, rules)]
        claims += [(2, j, x - rules.m2_half, x + rules.m2_half) for j in range(min(style, k), max(style, k) + 1)]
        return claims + ([(1, k) + via] if level == 1 else [])
    near, span = (low, range(low, k)) if terminal.side == "bottom" else (high, range(k + 1, high + 1))
    if style == "stub":
        claims = [(1, j, x - rules.branch, x + rules.branch) for j in span]
        return claims + ([(1, k) + via] if level == 2 else [])
    claims = [(1, near) + via] + ([(1, k) + via] if level == 1 else [])
    return claims + [(2, j, x - rules.m2_half, x + rules.m2_half) for j in range(min(near, k), max(near, k) + 1)]


def styles(terminal, k, rules, flexible):
    """Gates on the trunk's track first, diffusions on Metal1 to the near tracks."""
    if terminal.side == "gate":
        if not flexible:
            return [k] if k in terminal.tracks else []
        return sorted(terminal.tracks, key=lambda g: (abs(g - k), g))
    if terminal.side == "bottom":
        far = k - min(rules.tracks) > 1
    else:
        far = max(rules.tracks) - k > 1
    return ("riser", "stub") if far else ("stub",)


def vias(terminal, k, level, style, rules):
    """Via1 centres (x, track) of one branch."""
    x = terminal.x
    if terminal.side == "gate":
        if style == k:
            return [(x, k)] if level == 2 else []
        return [(x, style)] + ([(x, k)] if level == 1 else [])
    near = min(rules.tracks) if terminal.side == "bottom" else max(rules.tracks)
    if style == "stub":
        return [(x, k)] if level == 2 else []
    return [(x, near)] + ([(x, k)] if level == 1 else [])


def branches(subnet, k, level, used, pads, rules, flexible):
    """The chosen style of each branch, or None where one does not fit."""
    chosen, holes = {}, []
    space = {1: rules.space, 2: rules.m2_space}
    for terminal in subnet.terminals:
        pin = subnet.pin and level == 2 and terminal is subnet.anchor
        if pin and terminal.side != "gate":
            return None
        for style in styles(terminal, k, rules, flexible):
            claims = branch_claims(terminal, k, level, style, rules, pin)
            if not all(clear(used[(layer, j)], a, b, subnet.net, space[layer]) for layer, j, a, b in claims):
                continue
            if terminal.side == "gate" and pad_clash(subnet.net, [(terminal.x, style)], pads, rules.pad_gap):
                continue
            cuts = vias(terminal, k, level, style, rules)
            if any(j == j2 and 0 < abs(x - x2) < rules.via_pitch for x, j in cuts for x2, j2 in holes):
                continue
            chosen[(terminal.side, terminal.x)] = (style, claims)
            holes += cuts
            break
        else:
            return None
    return chosen


def clear(used, x0, x1, net, space):
    return not any(other != net and a < x1 + space and x0 < b + space for a, b, other in used)


# ------------------------------------------------------------------------------
# Assignment
# ------------------------------------------------------------------------------

def fits(subnet, level, k, used, pads, rules, flexible):
    """The branch styles if the trunk and every branch clear what is placed."""
    x0, x1 = subnet.span(level)
    if not clear(used[(level, k)], x0, x1, subnet.net, rules.space if level == 1 else rules.m2_space):
        return None
    return branches(subnet, k, level, used, pads, rules, flexible)


def claim(subnet, level, k, chosen, used, pads):
    used[(level, k)].append(subnet.span(level) + (subnet.net,))
    for (side, x), (style, claims) in chosen.items():
        for layer, j, a, b in claims:
            used[(layer, j)].append((a, b, subnet.net))
        if side == "gate":
            pads.append((x, style, subnet.net))


def left_edge(subs, edges, rules):
    """Tracks from the top down, Metal1 before Metal2, each filled by left edge."""
    track, layer, style, pads = {}, {}, {}, []
    used = {(level, k): [] for level in (1, 2) for k in set(rules.tracks) | set(rules.m2_tracks)}
    above = {j: [i for i, k in edges if k == j] for j in range(len(subs))}
    order = sorted(range(len(subs)), key=lambda i: (subs[i].x0, subs[i].x1, subs[i].net))
    slots = [(level, k) for k in sorted(set(rules.tracks) | set(rules.m2_tracks), reverse=True)
             for level in (1, 2) if k in (rules.tracks if level == 1 else rules.m2_tracks)]

    # gates on their trunk's track first, Metal2 risers to other tracks second
    for flexible, (level, k) in [(False, slot) for slot in slots] + [(True, slot) for slot in slots]:
        for i in order:
            subnet = subs[i]
            if i in track:
                continue
            if any(j not in track or track[j] <= k for j in above[i]):
                continue
            chosen = fits(subnet, level, k, used, pads, rules, flexible)
            if chosen is None:
                continue
            track[i], layer[i], style[i] = k, level, {key: kind for key, (kind, _) in chosen.items()}
            claim(subnet, level, k, chosen, used, pads)
    return track, layer, style


def assign(terminals, rules=None):
    """Trunk tracks of every net, whole trunks first and doglegs second."""
    rules = rules or Rules()
    check(terminals)
    failure = None
    for doglegs, ordered in ((False, True), (True, True), (True, False)):
        subs = subnets(terminals, rules, doglegs)
        edges = vertical(subs, rules)
        looped = cycle(len(subs), edges)
        if looped is not None and ordered:
            failure = RouterError(subs[looped].net, [t.x for t in subs[looped].terminals],
                                  "vertical constraint cycle")
            continue

        # Where doglegs leave a cycle, Metal2 risers may still pass each
        # other, so the subnets go in without the order and every branch is
        # checked against the shapes already placed.
        track, layer, style = left_edge(subs, edges if ordered else set(), rules)
        if len(track) == len(subs):
            return Channel(subs, track, layer, style)
        missing = next(s for i, s in enumerate(subs) if i not in track)
        failure = RouterError(missing.net, [t.x for t in missing.terminals],
                              f"needs a track more than the {len(rules.tracks)} Metal1 and "
                              f"{len(rules.m2_tracks)} Metal2 tracks of the channel")
    raise failure
