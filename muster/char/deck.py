# ==============================================================================
# deck.py  ngspice decks of the characterisation jobs
# ==============================================================================

from muster.char import corners as C

# a window allows the output to settle before the next edge
WINDOW_BASE  = 1e-9    # s
WINDOW_SLEW  = 1.5     # full ramps
WINDOW_LOAD  = 1e5     # s per F of load
START        = 0.2e-9  # s

# Leakage is read this long before each edge, because at the edge itself the
# coupling current of the next ramp has already begun.
SETTLE       = 0.1e-9  # s


def header(title, c, netlist):
    return [f"* {title}",
            *C.model_lines(c),
            f".include {netlist}",
            f".temp {c.temp}",
            ".option seed=1"]


def instance(ports):
    return f"xdut {' '.join(p.lower() for p in ports)} DUT"


def supplies(c):
    return [f"vvdd vdd 0 {c.vdd}", "vvss vss 0 0"]


# ------------------------------------------------------------------------------
# Delay, slew and energy over the loads at one slew
# ------------------------------------------------------------------------------

def arc_deck(cell, ports, netlist, c, pin, output, side, sense, slew_ns, loads_pf):
    """Two input edges per load: pin rises, then falls, the side inputs held."""
    vdd = c.vdd
    ramp = C.full_ramp(slew_ns) * 1e-9
    p, y = pin.lower(), output.lower()
    lines = header(f"{cell} {pin} to {output} at {slew_ns} ns, {c.name}", c, netlist)
    lines += [f".param tr={ramp:.6e} cl={loads_pf[0] * 1e-12:.6e}",
              f".param w={{{WINDOW_BASE:.3e} + {WINDOW_SLEW} * tr + {WINDOW_LOAD:.3e} * cl}}",
              instance(ports).replace("DUT", cell)]
    lines += supplies(c)
    lines.append(f"v{p} {p} 0 pwl(0 0 {START:.3e} 0 {{{START:.3e}+tr}} {vdd} "
                 f"{{{START:.3e}+tr+w}} {vdd} {{{START:.3e}+2*tr+w}} 0)")
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if value else 0}")
    lines.append(f"cload {y} 0 {{cl}}")

    # output edges for the input rise and fall
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    mid, low, high = vdd * C.DELAY_AT, vdd * C.SLEW_LOW, vdd * C.SLEW_HIGH

    def slew(name, edge):
        a, b = (low, high) if edge == "rise" else (high, low)
        return f"meas tran {name} trig v({y}) val={a:.4f} {edge}=1 targ v({y}) val={b:.4f} {edge}=1"

    lines += [".control",
              f"foreach load {' '.join(f'{l * 1e-12:.6e}' for l in loads_pf)}",
              "  alterparam cl = $load",
              "  reset",
              f"  let w = {WINDOW_BASE:.3e} + {WINDOW_SLEW} * {ramp:.6e} + {WINDOW_LOAD:.3e} * $load",
              f"  let t1 = {START:.3e}",
              f"  let t2 = t1 + {ramp:.6e} + w",
              f"  let t3 = t2 + {ramp:.6e} + w",
              f"  let step = {min(ramp / 40, 20e-12):.4e}",
              "  tran $&step $&t3",
              f"  meas tran d1 trig v({p}) val={mid:.4f} rise=1 targ v({y}) val={mid:.4f} {first}=1",
              f"  meas tran d2 trig v({p}) val={mid:.4f} fall=1 targ v({y}) val={mid:.4f} {second}=1",
              "  " + slew("s1", first),
              "  " + slew("s2", second),
              "  meas tran q1 integ i(vvdd) from=$&t1 to=$&t2",
              "  meas tran q2 integ i(vvdd) from=$&t2 to=$&t3",
              f"  meas tran qin1 integ i(v{p}) from=$&t1 to=$&t2",
              f"  meas tran qin2 integ i(v{p}) from=$&t2 to=$&t3",
              f"  let settle = {SETTLE:.3e}",
              "  let at0 = t1 - settle",
              "  let at1 = t2 - settle",
              "  let at2 = t3 - settle",
              "  meas tran i0 find i(vvdd) at=$&at0",
              "  meas tran i1 find i(vvdd) at=$&at1",
              "  meas tran i2 find i(vvdd) at=$&at2",
              "  echo RESULT load=$load t1=$&t1 t2=$&t2 t3=$&t3 d1=$&d1 d2=$&d2 s1=$&s1 s2=$&s2 "
              "q1=$&q1 q2=$&q2 qin1=$&qin1 qin2=$&qin2 i0=$&i0 i1=$&i1 i2=$&i2",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", ["load", "t1", "t2", "t3", "d1", "d2", "s1", "s2",
                                     "q1", "q2", "qin1", "qin2", "i0", "i1", "i2"], len(loads_pf)


# ------------------------------------------------------------------------------
# Leakage in each input state
# ------------------------------------------------------------------------------

# Gate leakage flows from the input drivers, so their sources are read as well
# as the supply.

def leakage_deck(cell, ports, netlist, c, input_states):
    lines = header(f"{cell} leakage, {c.name}", c, netlist)
    lines.append(instance(ports).replace("DUT", cell))
    lines += supplies(c)
    inputs = list(input_states[0])
    for name in inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 dc 0")
    lines.append(".control")
    for number, state in enumerate(input_states):
        for name, value in state.items():
            lines.append(f"alter v{name.lower()} dc = {c.vdd if value else 0}")
        lines += ["op", "let current = i(vvdd)"]
        lines += [f"let current_{name.lower()} = i(v{name.lower()})" for name in inputs]
        fields = " ".join(f"current_{name.lower()}=$&current_{name.lower()}" for name in inputs)
        lines.append(f"echo RESULT state={number} current=$&current {fields}")
    lines += [".endc", ".end"]
    keys = ["state", "current"] + [f"current_{name.lower()}" for name in inputs]
    return "\n".join(lines) + "\n", keys, len(input_states)
