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
