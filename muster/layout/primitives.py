# ==============================================================================
# primitives.py  Device, contact, via and tie shapes in nm
# ==============================================================================

from dataclasses import dataclass, field

from muster.tech import layers as L


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Shape:
    layer: tuple
    box:   Box
    net:   str = None


@dataclass
class Drawing:
    """Shapes of one cell, each metal shape tagged with its net."""
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, box, net=None):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def contact_count(span, t):
    """Contacts that fit in a row of the given length."""
    room = span + t.contact_space
    return max(0, room // (t.contact + t.contact_space))


def contact_column(drawing, x, y0, y1, t, net, count=None):
    """Contacts centred on x inside Activ from y0 to y1, with their Metal1."""
    span = (y1 - y0) - 2 * t.contact_activ
    fits = contact_count(span, t)
    count = fits if count is None else min(count, fits)
    if count < 1:
        raise ValueError(f"no contact fits in Activ of {y1 - y0} nm")
    used = count * t.contact + (count - 1) * t.contact_space
    start = y0 + t.contact_activ + (span - used) // 2
    start -= start % 5
    half = t.contact // 2
    boxes = []
    for k in range(count):
        y = start + k * (t.contact + t.contact_space)
        boxes.append(drawing.add(L.CONT, Box(x - half, y, x + half, y + t.contact)))
    metal = Box(x - t.wire // 2, boxes[0].y0 - t.m1_endcap, x + t.wire // 2, boxes[-1].y1 + t.m1_endcap)
    drawing.add(L.METAL1, metal, net)
    return metal


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def gate_contact(drawing, x, y, t, net):
    """Contact on a GatPoly pad, with its Metal1 landing."""
    half = t.contact // 2
    cut = drawing.add(L.CONT, Box(x - half, y - half, x + half, y + half))
    pad = drawing.add(L.GATPOLY, cut.grown(t.contact_poly), net)
    metal = drawing.add(L.METAL1, cut.grown(t.m1_endcap, 0), net)
    return pad, metal


def activ(drawing, x0, x1, y0, y1):
    return drawing.add(L.ACTIV, Box(x0, y0, x1, y1))


# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

def tie(drawing, box, t, net, p_type):
    """A column of contacts on Activ, ptap1 inside pSD or ntap1 without."""
    activ(drawing, box.x0, box.x1, box.y0, box.y1)
    metal = contact_column(drawing, (box.x0 + box.x1) // 2, box.y0, box.y1, t, net)
    if p_type:
        drawing.add(L.PSD, box.grown(t.psd_tie))
    return metal


# ------------------------------------------------------------------------------
# Rails, wells and boundary
# ------------------------------------------------------------------------------

def rails(drawing, width, t):
    half = t.rail_width // 2
    drawing.add(L.METAL1, Box(0, -half, width, half), "VSS")
    drawing.add(L.METAL1, Box(0, t.height - half, width, t.height + half), "VDD")


def wells(drawing, width, t, psd=True):
    """NWell over the PMOS half and pSD over the PMOS row."""
    drawing.add(L.NWELL, Box(-t.nwell_overhang, t.nwell_y, width + t.nwell_overhang, t.height + t.nwell_overhang))
    if psd:
        drawing.add(L.PSD, Box(-t.psd_overhang, t.psd_y, width + t.psd_overhang, t.height))
    else:
        # A band along the VDD edge keeps the row's pSD whole across a TAP,
        # so no neighbour across the rail meets a gap or a neck.
        drawing.add(L.PSD, Box(-t.psd_overhang, t.height - t.psd_band, width + t.psd_overhang, t.height))


def boundary(drawing, width, t):
    drawing.add(L.PR_BOUNDARY, Box(0, 0, width, t.height))
