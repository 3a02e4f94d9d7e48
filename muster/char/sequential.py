# ==============================================================================
# sequential.py  Characterisation jobs of the clocked cells
# ==============================================================================

import dataclasses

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
    """Every input state with RN low, where the reset decides the stored state.

    The states with RN high hold either stored value, so their leakage comes
    from the CLK power runs, which set the value before they read the current.
    """
    _, _, reset = pins(topology)
    if reset is None:
        return []
    return [state for state in logic.states(topology.inputs) if not state[reset]]


# ------------------------------------------------------------------------------
# Planning
# ------------------------------------------------------------------------------

def plan(cell, topology, c, ports, netlist, folder, method=flop.DEFAULT):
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
    if states:
        text, keys, count = deck.leakage_deck(cell, ports, netlist, c, states)
        add("leakage", text, keys, count, ("leakage", states))

    # CLK, data and RN energy with the output steady, and the leakage of each stored value
    start = flop.power_start(ff)
    data_ramp = C.full_ramp(flop.DATA_SLEW) * 1e-9
    try:
        inside = flop.internal_nodes(netlist, cell)
    except (OSError, ValueError) as error:
        raise CharError(f"{cell}: {error}") from None
    for which, build in (("clock", flop.clock_power_events), ("input", flop.input_power_events)):
        for k, slew in enumerate(C.POWER_SLEWS[which]):
            ramp = C.full_ramp(slew) * 1e-9
            events = build(ff, ramp)
            nodes = inside if (which, k) == ("clock", 0) else ()
            text, keys, count, spans = flop.event_deck(cell, f"{which} energy at {slew} ns", ports, netlist, c,
                                                       ff, start, events, max(ramp, data_ramp), nodes)
            add(f"{which}_power_slew{k}", text, keys, count, ("power", which, k, events, spans))

    # CLK and RN to the output, over all loads in one run or in one run per load
    groups = [((m,), f"_load{m}") for m in range(len(C.LOADS))] if method.split_loads else \
             [(tuple(range(len(C.LOADS))), "")]
    arcs = [("clock", clock, flop.clock_arc_deck, C.CLOCK_SLEWS)]
    if reset:
        arcs.append(("clear", reset, flop.clear_arc_deck, C.SLEWS))
    for which, pin, build, slews in arcs:
        for k, slew in enumerate(slews):
            for indices, suffix in groups:
                loads = [C.LOADS[m] for m in indices]
                step = min(method.arc_steps[m] for m in indices)
                text, keys, count = build(cell, ports, netlist, c, ff, slew, loads, step, method.phase_load)
                add(f"{pin}_{output}_slew{k}{suffix}", text, keys, count, (which, output, pin, k, method))

    # setup, hold, recovery and removal, each swept over the data slew
    swept, swept_readers = constraint_jobs(cell, ff, c, ports, netlist, folder, method)
    for job, reader in zip(swept, swept_readers):
        add(job.folder.name, job.deck, job.keys, job.count, reader)

    # pulse widths at each pulse slew, each with either stored level
    trials = []
    for k, slew in enumerate(C.PULSE_SLEWS["clock"]):
        for kind in ("clock_high", "clock_low"):
            for stored in (0, 1):
                trial = flop.pulse_trial(kind, ff, stored, slew)
                trials.append((f"{kind}_{stored}_slew{k}", trial, (kind, clock, stored, k, 0)))
    if reset:
        for k, slew in enumerate(C.PULSE_SLEWS["clear"]):
            trial = flop.pulse_trial("clear_low", ff, 1, slew)
            trials.append((f"clear_low_1_slew{k}", trial, ("clear_low", reset, 1, k, 0)))

    for name, trial, key in trials:
        trial = dataclasses.replace(trial, step=method.trial_step)
        text, keys, count = flop.trial_deck(cell, ports, netlist, c, output, trial)
        add(name, text, keys, count, ("constraint", key, f"{cell}/{c.name}/{name}", trial))
    return jobs, readers


def constraint_jobs(cell, ff, c, ports, netlist, folder, method=flop.DEFAULT,
                    data_slews=C.CONSTRAINT_DATA_SLEWS, clock_slews=C.CONSTRAINT_CLOCK_SLEWS):
    """One sweep over the data slews for each side state, edge and CLK slew of every constraint.

    Each reader holds (kind, pin, edge, CLK slew index, the sweep's name).
    """
    sweeps = []
    for j, clock_slew in enumerate(clock_slews):
        for pin in ff.data:
            for number, (side, _) in enumerate(ff.sides(pin)):
                for kind in ("setup", "hold"):
                    for direction in EDGES:
                        trials = [flop.data_trial(kind, ff, pin, side, direction, slew, clock_slew)
                                  for slew in data_slews]
                        sweeps.append((f"{kind}_{pin}_side{number}_{direction}_clock{j}", trials,
                                       (kind, pin, direction, j)))
        if ff.reset:
            for kind in ("recovery", "removal"):
                trials = [flop.clear_trial(kind, ff, slew, clock_slew) for slew in data_slews]
                sweeps.append((f"{kind}_{ff.reset}_clock{j}", trials, (kind, ff.reset, "rise", j)))
    jobs, readers = [], []
    for name, trials, key in sweeps:
        trials = [dataclasses.replace(trial, step=method.trial_step) for trial in trials]
        text, keys, count = flop.sweep_deck(cell, ports, netlist, c, ff.output, trials, data_slews)
        jobs.append(Job(f"{cell}/{c.name}/{name}", folder / name, text, keys, count))
        readers.append(("sweep", *key, f"{cell}/{c.name}/{name}"))
    return jobs, readers


def constraint_values(readers, results, count):
    """(kind, pin) -> edge -> (data slew index, CLK slew index) -> values of every side state (ns)."""
    found = {}
    for reader, rows in zip(readers, results):
        _, kind, pin, edge, j, name = reader
        for i in range(count):
            try:
                value = measure.on_grid(measure.bisection(flop.sweep_point(rows[0], i), f"{name} point {i}"),
                                        0.0, flop.FINE * 1e9)
            except ValueError as error:
                raise CharError(str(error)) from None
            found.setdefault((kind, pin), {}).setdefault(edge, {}).setdefault((i, j), []).append(value)
    return found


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
    clock_rows, clear_rows, power_rows, pulses = {}, {}, {}, {}
    sweep_readers, sweep_results = [], []
    trials, method = 0, None
    for reader, rows in zip(readers, results):
        if reader[0] == "sweep":
            sweep_readers.append(reader)
            sweep_results.append(rows)
            size = len(C.CONSTRAINT_DATA_SLEWS)
            trials += sum(3 + int(rows[0][f"shifts{k}"]) + (flop.SWEEP_STEPS if k else flop.FIRST_STEPS)
                          for k in range(size))
        elif reader[0] == "capacitance":
            row = rows[0]
            for pin, (rise, fall) in reader[1].items():
                record["pins"][pin] = {"rise_capacitance_pf": -row[rise] / c.vdd * 1e12,
                                       "fall_capacitance_pf": row[fall] / c.vdd * 1e12}
        elif reader[0] == "leakage":
            for state, row in zip(reader[1], rows):
                record["leakage"].append({"when": state, "power_pw": measure.leakage_power(row, state, c)})
        elif reader[0] == "clock":
            # runs of one slew arrive in load order
            clock_rows.setdefault(reader[3], []).extend(rows)
            method = reader[4]
        elif reader[0] == "clear":
            clear_rows.setdefault(reader[3], []).extend(rows)
        elif reader[0] == "power":
            power_rows[(reader[1], reader[2])] = (rows[0], reader[3], reader[4])
        else:
            key, name, trial = reader[1], reader[2], reader[3]
            kind, pin, level, i, j = key
            try:
                value = measure.on_grid(measure.bisection(rows[0], name), *flop.grid(trial))
            except ValueError as error:
                raise CharError(str(error)) from None
            trials += 3 + flop.STEPS
            pulses.setdefault((kind, pin), {}).setdefault(i, []).append(value)

    if method is None:
        raise CharError(f"{record['cell']}/{c.name}: no clock arc run")

    # the leakage of each stored value comes first, as the arc energies may be corrected by it
    power(record, ff, c, power_rows)
    leaks, clear_leak = None, None
    if method.op_leakage:
        leaks = {k: held_leakage(record, state, c) for k, state in flop.arc_states(ff).items()}
        if reset:
            before, after = flop.clear_states(ff)
            clear_leak = (held_leakage(record, before, c) + held_leakage(record, after, c)) / 2
    record["arcs"].append({"pin": output, "related_pin": clock, "sense": "non_unate",
                           "timing_type": "rising_edge", "slews_ns": list(C.CLOCK_SLEWS),
                           **measure.clock_tables([clock_rows[k] for k in range(len(C.CLOCK_SLEWS))], c,
                                                      flop.output_edges(ff), leaks)})
    if reset:
        timing_type, sense = clear_arc(ff)
        record["arcs"].append({"pin": output, "related_pin": reset, "sense": sense, "timing_type": timing_type,
                               **measure.clear_tables([clear_rows[k] for k in range(len(C.SLEWS))], c,
                                                      ff.edge(0), clear_leak)})

    # Each data edge keeps its own table, with the worst side state at each
    # point. The worse of the two edges serves the Verilog checks.
    rows, columns = len(C.CONSTRAINT_DATA_SLEWS), len(C.CONSTRAINT_CLOCK_SLEWS)
    found = constraint_values(sweep_readers, sweep_results, rows)
    record["constraint_data_slews_ns"] = list(C.CONSTRAINT_DATA_SLEWS)
    record["constraint_clock_slews_ns"] = list(C.CONSTRAINT_CLOCK_SLEWS)
    record["constraints"] = []
    for (kind, pin), by_edge in found.items():
        tables = {edge: [[measure.worst(by_edge[edge][(i, j)]) for j in range(columns)] for i in range(rows)]
                  for edge in by_edge}
        record["constraints"].append({"pin": pin, "related_pin": clock, "timing_type": TYPES[kind],
                                      "side_states": len(ff.sides(pin)) if pin in ff.data else 1,
                                      "edges": tables, "worst": measure.worse_edge(tables)})
    # Each pulse keeps the worse stored level at each slew, and the widest
    # entry, at the pin's max_transition as a rule, serves the Verilog checks.
    record["pulse_widths"] = {}
    for (kind, pin), by_slew in pulses.items():
        slews = C.PULSE_SLEWS["clear" if kind == "clear_low" else "clock"]
        widths = [measure.worst(by_slew[k]) for k in range(len(slews))]
        record["pulse_widths"][kind] = {"pin": pin, "slews_ns": list(slews), "widths_ns": widths,
                                        "width_ns": measure.worst(widths)}
    record["trials"] = trials
    return record


def held_leakage(record, state, c):
    """Leakage power (W) of one held state, from the operating points of the record."""
    for entry in record["leakage"]:
        if entry["when"] == state:
            return entry["power_pw"] * 1e-12
    raise CharError(f"{record['cell']}/{c.name}: no leakage state {state}")


# ------------------------------------------------------------------------------
# Power groups of the input pins and leakage of each stored value
# ------------------------------------------------------------------------------

def tagged(row, events, spans, c):
    """(tag, energy pJ, current before A, steady) of every measured event of one run."""
    found = []
    for k, event in enumerate(events):
        if event.tag is None:
            continue
        energy = measure.phase_energy(row[f"q{k}"], row[f"ia{k}"], row[f"ib{k}"], spans[k], c)
        steady = (row[f"va{k}"] > c.vdd / 2) == (row[f"vb{k}"] > c.vdd / 2)
        found.append((event.tag, energy, row[f"ia{k}"], steady))
    return found


def tag_key(tag):
    return (tag[0], tuple(sorted(tag[1].items())))


def power(record, ff, c, power_rows):
    """CLK groups in each stored value and data state, data and RN groups at each CLK level, and leakage."""
    output = ff.output

    def state_of(case):
        levels = {pin: level for pin, level in case.items() if pin != "stored"}
        return {**levels, output: ff.level(case["stored"])}

    def fail(tag, why):
        raise CharError(f"{record['cell']}/{c.name}: {tag[0]} {tag[1:]} {why}")

    # CLK: the rise is kept only where the output stays, as the output arc holds the rest
    row, events, _ = power_rows[("clock", 0)]
    held = {tag_key(event.tag): (row[f"leak{k}"], row[f"vop{k}"]) for k, event in enumerate(events) if event.tag}
    groups = {}
    for k in range(len(C.POWER_SLEWS["clock"])):
        row, events, spans = power_rows[("clock", k)]
        for tag, energy, current, steady in tagged(row, events, spans, c):
            edge, case = tag[0].split("_")[1], tag[1]
            stores = case.get(ff.reset, 1) == 0 or ff.stored(case) == case["stored"]
            if edge == "fall" and not steady or edge == "rise" and stores and not steady:
                fail(tag, "moved the output")
            if edge == "rise" and not stores and steady:
                fail(tag, "did not store the new value")
            key = tuple(sorted(case.items()))
            group = groups.setdefault(key, {"when": {ff.clock: None, **state_of(case)},
                                            "rise_pj": [] if stores else None, "fall_pj": []})
            if edge == "fall" or stores:
                group[f"{edge}_pj"].append(energy)
            if k == 0 and case.get(ff.reset, 1):
                # the state before a CLK fall has CLK high, before a rise CLK low
                leak, level = held[tag_key(tag)]
                if (level > c.vdd / 2) != bool(ff.level(case["stored"])):
                    fail(tag, "lost its stored value at the operating point")
                record["leakage"].append({"when": {ff.clock: 1 if edge == "fall" else 0, **state_of(case)},
                                          "power_pw": -c.vdd * leak * 1e12})
    for group in groups.values():
        del group["when"][ff.clock]

    # a whole clock cycle that stores the same value again, through the first data pin
    side, _ = ff.sides(ff.data[0])[0]
    cycles = {}
    for stored in (0, 1):
        state = ff.through(ff.data[0], side, stored)
        case = {**state, **({ff.reset: 1} if ff.reset else {}), "stored": stored}
        group = groups[tuple(sorted(case.items()))]
        cycles[str(stored)] = {"state": state,
                               "energy_pj": [r + f for r, f in zip(group["rise_pj"], group["fall_pj"])]}
    record["clock_power"] = {"slews_ns": list(C.POWER_SLEWS["clock"]), "groups": list(groups.values()),
                             "cycle_pj": cycles}

    # data pins and RN: each edge at either CLK level with the output steady
    groups = {}
    for k in range(len(C.POWER_SLEWS["input"])):
        row, events, spans = power_rows[("input", k)]
        for tag, energy, current, steady in tagged(row, events, spans, c):
            if not steady:
                fail(tag, "changed the output")
            edge, pin, level = tag[0].split("_")[1], tag[1], tag[2]
            when = {ff.clock: level, ff.reset: 1} if pin != ff.reset else {ff.clock: level, output: ff.level(0)}
            if ff.reset is None:
                del when[None]
            group = groups.setdefault((pin, level), {"pin": pin, "when": when, "rise_pj": [], "fall_pj": []})
            group[f"{edge}_pj"].append(energy)
    record["input_power"] = {"slews_ns": list(C.POWER_SLEWS["input"]), "groups": list(groups.values())}
