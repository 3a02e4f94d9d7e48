# ==============================================================================
# build.py  Writes every view of the listed cells
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from muster.circuits import library
from muster.layout.cell import generate, record, to_gds
from muster.tech.template import TEMPLATE
from muster.views import cdl, lef, verilog

VIEWS = ("gds", "cdl", "lef", "placement", "verilog")


def build(names, out, views=VIEWS):
    out = Path(out)
    for view in views:
        (out / view).mkdir(parents=True, exist_ok=True)
    if "lef" in views:
        (out / "lef" / "site.lef").write_text(lef.site())

    for name in names:
        topology = library.get(name)
        layout = generate(topology) if {"gds", "lef", "placement"} & set(views) else None
        if "gds" in views:
            to_gds(layout, out / "gds" / f"{name}.gds")
        if "cdl" in views:
            (out / "cdl" / f"{name}.cdl").write_text(cdl.write(topology))
        if "lef" in views:
            (out / "lef" / f"{name}.lef").write_text(lef.macro(topology, layout))
        if "placement" in views and topology.devices:
            (out / "placement" / f"{name}.json").write_text(json.dumps(record(topology, layout), indent=1) + "\n")
        if "verilog" in views:
            typical = out / "lib" / f"muster_{verilog.TYPICAL}.lib"
            (out / "verilog" / f"{name}.v").write_text(verilog.write(topology, typical))
        if layout is not None:
            tried = f"{layout.tried} placement{'' if layout.tried == 1 else 's'} tried"
            print(f"{name:<16} {layout.width / 1000:.2f} x 3.36 um, {tried}")
            for line in search_lines(layout):
                print(f"{'':<16} {line}")


def search_lines(layout):
    """The exact placer's width stage, and the narrowest placement that did not route."""
    site = TEMPLATE.site
    lines = []
    if layout.solve is not None:
        lines.append(f"exact placer: {layout.solve}")
    lines.append(f"narrowest routed: {layout.width // site} sites, from the {layout.placer}")
    if layout.failed:
        width, error = layout.failed
        lines.append(f"narrowest not routed: {width // site} sites, {error}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the views of muster cells")
    parser.add_argument("cells", nargs="*", help="cells to build, every cell when none is named")
    parser.add_argument("--out",  default="build")
    parser.add_argument("--view", action="append", choices=VIEWS)
    args = parser.parse_args(argv)
    build(args.cells or list(library.CELLS), args.out, tuple(args.view or VIEWS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
