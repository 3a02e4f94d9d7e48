# ==============================================================================
# check.py  Extracted ELFF cells against their Verilog models
# ==============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from muster.char import corners as C
from muster.char import pool
from muster.circuits import library
from muster.function import extract, model, sequence, spice
from muster.views.libread import LibertyReadError, constraints

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
HIGH    = 0.9       # of VDD, least level read as 1
LOW     = 0.1       # of VDD, greatest level read as 0

# Recovery and removal are read at both pins' 0.35 ns slew, the edge that the
# sequence drives.
DATA_INDEX  = C.CONSTRAINT_DATA_SLEWS.index(sequence.SLEW / 1000)
CLOCK_INDEX = C.CONSTRAINT_CLOCK_SLEWS.index(sequence.SLEW / 1000)

FAILURES = (extract.ExtractionError, model.ModelError, sequence.SequenceError, pool.CharError,
            LibertyReadError, OSError)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def clear_limits(liberty, topology):
    """Recovery and removal of the clear pin (ps), or None for a cell without one."""
    pin = topology.register.clear_pin
    if pin is None:
        return None, None
    found = constraints(liberty, topology.name)
    limits = []
    for kind in ("recovery_rising", "removal_rising"):
        key = (pin, topology.register.clocked_on, kind)
        if key not in found or "rise_constraint" not in found[key]:
            raise sequence.SequenceError(f"{liberty} has no {kind} of {topology.name} {pin}")
        limits.append(found[key]["rise_constraint"][DATA_INDEX][CLOCK_INDEX] * 1000)
    return tuple(limits)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def level(volts, vdd):
    if volts >= HIGH * vdd:
        return "1"
    if volts <= LOW * vdd:
        return "0"
    return "mid"


def compare(cell_sequence, trace, expected):
    """Every sample, the windows and the held-reset levels; a list of faults."""
    faults = []
    for index, (sample, volts, value) in enumerate(zip(cell_sequence.samples, trace.values, expected, strict=True)):
        read = level(volts, trace.vdd)
        if value not in ("0", "1") or read != value:
            faults.append(f"sample {index} at {sample.time} ps ({sample.label}): ngspice {volts:.3f} V "
                          f"reads {read}, the model gives {value}")
    for (rise, fall), window in zip(cell_sequence.mid_window, trace.windows, strict=True):
        if not 0 < fall - rise < window:
            faults.append(f"RN falls {fall - rise} ps after the CLK rise at {rise} ps, "
                          f"outside the {window:.0f} ps window")
    if cell_sequence.held_reset:
        lowest, highest = trace.held
        reset = "1" if cell_sequence.inverted else "0"
        if (reset == "1" and lowest < HIGH * trace.vdd) or (reset == "0" and highest > LOW * trace.vdd):
            start, stop = cell_sequence.held_reset
            faults.append(f"with RN held low from {start} to {stop} ps the output spans "
                          f"{lowest:.3f} to {highest:.3f} V, off its reset level {reset}")
    return faults


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(cells, build, out, corners=CORNERS, workers=None):
    """The verdict of every cell at every corner, as a dictionary."""
    build, out = Path(build), Path(out)
    report = {}
    netlists, sequences, expected, jobs, keys = {}, {}, {}, [], []

    # second extraction, one cell per worker
    def second(name):
        return name, extract.extract(library.get(name), build, out / name / "kpex")

    with ThreadPoolExecutor(max_workers=workers or pool.workers()) as threads:
        for name, netlist in threads.map(second, cells):
            netlists[name] = netlist

    # sequences and models
    for name in cells:
        topology = library.get(name)
        for corner in corners:
            recovery, removal = clear_limits(build / "lib" / f"muster_{corner}.lib", topology)
            cell_sequence = sequence.build(topology, recovery, removal)
            sequences[name, corner] = cell_sequence
            expected[name, corner] = model.run(cell_sequence, build / "verilog" / f"{name}.v",
                                               out / name / corner / "icarus")
            jobs.append(spice.job(cell_sequence, netlists[name], corner, out / name / corner / "ngspice"))
            keys.append((name, corner))

    # transistor-level runs
    for (name, corner), rows in zip(keys, pool.run(jobs, workers), strict=True):
        cell_sequence = sequences[name, corner]
        trace = spice.trace(cell_sequence, corner, rows)
        faults = compare(cell_sequence, trace, expected[name, corner])
        report[f"{name}/{corner}"] = {
            "samples":      len(cell_sequence.samples),
            "rises":        len(cell_sequence.rises),
            "windows_ps":   [round(window, 1) for window in trace.windows],
            "rn_falls_ps":  [fall - rise for rise, fall in cell_sequence.mid_window],
            "held_reset_v": list(trace.held) if trace.held else None,
            "faults":       faults,
        }
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="ELFF cells on klayout-pex extractions against their models")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/function")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    try:
        report = run(args.cells, args.build, args.out, tuple(args.corner or CORNERS))
    except FAILURES as error:
        print(f"function check failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    failed = 0
    for key, entry in report.items():
        held = entry["held_reset_v"]
        held_text = f", held reset {held[0]:.3f} to {held[1]:.3f} V" if held else ""
        windows = "/".join(f"{w:.0f}" for w in entry["windows_ps"])
        window_text = f", windows {windows} ps" if windows else ""
        verdict = "FAIL" if entry["faults"] else "PASS"
        print(f"{verdict}  {key:<34} {entry['samples']} samples, {entry['rises']} CLK rises"
              f"{window_text}{held_text}")
        for fault in entry["faults"]:
            print(f"        {fault}")
        failed += bool(entry["faults"])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
