# ==============================================================================
# topologies.py  Cell topologies that the first router must refuse
# ==============================================================================

from muster.circuits.topology import NMOS, PMOS, SUPPLIES, Device, Port, Topology

# diffusion break, as the pairs come in netlist order
NAND2 = Topology(
    name="NAND2",
    ports=[Port("A", "input"), Port("B", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y",   "A", "mid", 740),
        Device("MN1", NMOS, "mid", "B", "VSS", 740),
        Device("MP0", PMOS, "Y",   "A", "VDD", 1120),
        Device("MP1", PMOS, "Y",   "B", "VDD", 1120),
    ],
    function={"Y": "!(A & B)"},
)

# output on two columns, which needs a channel track
NOR2 = Topology(
    name="NOR2",
    ports=[Port("A", "input"), Port("B", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y",   "A", "VSS", 740),
        Device("MN1", NMOS, "Y",   "B", "VSS", 740),
        Device("MP0", PMOS, "mid", "A", "VDD", 1120),
        Device("MP1", PMOS, "Y",   "B", "mid", 1120),
    ],
    function={"Y": "!(A | B)"},
)

# an NMOS with no PMOS on its gate
UNPAIRED = Topology(
    name="UNPAIRED",
    ports=[Port("A", "input"), Port("E", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y", "A", "VSS", 740),
        Device("MN1", NMOS, "Y", "E", "VSS", 740),
        Device("MP0", PMOS, "Y", "A", "VDD", 1120),
    ],
    function={"Y": "!(A | E)"},
)

# a port that no device reaches
FLOATING = Topology(
    name="FLOATING",
    ports=[Port("A", "input"), Port("Y", "output"), Port("Z", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y", "A", "VSS", 740),
        Device("MP0", PMOS, "Y", "A", "VDD", 1120),
    ],
    function={"Y": "!A", "Z": "!A"},
)
