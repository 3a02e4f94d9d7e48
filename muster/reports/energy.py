# ==============================================================================
# energy.py  Random-sequence energy, ngspice against OpenSTA
# ==============================================================================

import argparse
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from muster.char import corners as C
from muster.char import flop, pool
from muster.char.pool import CharError, Job

ROOT = Path(__file__).parents[2]

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

SEED     = 20261223
CYCLES   = 64          # measured cycles, after one that sets the register
PERIOD   = 10e-9       # s, 100 MHz
SLEW     = 0.1         # ns, every input edge
LOAD     = 0.01        # pF on the output
AGREE    = 0.20        # largest share by which OpenSTA may miss ngspice
SETTLED  = 4e-9        # s after a CLK rise at which the output is read
STEP     = 50e-12      # s, largest time step


class EnergyError(ValueError):
    """A comparison that cannot be made."""


@dataclass(frozen=True)
class Design:
    """One side of a comparison: a cell, or the kit pair that it replaces."""
    name:      str
    data:      tuple        # data ports of the top level
    reset:     str          # reset port, or None
    output:    str          # output port, loaded with LOAD
    instances: tuple        # (cell, ((cell port, net), ...)) in order
    store:     object       # data levels -> output level after a CLK rise
    liberty:   str          # "own" or "kit"

    @property
    def cells(self):
        return sorted({cell for cell, _ in self.instances})


def nand_value(levels):
    return 1 - (levels["A"] & levels["B"])


def mux_value(levels):
    return levels["D1"] if levels["S"] else levels["D0"]


DESIGNS = (
    Design("ELFF_NAND2", ("A", "B"), "RN", "QN",
           (("ELFF_NAND2", (("A", "A"), ("B", "B"), ("CLK", "CLK"), ("RN", "RN"), ("QN", "QN"))),),
           nand_value, "own"),
    Design("DDFF_ELM_NAND2", ("A", "B"), None, "QN",
           (("DDFF_ELM_NAND2", (("A", "A"), ("B", "B"), ("CLK", "CLK"), ("QN", "QN"))),),
           nand_value, "own"),
    Design("ELFF_MUX2", ("D0", "D1", "S"), "RN", "Q",
           (("ELFF_MUX2", (("D0", "D0"), ("D1", "D1"), ("S", "S"), ("CLK", "CLK"), ("RN", "RN"), ("Q", "Q"))),),
           mux_value, "own"),
    Design("nand2_1 + dfrbp_1", ("A", "B"), "RN", "QN",
           (("sg13g2_nand2_1", (("Y", "Y"), ("A", "A"), ("B", "B"))),
            ("sg13g2_dfrbp_1", (("Q", "QN"), ("Q_N", "QB"), ("CLK", "CLK"), ("D", "Y"), ("RESET_B", "RN")))),
           nand_value, "kit"),
    Design("mux2_1 + dfrbp_1", ("D0", "D1", "S"), "RN", "Q",
           (("sg13g2_mux2_1", (("X", "X"), ("A0", "D0"), ("A1", "D1"), ("S", "S"))),
            ("sg13g2_dfrbp_1", (("Q", "Q"), ("Q_N", "QB"), ("CLK", "CLK"), ("D", "X"), ("RESET_B", "RN")))),
           mux_value, "kit"),
)

KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1")


def design(name):
    for entry in DESIGNS:
        if entry.name == name:
            return entry
    raise EnergyError(f"no design {name}")


def sequence(data, seed=SEED):
    """Data levels of every cycle, the first one setting the register; each pin toggles half the time."""
    rng = random.Random(seed)
    return [{pin: rng.randrange(2) for pin in data} for _ in range(CYCLES + 1)]


def times(k):
    """Data change, CLK rise and CLK fall of cycle k (s)."""
    return k * PERIOD + PERIOD / 4, k * PERIOD + PERIOD / 2, (k + 1) * PERIOD


def expected(entry, levels):
    """Output level after each CLK rise."""
    return [entry.store(state) for state in levels]


# ------------------------------------------------------------------------------
# ngspice on the extracted netlists
# ------------------------------------------------------------------------------

def deck(entry, c, levels, extracted):
    vdd = c.vdd
    ramp = C.full_ramp(SLEW) * 1e-9
    lines = [f"* {entry.name} random sequence, {c.name}", *C.model_lines(c)]
    for cell in entry.cells:
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise EnergyError(f"{entry.name}: extracted netlist {netlist} is missing")
        lines.append(f".include {netlist.resolve()}")
    lines += [f".temp {c.temp}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]

    # sources: data in the CLK-low phase, CLK at 50% duty, RN held high
    for pin in entry.data:
        changes = [(times(k)[0], ramp, state[pin]) for k, state in enumerate(levels) if k]
        lines.append(flop.pwl(pin, flop.waveform(levels[0][pin], changes), vdd))
    edges = []
    for k in range(len(levels)):
        _, rise, fall = times(k)
        edges += [(rise, ramp, 1), (fall, ramp, 0)]
    lines.append(flop.pwl("CLK", flop.waveform(0, edges), vdd))
    if entry.reset:
        lines.append(f"v{entry.reset.lower()} {entry.reset.lower()} 0 {vdd}")

    for number, (cell, pins) in enumerate(entry.instances):
        ports = re.search(rf"^\.subckt {cell} (.*)$", (Path(extracted) / f"{cell}.spice").read_text(), re.M)
        if ports is None:
            raise EnergyError(f"{entry.name}: no .subckt {cell} in its netlist")
        nets = dict(pins, VDD="vdd", VSS="vss")
        order = ports.group(1).split()
        missing = [port for port in order if port not in nets]
        if missing:
            raise EnergyError(f"{entry.name}: {cell} port {', '.join(missing)} is not connected")
        lines.append(f"x{number} {' '.join(nets[port].lower() for port in order)} {cell}")
    out = entry.output.lower()
    lines.append(f"cload {out} 0 {LOAD * 1e-12:.6e}")

    # supply charge over the measured cycles, and the output after each CLK rise
    start, stop = PERIOD, (len(levels)) * PERIOD
    # ngspice's truncation control sets the step inside the edges. A 50 ps
    # limit moved the energy by under 1% against an 8.3 ps one in a trial.
    lines += [".control", f"tran {STEP:.4e} {stop:.6e}",
              f"meas tran charge integ i(vvdd) from={start:.6e} to={stop:.6e}"]
    names = ["charge"]
    for k in range(len(levels)):
        lines.append(f"meas tran out{k} find v({out}) at={times(k)[1] + SETTLED:.6e}")
        names.append(f"out{k}")
    lines += ["echo RESULT " + " ".join(f"{name}=$&{name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(entries, corners, extracted, folder, count=None):
    """ngspice energy (pJ) over the measured cycles of each design at each corner."""
    jobs, plans = [], []
    for corner in corners:
        c = C.corner(corner)
        for entry in entries:
            levels = sequence(entry.data)
            text, names = deck(entry, c, levels, extracted)
            safe = re.sub(r"[^A-Za-z0-9]+", "_", entry.name)
            jobs.append(Job(f"energy/{corner}/{safe}", Path(folder) / corner / safe, text, names, 1))
            plans.append((entry, c, levels))
    found = {}
    for (entry, c, levels), rows in zip(plans, pool.run(jobs, count)):
        row = rows[0]
        for k, level in enumerate(expected(entry, levels)):
            if (row[f"out{k}"] > c.vdd / 2) != bool(level):
                raise EnergyError(f"{entry.name} at {c.name}: {entry.output} is {row[f'out{k}']:.3f} V after "
                                  f"CLK rise {k}, where {level} was stored")
        found[(entry.name, c.name)] = -c.vdd * row["charge"] * 1e12
    return found


# ------------------------------------------------------------------------------
# OpenSTA on the Liberty with the sequence's activity
# ------------------------------------------------------------------------------

def vcd(entry, levels):
    """Value changes of every top-level net over the measured cycles, in ps from their start."""
    nets = {pin: [] for pin in entry.data}
    nets["CLK"] = []
    values = expected(entry, levels)
    inner = [net for _, pins in entry.instances for port, net in pins
             if net not in entry.data and net not in ("CLK", entry.reset, entry.output)]
    for k in range(1, len(levels)):
        change, rise, fall = times(k)
        for pin in entry.data:
            nets[pin].append((change, levels[k][pin]))
        nets["CLK"] += [(rise, 1), (fall, 0)]
    nets[entry.output] = [(times(k)[1] + SETTLED / 4, values[k]) for k in range(1, len(levels))]
    starts = {pin: levels[0][pin] for pin in entry.data}
    starts.update(CLK=0, **{entry.output: values[0]})
    for net in inner:
        # the pair's gate output, D of its flip-flop, follows the data at once; the unloaded Q_N mirrors Q
        if net == "QB":
            nets[net] = [(time, 1 - value) for time, value in nets[entry.output]]
            starts[net] = 1 - values[0]
        else:
            nets[net] = [(times(k)[0] + 1e-10, values[k]) for k in range(1, len(levels))]
            starts[net] = values[0]
    if entry.reset:
        nets[entry.reset], starts[entry.reset] = [], 1

    # only changes of value are written
    for net, changes in nets.items():
        kept, level = [], starts[net]
        for time, value in changes:
            if value != level:
                kept.append((time, value))
                level = value
        nets[net] = kept

    codes = {net: chr(33 + number) for number, net in enumerate(nets)}
    lines = ["$timescale 1ps $end", "$scope module top $end"]
    lines += [f"$var wire 1 {codes[net]} {net} $end" for net in nets]
    lines += ["$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{starts[net]}{codes[net]}" for net in nets]
    lines.append("$end")
    events = sorted((time, net, value) for net, changes in nets.items() for time, value in changes)
    last = None
    for time, net, value in events:
        stamp = round((time - PERIOD) * 1e12)
        if stamp != last:
            lines.append(f"#{stamp}")
            last = stamp
        lines.append(f"{value}{codes[net]}")
    lines.append(f"#{round((len(levels) - 1) * PERIOD * 1e12)}")
    return "\n".join(lines) + "\n"


def verilog(entry):
    ports = [*entry.data, "CLK", *([entry.reset] if entry.reset else []), entry.output]
    wires = sorted({net for _, pins in entry.instances for _, net in pins} - set(ports))
    lines = [f"module top ({', '.join(ports)});",
             *[f"  input {pin};" for pin in ports[:-1]], f"  output {entry.output};"]
    lines += [f"  wire {net};" for net in wires]
    for number, (cell, pins) in enumerate(entry.instances):
        lines.append(f"  {cell} u{number} ({', '.join(f'.{port}({net})' for port, net in pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def kit_liberty(corner):
    path = C.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise EnergyError(f"kit Liberty {path} is missing")
    return path


def without_default_groups(text):
    """The Liberty with every internal_power group that has neither when nor related_pin left out.

    The kit's flip-flops carry such a group on CLK, D and RESET_B beside
    state groups that cover every state. OpenSTA adds it to the state group
    that holds, so the CLK energy counts about twice, where the kit's state
    groups alone agree with ngspice.
    """
    lines, kept, k = text.splitlines(), [], 0
    while k < len(lines):
        if lines[k].strip() != "internal_power () {":
            kept.append(lines[k])
            k += 1
            continue
        block, depth = [], 0
        while k < len(lines):
            block.append(lines[k])
            depth += lines[k].count("{") - lines[k].count("}")
            k += 1
            if depth == 0:
                break
        if depth:
            raise EnergyError("an internal_power group of the Liberty is not closed")
        if any(line.strip().startswith(("when", "related_pin")) for line in block):
            kept += block
    return "\n".join(kept) + "\n"


def control_liberty(corner, folder):
    """The kit Liberty as the control reads it, without its default groups."""
    path = Path(folder) / f"sg13g2_stdcell_{corner}_state_groups.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(without_default_groups(kit_liberty(corner).read_text()))
    return path


TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")


def opensta(entry, corner, liberty, folder):
    """OpenSTA's energy (pJ) over the measured cycles: total power times their span."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = sequence(entry.data)
    (folder / "top.v").write_text(verilog(entry))
    (folder / "sequence.vcd").write_text(vcd(entry, levels))
    script = [f"read_liberty {Path(liberty).resolve()}",
              "read_verilog top.v",
              "link_design top",
              f"create_clock -name CLK -period {PERIOD * 1e9:g} [get_ports CLK]",
              f"set_load {LOAD} [get_ports {entry.output}]",
              "read_vcd -scope top sequence.vcd",
              "report_power -digits 6"]
    (folder / "power.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=folder,
                            capture_output=True, text=True, env=C.kit_environment())
    text = result.stdout + result.stderr
    (folder / "power.log").write_text(text)
    if result.returncode != 0 or "Error" in text:
        raise EnergyError(f"{entry.name} at {corner}: OpenSTA failed, see {folder / 'power.log'}")
    for line in text.splitlines():
        match = TOTAL.match(line.strip())
        if match:
            try:
                total = float(match.group(4))
            except ValueError:
                break
            return total * CYCLES * PERIOD * 1e12
    raise EnergyError(f"{entry.name} at {corner}: OpenSTA printed no Total line")


def agrees(sta, spice):
    if spice <= 0:
        raise EnergyError(f"ngspice energy {spice} pJ is not positive")
    return abs(sta - spice) <= AGREE * spice


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="random-sequence energy, ngspice against OpenSTA")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--liberty", default="build/lib")
    parser.add_argument("--out", default="build/energy")
    args = parser.parse_args(argv)
    corners = list(C.CORNERS)
    out = Path(args.out)
    try:
        spice = simulate(DESIGNS, corners, args.extracted, out / "ngspice")
        failed = 0
        for corner in corners:
            for entry in DESIGNS:
                name = re.sub(r"[^A-Za-z0-9]+", "_", entry.name)
                liberty = control_liberty(corner, out / "lib") if entry.liberty == "kit" else \
                    Path(args.liberty) / f"muster_{corner}.lib"
                sta = opensta(entry, corner, liberty, out / "sta" / corner / name)
                measured = spice[(entry.name, corner)]
                ok = agrees(sta, measured)
                failed += not ok
                line = (f"{'PASS' if ok else 'FAIL'}  {entry.name:20s} {corner:17s} ngspice {measured * 1000:8.1f} fJ  "
                        f"OpenSTA {sta * 1000:8.1f} fJ  {100 * (sta / measured - 1):+6.1f}%")
                if entry.liberty == "kit":
                    installed = opensta(entry, corner, kit_liberty(corner), out / "sta" / corner / f"{name}_installed")
                    line += f"  (kit Liberty as installed {installed * 1000:.1f} fJ)"
                print(line)
    except (EnergyError, CharError, RuntimeError) as error:
        print(f"energy comparison failed: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
