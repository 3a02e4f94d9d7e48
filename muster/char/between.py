# ==============================================================================
# between.py  Constraint tables read between points against searches
# ==============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

from muster.char import corners as C
from muster.char import engine, flop, measure, pool, readback, sequential
from muster.char.pool import CharError
from muster.char.readback import FLOOR, SHARE, Case, ReadbackError
from muster.circuits import library


class BetweenError(ValueError):
    """A comparison that cannot be made."""


def midpoints(axis):
    """The axis with the middle of each of its intervals."""
    axis = sorted(axis)
    middles = [round((a + b) / 2, 6) for a, b in zip(axis, axis[1:])]
    return tuple(sorted(set(axis) | set(middles)))


def tolerance(searched):
    """The specification's tolerance at a search there (ns)."""
    return max(SHARE * abs(searched), FLOOR)


# ------------------------------------------------------------------------------
# Searches on the dense grid
# ------------------------------------------------------------------------------

def plan(cells, corners, extracted, out, data_slews, clock_slews):
    """Sweep jobs of every cell and corner, with (cell, corner, readers) for each block of jobs."""
    jobs, blocks = [], []
    for corner in corners:
        c = C.corner(corner)
        for cell in cells:
            ff = flop.Flop.of(library.get(cell))
            netlist = (Path(extracted) / f"{cell}.spice").resolve()
            ports = engine.netlist_ports(netlist, cell)
            cell_jobs, readers = sequential.constraint_jobs(cell, ff, c, ports, netlist,
                                                            Path(out) / corner / cell, flop.DEFAULT,
                                                            data_slews, clock_slews)
            jobs += cell_jobs
            blocks.append((cell, corner, readers))
    return jobs, blocks


def worst_tables(blocks, results, data_slews, clock_slews):
    """(cell, corner, kind, pin, edge) -> (data slew, CLK slew) -> worst side state (ns)."""
    found, position = {}, 0
    for cell, corner, readers in blocks:
        rows = results[position:position + len(readers)]
        position += len(readers)
        values = sequential.constraint_values(readers, rows, len(data_slews))
        for (kind, pin), by_edge in values.items():
            for edge, points in by_edge.items():
                found[(cell, corner, kind, pin, edge)] = {
                    (data_slews[i], clock_slews[j]): measure.worst(sides) for (i, j), sides in points.items()}
    if position != len(results):
        raise BetweenError(f"{len(results)} results for {position} jobs")
    return found


# ------------------------------------------------------------------------------
# Readings and comparison
# ------------------------------------------------------------------------------

def read_all(searched, liberty_folder, out):
    """OpenSTA's reading of every searched point, by the same keys."""
    by_cell = {}
    for (cell, corner, kind, pin, edge), points in searched.items():
        for data_slew, clock_slew in points:
            by_cell.setdefault((cell, corner), []).append(Case(kind, pin, edge, data_slew, clock_slew))
    found = {}
    for (cell, corner), cases in by_cell.items():
        values = readback.read(cell, Path(liberty_folder) / f"muster_{corner}.lib", cases,
                               Path(out) / corner / cell / "sta")
        for case, value in values.items():
            found.setdefault((cell, corner, case.kind, case.pin, case.edge), {})[
                (case.data_slew, case.clock_slew)] = value
    return found


def compare(searched, read):
    """One entry for each point: the search, the reading and the reading's error as a share of the tolerance."""
    entries = []
    for key, points in sorted(searched.items()):
        if key not in read:
            raise BetweenError(f"no reading of {' '.join(key)}")
        for point, value in sorted(points.items()):
            reading = read[key].get(point)
            if reading is None:
                raise BetweenError(f"no reading of {' '.join(key)} at {point} ns")
            if not (math.isfinite(value) and math.isfinite(reading)):
                raise BetweenError(f"{' '.join(key)} at {point} ns is not finite")
            entries.append({"cell": key[0], "corner": key[1], "kind": key[2], "pin": key[3], "edge": key[4],
                            "data_slew": point[0], "clock_slew": point[1], "searched": value,
                            "read": reading, "share": (reading - value) / tolerance(value)})
    return entries


def summary(entries, data_axis, clock_axis):
    """Per cell, corner and kind: points off the table grid, the greatest share either way and those past 1."""
    rows = {}
    for entry in entries:
        if entry["data_slew"] in data_axis and entry["clock_slew"] in clock_axis:
            continue
        row = rows.setdefault((entry["cell"], entry["corner"], entry["kind"]),
                              {"points": 0, "high": None, "low": None, "past": 0})
        row["points"] += 1
        row["high"] = entry if row["high"] is None else measure.worst([row["high"], entry], key=lambda e: e["share"])
        row["low"] = entry if row["low"] is None else measure.worst([row["low"], entry], key=lambda e: -e["share"])
        row["past"] += abs(entry["share"]) > 1
    return rows


def grid_mismatches(entries, data_axis, clock_axis):
    """Table grid points at which the Liberty differs from the search by more than the tolerance."""
    return [entry for entry in entries if entry["data_slew"] in data_axis and entry["clock_slew"] in clock_axis
            and abs(entry["share"]) > 1]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def describe(entry):
    return (f"{entry['pin']} {entry['edge']} at {entry['data_slew']:g} / {entry['clock_slew']:g} ns: "
            f"read {entry['read'] * 1000:.1f} ps, searched {entry['searched'] * 1000:.1f} ps")


def table(rows):
    lines = ["| Cell | Corner | Check | Points | Greatest over (share) | Greatest under (share) | Past |",
             "|---|---|---|---|---|---|---|"]
    for (cell, corner, kind), row in sorted(rows.items()):
        high, low = row["high"], row["low"]
        lines.append(f"| {cell} | {corner} | {kind} | {row['points']} | {high['share']:+.2f} ({describe(high)}) | "
                     f"{low['share']:+.2f} ({describe(low)}) | {row['past']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="constraint tables read between their points against searches")
    parser.add_argument("cells", nargs="*", default=list(readback.CELLS))
    parser.add_argument("--liberty", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/between")
    parser.add_argument("--corner", action="append", choices=sorted(C.CORNERS))
    args = parser.parse_args(argv)
    data_axis, clock_axis = C.CONSTRAINT_DATA_SLEWS, C.CONSTRAINT_CLOCK_SLEWS
    data_slews, clock_slews = midpoints(data_axis), midpoints(clock_axis)
    try:
        jobs, blocks = plan(args.cells, args.corner or list(C.CORNERS), args.extracted, args.out,
                            data_slews, clock_slews)
        results = pool.run(jobs)
        searched = worst_tables(blocks, results, data_slews, clock_slews)
        entries = compare(searched, read_all(searched, args.liberty, args.out))
    except (BetweenError, ReadbackError, CharError) as error:
        print(f"between failed: {error}", file=sys.stderr)
        return 1
    rows = summary(entries, data_axis, clock_axis)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "entries.json").write_text(json.dumps(entries, indent=1) + "\n")
    (Path(args.out) / "summary.md").write_text(table(rows))
    print(table(rows))
    cpu = sum(job.cpu for job in jobs)
    grid = grid_mismatches(entries, data_axis, clock_axis)
    past = sum(row["past"] for row in rows.values())
    print(f"{sum(row['points'] for row in rows.values())} points off the grid, {past} past the tolerance; "
          f"{len(grid)} grid points past it; {len(jobs)} sweeps, {cpu:.0f} s of ngspice CPU")
    return 1 if past or grid else 0


if __name__ == "__main__":
    sys.exit(main())
