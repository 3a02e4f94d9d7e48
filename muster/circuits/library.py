# ==============================================================================
# library.py  Cell definitions of the muster library
# ==============================================================================

from muster.circuits.elff import ddff_elm_nand2, elff_mux2, elff_nand2
from muster.circuits.topology import NMOS, PMOS, SUPPLIES, Device, Port, Tie, Topology

# ------------------------------------------------------------------------------
# Central cells
# ------------------------------------------------------------------------------

INV_1 = Topology(
    name="INV_1",
    ports=[Port("A", "input"), Port("Y", "output")] + SUPPLIES,
    devices=[
        Device("MN0", NMOS, "Y", "A", "VSS", 740),
        Device("MP0", PMOS, "Y", "A", "VDD", 1120),
    ],
    function={"Y": "!A"},
)

TAP = Topology(
    name="TAP",
    ports=list(SUPPLIES),
    ties=[Tie("TN", "ntap1", "VDD"), Tie("TP", "ptap1", "VSS")],
    role="tap",
    sites=2,
)

FILL1 = Topology(
    name="FILL1",
    ports=list(SUPPLIES),
    role="fill",
    sites=1,
)

ELFF_NAND2     = elff_nand2()
DDFF_ELM_NAND2 = ddff_elm_nand2()
ELFF_MUX2      = elff_mux2()

CELLS = {cell.name: cell for cell in (INV_1, TAP, FILL1, ELFF_NAND2, DDFF_ELM_NAND2, ELFF_MUX2)}


def get(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name} in the library")
    return CELLS[name]
