# ==============================================================================
# verilog.py  Verilog models of the cells with specify delays
# ==============================================================================

from muster.char import corners as C
from muster.views.libread import constraints, timing_tables

TYPICAL = "typ_1p20V_25C"


def register(flop):
    """IQ on the clock's rising edge, cleared while the clear expression holds."""
    lines = ["    reg IQ;", "    wire IQN = !IQ;"]
    if flop.clear:
        level = flop.clear_pin
        edge = "negedge" if flop.clear.startswith("!") else "posedge"
        lines += [f"    always @(posedge {flop.clocked_on} or {edge} {level})",
                  f"        if ({flop.clear}) IQ <= 1'b0;",
                  f"        else IQ <= {flop.next_state};"]
    else:
        lines += [f"    always @(posedge {flop.clocked_on})",
                  f"        IQ <= {flop.next_state};"]
    return lines


def register_specify(topology, liberty):
    """Clocked paths and checks from the typical Liberty at the stated points."""
    flop = topology.register
    clock = flop.clocked_on
    i, j = C.CAP_SLEW_INDEX, C.CAP_LOAD_INDEX
    k = C.CONSTRAINT_INDEX
    slew, load = C.CLOCK_SLEWS[i], C.LOADS[j]
    checked = C.CONSTRAINT_DATA_SLEWS[k]
    if checked != C.CONSTRAINT_CLOCK_SLEWS[k]:
        raise ValueError(f"the checks' data and CLK slews differ at table point {k}")
    clear = f" or {C.SLEWS[i]} ns ({flop.clear_pin})" if flop.clear else ""
    lines = [f"    // muster_{TYPICAL}: paths at input slew {slew} ns ({clock}){clear} and load",
             f"    // {load} pF, checks at {checked} ns on both pins, pulse widths at the widest entry",
             "    specify"]
    for (related, output), found in sorted(timing_tables(liberty, topology.name).items()):
        if related == clock:
            rise, fall = found["cell_rise"][2][i][j], found["cell_fall"][2][i][j]
            lines.append(f"        ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
        else:
            # the clear arc has one output edge, a rise on QN or a fall on Q
            edge, = (name for name in ("cell_rise", "cell_fall") if name in found)
            delay = found[edge][2][i][j]
            lines.append(f"        ({related} => {output}) = ({delay:.4f}, {delay:.4f});")
    for (pin, related, kind), tables in sorted(constraints(liberty, topology.name).items()):
        if kind == "min_pulse_width":
            for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if name in tables:
                    lines.append(f"        $width({edge} {pin}, {max(tables[name][0]):.4f});")
            continue
        # the worse of the rising and falling data
        value = max(table[k][k] for table in tables.values())
        task = {"setup_rising": f"$setup({pin}, posedge {related}",
                "hold_rising": f"$hold(posedge {related}, {pin}",
                "recovery_rising": f"$recovery(posedge {pin}, posedge {related}",
                "removal_rising": f"$removal(posedge {pin}, posedge {related}"}[kind]
        lines.append(f"        {task}, {value:.4f});")
    lines.append("    endspecify")
    return lines


def write(topology, liberty=None):
    """The model; delays come from the typical Liberty at the stated table point."""
    signals = [port for port in topology.ports if port.use == "signal"]
    names = ", ".join(port.name for port in signals)
    lines = [f"// {topology.name}.v  written by muster.views.verilog from the cell topology and Liberty",
             "`timescale 1ns/1ps",
             "",
             f"module {topology.name} ({names});"]
    for port in signals:
        lines.append(f"    {port.direction} {port.name};")
    if topology.register is not None:
        lines += register(topology.register)
    for output, expression in topology.function.items():
        lines.append(f"    assign {output} = {expression};")

    # path delays
    if topology.function and topology.register is None:
        if liberty is None:
            raise ValueError(f"{topology.name}: the model needs the typical Liberty")
        tables = timing_tables(liberty, topology.name)
        i, j = C.CAP_SLEW_INDEX, C.CAP_LOAD_INDEX
        slew, load = C.SLEWS[i], C.LOADS[j]
        lines += ["",
                  f"    // muster_{TYPICAL} at input slew {slew} ns and load {load} pF",
                  "    specify"]
        for (related, output), found in sorted(tables.items()):
            rise = found["cell_rise"][2][i][j]
            fall = found["cell_fall"][2][i][j]
            lines.append(f"        ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("    endspecify")
    if topology.register is not None:
        if liberty is None:
            raise ValueError(f"{topology.name}: the model needs the typical Liberty")
        lines += [""] + register_specify(topology, liberty)
    lines += ["endmodule", ""]
    return "\n".join(lines)
