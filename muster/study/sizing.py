# ==============================================================================
# sizing.py  Sizing study of the ELFF cells on the schematic
# ==============================================================================

import argparse
import json
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from muster.char import corners as C
from muster.char import flop, pool
from muster.char.pool import CharError, Job
from muster.circuits import elff
from muster.circuits.elff import Size
from muster.circuits.topology import NMOS, PMOS

ROOT    = Path(__file__).parents[2]
BENCHES = ROOT / "benches"
TYPICAL = "typ_1p20V_25C"
SLOW    = "slow_1p08V_125C"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

PERIOD     = 10e-9     # s, 100 MHz
CLOCK_EDGE = 50e-12    # s, 0 to 100% CLK edge of the energy runs
DELAY_SLEW = 0.1       # ns, 20% to 80% CLK and data edges of the delay run
LOAD       = 10e-15    # F on the output
CYCLES     = 4         # CLK rises of the energy run, the last two measured
SAMPLES    = 30        # mismatch samples of each sampled bench
STEP       = 5e-12     # s, largest time step of the own runs
HAND_AGREE = 0.20      # largest share by which the hand sum may miss the run

# Generator devices on VDDG, X1 and X1B pull-ups on VDDX, the rest on VDD
GENERATOR  = ("MNC", "MPC")
X1_NODES   = ("X1", "X1B")

# bench -> (cell, figures it prints)
BENCH_FIGURES = {
    "elff_nand2":        ("ELFF_NAND2", ["window_margin", "chain_hold_margin_ps", "qn_glitch_frac",
                                         "reset_qn_frac", "balance_level", "trip_level", "pulse_error_frac"]),
    "elff_mux2":         ("ELFF_MUX2",  ["window_margin", "chain_hold_margin_ps", "q_glitch_frac",
                                         "reset_q_frac", "balance_level", "trip_level", "pulse_error_frac"]),
    "elff_nand2_window": ("ELFF_NAND2", ["window_margin"]),
    "elff_mux2_window":  ("ELFF_MUX2",  ["window_margin"]),
    "elff_nand2_chain":  ("ELFF_NAND2", ["chain_hold_margin_ps"]),
    "elff_mux2_chain":   ("ELFF_MUX2",  ["chain_hold_margin_ps"]),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    """A study run that did not give every figure it owes."""


# ------------------------------------------------------------------------------
# Sizings
# ------------------------------------------------------------------------------

MINIMUM = Size(300)

# Sizings of the 0abc29c cells, before this study
BEFORE = {
    "ELFF_NAND2": {**elff.SIZES, **{f"{node}_{side}": size for node in ("clki", "clkn", "clkb", "clkd")
                                    for side, size in (("n", Size(300, 450)), ("p", Size(1000, 350)))}},
}
BEFORE["ELFF_MUX2"] = {**elff.MUX2_SIZES, **BEFORE["ELFF_NAND2"],
                       **{key: elff.MUX2_SIZES[key] for key in ("precharge", "x1_inverter_p", "write_n",
                                                                "driver_p")},
                       **{f"{node}_n": Size(300, 500) for node in ("clki", "clkn", "clkb", "clkd")}}


def stages(cell, **changes):
    """The cell's sizing before this study, with the named keys changed."""
    return {**BEFORE[cell], **changes}


def uniform(cell, n, p, **changes):
    """Every generator stage at (n, p), then the named keys changed."""
    keys = {f"{node}_{side}": size for node in ("clki", "clkn", "clkb", "clkd")
            for side, size in (("n", n), ("p", p))}
    return stages(cell, **{**keys, **changes})


def skewed(cell, nand_p, bar_n, end_p):
    """CLK and CLKD stages at the minimum, the window set by MPC1A and MNC2."""
    return uniform(cell, MINIMUM, MINIMUM, clkn_p=nand_p, clkb_n=bar_n, clkd_p=end_p)


# Each cell's sizings, in the order of the study's columns
SIZINGS = {
    "ELFF_NAND2": {
        "before":           BEFORE["ELFF_NAND2"],
        "narrow pMOS":      uniform("ELFF_NAND2", Size(300, 450), Size(300, 350)),
        "short CLK stage":  uniform("ELFF_NAND2", Size(300, 600), Size(300, 350), clki_n=MINIMUM, clki_p=MINIMUM),
        "skewed, long":     skewed("ELFF_NAND2", Size(300, 500), Size(300, 1000), MINIMUM),
        "drawn":            elff.SIZES,
    },
    "ELFF_MUX2": {
        "before":           BEFORE["ELFF_MUX2"],
        "narrow pMOS":      uniform("ELFF_MUX2", Size(300, 500), Size(300, 350)),
        "short CLK stage":  uniform("ELFF_MUX2", Size(300, 600), Size(300, 350), clki_n=MINIMUM, clki_p=MINIMUM),
        "skewed, long":     skewed("ELFF_MUX2", Size(300, 600), Size(300, 1000), MINIMUM),
        "drawn":            elff.MUX2_SIZES,
    },
}


def topology(cell, sizes):
    build = {"ELFF_NAND2": elff.elff_nand2, "ELFF_MUX2": elff.elff_mux2,
             "DDFF_ELM_NAND2": elff.ddff_elm_nand2}
    if cell not in build:
        raise StudyError(f"no cell {cell} in the study")
    return build[cell](sizes)


def gate_area(cell_topology):
    """Sum of W times L over the devices (um2)."""
    return sum(d.width * d.length for d in cell_topology.devices) * 1e-6


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def supply_of(device):
    """VDDG for the generator, VDDX for the pull-ups of X1 and X1B, else VDD."""
    if device.name.startswith(GENERATOR):
        return "VDDG"
    if device.is_p and device.drain in X1_NODES:
        return "VDDX"
    return "VDD"


def subcircuit(cell_topology, split=False):
    """The schematic as a subcircuit, with the two extra supplies where split."""
    ports = [port.name for port in cell_topology.ports]
    name = cell_topology.name
    if split:
        ports += ["VDDG", "VDDX"]
        name += "_SPLIT"
    lines = [f".subckt {name} {' '.join(ports)}"]
    for d in cell_topology.devices:
        source, bulk = d.source, d.bulk
        if split and d.is_p:
            bulk = supply_of(d)
            source = bulk if d.source == "VDD" else d.source
        lines.append(f"X{d.name} {d.drain} {d.gate} {source} {bulk} {d.model} w={d.width}n l={d.length}n")
    lines.append(".ends")
    return lines


GENERATOR_NETS = {"clki", "clkn", "clkb", "clkd", "c1"}


def extracted(path, split=False):
    """An extracted subcircuit, with the two extra supplies where split.

    The generator's pMOS are those on a generator net, and the X1 pull-ups
    those on X1 or X1B. Wiring capacitors to VDD stay on VDD.
    """
    lines = Path(path).read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise StudyError(f"{path}: {len(header)} subcircuits, one expected")
    if not split:
        return lines
    out = []
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            fields[1] += "_SPLIT"
            out.append(" ".join(fields + ["VDDG", "VDDX"]))
            continue
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] == PMOS:
            nets = {fields[1].lower(), fields[3].lower()}
            supply = "VDDG" if nets & GENERATOR_NETS else "VDDX" if nets & {"x1", "x1b"} else None
            if supply:
                fields = [fields[0]] + [supply if net == "VDD" else net for net in fields[1:4]] + \
                         [supply] + fields[5:]
        out.append(" ".join(fields))
    return out


def cell_lines(cell_topology, netlist=None, split=False):
    """The cell as drawn where a netlist is given, else its schematic."""
    return extracted(netlist, split) if netlist else subcircuit(cell_topology, split)


def models(c, mismatch=False):
    lines = C.model_lines(c)
    return [line + "_mismatch" for line in lines] if mismatch else lines


def data_pins(cell_topology):
    return [pin for pin in cell_topology.inputs if pin not in ("CLK", "RN")]


def data_level(cell_topology, stored):
    """Data pins that make F equal to stored (S = 0 for the multiplexer)."""
    return {pin: (0 if pin == "S" else stored) for pin in data_pins(cell_topology)}


# ------------------------------------------------------------------------------
# Own decks
# ------------------------------------------------------------------------------

def energy_deck(cell_topology, c, stored, netlist=None):
    """CLK only at 100 MHz with the data held, each supply's energy per cycle."""
    vdd = c.vdd
    ports = [port.name.lower() for port in cell_topology.ports] + ["vddg", "vddx"]
    levels = data_level(cell_topology, stored)
    output = cell_topology.outputs[0].lower()
    lines = [f"* {cell_topology.name} clock-only energy, data {stored}, {c.name}", *models(c),
             f".temp {c.temp}", *cell_lines(cell_topology, netlist, split=True),
             f"vvdd vdd 0 {vdd}", f"vvddg vddg 0 {vdd}", f"vvddx vddx 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 pulse(0 {vdd} 1n {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e} {CYCLES})"]
    if "RN" in cell_topology.inputs:
        lines.append(f"vrn rn 0 {vdd}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd if level else 0}" for pin, level in levels.items()]
    lines += [f"xdut {' '.join(ports)} {cell_topology.name}_SPLIT", f"cload {output} 0 {LOAD:.4e}"]
    begin = 1e-9 + (CYCLES - 2) * PERIOD - 0.5e-9
    end = begin + 2 * PERIOD
    rise = begin + 0.5e-9 - 0.2e-9
    lines += [".option method=gear", ".control",
              f"tran {STEP:.4e} {flop.whole_steps(end + 0.1e-9, STEP):.6e}"]
    for supply in ("vvdd", "vvddg", "vvddx"):
        lines.append(f"meas tran q_{supply} integ i({supply}) from={begin:.6e} to={end:.6e}")
    lines += [f"meas tran q_rise integ i(vclk) from={rise:.6e} to={rise + PERIOD / 2:.6e}",
              f"meas tran q_fall integ i(vclk) from={rise + PERIOD / 2:.6e} to={rise + PERIOD:.6e}",
              "echo RESULT q_vvdd=$&q_vvdd q_vvddg=$&q_vvddg q_vvddx=$&q_vvddx "
              "q_rise=$&q_rise q_fall=$&q_fall",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def energy_figures(row, vdd):
    """Energy per cycle of each supply (fJ) and CLK pin capacitance (fF)."""
    figures = {name: -row[f"q_{supply}"] * vdd / 2 * 1e15
               for name, supply in (("generator_fj", "vvddg"), ("x1_fj", "vvddx"), ("rest_fj", "vvdd"))}
    figures["total_fj"] = sum(figures.values())
    rise, fall = -row["q_rise"] / vdd * 1e15, row["q_fall"] / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise StudyError(f"CLK charge of the wrong sign: rise {rise:.3f} fF, fall {fall:.3f} fF")
    figures["clk_capacitance_ff"] = (rise + fall) / 2
    return figures


def delay_deck(cell_topology, c, netlist=None):
    """Data alternating each cycle, CLK to the output for both edges."""
    vdd = c.vdd
    ramp = C.full_ramp(DELAY_SLEW) * 1e-9
    ports = [port.name.lower() for port in cell_topology.ports]
    output = cell_topology.outputs[0].lower()
    lines = [f"* {cell_topology.name} CLK to output, {c.name}", *models(c), f".temp {c.temp}",
             *cell_lines(cell_topology, netlist), f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 pulse(0 {vdd} 1n {ramp:.4e} {ramp:.4e} {PERIOD / 2 - ramp:.4e} {PERIOD:.4e} 4)"]
    if "RN" in cell_topology.inputs:
        lines.append(f"vrn rn 0 {vdd}")
    # stored 0, 1, 0, 1 at the four CLK rises
    for pin, level in data_level(cell_topology, 1).items():
        if not level:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
            continue
        points = [(0, 0)]
        for k, after in ((1, 1), (2, 0), (3, 1)):
            t = 1e-9 + (k - 0.5) * PERIOD
            points += [(t, 1 - after), (t + ramp, after)]
        text = " ".join(f"{t:.6e} {vdd * v}" for t, v in points)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
    lines += [f"xdut {' '.join(ports)} {cell_topology.name}", f"cload {output} 0 {LOAD:.4e}",
              ".option method=gear", ".control", f"tran {STEP:.4e} {4 * PERIOD:.6e}",
              f"meas tran t_one when v(clk)={vdd / 2} rise=2",
              f"meas tran t_zero when v(clk)={vdd / 2} rise=3",
              f"meas tran t_rise when v({output})={vdd / 2} rise=1 from={1e-9 + PERIOD / 2:.6e}",
              f"meas tran t_fall when v({output})={vdd / 2} fall=1 from={1e-9 + PERIOD / 2:.6e}",
              "echo RESULT t_one=$&t_one t_zero=$&t_zero t_rise=$&t_rise t_fall=$&t_fall",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_figures(row, inverted):
    """CLK to output (ps) of the output's rise and fall."""
    one, zero = row["t_one"], row["t_zero"]
    # an inverting output falls on the captured 1
    rise = row["t_rise"] - (zero if inverted else one)
    fall = row["t_fall"] - (one if inverted else zero)
    if not (0 < rise < PERIOD / 2 and 0 < fall < PERIOD / 2):
        raise StudyError(f"the output did not follow the data: rise {rise:.3e} s, fall {fall:.3e} s")
    return {"clk_out_rise_ps": rise * 1e12, "clk_out_fall_ps": fall * 1e12}


def bench_deck(bench, cell_topology, c, seed=1, mismatch=False, netlist=None):
    """A committed bench on the schematic cell, as signoff runs it."""
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    return "\n".join([f"* {bench} on the schematic, {c.name}, seed {seed}", *models(c, mismatch),
                      f".option seed={seed}", f".temp {c.temp}", f".param vdd={c.vdd}",
                      *cell_lines(cell_topology, netlist), *body]) + "\n"


def bench_figures(text, names):
    """The named figures of a bench log, each printed as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    return found


def spread(values):
    """Least, mean, deviation and mean less three deviations of the samples."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples cannot give a spread")
    mean, deviation = statistics.mean(values), statistics.stdev(values)
    return {"least": min(values), "mean": mean, "deviation": deviation, "three_sigma": mean - 3 * deviation}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(C.spiceinit_text())
    (folder / "run.sp").write_text(deck)
    try:
        binary = pool.ngspice()
    except CharError as error:
        raise StudyError(str(error)) from None
    done = subprocess.run([binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=C.kit_environment())
    (folder / "run.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice failed in {folder}")
    return done.stdout


def result(folder, deck, keys):
    text = ngspice(folder, deck)
    try:
        rows = pool.parse(Job(folder.name, folder, deck, keys, 1), text)
    except CharError as error:
        raise StudyError(str(error)) from None
    return rows[0]


def pulse_width(cell_topology, c, folder, netlist=None):
    """Shortest CLK-high pulse (ps) at the CLK max_transition, the worse stored level."""
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / "cell.spice"
    written.write_text("\n".join(cell_lines(cell_topology, netlist)) + "\n")
    ff = flop.Flop.of(cell_topology)
    ports = [port.name for port in cell_topology.ports]
    widths = []
    for stored in (0, 1):
        trial = replace(flop.pulse_trial("clock_high", ff, stored, C.CLOCK_MAX), step=STEP)
        deck, keys, _ = flop.trial_deck(cell_topology.name, ports, written, c, ff.output, trial)
        row = result(folder / f"stored{stored}", deck, keys)
        if row["broken"] or not row["passhigh"] or row["passlow"]:
            raise StudyError(f"{cell_topology.name}: the pulse search did not bracket ({row})")
        widths.append(row["high"] * 1e12)
    return max(widths)


def study(cell, sizes, folder, samples=SAMPLES, workers=None, netlist=None):
    """Every figure of the study for one cell at one sizing."""
    t = topology(cell, sizes)
    typ, slow = C.corner(TYPICAL), C.corner(SLOW)
    short = "nand2" if cell == "ELFF_NAND2" else "mux2"
    inverted = flop.Flop.of(t).inverted
    tasks = {}
    for stored in (0, 1):
        tasks[f"energy{stored}"] = lambda s=stored: energy_figures(
            result(folder / f"energy{s}", energy_deck(t, typ, s, netlist),
                   ["q_vvdd", "q_vvddg", "q_vvddx", "q_rise", "q_fall"]), typ.vdd)
    for c in (typ, slow):
        tasks[f"delay_{c.name}"] = lambda c=c: delay_figures(
            result(folder / f"delay_{c.name}", delay_deck(t, c, netlist), ["t_one", "t_zero", "t_rise", "t_fall"]),
            inverted)
        bench = f"elff_{short}"
        tasks[f"{bench}_{c.name}"] = lambda c=c, b=bench: bench_figures(
            ngspice(folder / f"{b}_{c.name}", bench_deck(b, t, c, netlist=netlist)),
            BENCH_FIGURES[b][1])
    tasks["pulse"] = lambda: pulse_width(t, slow, folder / "pulse", netlist)
    sampled = [(f"elff_{short}_window", typ), (f"elff_{short}_chain", typ), (f"elff_{short}_chain", slow)]
    for bench, c in sampled:
        for seed in range(1, samples + 1):
            tasks[f"{bench}_{c.name}_sample{seed}"] = lambda b=bench, c=c, s=seed: bench_figures(
                ngspice(folder / f"{b}_{c.name}_sample{s}", bench_deck(b, t, c, s, True, netlist)),
                BENCH_FIGURES[b][1])
    with ThreadPoolExecutor(max_workers=workers or pool.workers()) as executor:
        futures = {key: executor.submit(task) for key, task in tasks.items()}
        done = {key: future.result() for key, future in futures.items()}

    figures = {"gate_area_um2": gate_area(t),
               "data0": done["energy0"], "data1": done["energy1"],
               "pulse_ps": done["pulse"]}
    for c in (typ, slow):
        figures[c.name] = {**done[f"delay_{c.name}"], **done[f"elff_{short}_{c.name}"]}
    for bench, c in sampled:
        figure = BENCH_FIGURES[bench][1][0]
        values = [done[f"{bench}_{c.name}_sample{s}"][figure] for s in range(1, samples + 1)]
        figures[f"{bench}_{c.name}_samples"] = spread(values)
    return figures


# ------------------------------------------------------------------------------
# Hand check of the generator's energy
# ------------------------------------------------------------------------------

EPSILON0  = 8.854e-12   # F/m
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
NUMBER    = re.compile(r"^[0-9eE+\-*/(). ]+$")
SCALE     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def model_parameters(path, model, pre_layout=0):
    """Parameters of one PSP model card, with the typical corner's factors of 1."""
    text = Path(path).read_text()
    start = text.find(f".model {model} ")
    if start < 0:
        raise StudyError(f"{path}: no model {model}")
    end = text.find(".model", start + 1)
    card = text[start:end if end > 0 else len(text)]
    found = {}
    for name, value in PARAMETER.findall(card.replace("\n+", " ")):
        value = re.sub(r"sg13g2_\w+", "1.0", value.strip("'")).replace("pre_layout", str(pre_layout))
        if NUMBER.match(value):
            found[name.lower()] = float(eval(value, {"__builtins__": {}}))
    return found


def unit_capacitances(parameters):
    """Gate, overlap and junction capacitance per unit of a model card."""
    needed = ("toxo", "epsroxo", "toxovo", "lov", "cjorbot", "cjorsti", "cjorgat",
              "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise StudyError(f"the model card has no {', '.join(missing)}")
    p = parameters
    epsilon = p["epsroxo"] * EPSILON0
    return {"gate":    epsilon / p["toxo"],
            "overlap": epsilon / p["toxovo"] * p["lov"],
            "bottom":  (p["cjorbot"], p["vbirbot"], p["pbot"]),
            "sti":     (p["cjorsti"], p["vbirsti"], p["psti"]),
            "edge":    (p["cjorgat"], p["vbirgat"], p["pgat"])}


def junction_factor(swing, built_in, grading):
    """Charge over a 0 to swing reverse bias, over the zero-bias capacitance times swing."""
    if swing <= 0 or built_in <= 0 or not 0 <= grading < 1:
        raise StudyError(f"no junction factor for swing {swing}, built-in {built_in}, grading {grading}")
    return built_in / (swing * (1 - grading)) * ((1 + swing / built_in) ** (1 - grading) - 1)


def value(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise StudyError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def node_capacitance(lines, node, units, swing):
    """Gate, junction and wire capacitance on one net of an extracted cell (F)."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if not fields or line.lower().startswith((".subckt", ".ends", "*")):
            continue
        if fields[0][0] in "Cc":
            a, b = fields[1].lower(), fields[2].lower()
            if node in (a, b) and a != b:
                total += value(fields[3])
            continue
        if fields[0][0] not in "Xx" or len(fields) < 6:
            raise StudyError(f"unread netlist line {line!r}")
        if fields[5] not in units:
            raise StudyError(f"no unit capacitances for {fields[5]}")
        unit = units[fields[5]]
        geometry = {k: value(v) for k, v in (f.split("=") for f in fields[6:] if "=" in f)
                    if k in ("w", "l", "ad", "as", "pd", "ps")}
        w, l = geometry["w"], geometry["l"]
        if fields[2].lower() == node:
            total += unit["gate"] * w * l + 2 * unit["overlap"] * w
        for terminal, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
            if terminal.lower() != node:
                continue
            sti = max(geometry[perimeter] - w, 0.0)
            for amount, (zero, built_in, grading) in ((geometry[area], unit["bottom"]), (sti, unit["sti"]),
                                                      (w, unit["edge"])):
                total += amount * zero * junction_factor(swing, built_in, grading)
    return total


def agrees(simulated, hand):
    """The hand sum within HAND_AGREE of the simulated energy."""
    if simulated <= 0 or hand <= 0:
        raise StudyError(f"an energy is not positive: run {simulated}, hand {hand}")
    return abs(hand - simulated) <= HAND_AGREE * simulated


def hand_energy(path, nodes, c):
    """Sum over nodes of C times VDD squared (fJ), from the typical model cards."""
    folder = C.kit_root() / "libs.tech" / "ngspice" / "models"
    card = folder / "sg13g2_moslv_parm.lib"
    units = {NMOS: unit_capacitances(model_parameters(card, "sg13g2_lv_nmos_psp")),
             PMOS: unit_capacitances(model_parameters(card, "sg13g2_lv_pmos_psp"))}
    lines = extracted(path)
    per_node = {node: node_capacitance(lines, node, units, c.vdd) for node in nodes}
    return {node: cap * 1e15 for node, cap in per_node.items()}, \
        sum(per_node.values()) * c.vdd ** 2 * 1e15


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

ROWS = [
    ("gate area (um2)",                                 lambda f: f["gate_area_um2"]),
    ("CLK pin capacitance (fF)",                        lambda f: f["data0"]["clk_capacitance_ff"]),
    ("generator energy per cycle (fJ)",                 lambda f: f["data0"]["generator_fj"]),
    ("X1 and X1B energy per cycle, F false (fJ)",       lambda f: f["data0"]["x1_fj"]),
    ("X1 and X1B energy per cycle, F true (fJ)",        lambda f: f["data1"]["x1_fj"]),
    ("rest of the cell per cycle, F false (fJ)",        lambda f: f["data0"]["rest_fj"]),
    ("rest of the cell per cycle, F true (fJ)",         lambda f: f["data1"]["rest_fj"]),
    ("clock-only energy per cycle, F false (fJ)",       lambda f: f["data0"]["total_fj"]),
    ("clock-only energy per cycle, F true (fJ)",        lambda f: f["data1"]["total_fj"]),
    ("CLK to output, rise, typ (ps)",                   lambda f: f[TYPICAL]["clk_out_rise_ps"]),
    ("CLK to output, fall, typ (ps)",                   lambda f: f[TYPICAL]["clk_out_fall_ps"]),
    ("CLK to output, rise, slow (ps)",                  lambda f: f[SLOW]["clk_out_rise_ps"]),
    ("CLK to output, fall, slow (ps)",                  lambda f: f[SLOW]["clk_out_fall_ps"]),
    ("window ratio, typ",                               lambda f: f[TYPICAL]["window_margin"]),
    ("window ratio, slow",                              lambda f: f[SLOW]["window_margin"]),
    ("lowest window ratio of 30 samples, typ",          lambda f: f[f"elff_{f['short']}_window_{TYPICAL}_samples"]["least"]),
    ("chain hold margin, typ (ps)",                     lambda f: f[TYPICAL]["chain_hold_margin_ps"]),
    ("chain hold margin, slow (ps)",                    lambda f: f[SLOW]["chain_hold_margin_ps"]),
    ("lowest chain hold of 30 samples, typ (ps)",       lambda f: f[f"elff_{f['short']}_chain_{TYPICAL}_samples"]["least"]),
    ("chain hold, mean less 3 sigma, typ (ps)",         lambda f: f[f"elff_{f['short']}_chain_{TYPICAL}_samples"]["three_sigma"]),
    ("lowest chain hold of 30 samples, slow (ps)",      lambda f: f[f"elff_{f['short']}_chain_{SLOW}_samples"]["least"]),
    ("chain hold, mean less 3 sigma, slow (ps)",        lambda f: f[f"elff_{f['short']}_chain_{SLOW}_samples"]["three_sigma"]),
    ("output excursion on a repeated capture, slow",   lambda f: f[SLOW][f"{f['output']}_glitch_frac"]),
    ("output after reset inside the window, slow",    lambda f: f[SLOW][f"reset_{f['output']}_frac"]),
    ("shortest CLK-high pulse, slow, 0.35 ns CLK (ps)", lambda f: f["pulse_ps"]),
    ("X2 leakage balance, slow (V)",                    lambda f: f[SLOW]["balance_level"]),
    ("PM2 trip level of X2, slow (V)",                  lambda f: f[SLOW]["trip_level"]),
]


def table(cell, results):
    """A Markdown table of one cell, one column per sizing."""
    names = list(results)
    lines = [f"| Figure | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|"]
    for label, read in ROWS:
        values = []
        for name in names:
            figures = {**results[name], "short": "nand2" if cell == "ELFF_NAND2" else "mux2",
                       "output": "qn" if cell == "ELFF_NAND2" else "q"}
            value = read(figures)
            values.append(f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}")
        lines.append(f"| {label} | {' | '.join(values)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of the ELFF cells")
    parser.add_argument("--out", default="build/study", type=Path)
    parser.add_argument("--cell", action="append", choices=list(SIZINGS))
    parser.add_argument("--sizing", action="append")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--extracted", type=Path, help="folder of extracted cells, run at the drawn sizing only")
    args = parser.parse_args(argv)
    everything = {}
    for cell in args.cell or list(SIZINGS):
        names = ["drawn"] if args.extracted else (args.sizing or list(SIZINGS[cell]))
        unknown = [name for name in names if name not in SIZINGS[cell]]
        if unknown:
            parser.error(f"no sizing {', '.join(unknown)} for {cell}")
        netlist = args.extracted / f"{cell}.spice" if args.extracted else None
        results = {}
        for name in names:
            folder = args.out / cell / re.sub(r"\W+", "_", name)
            results[name] = study(cell, SIZINGS[cell][name], folder, args.samples, netlist=netlist)
        everything[cell] = results
        print(f"\n{cell}\n\n{table(cell, results)}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sizing.json").write_text(json.dumps(everything, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
