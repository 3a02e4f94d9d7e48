# ==============================================================================
# spice.py  ngspice run of a vector sequence on an extraction
# ==============================================================================

from dataclasses import dataclass

from muster.char import corners as C
from muster.char.deck import header, supplies
from muster.char.pool import Job
from muster.function import sequence as S

MAX_STEP = 20e-12     # s


@dataclass
class Trace:
    corner:   str
    vdd:      float
    values:   list     # output voltage at each sample
    windows:  list     # CLK rise to CLKB fall before each mid-window case (ps)
    held:     tuple    # (lowest, highest) output voltage while RN is held with CLK running


def waveform(sequence, pin, vdd):
    """PWL source of one pin: each event a straight ramp centred on its time."""
    ramp = C.full_ramp(S.SLEW / 1000) * 1e-9
    level = sequence.initial[pin] * vdd
    points = [(0.0, level)]
    for event in sequence.events:
        if event.pin != pin:
            continue
        middle = event.time * 1e-12
        points += [(middle - ramp / 2, level), (middle + ramp / 2, event.value * vdd)]
        level = event.value * vdd
    for (first, _), (second, _) in zip(points, points[1:]):
        if second <= first:
            raise S.SequenceError(f"{sequence.cell}: edges of {pin} overlap at {second * 1e12:.0f} ps")
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(sequence, netlist, corner):
    """One transient over the whole sequence; RESULT lines for samples and windows."""
    c = C.corner(corner)
    vdd, half = c.vdd, c.vdd / 2
    output = sequence.output.lower()
    nodes = [port.lower() for port in netlist.ports]
    probes = [f"probe_{net.lower()}" for net in netlist.probes]
    pins = sequence.pins
    if sequence.mid_window and "probe_clkb" not in probes:
        raise S.SequenceError(f"{sequence.cell}: the window needs CLKB among the probes")
    lines = header(f"{sequence.cell} function on the klayout-pex extraction, {corner}", c, netlist.path.resolve())
    lines += supplies(c)
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl({waveform(sequence, pin, vdd)})" for pin in pins]
    lines += [f"xdut {' '.join(nodes + probes)} {netlist.subckt}",
              f"cload {output} 0 {S.LOAD_PF * 1e-12:.3e}",
              ".control",
              f"tran 1e-12 {sequence.end * 1e-12:.6e} 0 {MAX_STEP:.1e}"]

    # output at each sample
    for index, sample in enumerate(sequence.samples):
        lines += [f"meas tran sample{index} find v({output}) at={sample.time * 1e-12:.6e}",
                  f"echo RESULT sample={index} volts=$&sample{index}"]

    # window of the capture before each mid-window case
    for index, (rise, _) in enumerate(sequence.mid_window):
        before = (rise - S.PERIOD) * 1e-12
        lines += [f"meas tran clkb{index} when v(probe_clkb)={half:.4f} fall=1 td={before:.6e}",
                  f"let window{index} = (clkb{index} - {before:.6e}) * 1e12",
                  f"echo RESULT window={index} ps=$&window{index}"]

    # output while RN is held low with CLK running
    if sequence.held_reset:
        start, stop = (time * 1e-12 for time in sequence.held_reset)
        lines += [f"meas tran held_low min v({output}) from={start:.6e} to={stop:.6e}",
                  f"meas tran held_high max v({output}) from={start:.6e} to={stop:.6e}",
                  "echo RESULT held_low=$&held_low held_high=$&held_high"]
    lines += [".endc", ".end"]
    count = len(sequence.samples) + len(sequence.mid_window) + (1 if sequence.held_reset else 0)
    return "\n".join(lines) + "\n", count


def job(sequence, netlist, corner, folder):
    text, count = deck(sequence, netlist, corner)
    return Job(name=f"{sequence.cell}/{corner}", folder=folder, deck=text, keys=[], count=count)


def trace(sequence, corner, rows):
    """Samples, windows and held levels from the RESULT rows of one run."""
    samples = {int(row["sample"]): row["volts"] for row in rows if "sample" in row}
    windows = {int(row["window"]): row["ps"] for row in rows if "window" in row}
    held = [(row["held_low"], row["held_high"]) for row in rows if "held_low" in row]
    if sorted(samples) != list(range(len(sequence.samples))):
        raise S.SequenceError(f"{sequence.cell}/{corner}: {len(samples)} of {len(sequence.samples)} samples read")
    if sorted(windows) != list(range(len(sequence.mid_window))):
        raise S.SequenceError(f"{sequence.cell}/{corner}: {len(windows)} of {len(sequence.mid_window)} windows read")
    if bool(held) != bool(sequence.held_reset):
        raise S.SequenceError(f"{sequence.cell}/{corner}: the held-reset levels were not read")
    return Trace(corner=corner, vdd=C.corner(corner).vdd,
                 values=[samples[k] for k in range(len(samples))],
                 windows=[windows[k] for k in range(len(windows))],
                 held=held[0] if held else None)
