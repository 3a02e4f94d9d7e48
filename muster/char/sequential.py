# ==============================================================================
# sequential.py  Characterisation jobs of the clocked cells
# ==============================================================================

from muster.char import corners as C
from muster.char import deck, flop, measure
from muster.char.pool import CharError, Job
from muster.circuits import logic

EDGES = ("rise", "fall")


def pins(topology):
    """Data pins, the clock and the clear pin (None without reset)."""
    ff = flop.Flop.of(topology)
    return list(ff.data), ff.clock, ff.reset


def leakage_states(topology):
    """Every input state with CLK low; the clock level does not decide the stored state."""
    _, clock, _ = pins(topology)
    return [state for state in logic.states(topology.inputs) if not state[clock]]


# ------------------------------------------------------------------------------
# Planning
# ------------------------------------------------------------------------------

def plan(cell, topology, c, ports, netlist, folder):
    """Jobs of one clocked cell at one corner, and one reader for each job."""
    ff = flop.Flop.of(topology)
    clock, reset, output = ff.clock, ff.reset, ff.output
    jobs, readers = [], []

    def add(name, text, keys, count, reader):
        jobs.append(Job(f"{cell}/{c.name}/{name}", folder / name, text, keys, count))
        readers.append(reader)

    # capacitance and leakage
    text, keys, count, order = flop.capacitance_deck(cell, ports, netlist, c, ff.register, topology.inputs)
    add("capacitance", text, keys, count, ("capacitance", order))
    states = leakage_states(topology)
    text, keys, count = deck.leakage_deck(cell, ports, netlist, c, states)
    add("leakage", text, keys, count, ("leakage", states))

    # CLK and RN to the output
    for k, slew in enumerate(C.CLOCK_SLEWS):
        text, keys, count = flop.clock_arc_deck(cell, ports, netlist, c, ff, slew, C.LOADS)
        add(f"{clock}_{output}_slew{k}", text, keys, count, ("clock", output, clock, k))
    if reset:
        for k, slew in enumerate(C.SLEWS):
            text, keys, count = flop.clear_arc_deck(cell, ports, netlist, c, ff, slew, C.LOADS)
            add(f"{reset}_{output}_slew{k}", text, keys, count, ("clear", output, reset, k))

    # setup and hold in every side state of each data pin, recovery and removal
    grid = [(i, j) for i in range(len(C.CONSTRAINT_SLEWS)) for j in range(len(C.CONSTRAINT_SLEWS))]
    trials = []
    for pin in ff.data:
        for number, (side, _) in enumerate(ff.sides(pin)):
            for kind in ("setup", "hold"):
                for direction in EDGES:
                    for i, j in grid:
                        trial = flop.data_trial(kind, ff, pin, side, direction, C.CONSTRAINT_SLEWS[i],
                                                C.CONSTRAINT_SLEWS[j])
                        trials.append((f"{kind}_{pin}_side{number}_{direction}_{i}{j}", trial,
                                       (kind, pin, direction, i, j)))
    if reset:
        for kind in ("recovery", "removal"):
            for i, j in grid:
                trial = flop.clear_trial(kind, ff, C.CONSTRAINT_SLEWS[i], C.CONSTRAINT_SLEWS[j])
                trials.append((f"{kind}_{reset}_{i}{j}", trial, (kind, reset, "rise", i, j)))

    # pulse widths, each with either stored level
    for kind in ("clock_high", "clock_low"):
        for stored in (0, 1):
            trial = flop.pulse_trial(kind, ff, stored, C.PULSE_SLEW)
            trials.append((f"{kind}_{stored}", trial, (kind, clock, stored, 0, 0)))
    if reset:
        trial = flop.pulse_trial("clear_low", ff, 1, C.PULSE_SLEW)
        trials.append(("clear_low_1", trial, ("clear_low", reset, 1, 0, 0)))

    for name, trial, key in trials:
        text, keys, count = flop.trial_deck(cell, ports, netlist, c, output, trial)
        add(name, text, keys, count, ("constraint", key, f"{cell}/{c.name}/{name}", trial))
    return jobs, readers


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
         "removal": "removal_rising"}


def clear_arc(ff):
    """Timing type and sense of the clear pin's arc: Q falls, QN rises."""
    return ("preset", "negative_unate") if ff.inverted else ("clear", "positive_unate")


def assemble(record, topology, c, readers, results):
    """Fill the record's pins, leakage, arcs, constraints and pulse widths."""
    ff = flop.Flop.of(topology)
    clock, reset, output = ff.clock, ff.reset, ff.output
    clock_rows, clear_rows, found, pulses = {}, {}, {}, {}
    trials = 0
    for reader, rows in zip(readers, results):
        if reader[0] == "capacitance":
            row = rows[0]
            for pin, (rise, fall) in reader[1].items():
                record["pins"][pin] = {"rise_capacitance_pf": -row[rise] / c.vdd * 1e12,
                                       "fall_capacitance_pf": row[fall] / c.vdd * 1e12}
        elif reader[0] == "leakage":
            for state, row in zip(reader[1], rows):
                record["leakage"].append({"when": state, "power_pw": measure.leakage_power(row, state, c)})
        elif reader[0] == "clock":
            clock_rows[reader[3]] = rows
        elif reader[0] == "clear":
            clear_rows[reader[3]] = rows
        else:
            key, name, trial = reader[1], reader[2], reader[3]
            kind, pin, level, i, j = key
            try:
                value = measure.on_grid(measure.bisection(rows[0], name), *flop.grid(trial))
            except ValueError as error:
                raise CharError(str(error)) from None
            trials += 3 + flop.STEPS
            if kind in TYPES:
                found.setdefault((kind, pin), {}).setdefault(level, {}).setdefault((i, j), []).append(value)
            else:
                pulses.setdefault((kind, pin), []).append(value)

    record["arcs"].append({"pin": output, "related_pin": clock, "sense": "non_unate",
                           "timing_type": "rising_edge", "slews_ns": list(C.CLOCK_SLEWS),
                           **measure.clock_tables([clock_rows[k] for k in range(len(C.CLOCK_SLEWS))], c,
                                                      flop.output_edges(ff))})
    if reset:
        timing_type, sense = clear_arc(ff)
        record["arcs"].append({"pin": output, "related_pin": reset, "sense": sense, "timing_type": timing_type,
                               **measure.clear_tables([clear_rows[k] for k in range(len(C.SLEWS))], c,
                                                      ff.edge(0))})

    # Each data edge keeps its own table, with the worst side state at each
    # point. The worse of the two edges serves the Verilog checks.
    size = len(C.CONSTRAINT_SLEWS)
    record["constraint_slews_ns"] = list(C.CONSTRAINT_SLEWS)
    record["constraints"] = []
    for (kind, pin), by_edge in found.items():
        tables = {edge: [[measure.worst(by_edge[edge][(i, j)]) for j in range(size)] for i in range(size)]
                  for edge in by_edge}
        record["constraints"].append({"pin": pin, "related_pin": clock, "timing_type": TYPES[kind],
                                      "side_states": len(ff.sides(pin)) if pin in ff.data else 1,
                                      "edges": tables, "worst": measure.worse_edge(tables)})
    record["pulse_widths"] = {"slew_ns": C.PULSE_SLEW}
    for (kind, pin), values in pulses.items():
        record["pulse_widths"][kind] = {"pin": pin, "width_ns": measure.worst(values)}
    record["trials"] = trials
    return record
