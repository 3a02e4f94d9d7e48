# ==============================================================================
# measure.py  Tables, capacitance and leakage from the raw points
# ==============================================================================

from muster.char import corners as C


def worst(values, key=lambda value: value):
    """The greatest entry, the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("nothing to choose from")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def leakage_power(row, state, c):
    """Power (pW) that the supply and the input drivers give in one state."""
    power = -c.vdd * row["current"]
    for name, value in state.items():
        power -= (c.vdd if value else 0.0) * row[f"current_{name.lower()}"]
    return power * 1e12


def edge_figures(row, c, load_pf, sense):
    """Delays (ns), slews (ns), energies (pJ) and input charge of one point."""
    vdd = c.vdd
    leak = lambda current_a, current_b: -vdd * (current_a + current_b) / 2
    e1 = -vdd * row["q1"] - leak(row["i0"], row["i1"]) * (row["t2"] - row["t1"])
    e2 = -vdd * row["q2"] - leak(row["i1"], row["i2"]) * (row["t3"] - row["t2"])
    switching = load_pf * 1e-12 * vdd * vdd

    # the supply charges the load on the output rise
    if sense == "positive_unate":
        rise = dict(delay=row["d1"], slew=row["s1"], energy=e1 - switching, charge=-row["qin1"])
        fall = dict(delay=row["d2"], slew=row["s2"], energy=e2, charge=row["qin2"])
    else:
        fall = dict(delay=row["d1"], slew=row["s1"], energy=e1, charge=-row["qin1"])
        rise = dict(delay=row["d2"], slew=row["s2"], energy=e2 - switching, charge=row["qin2"])
    for edge in (rise, fall):
        edge["delay"] *= 1e9
        edge["slew"]  *= 1e9
        edge["energy"] *= 1e12
    return rise, fall


def tables(rows_by_slew, c, sense):
    """5 x 5 tables indexed [slew][load] for each edge, and the input charges."""
    out = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                 "rise_power", "fall_power", "input_rise_charge", "input_fall_charge")}
    for rows in rows_by_slew:
        line = {name: [] for name in out}
        for row, load in zip(rows, C.LOADS):
            if abs(row["load"] - load * 1e-12) > 1e-18:
                raise ValueError(f"point for load {row['load']} where {load} pF was asked")
            rise, fall = edge_figures(row, c, load, sense)
            line["cell_rise"].append(rise["delay"])
            line["rise_transition"].append(rise["slew"])
            line["cell_fall"].append(fall["delay"])
            line["fall_transition"].append(fall["slew"])
            line["rise_power"].append(rise["energy"])
            line["fall_power"].append(fall["energy"])
            # input charge: the pin rises on the edge that moves the output by the sense
            pin_rise, pin_fall = (rise, fall) if sense == "positive_unate" else (fall, rise)
            line["input_rise_charge"].append(pin_rise["charge"])
            line["input_fall_charge"].append(pin_fall["charge"])
        for name in out:
            out[name].append(line[name])
    return out


# ------------------------------------------------------------------------------
# Sequential cells
# ------------------------------------------------------------------------------

def bisection(row, what):
    """The shortest passing separation (ns) of one search, or an error."""
    if row["broken"]:
        raise ValueError(f"{what}: {int(row['broken'])} trials could not be judged")
    if not row["passhigh"]:
        raise ValueError(f"{what}: fails even at {row['high'] * 1e9:.4g} ns, the safe end of the search")
    if row["passlow"]:
        raise ValueError(f"{what}: works already at {row['low'] * 1e9:.4g} ns, the failing end of the search")
    return row["high"] * 1e9


def on_grid(value, origin, step):
    """A bisection result (ns) put on its search grid, free of float noise."""
    if step <= 0:
        raise ValueError(f"search step {step} ns is not positive")
    k = round((value - origin) / step)
    if abs(value - (origin + k * step)) > step / 1000:
        raise ValueError(f"{value} ns is not on the search grid {origin} + k x {step} ns")
    # Rounding to 1e-9 ns clears the float noise, and adding 0.0 turns -0.0 into 0.0.
    return round(origin + k * step, 9) + 0.0


def worse_edge(tables):
    """Entry by entry, the greater of the rising and falling data constraints."""
    edges = list(tables.values())
    if not edges:
        raise ValueError("no data edge to choose from")
    return [[worst(edge[i][j] for edge in edges) for j in range(len(edges[0][i]))]
            for i in range(len(edges[0]))]


def phase_energy(charge, before, after, span, c):
    """Energy (pJ) that the supply gives in one phase, less the leakage over it."""
    leak = -c.vdd * (before + after) / 2
    return (-c.vdd * charge - leak * span) * 1e12


def edge_energy(row, k, c, load_pf, rising, leak=None):
    """Energy (pJ) of one output edge: supply charge less leakage and, on a rise, the load's CV2.

    The leakage (W) is that of the held state where given, else the supply
    current just before the edge.
    """
    if leak is None:
        leak = -c.vdd * row[f"i{k}"]
    energy = -c.vdd * row[f"q{k}"] - leak * row["span"]
    if rising:
        energy -= load_pf * 1e-12 * c.vdd * c.vdd
    return energy * 1e12


def clock_tables(rows_by_slew, c, edges, leaks=None):
    """CLK-to-output tables from (capture, output edge) pairs; the slower rise and the slower fall stand."""
    rises = [k for k, edge in edges if edge == "rise"]
    falls = [k for k, edge in edges if edge == "fall"]
    out = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                 "rise_power", "fall_power")}
    for rows in rows_by_slew:
        line = {name: [] for name in out}
        for row, load in zip(rows, C.LOADS):
            if abs(row["load"] - load * 1e-12) > 1e-18:
                raise ValueError(f"point for load {row['load']} where {load} pF was asked")
            fall = worst(falls, key=lambda k: row[f"d{k}"])
            rise = worst(rises, key=lambda k: row[f"d{k}"])
            line["cell_fall"].append(row[f"d{fall}"] * 1e9)
            line["fall_transition"].append(row[f"s{fall}"] * 1e9)
            line["fall_power"].append(edge_energy(row, fall, c, load, False, None if leaks is None else leaks[fall]))
            line["cell_rise"].append(row[f"d{rise}"] * 1e9)
            line["rise_transition"].append(row[f"s{rise}"] * 1e9)
            line["rise_power"].append(edge_energy(row, rise, c, load, True, None if leaks is None else leaks[rise]))
        for name in out:
            out[name].append(line[name])
    return out


def clear_tables(rows_by_slew, c, edge, leak=None):
    """Tables of the output edge that the clear pin forces."""
    rising = edge == "rise"
    names = ("cell_rise", "rise_transition", "rise_power") if rising else \
            ("cell_fall", "fall_transition", "fall_power")
    delay, slew, energy = names
    out = {name: [] for name in names}
    for rows in rows_by_slew:
        line = {name: [] for name in out}
        for row, load in zip(rows, C.LOADS):
            if abs(row["load"] - load * 1e-12) > 1e-18:
                raise ValueError(f"point for load {row['load']} where {load} pF was asked")
            line[delay].append(row["d1"] * 1e9)
            line[slew].append(row["s1"] * 1e9)
            line[energy].append(edge_energy(row, 1, c, load, rising, leak))
        for name in out:
            out[name].append(line[name])
    return out
