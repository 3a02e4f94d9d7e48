# ==============================================================================
# cost.py  CPU cost of the characterisation jobs by kind
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from muster.char import corners as C

KINDS = ("capacitance", "leakage", "clock energy", "input energy", "clock arc", "clear arc", "setup and hold",
         "recovery and removal", "pulse width", "retention")


class CostError(ValueError):
    """A cost record that cannot be read."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CostError(f"{path} cannot be read: {error}") from None
    for key in ("method", "workers", "wall_s", "cpu_s", "jobs"):
        if key not in record:
            raise CostError(f"{path} has no {key}")
    for job in record["jobs"]:
        if not isinstance(job.get("cpu_s"), (int, float)) or job["cpu_s"] < 0:
            raise CostError(f"{path}: job {job.get('job')} has no CPU time")
    return record


def totals(record, cell=None):
    """(cell, corner, kind) -> [count, simulated ns, CPU s] of the clocked cells' jobs."""
    found = {}
    for job in record["jobs"]:
        if job["kind"] not in KINDS or cell and job["cell"] != cell:
            continue
        entry = found.setdefault((job["cell"], job["corner"], job["kind"]), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += job["span_ns"] or 0.0
        entry[2] += job["cpu_s"]
    return found


def by_cell(record):
    """cell -> CPU s over every job of the cell."""
    found = {}
    for job in record["jobs"]:
        found[job["cell"]] = found.get(job["cell"], 0.0) + job["cpu_s"]
    return found


def table(reference, default):
    """Markdown rows of each clocked cell, corner and job kind under both methods."""
    old, new = totals(reference), totals(default)
    cells = sorted({cell for cell, _, _ in old} | {cell for cell, _, _ in new})
    lines = ["| Cell | Corner | Job kind | Jobs | Simulated (ns), reference | CPU (s), reference | "
             "Jobs, default | Simulated (ns), default | CPU (s), default |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in C.CORNERS:
            for kind in KINDS:
                a = old.get((cell, corner, kind))
                b = new.get((cell, corner, kind))
                if a is None and b is None:
                    continue
                a, b = a or [0, 0.0, 0.0], b or [0, 0.0, 0.0]
                lines.append(f"| {cell} | {corner} | {kind} | {a[0]} | {a[1]:.0f} | {a[2]:.1f} | "
                             f"{b[0]} | {b[1]:.0f} | {b[2]:.1f} |")
    return lines


def summary(reference, default):
    """Markdown rows of each cell's CPU under both methods and their ratio."""
    old, new = by_cell(reference), by_cell(default)
    lines = ["| Cell | CPU (s), reference | CPU (s), default | Share |", "|---|---|---|---|"]
    for cell in sorted(set(old) | set(new)):
        a, b = old.get(cell, 0.0), new.get(cell, 0.0)
        share = f"{b / a:.3f}" if a else "none"
        lines.append(f"| {cell} | {a:.1f} | {b:.1f} | {share} |")
    a, b = reference["cpu_s"], default["cpu_s"]
    lines.append(f"| all | {a:.1f} | {b:.1f} | {b / a:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of the characterisation jobs by kind")
    parser.add_argument("reference", help="cost.json of the reference method")
    parser.add_argument("default", help="cost.json of the default method")
    args = parser.parse_args(argv)
    try:
        reference, default = load(args.reference), load(args.default)
    except CostError as error:
        print(f"cost table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(reference, default)))
    print()
    print("\n".join(table(reference, default)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
