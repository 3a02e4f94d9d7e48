# ==============================================================================
# lef.py  LEF abstracts of the cells and the site
# ==============================================================================

from muster.tech import layers as L
from muster.tech.template import TEMPLATE

USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
CLASS = {"logic": "CORE", "sequential": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect(box):
    return f"        RECT {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)} ;"


# ------------------------------------------------------------------------------
# Site
# ------------------------------------------------------------------------------

def site(t=TEMPLATE):
    return "\n".join([
        "# site.lef  written by muster.views.lef from the template",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        "SITE MusterSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(t.site)} BY {um(t.height)} ;",
        "END MusterSite",
        "",
        "END LIBRARY",
        "",
    ])


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def metal_by_net(layout):
    """Every metal shape of the drawing and the pin shapes, grouped by net and layer."""
    found = {}
    for shape in layout.drawing.shapes:
        if shape.layer in L.NAME_OF:
            found.setdefault(shape.net, {}).setdefault(shape.layer, []).append(shape.box)
    for port, shapes in layout.pins.items():
        for layer, box in shapes:
            boxes = found.setdefault(port, {}).setdefault(layer, [])
            if box not in boxes:
                boxes.append(box)
    return found


def macro(topology, layout, t=TEMPLATE):
    name = topology.name
    metal = metal_by_net(layout)
    lines = [
        f"# {name}.lef  written by muster.views.lef from the generated layout",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {name}",
        f"  CLASS {CLASS[topology.role]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(layout.width)} BY {um(t.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE MusterSite ;",
    ]

    # pins
    for port in topology.ports:
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {port.direction.upper()} ;",
                  f"    USE {USE[port.use]} ;"]
        if port.use != "signal":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, boxes in sorted(metal.get(port.name, {}).items()):
            lines.append(f"      LAYER {L.NAME_OF[layer]} ;")
            lines += [rect(box) for box in boxes]
        lines += ["    END", f"  END {port.name}"]

    # obstructions over inner nets
    ports = {port.name for port in topology.ports}
    inner = {net: layers for net, layers in metal.items() if net not in ports}
    if inner:
        lines.append("  OBS")
        for layer in sorted({layer for layers in inner.values() for layer in layers}):
            lines.append(f"      LAYER {L.NAME_OF[layer]} ;")
            for layers in inner.values():
                lines += [rect(box) for box in layers.get(layer, [])]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
