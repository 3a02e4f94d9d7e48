# ==============================================================================
# elff.py  Embedded-logic flip-flop builder over an nMOS network
# ==============================================================================

from dataclasses import dataclass

from muster.circuits.topology import NMOS, PMOS, SUPPLIES, Device, Port, Register, Topology


@dataclass(frozen=True)
class Size:
    width:  int         # nm
    length: int = 130   # nm


# ------------------------------------------------------------------------------
# Sizing, 1.2 V sg13_lv
# ------------------------------------------------------------------------------

# The window is set by the CLKN rise through MPC1A and the CLKB fall through
# MNC2, so only those two and the keeper pMOS have long channels. Every other
# generator device is at the minimum, which keeps the CLK pin load and the
# generator's switched capacitance low.
SIZES = {
    "precharge":     Size(600),
    "network":       Size(770),
    "stack":         Size(770),
    "clki_n":        Size(300),
    "clki_p":        Size(300),
    "clkn_n":        Size(300),
    "clkn_p":        Size(300, 450),
    "clkb_n":        Size(300, 580),
    "clkb_p":        Size(300),
    "clkd_n":        Size(300),
    "clkd_p":        Size(600),
    "keeper_n":      Size(300),
    "keeper_p":      Size(300, 350),
    "x1_keeper_n":   Size(300),
    "x1_keeper_p":   Size(300, 350),
    "x1_inverter_n": Size(300),
    "x1_inverter_p": Size(1000),
    "x2_pullup":     Size(300),
    "x2_pulldown":   Size(400),
    "write_n":       Size(300),
    "write_p":       Size(700),
    "qb_inverter_n": Size(500),
    "qb_inverter_p": Size(800),
    "select_n":      Size(300),
    "select_p":      Size(300),
    "driver_n":      Size(740),
    "driver_p":      Size(1120),
}


# ELFF_MUX2 only. Its output driver follows
# QB, so Q rises two stages after X1B and reaches the next cell's D0 inside
# that cell's window. The slower MNM4 and driver pMOS delay that rise, the
# longer CLKB stage lengthens the window and the narrower MPM0 and wider X1
# inverter pMOS shorten the discharge of X1 that the window is measured by.
MUX2_SIZES = {
    **SIZES,
    "precharge":     Size(400),
    "clkb_n":        Size(300, 900),
    "clkb_p":        Size(300, 200),
    "x1_inverter_p": Size(1160),
    "write_n":       Size(300, 450),
    "driver_p":      Size(1120, 300),
}


def nmos(name, drain, gate, source, size):
    return Device(name, NMOS, drain, gate, source, size.width, size.length)


def pmos(name, drain, gate, source, size):
    return Device(name, PMOS, drain, gate, source, size.width, size.length)


def inverter(prefix, out, inp, n, p):
    return [nmos(f"MN{prefix}", out, inp, "VSS", n), pmos(f"MP{prefix}", out, inp, "VDD", p)]


def nand(prefix, out, first, second, n, p, inner):
    """NAND of first and second; first sits next to the output in the stack."""
    return [nmos(f"MN{prefix}A", out, first, inner, n), nmos(f"MN{prefix}B", inner, second, "VSS", n),
            pmos(f"MP{prefix}A", out, first, "VDD", p), pmos(f"MP{prefix}B", out, second, "VDD", p)]


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

def elff(name, inputs, network, output, register, spans, reset=True, sizes=SIZES, critical=("X1", "X2")):
    """An ELFF (reset by RN, NAND keepers) or a DDFF-ELM (inverter keepers).

    network lists the nMOS devices of the logic between X1 and net FOOT.
    output is "QN" (the driver follows QK) or "Q" (the driver follows QB).
    """
    s = sizes
    ports = [Port(pin, "input") for pin in inputs] + [Port("CLK", "input")]
    if reset:
        ports.append(Port("RN", "input"))
    ports += [Port(output, "output")] + SUPPLIES
    devices = []

    # precharge, network and evaluation stack
    devices.append(pmos("MPM0", "X1", "CLK", "VDD", s["precharge"]))
    devices += network
    devices.append(nmos("MNM1", "FOOT", "CLK", "S1", s["stack"]))
    devices.append(nmos("MNM2", "S1", "CLKB", "VSS", s["stack"]))

    # clock delay to CLKB and CLKD
    devices += inverter("C0", "CLKI", "CLK", s["clki_n"], s["clki_p"])
    if reset:
        devices += nand("C1", "CLKN", "CLKI", "RN", s["clkn_n"], s["clkn_p"], "C1")
    else:
        devices += inverter("C1", "CLKN", "CLKI", s["clkn_n"], s["clkn_p"])
    devices += inverter("C2", "CLKB", "CLKN", s["clkb_n"], s["clkb_p"])
    devices += inverter("C3", "CLKD", "CLKB", s["clkd_n"], s["clkd_p"])

    # X1 keeper
    devices += inverter("K1", "X1B", "X1", s["x1_inverter_n"], s["x1_inverter_p"])
    if reset:
        devices += nand("K2", "X1", "X1B", "RN", s["x1_keeper_n"], s["x1_keeper_p"], "K2")
    else:
        devices += inverter("K2", "X1", "X1B", s["x1_keeper_n"], s["x1_keeper_p"])

    # X2 stage, decided after the window
    devices.append(pmos("MPM1", "X2", "X1", "VDD", s["x2_pullup"]))
    devices.append(nmos("MNM3", "X2", "CLK", "X3", s["x2_pulldown"]))
    devices.append(nmos("MNM5", "X3", "CLKD", "X4", s["x2_pulldown"]))
    devices.append(nmos("MNM6", "X4", "X1", "VSS", s["x2_pulldown"]))

    # output stage and QB keeper
    devices.append(pmos("MPM2", "QB", "X2", "VDD", s["write_p"]))
    devices.append(nmos("MNM4", "QB", "X1B", "VSS", s["write_n"]))
    devices += inverter("K3", "QK", "QB", s["qb_inverter_n"], s["qb_inverter_p"])
    if reset:
        devices += nand("K4", "QB", "QK", "RN", s["keeper_n"], s["keeper_p"], "K4")
    else:
        devices += inverter("K4", "QB", "QK", s["keeper_n"], s["keeper_p"])

    # output driver
    devices += inverter("O", output, "QK" if output == "QN" else "QB", s["driver_n"], s["driver_p"])
    function = {output: "IQN" if output == "QN" else "IQ"}
    return Topology(name=name, ports=ports, devices=devices, function=function, role="sequential",
                    register=register, critical=critical, spans=spans)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Longest spans in nm of the dynamic nets that the exact placer allows. They
# are the spans of the cells drawn by the order search on main e865618,
# because the capacitance of X1, X1B and X2 sets the window.
NAND2_SPANS = {"X1": 3555, "X1B": 2880, "X2": 1185}
DDFF_SPANS  = {"X1": 2945, "X1B": 5435, "X2": 1340}
MUX2_SPANS  = {"X1": 6835, "X1B": 1730, "X2": 1360}

def nand2_network(sizes=SIZES):
    return [nmos("MNA", "X1", "A", "N1", sizes["network"]),
            nmos("MNB", "N1", "B", "FOOT", sizes["network"])]


def elff_nand2(sizes=SIZES):
    return elff("ELFF_NAND2", ["A", "B"], nand2_network(sizes), "QN",
                Register("A&B", "CLK", "!RN"), NAND2_SPANS, reset=True, sizes=sizes)


def ddff_elm_nand2(sizes=SIZES):
    return elff("DDFF_ELM_NAND2", ["A", "B"], nand2_network(sizes), "QN",
                Register("A&B", "CLK", None), DDFF_SPANS, reset=False, sizes=sizes)


def mux2_network(sizes=MUX2_SIZES):
    """D0 under the inverted select, D1 under S, and the local select inverter."""
    return [nmos("MND0", "X1", "D0", "N0", sizes["network"]),
            nmos("MNS0", "N0", "SB", "FOOT", sizes["network"]),
            nmos("MND1", "X1", "D1", "N1", sizes["network"]),
            nmos("MNS1", "N1", "S", "FOOT", sizes["network"]),
            nmos("MNSI", "SB", "S", "VSS", sizes["select_n"]),
            pmos("MPSI", "SB", "S", "VDD", sizes["select_p"])]


def elff_mux2(sizes=MUX2_SIZES):
    # The placer keeps X1B short as well, because placements of the skewed
    # generator that strung it along the cell put 7.5 fF on it and slowed its
    # rise by 12%.
    return elff("ELFF_MUX2", ["D0", "D1", "S"], mux2_network(sizes), "Q",
                Register("(S&D1)|(!S&D0)", "CLK", "!RN"), MUX2_SPANS, reset=True, sizes=sizes,
                critical=("X1", "X1B", "X2"))
