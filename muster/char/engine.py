# ==============================================================================
# engine.py  Characterisation jobs of the cells, results as JSON
# ==============================================================================

import argparse
import json
import re
import sys
import time
from pathlib import Path

from muster.char import corners as C
from muster.char import deck, flop, measure, pool, retention, sequential
from muster.char.pool import CharError, Job
from muster.circuits import library, logic
from muster.tech.template import TEMPLATE

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def netlist_ports(path, cell):
    """Port order of the extracted subcircuit, refusing a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{cell}: extracted netlist {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    heads = [SUBCKT.match(line) for line in lines]
    heads = [match for match in heads if match and match.group(1) == cell]
    if len(heads) != 1 or not any(line.strip().lower().startswith(".ends") for line in lines):
        raise CharError(f"{cell}: {path} holds no complete .subckt {cell}")
    ports = heads[0].group(2).split()
    expected = {port.name for port in library.get(cell).ports}
    if set(ports) != expected:
        raise CharError(f"{cell}: {path} has ports {ports}, the cell has {sorted(expected)}")
    return ports


# ------------------------------------------------------------------------------
# Planning
# ------------------------------------------------------------------------------

def plan(cell, c, netlist, out, method=flop.DEFAULT):
    """Jobs of one cell at one corner, and how to read their rows back."""
    topology = library.get(cell)
    ports = netlist_ports(netlist, cell)
    netlist = Path(netlist).resolve()
    folder = Path(out) / c.name / cell
    jobs, readers = [], []
    if topology.role == "sequential":
        jobs, readers = sequential.plan(cell, topology, c, ports, netlist, folder, method)
        return retention.plan(cell, topology, c, ports, netlist, folder, jobs, readers)
    if topology.role != "logic":
        return jobs, readers

    inputs = topology.inputs
    for output, expression in topology.function.items():
        for pin in inputs:
            for number, (side, sense) in enumerate(logic.sensitising(expression, inputs, pin)):
                for k, slew in enumerate(C.SLEWS):
                    text, keys, count = deck.arc_deck(cell, ports, netlist, c, pin, output, side, sense,
                                                      slew, C.LOADS)
                    name = f"{cell}/{c.name}/{pin}_{output}_side{number}_slew{k}"
                    jobs.append(Job(name, folder / f"{pin}_{output}_side{number}_slew{k}", text, keys, count))
                readers.append(("arc", output, pin, side, sense, len(C.SLEWS)))

    input_states = list(logic.states(inputs))
    text, keys, count = deck.leakage_deck(cell, ports, netlist, c, input_states)
    jobs.append(Job(f"{cell}/{c.name}/leakage", folder / "leakage", text, keys, count))
    readers.append(("leakage", input_states))
    return jobs, readers


def drawn_width(netlist, cell):
    """The cell's width in nm from the LEF built beside its extraction."""
    path = Path(netlist).parent.parent / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"{cell}: no LEF at {path} to give the drawn width")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if match is None:
        raise CharError(f"{cell}: {path} has no SIZE line")
    return int(round(float(match.group(1)) * 1000))


def assemble(cell, c, netlist, readers, results):
    """The cell's JSON record at one corner."""
    topology = library.get(cell)
    sites = drawn_width(netlist, cell) // TEMPLATE.site
    record = {"cell": cell, "corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp,
              "netlist": str(netlist), "sites": sites,
              "area_um2": round(sites * TEMPLATE.site * TEMPLATE.height * 1e-6, 6),
              "role": topology.role, "function": dict(topology.function),
              "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in topology.ports],
              "slews_ns": list(C.SLEWS), "loads_pf": list(C.LOADS),
              "arcs": [], "pins": {}, "leakage": []}
    if topology.register is not None:
        record["register"] = {"next_state": topology.register.next_state,
                              "clocked_on": topology.register.clocked_on, "clear": topology.register.clear}
    if topology.role == "sequential":
        record = sequential.assemble(record, topology, c, readers[:-1], results[:-1])
        return retention.assemble(record, c, readers, results)
    if topology.role != "logic":
        return record
    position = 0
    candidates = {}
    for reader in readers:
        if reader[0] == "arc":
            _, output, pin, side, sense, count = reader
            rows = results[position:position + count]
            position += count
            candidates.setdefault((output, pin), []).append((side, sense, measure.tables(rows, c, sense)))
        else:
            rows = results[position]
            position += 1
            for state, row in zip(reader[1], rows):
                record["leakage"].append({"when": state, "power_pw": measure.leakage_power(row, state, c)})

    # the slowest side state stands for each arc
    for (output, pin), found in candidates.items():
        point = (C.CAP_SLEW_INDEX, C.CAP_LOAD_INDEX)
        slowest = lambda entry: max(entry[2]["cell_rise"][point[0]][point[1]],
                                    entry[2]["cell_fall"][point[0]][point[1]])
        side, sense, tables = measure.worst(found, key=slowest)
        record["arcs"].append({"pin": output, "related_pin": pin, "sense": sense, "side": side,
                               "side_states": len(found), **tables})

        # pin capacitance as charge over swing at the stated point
        i, j = point
        cap = record["pins"].setdefault(pin, {})
        cap["rise_capacitance_pf"] = tables["input_rise_charge"][i][j] / c.vdd * 1e12
        cap["fall_capacitance_pf"] = tables["input_fall_charge"][i][j] / c.vdd * 1e12
    return record


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def kind(job_name):
    """Job kind of a job's name, as the cost table groups them."""
    name = job_name.split("/")[-1]
    for prefix, label in (("setup_", "setup and hold"), ("hold_", "setup and hold"),
                          ("recovery_", "recovery and removal"), ("removal_", "recovery and removal"),
                          ("clock_high_", "pulse width"), ("clock_low_", "pulse width"),
                          ("clear_low_", "pulse width"), ("clock_power_", "clock energy"),
                          ("input_power_", "input energy"), ("capacitance", "capacitance"),
                          ("leakage", "leakage"), ("retention", "retention")):
        if name.startswith(prefix):
            return label
    if re.match(r"^CLK_\w+_slew\d", name):
        return "clock arc"
    if re.match(r"^RN_\w+_slew\d", name):
        return "clear arc"
    if re.match(r"^\w+_\w+_side\d+_slew\d$", name):
        return "logic arc"
    raise CharError(f"no job kind for {job_name}")


def cost(jobs, method, workers, seconds):
    """Each job's kind, simulated time and CPU time, for the cost table."""
    rows = []
    for job in jobs:
        cell, corner, _ = job.name.split("/", 2)
        span, steps = pool.effort(job.deck)
        rows.append({"job": job.name, "cell": cell, "corner": corner, "kind": kind(job.name),
                     "span_ns": None if span is None else span * 1e9, "steps": steps, "cpu_s": job.cpu})
    return {"method": method.name, "workers": workers, "wall_s": seconds,
            "cpu_s": sum(row["cpu_s"] for row in rows), "jobs": rows}


def characterise(cells, corner_names, extracted, out, count=None, method=flop.DEFAULT):
    started = time.time()
    planned = []
    for name in corner_names:
        c = C.corner(name)
        for cell in cells:
            netlist = Path(extracted) / f"{cell}.spice"
            jobs, readers = plan(cell, c, netlist, out, method)
            planned.append((cell, c, netlist, jobs, readers))
    jobs = [job for entry in planned for job in entry[3]]
    results = pool.run(jobs, count)
    spent = cost(jobs, method, count or pool.workers(), time.time() - started)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "cost.json").write_text(json.dumps(spent, indent=1))

    position = 0
    written = []
    for cell, c, netlist, cell_jobs, readers in planned:
        rows = results[position:position + len(cell_jobs)]
        position += len(cell_jobs)
        record = assemble(cell, c, netlist, readers, rows)
        path = Path(out) / c.name / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1))
        written.append(path)
    points = sum(job.count for job in jobs)
    trials = {}
    for path in written:
        record = json.loads(path.read_text())
        trials[record["corner"]] = trials.get(record["corner"], 0) + record.get("trials", 0)
    per_corner = ", ".join(f"{name} {value}" for name, value in trials.items())
    print(f"characterisation ({method.name} method): {len(jobs)} jobs, {points} points, bisection trials "
          f"{per_corner}, {time.time() - started:.1f} s on {count or pool.workers()} workers, "
          f"{spent['cpu_s']:.1f} s of ngspice CPU")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise muster cells with ngspice")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", choices=sorted(C.CORNERS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--method", default=flop.DEFAULT.name, choices=sorted(flop.METHODS))
    args = parser.parse_args(argv)
    try:
        characterise(args.cells or list(library.CELLS), args.corner or list(C.CORNERS), args.extracted, args.out,
                     method=flop.METHODS[args.method])
    except CharError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
