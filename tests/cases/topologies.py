# ==============================================================================
# topologies.py  Small cell topologies for the placer and router tests
# ==============================================================================

from muster.circuits.topology import NMOS, PMOS, SUPPLIES, Device, Port, Topology

# two-input NAND with wide fingers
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

# two-input NOR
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

# series pairs in both rows, fingers narrow enough for pads two tracks apart
NARROW_STACK = Topology(
    name="NARROW_STACK",
    ports=[Port("A", "input"), Port("B", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y",   "A", "mid", 300),
        Device("MN1", NMOS, "mid", "B", "VSS", 300),
        Device("MP0", PMOS, "Y",   "A", "top", 300),
        Device("MP1", PMOS, "top", "B", "VDD", 300),
    ],
    function={"Y": "!(A | B)"},
)

# three inverters on one VSS, which no single Euler path covers
THREE_INVERTERS = Topology(
    name="THREE_INVERTERS",
    ports=[Port("A", "input"), Port("B", "input"), Port("C", "input"),
           Port("X", "output"), Port("Y", "output"), Port("Z", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "X", "A", "VSS", 740),
        Device("MN1", NMOS, "Y", "B", "VSS", 740),
        Device("MN2", NMOS, "Z", "C", "VSS", 740),
        Device("MP0", PMOS, "X", "A", "VDD", 1120),
        Device("MP1", PMOS, "Y", "B", "VDD", 1120),
        Device("MP2", PMOS, "Z", "C", "VDD", 1120),
    ],
    function={"X": "!A", "Y": "!B", "Z": "!C"},
)

# no devices at all
EMPTY = Topology(name="EMPTY", ports=list(SUPPLIES))

# ------------------------------------------------------------------------------
# Width breakdown cases
# ------------------------------------------------------------------------------

def hand(name, devices, inner=()):
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source)}
                  - {"VDD", "VSS", *inner})
    return Topology(name=name, ports=[Port(net, "input") for net in nets] + SUPPLIES, devices=devices,
                    function={})


# two nMOS on four nets, so one diffusion break
APART = hand("APART", [
    Device("MN0", NMOS, "X", "A", "W", 300),
    Device("MN1", NMOS, "Y", "B", "Z", 300),
])

# the same with one long-channel device
APART_LONG = hand("APART_LONG", [
    Device("MN0", NMOS, "X", "A", "W", 300),
    Device("MN1", NMOS, "Y", "B", "Z", 300, 350),
])

# two-input NAND of narrow fingers, with one device more and one fewer
NAND2_NARROW = [
    Device("MNA", NMOS, "M", "A", "VSS", 300),
    Device("MNB", NMOS, "Y", "B", "M",   300),
    Device("MPA", PMOS, "Y", "A", "VDD", 300),
    Device("MPB", PMOS, "Y", "B", "VDD", 300),
]
NAND2_HAND  = hand("NAND2_HAND",  NAND2_NARROW, inner=["M"])
NAND2_MORE  = hand("NAND2_MORE",  NAND2_NARROW + [Device("MNC", NMOS, "M", "C", "VSS", 300)], inner=["M"])
NAND2_FEWER = hand("NAND2_FEWER", NAND2_NARROW[:3], inner=["M"])

# ------------------------------------------------------------------------------
# Pairing cases
# ------------------------------------------------------------------------------

# an NMOS on the gate of an inverter but sharing none of its nets, listed first
STRAY = Device("MNX", NMOS, "P", "G", "Q", 300)
INVERTER = [Device("MNI", NMOS, "O", "G", "VSS", 300), Device("MPI", PMOS, "O", "G", "VDD", 300)]
STRAY_FIRST = hand("STRAY_FIRST", [STRAY] + INVERTER)
STRAY_LAST  = hand("STRAY_LAST", INVERTER + [STRAY])

# ------------------------------------------------------------------------------
# Exact placer
# ------------------------------------------------------------------------------

# NAND2 driving an inverter on Y
NAND2_INVERTER = Topology(
    name="NAND2_INVERTER",
    ports=[Port("A", "input"), Port("B", "input"), Port("Z", "output")] + SUPPLIES,
    devices=NAND2.devices + [
        Device("MN2", NMOS, "Z", "Y", "VSS", 740),
        Device("MP2", PMOS, "Z", "Y", "VDD", 1120),
    ],
)

# The order search pairs MN3 with MP4, the first of two PMOS that share one
# net with it, and reaches 6 sites. Paired with MP5 it reaches 5.
REPAIRED = Topology(
    name="REPAIRED",
    ports=[Port("A", "input"), Port("B", "input")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "c",   "A", "b",   300),
        Device("MN1", NMOS, "a",   "A", "VSS", 300),
        Device("MP2", PMOS, "c",   "A", "VDD", 300),
        Device("MN3", NMOS, "c",   "B", "a",   300),
        Device("MP4", PMOS, "b",   "B", "c",   300),
        Device("MP5", PMOS, "VDD", "B", "c",   300),
    ],
)

# a PMOS too wide to leave any gate contact track
WIDE = Topology(
    name="WIDE",
    ports=[Port("A", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[Device("MP0", PMOS, "Y", "A", "VDD", 3000)],
)
