# ==============================================================================
# topology.py  Devices, nets and ports of one cell
# ==============================================================================

from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name:   str
    model:  str       # NMOS or PMOS
    drain:  str
    gate:   str
    source: str
    width:  int       # nm
    length: int = 130 # nm

    @property
    def bulk(self):
        return "VSS" if self.model == NMOS else "VDD"

    @property
    def is_p(self):
        return self.model == PMOS


@dataclass(frozen=True)
class Tie:
    name: str
    kind: str         # "ntap1" or "ptap1"
    net:  str


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str    # input, output, inout
    use:       str = "signal"


@dataclass(frozen=True)
class Register:
    """A clocked state IQ (IQN its inverse), as a Liberty ff group."""
    next_state: str
    clocked_on: str
    clear:      str = None

    @property
    def clear_pin(self):
        """The pin named by the clear expression, or None."""
        return self.clear.lstrip("!") if self.clear else None


@dataclass
class Topology:
    name:     str
    ports:    list
    devices:  list = field(default_factory=list)
    ties:     list = field(default_factory=list)
    function: dict = field(default_factory=dict)   # output -> Verilog expression
    role:     str = "logic"                        # logic, sequential, tap or fill
    sites:    int = 0                              # fixed width, 0 for the placer's
    register: Register = None
    critical: tuple = ()                           # dynamic nets the placer keeps short
    spans:    dict = field(default_factory=dict)   # net -> longest span in nm, for the exact placer

    def port(self, name):
        return next(port for port in self.ports if port.name == name)

    @property
    def inputs(self):
        return [port.name for port in self.ports if port.direction == "input"]

    @property
    def outputs(self):
        return [port.name for port in self.ports if port.direction == "output"]

    @property
    def ports_named(self):
        return {port.name for port in self.ports}

    @property
    def signal_ports(self):
        return [port.name for port in self.ports if port.use == "signal"]

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


SUPPLIES = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]
