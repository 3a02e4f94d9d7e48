# ==============================================================================
# cdl.py  CDL netlist of a cell from its topology
# ==============================================================================

def write(topology):
    """The schematic view, written from the topology and never from the layout."""
    ports = " ".join(port.name for port in topology.ports)
    lines = [f"* {topology.name}.cdl  written by muster.views.cdl from the cell topology",
             f".SUBCKT {topology.name} {ports}"]
    for device in topology.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width:.2f}n l={device.length:.2f}n ng=1")
    lines.append(f".ENDS {topology.name}")
    return "\n".join(lines) + "\n"
