# ==============================================================================
# shared.py  ELFF_MUX2 register bits around one window generator
# ==============================================================================

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from muster.char import corners as C
from muster.char import flop
from muster.circuits import elff
from muster.circuits.topology import Port, Topology
from muster.study import sizing as S
from muster.study.sizing import StudyError

ROOT    = Path(__file__).parents[2]
LEF     = ROOT / "lef" / "ELFF_MUX2.lef"
LAYERS  = Path("libs.tech") / "librelane" / "config.tcl"
TYPICAL = S.TYPICAL
SLOW    = S.SLOW
BITS    = (1, 2, 4)
WORKERS = 3

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Every device keeps the drawn ELFF_MUX2 sizing. Only the widths of the CLKB
# driver (stage C2) and the CLKD driver (stage C3) are multiplied by one
# factor per stage, and their lengths are kept, so MNC2 stays at 0.90 um.
SIZES   = elff.MUX2_SIZES
DRIVERS = ("C2", "C3")
FACTORS = tuple(1 + 0.5 * k for k in range(9))

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

GENERATOR    = ("MNC", "MPC")
SHARED_NETS  = ("CLKB", "CLKD")
PASSED_NETS  = ("CLK", "RN", "VDD", "VSS")
ROW_NETS     = ("CLK", "CLKB", "CLKD")
BIT          = "ELFF_MUX2_BIT"
BIT_PORTS    = ["D0", "D1", "S", "CLK", "CLKB", "CLKD", "RN", "Q", "VDD", "VSS"]

# window and chain runs, timed as the benches elff_mux2_window and elff_mux2_chain
CYCLE        = 4e-9      # s, CLK period
LEAD         = 1e-9      # s before the first CLK rise
PRINT_STEP   = 2e-12     # s
LARGEST_STEP = 10e-12    # s
BENCH_LOAD   = 5e-15     # F on each Q
WINDOW_STOP  = 8e-9      # s
CHAIN_STOP   = 11.6e-9   # s

CONTROL_AGREE = 0.02     # largest share by which N = 1 may miss the sizing study's decks
HAND_AGREE    = 0.15     # largest share by which a wire's run may miss its C V^2
PULSE_AGREE   = 0.25     # largest share by which a CLK-low pulse's growth may miss the CLKB restore's


# ------------------------------------------------------------------------------
# Row wire
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Metal:
    resistance:  float   # ohm/um
    capacitance: float   # F/um


@dataclass(frozen=True)
class Row:
    """Bits side by side at one cell width, CLK, CLKB and CLKD along them."""
    metal: Metal
    pitch: float         # um

    def length(self, bits):
        """Wire (um) from the generator at bit 0 to the farthest bit."""
        return (bits - 1) * self.pitch


def positive(text, what):
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise StudyError(f"{what} must be a positive number, not {text!r}")
    return number


def layer_rc(text, source, layer="Metal2"):
    """Resistance and capacitance per um of one layer from the kit's place-and-route settings."""
    pattern = re.compile(rf'^\s*dict\s+set\s+::env\(LAYERS_RC\)\s+"\*"\s+{layer}\s+(res|cap)\s+(\S+)\s*$', re.M)
    found = {}
    for key, number in pattern.findall(text):
        if key in found:
            raise StudyError(f"two {layer} {key} values in {source}")
        found[key] = positive(number, f"{layer} {key} in {source}")
    missing = [key for key in ("res", "cap") if key not in found]
    if missing:
        raise StudyError(f"no {layer} {', '.join(missing)} in {source}")
    # OpenROAD units, kohm/um and pF/um
    return Metal(found["res"] * 1e3, found["cap"] * 1e-12)


def cell_width(text):
    """Width (um) from the SIZE line of a LEF macro."""
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{len(found)} SIZE lines in the LEF, one expected")
    return positive(found[0][0], "the LEF width")


def kit_row():
    layers = C.kit_root() / LAYERS
    for path in (layers, LEF):
        if not path.is_file():
            raise StudyError(f"no file {path}")
    return Row(layer_rc(layers.read_text(), layers), cell_width(LEF.read_text()))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def split(topology):
    """Generator devices and bit devices; the bit sees only CLKB and CLKD of the generator."""
    generator = [d for d in topology.devices if d.name.startswith(GENERATOR)]
    bit = [d for d in topology.devices if not d.name.startswith(GENERATOR)]
    if not generator:
        raise StudyError(f"{topology.name} has no generator devices")
    driven = {d.drain for d in generator}
    bit_nets = {net for d in bit for net in (d.drain, d.gate, d.source)}
    generator_nets = {net for d in generator for net in (d.drain, d.gate, d.source)}
    if driven & bit_nets != set(SHARED_NETS):
        raise StudyError(f"the bit uses generator nets {sorted(driven & bit_nets)}, not {list(SHARED_NETS)}")
    if not generator_nets & bit_nets <= set(SHARED_NETS + PASSED_NETS):
        raise StudyError(f"generator and bit share {sorted(generator_nets & bit_nets)}")
    return generator, bit


def stage(device):
    match = re.match(r"^M[NP](C\d)", device.name)
    if match is None:
        raise StudyError(f"{device.name} is no generator stage")
    return match.group(1)


def scaled(generator, factors):
    """Generator devices with the widths of the driver stages times their factor."""
    unknown = set(factors) - set(DRIVERS)
    if unknown:
        raise StudyError(f"only {' and '.join(DRIVERS)} are scaled, not {', '.join(sorted(unknown))}")
    devices = []
    for device in generator:
        factor = positive(factors.get(stage(device), 1.0), f"width factor of {stage(device)}")
        devices.append(replace(device, width=round(device.width * factor)))
    return devices


def ladder(net, segments, resistance, capacitance):
    """One R and one C to VSS per segment; the lines and the node of each bit, bit 0 at net."""
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise StudyError(f"a wire needs a whole count of one or more segments, not {segments!r}")
    resistance = positive(resistance, f"resistance of {net}") / segments
    capacitance = positive(capacitance, f"capacitance of {net}") / segments
    lines, taps = [], [net]
    for k in range(1, segments + 1):
        tap = f"{net}_{k}"
        lines += [f"R{net}{k} {taps[-1]} {tap} {resistance:.6e}", f"C{net}{k} {tap} VSS {capacitance:.6e}"]
        taps.append(tap)
    return lines, taps


def device_line(device):
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={device.width}n l={device.length}n")


@dataclass
class Block:
    """A register subcircuit and where each bit's nodes lie."""
    name:  str
    bits:  int
    lines: list
    taps:  dict          # row net -> node of each bit inside the block

    @property
    def data(self):
        return [f"D0_{k}" for k in range(self.bits)]

    @property
    def outputs(self):
        return [f"Q_{k}" for k in range(self.bits)]

    @property
    def ports(self):
        return [*self.data, "D1", "S", "CLK", "RN", *self.outputs, "VDD", "VSS"]

    def instance(self, name, d0, d1, s, q):
        """The instance line, with one D0 and one Q net per bit."""
        if len(d0) != self.bits or len(q) != self.bits:
            raise StudyError(f"{self.name} takes {self.bits} D0 and Q nets")
        nets = {**dict(zip(self.data, d0)), **dict(zip(self.outputs, q)),
                "D1": d1, "S": s, "CLK": "clk", "RN": "rn", "VDD": "vdd", "VSS": "vss"}
        return f"x{name} {' '.join(nets[port] for port in self.ports)} {self.name}"

    def node(self, name, net, bit):
        """A bit's X1B, or CLK, CLKB or CLKD at its gates, as seen from the deck."""
        if not 0 <= bit < self.bits:
            raise StudyError(f"{self.name} has no bit {bit}")
        if net == "X1B":
            return f"x{name}.xbit{bit}.x1b"
        tap = self.taps[net][bit]
        return "clk" if tap == "CLK" else f"x{name}.{tap.lower()}"


def register_block(bits, factors=None, row=None):
    """bits ELFF_MUX2 bits around one generator, with the row wire where a row is given."""
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise StudyError(f"a register has one or more bits, not {bits!r}")
    generator, bit = split(elff.elff_mux2(SIZES))
    generator = scaled(generator, factors or {})
    name = f"ELFF_MUX2_X{bits}"
    block = Block(name, bits, [], {})
    lines = [*S.subcircuit(Topology(BIT, [Port(pin, "inout") for pin in BIT_PORTS], bit)),
             f".subckt {name} {' '.join(block.ports)}",
             *(device_line(device) for device in generator)]

    # CLK, CLKB and CLKD along the row
    for net in ROW_NETS:
        if row is None or bits == 1:
            block.taps[net] = [net] * bits
            continue
        length = row.length(bits)
        wire, taps = ladder(net, bits - 1, row.metal.resistance * length, row.metal.capacitance * length)
        lines += wire
        block.taps[net] = taps

    # bits
    for k in range(bits):
        nets = {"D0": block.data[k], "Q": block.outputs[k], **{net: block.taps[net][k] for net in ROW_NETS}}
        lines.append(f"xbit{k} {' '.join(nets.get(pin, pin) for pin in BIT_PORTS)} {BIT}")
    block.lines = lines + [".ends"]
    return block


def gate_area(bits, factors=None):
    """Sum of W times L (um2) over a register, per bit."""
    if not isinstance(bits, int) or bits < 1:
        raise StudyError(f"no gate area for {bits!r} bits")
    generator, bit = split(elff.elff_mux2(SIZES))
    devices = scaled(generator, factors or {}) + bit * bits
    return sum(d.width * d.length for d in devices) * 1e-6 / bits


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def opening(title, c, block):
    return [f"* {title}, {c.name}", *S.models(c), f".temp {c.temp}", ".option seed=1", *block.lines,
            f"vvdd vdd 0 {c.vdd}", "vvss vss 0 0", f"vrn rn 0 {c.vdd}"]


def closing(tran, measures, keys):
    fields = " ".join(f"{key}=$&{key}" for key in keys)
    return [".option method=gear", ".control", tran, *measures, f"echo RESULT {fields}", ".endc", ".end"]


def bench_clock(c, cycles):
    ramp = C.full_ramp(C.CLOCK_MAX) * 1e-9
    return f"vclk clk 0 pulse(0 {c.vdd} {LEAD:.4e} {ramp:.6e} {ramp:.6e} {CYCLE / 2 - ramp:.6e} {CYCLE:.4e} {cycles})"


def window_deck(block, c):
    """Both data inputs 1, S at 0 in register w0 and at 1 in register w1, CLK at its max_transition."""
    half = c.vdd / 2
    lines = opening(f"{block.name} window", c, block) + [bench_clock(c, 2)]
    for register, select in (("w0", "vss"), ("w1", "vdd")):
        outputs = [f"q{register}_{k}" for k in range(block.bits)]
        lines.append(block.instance(register, ["vdd"] * block.bits, "vdd", select, outputs))
        lines += [f"c{output} {output} 0 {BENCH_LOAD:.4e}" for output in outputs]

    # the second CLK rise, as the bench reads it, and the CLK fall before it
    measures = [f"meas tran t_pin when v(clk)={half} rise=2", f"meas tran t_pin_fall when v(clk)={half} fall=1"]
    keys = ["t_pin", "t_pin_fall"]
    after = LEAD + CYCLE - 0.1e-9
    for register in ("w0", "w1"):
        for k in range(block.bits):
            probes = (("clk", "CLK", "rise=2"), ("clkb", "CLKB", "fall=2"), ("clkd", "CLKD", "rise=2"),
                      ("restore", "CLKB", "rise=1"), ("x1b", "X1B", f"rise=1 from={after:.6e}"))
            for short, net, edge in probes:
                key = f"t_{short}_{register}_{k}"
                measures.append(f"meas tran {key} when v({block.node(register, net, k)})={half} {edge}")
                keys.append(key)
    tran = f"tran {PRINT_STEP:.4e} {WINDOW_STOP:.4e} 0 {LARGEST_STEP:.4e}"
    return "\n".join(lines + closing(tran, measures, keys)) + "\n", keys


def window_figures(row, bits):
    """Each bit's window ratio, the smaller of S = 0 and S = 1, and its generator delays (ps)."""
    figures = []
    for k in range(bits):
        ratios = []
        for register in ("w0", "w1"):
            clk, clkb, x1b = (row[f"t_{short}_{register}_{k}"] for short in ("clk", "clkb", "x1b"))
            if not (x1b > clk and clkb > clk):
                raise StudyError(f"bit {k} of {register}: X1B or CLKB did not follow CLK")
            ratios.append((clkb - clk) / (x1b - clk))
        clkb, clkd, restore = (row[f"t_{short}_w0_{k}"] for short in ("clkb", "clkd", "restore"))
        if not clkd > clkb or not restore > row["t_pin_fall"]:
            raise StudyError(f"bit {k}: CLKD or the CLKB restore did not follow")
        figures.append({"window_ratio": min(ratios),
                        "clkb_fall_ps": (clkb - row["t_pin"]) * 1e12,
                        "clkd_rise_ps": (clkd - clkb) * 1e12,
                        "clkb_rise_ps": (restore - row["t_pin_fall"]) * 1e12})
    return figures


def chain_groups(bits):
    """Receiving bits of each chain run, so that no bit both drives and receives in one run."""
    if not isinstance(bits, int) or bits < 1:
        raise StudyError(f"no chain of {bits!r} bits")
    if bits == 1:
        return [[1]]
    odd, even = list(range(1, bits, 2)), list(range(2, bits, 2))
    return [group for group in (odd, even) if group]


def chain_deck(block, c, receivers):
    """Q of bit k - 1 into D0 of each receiving bit k, every other bit on A.

    A single bit runs as two registers, first and second, as the bench has them.
    """
    half = c.vdd / 2
    lines = opening(f"{block.name} chain into bits {receivers}", c, block)
    lines += [bench_clock(c, 3), f"va a 0 pwl(0 {c.vdd} 3.5n {c.vdd} 3.56n 0 7.5n 0 7.56n {c.vdd})"]

    # links as receiving bit -> (driving Q, receiving register, its bit)
    if block.bits == 1:
        if receivers != [1]:
            raise StudyError(f"the two-register chain receives in the second only, not {receivers}")
        lines += [block.instance("first", ["a"], "vss", "vss", ["q_0"]),
                  block.instance("second", ["q_0"], "vss", "vss", ["q_1"]),
                  f"cq_1 q_1 0 {BENCH_LOAD:.4e}"]
        links = {1: ("q_0", "second", 0)}
    else:
        if not receivers or not set(receivers) <= set(range(1, block.bits)):
            raise StudyError(f"{block.name} has no receiving bits {receivers}")
        outputs = [f"q_{k}" for k in range(block.bits)]
        data = [outputs[k - 1] if k in receivers else "a" for k in range(block.bits)]
        lines.append(block.instance("chain", data, "vss", "vss", outputs))
        lines += [f"c{output} {output} 0 {BENCH_LOAD:.4e}" for output in outputs if output not in data]
        links = {k: (outputs[k - 1], "chain", k) for k in receivers}

    # X1 discharges at the second CLK rise, and the third closes the window
    second = LEAD + CYCLE
    measures, keys = [], []
    for link, (q, register, bit) in links.items():
        x1b, clkb = block.node(register, "X1B", bit), block.node(register, "CLKB", bit)
        measures += [f"meas tran t_x1b_{link} when v({x1b})={half} rise=1 from={second - 0.1e-9:.6e}",
                     f"meas tran t_qfall_{link} when v({q})={half} fall=1 from={second:.6e}",
                     f"meas tran t_clkb_{link} when v({clkb})={half} fall=3",
                     f"meas tran t_qrise_{link} when v({q})={half} rise=1 from={second + CYCLE:.6e}"]
        keys += [f"t_x1b_{link}", f"t_qfall_{link}", f"t_clkb_{link}", f"t_qrise_{link}"]
    tran = f"tran {PRINT_STEP:.4e} {CHAIN_STOP:.6e} 0 {LARGEST_STEP:.4e}"
    return "\n".join(lines + closing(tran, measures, keys)) + "\n", keys


def chain_figures(row, links):
    """Hold margin (ps) of each link, the smaller of the X1B and the CLKB race."""
    return {link: min(row[f"t_qfall_{link}"] - row[f"t_x1b_{link}"],
                      row[f"t_qrise_{link}"] - row[f"t_clkb_{link}"]) * 1e12 for link in links}


def delay_deck(block, c):
    """Every bit storing 0, 1, 0, 1, CLK to each Q for both edges, timed as the sizing study's."""
    half = c.vdd / 2
    ramp = C.full_ramp(S.DELAY_SLEW) * 1e-9
    outputs = [f"q_{k}" for k in range(block.bits)]
    lines = opening(f"{block.name} CLK to Q", c, block)
    lines.append(f"vclk clk 0 pulse(0 {c.vdd} {LEAD:.4e} {ramp:.4e} {ramp:.4e} "
                 f"{S.PERIOD / 2 - ramp:.4e} {S.PERIOD:.4e} 4)")
    points = [(0, 0)]
    for k, after in ((1, 1), (2, 0), (3, 1)):
        t = LEAD + (k - 0.5) * S.PERIOD
        points += [(t, 1 - after), (t + ramp, after)]
    lines.append(f"vd d 0 pwl({' '.join(f'{t:.6e} {c.vdd * v}' for t, v in points)})")
    lines.append(block.instance("dut", ["d"] * block.bits, "d", "vss", outputs))
    lines += [f"c{output} {output} 0 {S.LOAD:.4e}" for output in outputs]
    measures = [f"meas tran t_one when v(clk)={half} rise=2", f"meas tran t_zero when v(clk)={half} rise=3"]
    keys = ["t_one", "t_zero"]
    for k, output in enumerate(outputs):
        begin = LEAD + S.PERIOD / 2
        measures += [f"meas tran t_rise_{k} when v({output})={half} rise=1 from={begin:.6e}",
                     f"meas tran t_fall_{k} when v({output})={half} fall=1 from={begin:.6e}"]
        keys += [f"t_rise_{k}", f"t_fall_{k}"]
    tran = f"tran {S.STEP:.4e} {4 * S.PERIOD:.6e}"
    return "\n".join(lines + closing(tran, measures, keys)) + "\n", keys


def delay_figures(row, bits):
    return [S.delay_figures({"t_one": row["t_one"], "t_zero": row["t_zero"],
                             "t_rise": row[f"t_rise_{k}"], "t_fall": row[f"t_fall_{k}"]}, False)
            for k in range(bits)]


def energy_deck(block, c, stored):
    """CLK only at 100 MHz with every bit's data held, timed as the sizing study's."""
    outputs = [f"q_{k}" for k in range(block.bits)]
    lines = opening(f"{block.name} clock-only energy, data {stored}", c, block)
    lines += [f"vclk clk 0 pulse(0 {c.vdd} {LEAD:.4e} {S.CLOCK_EDGE:.4e} {S.CLOCK_EDGE:.4e} "
              f"{S.PERIOD / 2 - S.CLOCK_EDGE:.4e} {S.PERIOD:.4e} {S.CYCLES})",
              f"vd d 0 {c.vdd if stored else 0}",
              block.instance("dut", ["d"] * block.bits, "d", "vss", outputs)]
    lines += [f"c{output} {output} 0 {S.LOAD:.4e}" for output in outputs]
    begin = LEAD + (S.CYCLES - 2) * S.PERIOD - 0.5e-9
    end = begin + 2 * S.PERIOD
    rise = begin + 0.5e-9 - 0.2e-9
    measures = [f"meas tran q_vdd integ i(vvdd) from={begin:.6e} to={end:.6e}",
                f"meas tran q_rise integ i(vclk) from={rise:.6e} to={rise + S.PERIOD / 2:.6e}",
                f"meas tran q_fall integ i(vclk) from={rise + S.PERIOD / 2:.6e} to={rise + S.PERIOD:.6e}"]
    keys = ["q_vdd", "q_rise", "q_fall"]
    tran = f"tran {S.STEP:.4e} {flop.whole_steps(end + 0.1e-9, S.STEP):.6e}"
    return "\n".join(lines + closing(tran, measures, keys)) + "\n", keys


def energy_figures(row, vdd, bits):
    """Energy per bit per cycle (fJ) and CLK load per bit (fF)."""
    if not isinstance(bits, int) or bits < 1:
        raise StudyError(f"no energy per bit for {bits!r} bits")
    rise, fall = -row["q_rise"] / vdd * 1e15, row["q_fall"] / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise StudyError(f"CLK charge of the wrong sign: rise {rise:.3f} fF, fall {fall:.3f} fF")
    energy = -row["q_vdd"] * vdd / 2 * 1e15
    if energy <= 0:
        raise StudyError(f"VDD gave no energy ({energy:.3f} fJ)")
    return {"energy_fj": energy / bits, "clk_load_ff": (rise + fall) / 2 / bits}


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

PULSE_PORTS = ["D0", "D1", "S", "CLK", "RN", "Q", "VDD", "VSS"]
PULSES      = {"clock_high": "pulse_high_ps", "clock_low": "pulse_low_ps"}


def pulse_netlist(block, bit):
    """The register behind the ports of ELFF_MUX2, D0 into every bit, Q from one bit."""
    name = f"{block.name}_Q{bit}"
    outputs = [f"q_{k}" if k != bit else "Q" for k in range(block.bits)]
    line = block.instance("reg", ["D0"] * block.bits, "D1", "S", outputs)
    loads = [f"c{output} {output} VSS {C.LOADS[C.CAP_LOAD_INDEX] * 1e-12:.6e}"
             for output in outputs if output != "Q"]
    return name, [*block.lines, f".subckt {name} {' '.join(PULSE_PORTS)}", line, *loads, ".ends"]


def pulse_run(block, bit, kind, stored, c, folder):
    """The characterisation's search for one bit, then a second search inside its bracket.

    Gives the passing end of both searches (ps).
    """
    name, lines = pulse_netlist(block, bit)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    netlist.write_text("\n".join(lines) + "\n")
    ff = flop.Flop.of(elff.elff_mux2(SIZES))
    trial = replace(flop.pulse_trial(kind, ff, stored, C.CLOCK_MAX), step=S.STEP)
    found = []
    for search in ("coarse", "fine"):
        deck, keys, _ = flop.trial_deck(name, PULSE_PORTS, netlist, c, ff.output, trial)
        row = S.result(folder / search, deck, keys)
        if row["broken"] or not row["passhigh"] or row["passlow"]:
            raise StudyError(f"{name} {kind} {stored}: the {search} search did not bracket ({row})")
        found.append(row["high"] * 1e12)
        trial = replace(trial, low=row["low"], high=row["high"])
    return found


def widest(widths):
    """The shortest pulse that serves every bit and stored level is the widest of theirs."""
    if not widths:
        raise StudyError("no pulse widths")
    return max(widths)


def resolution(searches=2):
    """Step (ps) of the separations that the searches can return."""
    low, high = flop.search_range("clock_high", C.full_ramp(C.CLOCK_MAX) * 1e-9)
    return (high - low) / 2 ** (searches * flop.STEPS) * 1e12


# ------------------------------------------------------------------------------
# Driver sizing
# ------------------------------------------------------------------------------

def nearest_factors(found, target):
    """The (C2, C3) factors whose farthest-bit delays lie nearest the cell's.

    Nearest is the least sum of the two deviations in ps, and a tie goes to
    the smaller factors.
    """
    if not found:
        raise StudyError("no driver sizing was run")

    def cost(item):
        (first, second), figures = item
        deviation = (abs(figures["clkb_fall_ps"] - target["clkb_fall_ps"])
                     + abs(figures["clkd_rise_ps"] - target["clkd_rise_ps"]))
        return deviation, first + second, first

    return min(found.items(), key=cost)[0]


def factors_of(pair):
    return dict(zip(DRIVERS, pair))


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def agrees(found, reference, share):
    """found within share of reference."""
    if not all(math.isfinite(x) for x in (found, reference, share)) or reference == 0:
        raise StudyError(f"no agreement of {found} with {reference}")
    return abs(found - reference) <= share * abs(reference)


def wire_check(bits, factors, row, with_wire, without_wire, vdd):
    """The wire's share of the energy and of the CLK load against C V^2 and C."""
    length = row.length(bits)
    capacitance = row.metal.capacitance * length * 1e15
    energy = (with_wire["energy_fj"] - without_wire["energy_fj"]) * bits
    load = (with_wire["clk_load_ff"] - without_wire["clk_load_ff"]) * bits
    check = {"bits": bits, "factors": list(factors), "length_um": length, "capacitance_ff": capacitance,
             "energy_run_fj": energy, "energy_hand_fj": 2 * capacitance * vdd ** 2,
             "load_run_ff": load, "load_hand_ff": capacitance}
    check["agrees"] = (agrees(energy, check["energy_hand_fj"], HAND_AGREE)
                       and agrees(load, check["load_hand_ff"], HAND_AGREE))
    return check


def stored_one(figures, kind):
    return widest([found[-1] for key, found in figures[f"{kind}_searches"].items() if key.endswith("stored1")])


def pulse_check(single, register):
    """Growth of the stored-1 CLK-low pulse against the growth of the farthest bit's CLKB restore at slow.

    The stored-1 CLK-high pulse does not wait on the restore and stays as a
    witness against a swapped edge.
    """
    check = {"bits": register["bits"],
             "low_growth_ps": stored_one(register, "clock_low") - stored_one(single, "clock_low"),
             "restore_growth_ps": (farthest(register, SLOW, "window", "clkb_rise_ps")
                                   - farthest(single, SLOW, "window", "clkb_rise_ps")),
             "high_growth_ps": stored_one(register, "clock_high") - stored_one(single, "clock_high")}
    check["agrees"] = agrees(check["low_growth_ps"], check["restore_growth_ps"], PULSE_AGREE)
    return check


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, made):
    deck, keys = made
    return S.result(folder.resolve(), deck, keys)


def window_run(block, c, folder):
    return window_figures(run(folder, window_deck(block, c)), block.bits)


def chain_run(block, c, folder):
    margins = {}
    for group in chain_groups(block.bits):
        row = run(folder / f"into{'_'.join(map(str, group))}", chain_deck(block, c, group))
        margins.update(chain_figures(row, group))
    return [margins[link] for link in sorted(margins)]


def delay_run(block, c, folder):
    return delay_figures(run(folder, delay_deck(block, c)), block.bits)


def energy_run(block, c, stored, folder):
    return energy_figures(run(folder, energy_deck(block, c, stored)), c.vdd, block.bits)


def ends(bits):
    """The nearest and the farthest bit."""
    return sorted({0, bits - 1})


def submit(executor, block, folder):
    """Futures of every figure of one register."""
    typ, slow = C.corner(TYPICAL), C.corner(SLOW)
    futures = {}
    for c in (typ, slow):
        futures[f"window_{c.name}"] = executor.submit(window_run, block, c, folder / f"window_{c.name}")
        futures[f"chain_{c.name}"] = executor.submit(chain_run, block, c, folder / f"chain_{c.name}")
        futures[f"delay_{c.name}"] = executor.submit(delay_run, block, c, folder / f"delay_{c.name}")
    for stored in (0, 1):
        futures[f"energy{stored}"] = executor.submit(energy_run, block, typ, stored, folder / f"energy{stored}")
        for kind in PULSES:
            for bit in ends(block.bits):
                futures[f"{kind}_{bit}_{stored}"] = executor.submit(
                    pulse_run, block, bit, kind, stored, slow, folder / f"{kind}_bit{bit}_stored{stored}")
    return futures


def collect(futures, bits, factors):
    done = {key: future.result() for key, future in futures.items()}
    figures = {"bits": bits, "factors": list(factors), "gate_area_um2": gate_area(bits, factors_of(factors)),
               "data0": done["energy0"], "data1": done["energy1"]}
    for c in (TYPICAL, SLOW):
        figures[c] = {"window": done[f"window_{c}"], "chain_ps": done[f"chain_{c}"], "delay": done[f"delay_{c}"]}
    for kind, key in PULSES.items():
        searches = {f"bit{bit}_stored{stored}": done[f"{kind}_{bit}_{stored}"]
                    for bit in ends(bits) for stored in (0, 1)}
        figures[key] = widest([found[-1] for found in searches.values()])
        figures[f"{kind}_searches"] = searches
    return figures


def control(executor, folder):
    """The sizing study's own decks on the plain ELFF_MUX2 schematic."""
    cell = S.topology("ELFF_MUX2", SIZES)
    typ, slow = C.corner(TYPICAL), C.corner(SLOW)
    futures = {f"energy{stored}": executor.submit(
        lambda s=stored: S.energy_figures(S.result(
            (folder / f"energy{s}").resolve(), S.energy_deck(cell, typ, s),
            ["q_vvdd", "q_vvddg", "q_vvddx", "q_rise", "q_fall"]), typ.vdd)) for stored in (0, 1)}
    for c in (typ, slow):
        futures[f"delay_{c.name}"] = executor.submit(lambda c=c: S.delay_figures(S.result(
            (folder / f"delay_{c.name}").resolve(), S.delay_deck(cell, c), ["t_one", "t_zero", "t_rise", "t_fall"]),
            False))
        futures[f"bench_{c.name}"] = executor.submit(lambda c=c: S.bench_figures(
            S.ngspice((folder / f"elff_mux2_{c.name}").resolve(), S.bench_deck("elff_mux2", cell, c)),
            ["window_margin", "chain_hold_margin_ps"]))
    futures["pulse"] = executor.submit(S.pulse_width, cell, slow, (folder / "pulse").resolve())
    return futures


def control_rows(single, futures):
    """(figure, N = 1, sizing study's deck) for the figures that both give."""
    done = {key: future.result() for key, future in futures.items()}
    rows = [("clock-only energy per cycle, data 0 (fJ)", single["data0"]["energy_fj"], done["energy0"]["total_fj"]),
            ("clock-only energy per cycle, data 1 (fJ)", single["data1"]["energy_fj"], done["energy1"]["total_fj"]),
            ("CLK pin capacitance (fF)", single["data0"]["clk_load_ff"], done["energy0"]["clk_capacitance_ff"])]
    for c in (TYPICAL, SLOW):
        short = "typ" if c == TYPICAL else "slow"
        rows += [(f"CLK to Q, rise, {short} (ps)", single[c]["delay"][0]["clk_out_rise_ps"],
                  done[f"delay_{c}"]["clk_out_rise_ps"]),
                 (f"CLK to Q, fall, {short} (ps)", single[c]["delay"][0]["clk_out_fall_ps"],
                  done[f"delay_{c}"]["clk_out_fall_ps"]),
                 (f"window ratio, {short}", single[c]["window"][0]["window_ratio"],
                  done[f"bench_{c}"]["window_margin"]),
                 (f"chain hold margin, {short} (ps)", single[c]["chain_ps"][0],
                  done[f"bench_{c}"]["chain_hold_margin_ps"])]
    coarse = widest([found[0] for found in single["clock_high_searches"].values()])
    rows.append(("shortest CLK-high pulse, slow, first search (ps)", coarse, done["pulse"]))
    return [{"figure": label, "shared": found, "sizing": reference,
             "agrees": agrees(found, reference, CONTROL_AGREE)} for label, found, reference in rows]


def study(bit_counts, row, folder, workers=WORKERS):
    """The cell, the driver search of each register, every figure and the checks."""
    typ = C.corner(TYPICAL)
    grid = [(a, b) for a in FACTORS for b in FACTORS]
    results = {"row": {"resistance_ohm_per_um": row.metal.resistance,
                       "capacitance_ff_per_um": row.metal.capacitance * 1e15, "pitch_um": row.pitch},
               "factors_searched": list(FACTORS), "registers": {}, "search": {}}
    with ThreadPoolExecutor(max_workers=workers) as executor:
        target = executor.submit(window_run, register_block(1), typ, folder / "target").result()[-1]
        searches = {(bits, pair): executor.submit(window_run, register_block(bits, factors_of(pair), row), typ,
                                                  folder / "search" / f"x{bits}" / f"c2_{pair[0]}_c3_{pair[1]}")
                    for bits in bit_counts if bits > 1 for pair in grid}
        checked = control(executor, folder / "control")
        futures = {1: (submit(executor, register_block(1), folder / "x1"), (1.0, 1.0))}
        for bits in bit_counts:
            if bits == 1:
                continue
            found = {pair: searches[bits, pair].result()[-1] for pair in grid}
            chosen = nearest_factors(found, target)
            results["search"][bits] = {"chosen": list(chosen), "edge": max(chosen) == FACTORS[-1],
                                       "unscaled": found[1.0, 1.0], "sized": found[chosen],
                                       "least_clkb_fall_ps": min(f["clkb_fall_ps"] for f in found.values()),
                                       "least_clkd_rise_ps": min(f["clkd_rise_ps"] for f in found.values())}
            block = register_block(bits, factors_of(chosen), row)
            futures[bits] = (submit(executor, block, folder / f"x{bits}"), chosen)

        # the wire's energy, the largest register run again without its wire
        largest = max(bit_counts)
        bare = None
        if largest > 1:
            pair = futures[largest][1]
            bare = executor.submit(energy_run, register_block(largest, factors_of(pair)), typ, 0,
                                   folder / "bare" / f"x{largest}")
        results["target"] = target
        for bits, (pending, chosen) in futures.items():
            results["registers"][bits] = collect(pending, bits, chosen)
        results["control"] = control_rows(results["registers"][1], checked)
        results["pulse_check"] = [pulse_check(results["registers"][1], results["registers"][bits])
                                  for bits in bit_counts if bits > 1]
        if bare is not None:
            results["wire_check"] = wire_check(largest, futures[largest][1], row,
                                               results["registers"][largest]["data0"], bare.result(), typ.vdd)
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def value(figure, places=None):
    if places is None:
        places = 3 if abs(figure) < 10 else 1
    return f"{figure:.{places}f}"


def farthest(figures, corner, group, key):
    return figures[corner][group][-1][key]


def nearest(figures, corner, group, key):
    return figures[corner][group][0][key]


REGISTER_ROWS = [
    ("width factor of the CLKB driver C2",            lambda f: value(f["factors"][0], 2)),
    ("width factor of the CLKD driver C3",            lambda f: value(f["factors"][1], 2)),
    ("gate area per bit (um2)",                       lambda f: value(f["gate_area_um2"])),
    ("energy per bit per cycle, data 0 (fJ)",         lambda f: value(f["data0"]["energy_fj"])),
    ("energy per bit per cycle, data 1 (fJ)",         lambda f: value(f["data1"]["energy_fj"])),
    ("CLK load per bit (fF)",                         lambda f: value(f["data0"]["clk_load_ff"])),
    ("window ratio, nearest bit, typ",                lambda f: value(nearest(f, TYPICAL, "window", "window_ratio"))),
    ("window ratio, farthest bit, typ",               lambda f: value(farthest(f, TYPICAL, "window", "window_ratio"))),
    ("window ratio, nearest bit, slow",               lambda f: value(nearest(f, SLOW, "window", "window_ratio"))),
    ("window ratio, farthest bit, slow",              lambda f: value(farthest(f, SLOW, "window", "window_ratio"))),
    ("CLK to CLKB fall, farthest bit, typ (ps)",      lambda f: value(farthest(f, TYPICAL, "window", "clkb_fall_ps"))),
    ("CLKB fall to CLKD rise, farthest bit, typ (ps)", lambda f: value(farthest(f, TYPICAL, "window", "clkd_rise_ps"))),
    ("CLK fall to CLKB rise, farthest bit, slow (ps)", lambda f: value(farthest(f, SLOW, "window", "clkb_rise_ps"))),
    ("chain hold margin, least link, typ (ps)",       lambda f: value(min(f[TYPICAL]["chain_ps"]))),
    ("chain hold margin, least link, slow (ps)",      lambda f: value(min(f[SLOW]["chain_ps"]))),
    ("CLK to Q, rise, typ (ps)",                      lambda f: value(max(d["clk_out_rise_ps"] for d in f[TYPICAL]["delay"]))),
    ("CLK to Q, fall, typ (ps)",                      lambda f: value(max(d["clk_out_fall_ps"] for d in f[TYPICAL]["delay"]))),
    ("CLK to Q, rise, slow (ps)",                     lambda f: value(max(d["clk_out_rise_ps"] for d in f[SLOW]["delay"]))),
    ("CLK to Q, fall, slow (ps)",                     lambda f: value(max(d["clk_out_fall_ps"] for d in f[SLOW]["delay"]))),
    ("shortest CLK-high pulse, slow (ps)",            lambda f: value(f["pulse_high_ps"])),
    ("shortest CLK-low pulse, slow (ps)",             lambda f: value(f["pulse_low_ps"])),
]


def table(header, rows):
    lines = [f"| {' | '.join(header)} |", "|---" * len(header) + "|"]
    return "\n".join(lines + [f"| {' | '.join(row)} |" for row in rows])


def report(results, command):
    registers = {int(bits): figures for bits, figures in results["registers"].items()}
    counts = sorted(registers)
    first = registers[counts[0]]
    rows = [[label] + [read(registers[bits]) for bits in counts] for label, read in REGISTER_ROWS]
    rows.insert(3, ["gate area saved per bit (um2)"]
                + [value(first["gate_area_um2"] - registers[bits]["gate_area_um2"]) for bits in counts])
    header = ["Figure"] + [f"N = {bits}" for bits in counts]
    row = results["row"]
    wire = [["row wire per net (um)"] + [value((bits - 1) * row["pitch_um"], 2) for bits in counts],
            ["row wire capacitance per net (fF)"]
            + [value((bits - 1) * row["pitch_um"] * row["capacitance_ff_per_um"]) for bits in counts]]
    search = results["search"]
    target = results["target"]
    sizing = [["CLK to CLKB fall, farthest bit, typ (ps)", value(target["clkb_fall_ps"])],
              ["CLKB fall to CLKD rise, farthest bit, typ (ps)", value(target["clkd_rise_ps"])]]
    sized_header = ["Figure", "N = 1"]
    for bits in sorted(int(b) for b in search):
        entry = search[bits] if bits in search else search[str(bits)]
        sized_header += [f"N = {bits}, unscaled", f"N = {bits}, sized {entry['chosen'][0]} / {entry['chosen'][1]}"]
        for line, key in zip(sizing, ("clkb_fall_ps", "clkd_rise_ps")):
            line += [value(entry["unscaled"][key]), value(entry["sized"][key])]
    control = [[c["figure"], value(c["shared"]), value(c["sizing"]), "yes" if c["agrees"] else "no"]
               for c in results["control"]]
    parts = [f"Made by `{command}`.", "", table(header, wire + rows), "", table(sized_header, sizing), "",
             table(["Figure", "N = 1", "sizing study's deck", "agrees"], control)]
    check = results.get("wire_check")
    if check:
        parts += ["", table(["Figure", "run", "hand"],
                            [["row wire energy per cycle, CLKB and CLKD (fJ)", value(check["energy_run_fj"]),
                              value(check["energy_hand_fj"])],
                             ["row wire on CLK (fF)", value(check["load_run_ff"]), value(check["load_hand_ff"])]])]
    pulses = [[f"N = {c['bits']}", value(c["low_growth_ps"]), value(c["restore_growth_ps"]),
               value(c["high_growth_ps"]), "yes" if c["agrees"] else "no"] for c in results["pulse_check"]]
    if pulses:
        parts += ["", table(["Register", "stored-1 CLK-low pulse growth (ps)", "CLKB restore growth, slow (ps)",
                             "stored-1 CLK-high pulse growth (ps)", "agrees"], pulses)]
    return "\n".join(parts) + "\n"


def bit_count(text):
    try:
        bits = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no whole number") from None
    if bits < 1:
        raise argparse.ArgumentTypeError(f"a register has one or more bits, not {bits}")
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="ELFF_MUX2 register with a shared window generator")
    parser.add_argument("--out", default="build/shared", type=Path)
    parser.add_argument("--bits", nargs="+", type=bit_count, default=list(BITS))
    args = parser.parse_args(argv)
    if 1 not in args.bits:
        parser.error("the cell itself is the control, so --bits must hold 1")
    results = study(sorted(set(args.bits)), kit_row(), args.out.resolve())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "shared.json").write_text(json.dumps(results, indent=1))
    words = sys.argv[1:] if argv is None else argv
    text = report(results, " ".join(["python -m muster.study.shared", *map(str, words)]))
    (args.out / "shared.md").write_text(text)
    print(text, end="")
    failed = [c["figure"] for c in results["control"] if not c["agrees"]]
    if results.get("wire_check") and not results["wire_check"]["agrees"]:
        failed.append("row wire against C V^2")
    failed += [f"CLK-low pulse of N = {c['bits']}" for c in results["pulse_check"] if not c["agrees"]]
    if failed:
        print(f"checks missed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
