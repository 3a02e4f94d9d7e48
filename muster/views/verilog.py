# ==============================================================================
# verilog.py  Functional Verilog models of the cells
# ==============================================================================

def write(topology):
    signals = [port for port in topology.ports if port.use == "signal"]
    names = ", ".join(port.name for port in signals)
    lines = [f"// {topology.name}.v  written by muster.views.verilog from the cell topology",
             "`timescale 1ns/1ps",
             "",
             f"module {topology.name} ({names});"]
    for port in signals:
        lines.append(f"    {port.direction} {port.name};")
    for output, expression in topology.function.items():
        lines.append(f"    assign {output} = {expression};")
    lines += ["endmodule", ""]
    return "\n".join(lines)
