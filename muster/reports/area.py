# ==============================================================================
# area.py  Cell areas against the kit's gate and flip-flop pairs
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

import gdstk

from muster.reports import transistors
from muster.tech import layers as L

KIT      = "ihp-sg13g2"
KIT_LEF  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE     = "MusterSite"
LIMIT    = Fraction(3, 4)
RUN      = "make reports"
COMMAND  = "python -m muster.reports.area"
DOCUMENT = "area.md"

# cell              gate                flip-flop
PAIRS = {
    "ELFF_NAND2":     ("sg13g2_nand2_1", "sg13g2_dfrbp_1"),
    "DDFF_ELM_NAND2": ("sg13g2_nand2_1", "sg13g2_dfrbp_1"),
    "ELFF_MUX2":      ("sg13g2_mux2_1",  "sg13g2_dfrbp_1"),
}

# DDFF_ELM_NAND2 is the paper's baseline and is compared without a target.
TARGETS = ("ELFF_NAND2", "ELFF_MUX2")

SIZE_LINE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


class AreaError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    width:  int   # nm
    height: int   # nm

    @property
    def area(self):
        return self.width * self.height


def nm(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise AreaError(f"{where}: '{text}' is not a number") from None
    if not value.is_finite() or value <= 0 or value != value.to_integral_value():
        raise AreaError(f"{where}: '{text}' is not a positive length on the nm grid")
    return int(value)


def decimal(value):
    value = Fraction(value)
    return Decimal(value.numerator) / Decimal(value.denominator)


def um2(area):
    """An area in nm2 as um2 to the fourth decimal."""
    return f"{decimal(Fraction(area) / 10**6):.4f}"


# ------------------------------------------------------------------------------
# LEF and GDS sizes
# ------------------------------------------------------------------------------

def lef_block(path, kind, name):
    """Lines of one MACRO or SITE block, from its opening line to its END."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"LEF {path} is missing")
    block = None
    for line in path.read_text().splitlines():
        words = line.split()
        if block is None:
            if words == [kind, name]:
                block = []
            continue
        if words == ["END", name]:
            return block
        block.append(line)
    if block is None:
        raise AreaError(f"LEF {path} has no {kind} {name}")
    raise AreaError(f"LEF {path}: {kind} {name} has no END")


def lef_size(path, name, kind="MACRO"):
    """The SIZE of a macro or site, in nm."""
    where = f"{path} {kind} {name}"
    sizes = [line.strip() for line in lef_block(path, kind, name) if line.split()[:1] == ["SIZE"]]
    if not sizes:
        raise AreaError(f"{where} has no SIZE line")
    if len(sizes) > 1:
        raise AreaError(f"{where} has {len(sizes)} SIZE lines")
    match = SIZE_LINE.fullmatch(sizes[0])
    if not match:
        raise AreaError(f"{where}: SIZE line '{sizes[0]}' cannot be read")
    return Size(nm(match.group(1), where), nm(match.group(2), where))


def gds_size(path, cell):
    """Width and height of the cell's prBoundary, or of all its shapes where it has none."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"GDS {path} is missing")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except Exception as error:
        raise AreaError(f"GDS {path} cannot be read: {error}") from error
    found = [item for item in library.cells if item.name == cell]
    if not found:
        raise AreaError(f"GDS {path} has no cell {cell}")

    boundary = found[0].get_polygons(layer=L.PR_BOUNDARY[0], datatype=L.PR_BOUNDARY[1])
    if boundary:
        corners = [corner for polygon in boundary for corner in polygon.bounding_box()]
        box = (min(x for x, _ in corners), min(y for _, y in corners)), \
              (max(x for x, _ in corners), max(y for _, y in corners))
    else:
        box = found[0].bounding_box()
    if box is None:
        raise AreaError(f"GDS {path}: cell {cell} has no shapes")

    (x0, y0), (x1, y1) = box
    edges = []
    for value in (x0, y0, x1, y1):
        if abs(value - round(value)) > 1e-6:
            raise AreaError(f"GDS {path}: cell {cell} edge {value} nm is off the nm grid")
        edges.append(round(value))
    return Size(edges[2] - edges[0], edges[3] - edges[1])


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    cell:   str
    size:   Size
    site:   Size
    pair:   tuple
    kit:    Size      # the pair side by side, at the kit's height
    target: bool
    lef:    str
    gds:    str

    @property
    def area(self):
        return self.size.area

    @property
    def sites(self):
        return Fraction(self.size.width, self.site.width)

    @property
    def ratio(self):
        return Fraction(self.area, self.kit.area)

    @property
    def limit(self):
        return LIMIT * self.kit.area

    @property
    def spare(self):
        """Whole sites the cell could grow within its limit, floored, negative when over."""
        return math.floor((self.limit - self.area) / self.site.area)

    @property
    def miss(self):
        return self.target and self.area > self.limit

    @property
    def row(self):
        return f"elff:goals:{self.cell}.area_um2"


def kit_pair(kit_lef, names):
    sizes = [lef_size(kit_lef, name) for name in names]
    heights = {size.height for size in sizes}
    if len(heights) != 1:
        raise AreaError(f"kit cells {' and '.join(names)} differ in height")
    return Size(sum(size.width for size in sizes), heights.pop())


def measure(cells, lef_dir, gds_dir, site_lef, kit_lef, pairs=PAIRS, targets=TARGETS):
    site = lef_size(site_lef, SITE, kind="SITE")
    entries = []
    for cell in cells:
        if cell not in pairs:
            raise AreaError(f"{cell} has no kit pair")
        lef = Path(lef_dir) / f"{cell}.lef"
        gds = Path(gds_dir) / f"{cell}.gds"
        size = lef_size(lef, cell)
        drawn = gds_size(gds, cell)
        if drawn != size:
            raise AreaError(f"{cell}: GDS boundary {drawn.width} x {drawn.height} nm "
                            f"differs from LEF SIZE {size.width} x {size.height} nm")
        entries.append(Entry(cell, size, site, pairs[cell], kit_pair(kit_lef, pairs[cell]),
                             cell in targets, str(lef), str(gds)))
    return entries


def worst(entries):
    """The entry of the largest ratio; the first such entry on a tie."""
    if not entries:
        raise AreaError("no cell to report")
    return max(entries, key=lambda entry: entry.ratio)


def misses(entries):
    return [entry for entry in entries if entry.miss]


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"pending list {path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def unlisted(entries, pending):
    """Rows of the misses that the pending list lacks."""
    rows = pending_rows(pending)
    return [entry.row for entry in misses(entries) if entry.row not in rows]


# ------------------------------------------------------------------------------
# Width breakdown
# ------------------------------------------------------------------------------

# part       meaning
PARTS = (
    ("packed",   "device columns at the shortest length with shared contacts, sides included"),
    ("broken",   "diffusion breaks, over a shared contact"),
    ("long",     "long-channel devices, over the shortest length"),
    ("spread",   "gate pitches spread for routing"),
    ("rounding", "rounding up to a whole site"),
)
COUNTS = ("columns", "devices", "breaks")
PLACERS = ("exact placer", "order search")

# Placement records of the cells as the order search alone drew them on main
# e865618, before the exact placer, kept so that the saving of each technique
# can be read beside the drawn cells.
ORDER_SEARCH = {
    # cell             width  narrowest tried columns devices breaks packed broken  long spread rounding
    "ELFF_NAND2":     (13440, 13440,     4,   21,     35,     5,     10530, 1135,   1635, 0,     140),
    "DDFF_ELM_NAND2": (11520, 11040,     14,  18,     29,     5,     9000,  1135,   940,  320,   125),
    "ELFF_MUX2":      (17760, 16800,     20,  24,     39,     9,     12060, 2780,   2230, 460,   230),
}


@dataclass(frozen=True)
class Breakdown:
    cell:      str
    site:      int     # nm
    width:     int     # nm
    narrowest: int     # nm, the narrowest placement found
    tried:     int
    counts:    dict
    parts:     dict    # nm
    path:      str
    exact:     dict = None    # the exact placer's width stage: status, sites, bound
    failed:    dict = None    # the narrowest placement that did not route: width, error
    placer:    str = "order search"   # the placer whose placement was drawn


def order_search(cell, site):
    """The breakdown of a cell as the order search alone drew it, or None."""
    if cell not in ORDER_SEARCH:
        return None
    width, narrowest, tried, *numbers = ORDER_SEARCH[cell]
    counts = dict(zip(COUNTS, numbers[:len(COUNTS)]))
    parts = dict(zip(dict(PARTS), numbers[len(COUNTS):]))
    return Breakdown(cell, site, width, narrowest, tried, counts, parts, "main e865618")


def whole(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise AreaError(f"{what} is not a whole number: {value!r}")
    return value


def breakdown(folder, entry):
    """The placement record of a cell, checked against its LEF."""
    path = Path(folder) / f"{entry.cell}.json"
    if not path.is_file():
        raise AreaError(f"placement record {path} is missing")
    try:
        record = json.loads(path.read_text())
        fields = {key: record[key] for key in ("cell", "site", "width", "narrowest", "tried", "breakdown")}
        numbers = {key: fields["breakdown"][key] for key in (*COUNTS, *dict(PARTS), "width")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AreaError(f"placement record {path} cannot be read: {error!r}") from None
    if fields["cell"] != entry.cell:
        raise AreaError(f"placement record {path} is of {fields['cell']}, not {entry.cell}")
    for key in ("site", "width", "narrowest", "tried"):
        whole(fields[key], f"{path}: {key}")
    for key, value in numbers.items():
        whole(value, f"{path}: breakdown {key}")
    if fields["width"] != entry.size.width or numbers["width"] != entry.size.width:
        raise AreaError(f"{path}: width {fields['width']} nm, the LEF gives {entry.size.width} nm")
    if fields["site"] != entry.site.width:
        raise AreaError(f"{path}: site {fields['site']} nm, the site LEF gives {entry.site.width} nm")
    parts = {key: numbers[key] for key, _ in PARTS}
    if sum(parts.values()) != entry.size.width:
        raise AreaError(f"{path}: the parts add up to {sum(parts.values())} nm, not the width of "
                        f"{entry.size.width} nm")
    if not 0 < fields["narrowest"] <= fields["width"] or fields["narrowest"] % fields["site"]:
        raise AreaError(f"{path}: narrowest placement {fields['narrowest']} nm against a width of "
                        f"{fields['width']} nm on {fields['site']} nm sites")
    exact, failed, placer = record.get("exact"), record.get("failed"), record.get("placer")
    if placer not in PLACERS:
        raise AreaError(f"{path}: drawn by {placer!r}, not one of {', '.join(PLACERS)}")
    if placer == "exact placer" and exact is None:
        raise AreaError(f"{path}: drawn by the exact placer, but the record has no exact placer's width")
    if exact is not None:
        try:
            exact = {key: exact[key] for key in ("status", "sites", "bound")}
            for key in ("sites", "bound"):
                whole(exact[key], f"{path}: exact {key}")
        except (KeyError, TypeError) as error:
            raise AreaError(f"placement record {path} cannot be read: {error!r}") from None
        if not 0 < exact["bound"] <= exact["sites"] or exact["sites"] * fields["site"] > fields["width"] \
                or exact["status"] not in ("OPTIMAL", "FEASIBLE"):
            raise AreaError(f"{path}: exact placer {exact['status']} at {exact['sites']} sites with a bound of "
                            f"{exact['bound']} against a width of {fields['width']} nm")
    if failed is not None:
        try:
            failed = {"width": whole(failed["width"], f"{path}: failed width"), "error": str(failed["error"])}
        except (KeyError, TypeError) as error:
            raise AreaError(f"placement record {path} cannot be read: {error!r}") from None
    return Breakdown(entry.cell, fields["site"], fields["width"], fields["narrowest"], fields["tried"],
                     {key: numbers[key] for key in COUNTS}, parts, str(path), exact, failed, placer)


def breakdown_section(entries, records, number):
    """The numbered section of the width breakdowns, before the exact placer and as drawn."""
    pairs = []
    for record in records:
        before = order_search(record.cell, record.site)
        pairs += [(f"{record.cell}, order search", before)] if before is not None else []
        pairs.append((f"{record.cell}, drawn", record))
    names = " | ".join(name for name, _ in pairs)
    rule = "|---" * (len(pairs) + 1) + "|"
    sites = lambda nm, site: f"{nm / site:.2f}"
    row = lambda label, values: f"| {label} | " + " | ".join(values) + " |"
    exact = lambda r, key: str(r.exact[key]) if r.exact is not None else "none"
    lines = [f"## {number}. Area Breakdown", "",
             "Every cell is one row of gate columns. A column holds one device or an NMOS and a "
             "PMOS on one gate net, and neighbouring columns share a contacted diffusion where "
             "they meet on a net. The width of each drawn cell is taken apart by placing its "
             "column order again with one change at a time. The changes are, in turn, the "
             "removal of the spread that the router asked for, every device at the shortest "
             "gate length of 0.13 um, and every diffusion break priced as a shared contact. "
             "Each part is the width that its change takes off, so the parts add up to the "
             "cell's width.", "",
             "Each cell is given twice. The order search column is the cell as the beam search "
             "over a pairing fixed before the search drew it on main e865618, from the placement "
             "record of that build. The drawn column is the cell of this build, the narrower "
             "of the exact placer's and the order search's placements that routed, the exact "
             "placer's where both are as wide. The exact placer's narrowest "
             "width and the lower bound that its solver proved are given in whole sites, and "
             "the two are equal only where the width is proven narrowest.", "",
             "The columns, breaks and placements of the cells are given in the table below. A "
             "break is a gap between two columns where a row starts a new diffusion. The "
             "narrowest placement is the narrowest that the search found, whether or not it "
             "routed, and the placements tried are those whose routing began.", "",
             f"| Figure | {names} |", rule]
    lines += [row("gate columns", [str(r.counts["columns"]) for _, r in pairs]),
              row("devices", [str(r.counts["devices"]) for _, r in pairs]),
              row("gaps with a diffusion break", [str(r.counts["breaks"]) for _, r in pairs]),
              row("narrowest placement (sites)", [str(r.narrowest // r.site) for _, r in pairs]),
              row("exact placer, narrowest (sites)", [exact(r, "sites") for _, r in pairs]),
              row("exact placer, proven lower bound (sites)", [exact(r, "bound") for _, r in pairs]),
              row("drawn (sites)", [str(r.width // r.site) for _, r in pairs]),
              row("drawn from", [r.placer for _, r in pairs]),
              row("placements tried", [str(r.tried) for _, r in pairs])]
    lines += ["", "The parts of each drawn width are given in sites in the table below, a site "
              f"being {um(records[0].site)} um. The last two rows give the limit in whole sites "
              "and the sites that each cell must still lose to meet it.", "",
              f"| Part (sites) | {names} |", rule]
    lines += [row(meaning, [sites(r.parts[key], r.site) for _, r in pairs]) for key, meaning in PARTS]
    lines.append(row("drawn width", [sites(r.width, r.site) for _, r in pairs]))

    # limit and sites to lose, from the entries
    by_cell = {entry.cell: entry for entry in entries}
    cells = [by_cell[r.cell] for _, r in pairs]
    lines.append(row("limit, whole sites", [str(math.floor(entry.limit / entry.site.area)) if entry.target
                                            else "none" for entry in cells]))
    # the drawn cell's spare sites, shifted by the width a column differs from it
    lose = lambda entry, r: max(0, (r.width - entry.size.width) // r.site - entry.spare)
    lines.append(row("sites to lose", [str(lose(entry, r)) if entry.target else "none"
                                       for entry, (_, r) in zip(cells, pairs)]))
    lines.append("")

    # narrowest placements that did not route
    failed = [r for r in records if r.failed is not None]
    if failed:
        lines += ["The narrowest placement of this build that the router could not finish is given "
                  "for each cell in the table below, with the router's error.", "",
                  "| Cell | Sites | Router error |", "|---|---|---|"]
        lines += [f"| {r.cell} | {r.failed['width'] // r.site} | {r.failed['error']} |" for r in failed]
        lines.append("")
    return lines


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def shown(path):
    """A path as the document gives it, under the project or under $PDK_ROOT."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    for base, prefix in ((Path.cwd(), ""), (Path(root) if root else None, "$PDK_ROOT/")):
        if base is None:
            continue
        try:
            return prefix + str(path.resolve().relative_to(base.resolve()))
        except ValueError:
            pass
    return str(path)


def um(length):
    return f"{decimal(Fraction(length, 1000)):.3f}".rstrip("0").rstrip(".")


def sites_text(entry):
    sites = entry.sites
    return str(sites.numerator) if sites.denominator == 1 else f"{float(sites):.3f}"


def document(entries, records, counts, estimate, cdl_dir, kit_lef, site_lef, arguments):
    site = entries[0].site
    heights = sorted({entry.kit.height for entry in entries})
    lines = [f"<!-- {DOCUMENT}  generated by {RUN} ({COMMAND}) from the built views and the kit LEF -->",
             "# muster Area and Transistor Count", "",
             "## 1. Area", "",
             "Every ELFF cell must be at most 75% of the area of the kit's equivalent pair, "
             "a kit gate of the same function beside sg13g2_dfrbp_1. A cell's area is the "
             "SIZE of its built LEF. The prBoundary of its built GDS is measured again, "
             "and the two must agree to the nm. The kit areas are the SIZE lines of the "
             f"kit LEF of {KIT} as installed ({shown(kit_lef)}), whose cells are "
             f"{' and '.join(um(height) for height in heights)} um high. DDFF_ELM_NAND2 is "
             "the DDFF-ELM baseline and has no area target, so its ratio is given for "
             "comparison only.", "",
             f"The figures of this document were made by `{RUN}`, which runs "
             f"`{' '.join([COMMAND, *arguments])}`.", "",
             "The areas, ratios and limits are given in the table below.", "",
             "| Cell | Sites | Area (um2) | Kit pair | Pair area (um2) | Ratio | Limit (um2) "
             "| Spare sites | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        limit = um2(entry.limit) if entry.target else "none"
        spare = str(entry.spare) if entry.target else "none"
        lines.append(f"| {entry.cell} | {sites_text(entry)} | {um2(entry.area)} "
                     f"| {' + '.join(entry.pair)} | {um2(entry.kit.area)} | {float(entry.ratio):.4f} "
                     f"| {limit} | {spare} | {RUN}, {shown(entry.lef)}, {shown(entry.gds)} |")

    top = worst(entries)
    missed = misses(entries)
    lines += ["", "## 2. Spare Sites and Misses", "",
              f"A site is {um(site.width)} x {um(site.height)} um ({um2(site.area)} um2, "
              f"from {shown(site_lef)}). The spare sites of a cell are "
              "floor((limit - area) / site area), rounded toward minus infinity, so a "
              "negative figure is the number of whole sites that the cell must lose to "
              "meet its limit.", "",
              f"The worst ratio of the library is {float(top.ratio):.4f}, that of {top.cell}.", ""]
    if missed:
        lines += ["The cells below exceed their limit. Each is listed in signoff/pending "
                  "under its own row.", "",
                  "| Pending row | Cell | Over the limit (um2) |", "|---|---|---|"]
        lines += [f"| {entry.row} | {entry.cell} | {um2(entry.area - entry.limit)} |"
                  for entry in missed]
    else:
        lines.append("No cell exceeds its limit.")
    lines.append("")
    lines += breakdown_section(entries, records, 3)
    lines += transistors.section(counts, estimate, shown(cdl_dir), 4)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def printed(entries):
    lines = [f"{'cell':<16} {'sites':>6} {'area':>9} {'pair':>9} {'ratio':>7} "
             f"{'limit':>9} {'spare':>6}"]
    for entry in entries:
        limit = um2(entry.limit) if entry.target else "none"
        spare = str(entry.spare) if entry.target else "none"
        lines.append(f"{entry.cell:<16} {sites_text(entry):>6} {um2(entry.area):>9} "
                     f"{um2(entry.kit.area):>9} {float(entry.ratio):>7.4f} {limit:>9} {spare:>6}")
    top = worst(entries)
    lines.append(f"worst ratio {float(top.ratio):.4f} ({top.cell})")
    missed = misses(entries)
    lines.append(f"misses: {len(missed)}")
    lines += [f"  {entry.row:<38} {um2(entry.area)} um2 ({sites_text(entry)} sites) against "
              f"{um2(entry.limit)} um2" for entry in missed]
    return "\n".join(lines)


def default_kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set, so the kit LEF cannot be found")
    return Path(root) / KIT_LEF


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description="area report of the muster cells against the kit")
    parser.add_argument("cells", nargs="*", default=list(PAIRS))
    parser.add_argument("--lef",      default="build/lef")
    parser.add_argument("--gds",      default="build/gds")
    parser.add_argument("--site",     default="build/lef/site.lef")
    parser.add_argument("--cdl",      default="cdl", help="folder of CELL.cdl, cdl or build/cdl")
    parser.add_argument("--kit-lef",  default=None)
    parser.add_argument("--pending",  default="signoff/pending")
    parser.add_argument("--placement", default="build/placement", help="folder of CELL.json")
    parser.add_argument("--out",      default="build/doc/area.md")
    args = parser.parse_args(argv)

    try:
        kit_lef = Path(args.kit_lef) if args.kit_lef else default_kit_lef()
        entries = measure(args.cells, args.lef, args.gds, args.site, kit_lef)
        records = [breakdown(args.placement, entry) for entry in entries]
        counts, estimate = transistors.report(args.cdl, args.cells)
        print(printed(entries))
        print(transistors.printed(counts, estimate))
        absent = unlisted(entries, args.pending)
        if absent:
            raise AreaError(f"{args.pending} lacks the rows {', '.join(absent)}")
        text = document(entries, records, counts, estimate, args.cdl, kit_lef, args.site, argv)
    except (AreaError, transistors.CountError) as error:
        print(f"area report failed: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
