# ==============================================================================
# flop.py  ngspice decks of the sequential cells
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from muster.char import corners as C
from muster.char.deck import SETTLE, START, header, instance, supplies
from muster.circuits import logic
from muster.circuits.topology import Register

# each phase of CLK leaves the output time to settle
PHASE_BASE  = 3e-9     # s
TRIAL_BASE  = 2e-9     # s, of a setup, hold, recovery or removal trial
PHASE_LOAD  = 1e4      # s per F of load
LEAD        = 1e-9     # s before the first CLK edge
DATA_SLEW   = 0.1      # ns, data edges away from the constraint

# bisection
STEPS       = 6
GROWTH      = 1.1      # largest clock-to-output delay over the reference
RAIL_SHARE  = 0.1      # settled output within this share of the swing
STEP        = 5e-12    # s, largest time step

# The energy runs leave the step inside the edges to ngspice's truncation
# control. In a trial on ELFF_MUX2's CLK energy run at 0.35 ns, 20 ps moved
# no phase charge by more than 1.1% against 5 ps and took a third of the time.
POWER_STEP  = 20e-12   # s, largest time step of the energy runs


# ------------------------------------------------------------------------------
# Methods
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Method:
    """How the transients of a clocked cell are stepped and cut."""
    name:        str
    trial_step:  float      # s, largest step of a constraint or pulse search
    arc_steps:   tuple      # s, largest step of an arc run at each load of the table
    split_loads: bool       # one arc run per load, its phase fitted to that load
    op_leakage:  bool       # arc energy corrected by the held states' leakage
    phase_load:  float      # s per F of load added to each arc phase


# The reference keeps a 5 ps step everywhere and one timeline for all loads.
REFERENCE = Method("reference", 5e-12, (5e-12,) * len(C.LOADS), False, False, PHASE_LOAD)

# The default leaves the step inside the edges to ngspice's truncation
# control. A search judges a crossing against a time limit, which a 30 ps
# step met in every one of 24 sampled searches. An arc run measures slews,
# and the 1 fF and 10 fF edges of 37 to 60 ps need 10 ps to stay within 1 ps.
# A 0.3 pF rise of ELFF_MUX2 at slow_1p08V_125C settles only about 12 ns
# after its edge, and with 1e4 s/F its phase ended 3 ns after it, so its
# energy read -24 fJ where it is 45 fJ; 4e4 s/F reads it within 1%.
DEFAULT   = Method("default", 30e-12, (10e-12, 10e-12, 20e-12, 20e-12, 20e-12), True, True, 4e4)

METHODS   = {method.name: method for method in (REFERENCE, DEFAULT)}


def whole_steps(stop, step):
    """A transient's stop time raised to a whole number of its largest steps.

    ngspice stopped with "timestep too small" at the stop time of an RN arc
    run at a 20 ps step whose stop was no multiple of it, in three stop
    times out of three, and ran clean at three stops that were.
    """
    return math.ceil(stop / step - 1e-6) * step


def pwl(name, points, vdd):
    """A source from (time, level) points; either may be an expression in sep.

    A level expression gives the share of VDD.
    """
    parts = []
    for time, level in points:
        moment = f"{{{time}}}" if isinstance(time, str) else f"{time:.6e}"
        value = f"{{{vdd} * ({level})}}" if isinstance(level, str) else f"{vdd if level else 0}"
        parts.append(f"{moment} {value}")
    return f"v{name.lower()} {name.lower()} 0 pwl({' '.join(parts)})"


def edge(time, ramp, before, after):
    """Points of one straight edge whose 50% point is at time."""
    if isinstance(time, str):
        return [(f"{time} - {ramp / 2:.6e}", before), (f"{time} + {ramp / 2:.6e}", after)]
    return [(time - ramp / 2, before), (time + ramp / 2, after)]


def pulse(before, begin, ramp):
    """Points of a pulse away from level before, with 50% points at begin and begin + sep.

    Where sep is shorter than the ramp, the two edges meet before the pulse
    reaches the other rail, and the pulse is cut to a triangle, as a slow
    edge drives it. The 1 fs keeps the pwl times rising.
    """
    after = 1 - before
    peak = f"min(1, 0.5 + sep / {2 * ramp:.6e})"
    level = peak if after else f"1 - {peak}"
    start = f"{begin} - {ramp / 2:.6e}"
    return [(start, before),
            (f"{start} + min({ramp:.6e}, (sep + {ramp:.6e}) / 2)", level),
            (f"{begin} + max(sep - {ramp / 2:.6e}, sep / 2 + 1e-15)", level),
            (f"{begin} + sep + {ramp / 2:.6e}", before)]


def waveform(start_level, edges):
    """pwl points from a start level and a list of (time, ramp, level) edges."""
    points, level = [(0.0, start_level)], start_level
    for time, ramp, after in edges:
        if after == level:
            continue
        points += edge(time, ramp, level, after)
        level = after
    return points


def slew_measure(name, output, direction, vdd, after):
    low, high = vdd * C.SLEW_LOW, vdd * C.SLEW_HIGH
    first, second = (low, high) if direction == "rise" else (high, low)
    return (f"meas tran {name} trig v({output}) val={first:.4f} {direction}=1 td={after:.6e} "
            f"targ v({output}) val={second:.4f} {direction}=1 td={after:.6e}")


def delay_measure(name, at, output, direction, vdd):
    return (f"meas tran {name} trig at={at:.6e} "
            f"targ v({output}) val={vdd * C.DELAY_AT:.4f} {direction}=1 td={at:.6e}")


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

def capacitance_deck(cell, ports, netlist, c, register, inputs):
    """Each input rises and falls in turn at the stated slew, the others held."""
    ramp = C.full_ramp(C.SLEWS[C.CAP_SLEW_INDEX]) * 1e-9
    hold = PHASE_BASE
    rest = {pin: 1 for pin in inputs}
    rest[register.clocked_on] = 0
    lines = header(f"{cell} pin capacitance, {c.name}", c, netlist)
    lines.append(instance(ports).replace("DUT", cell))
    lines += supplies(c)
    output = [p for p in ports if p not in inputs and p not in ("VDD", "VSS")][0].lower()
    lines.append(f"cload {output} 0 {C.LOADS[C.CAP_LOAD_INDEX] * 1e-12:.6e}")
    windows = {}
    for number, pin in enumerate(inputs):
        begin = START + number * 2 * hold
        first = 1 - rest[pin]
        points = waveform(rest[pin], [(begin + ramp / 2, ramp, first), (begin + hold + ramp / 2, ramp, rest[pin])])
        lines.append(pwl(pin, points, c.vdd))
        windows[pin] = (begin - SETTLE, begin + hold - SETTLE, begin + 2 * hold - SETTLE, first)
    stop = START + len(inputs) * 2 * hold
    lines += [".control", f"tran {STEP:.4e} {whole_steps(stop, STEP):.6e}"]
    fields = []
    for pin, (t1, t2, t3, first) in windows.items():
        p = pin.lower()
        lines += [f"meas tran q1_{p} integ i(v{p}) from={t1:.6e} to={t2:.6e}",
                  f"meas tran q2_{p} integ i(v{p}) from={t2:.6e} to={t3:.6e}"]
        rise, fall = ("q1", "q2") if first else ("q2", "q1")
        fields.append((pin, rise, fall))
    echo = " ".join(f"{rise}_{pin.lower()}=$&{rise}_{pin.lower()} {fall}_{pin.lower()}=$&{fall}_{pin.lower()}"
                    for pin, rise, fall in fields)
    lines += [f"echo RESULT {echo}", ".endc", ".end"]
    keys = [f"{name}_{pin.lower()}" for pin, rise, fall in fields for name in (rise, fall)]
    order = {pin: (f"{rise}_{pin.lower()}", f"{fall}_{pin.lower()}") for pin, rise, fall in fields}
    return "\n".join(lines) + "\n", keys, 1, order


# ------------------------------------------------------------------------------
# Register, data states and output polarity
# ------------------------------------------------------------------------------

# IQ captured at the five CLK rises of the clock arc deck
CAPTURES = (0, 1, 0, 1, 0)


@dataclass(frozen=True)
class Flop:
    """The register of a clocked cell and the output that follows it."""
    register: Register
    data:     tuple     # data pins in port order
    output:   str
    inverted: bool      # the output follows IQN

    @classmethod
    def of(cls, topology):
        register = topology.register
        data = tuple(pin for pin in topology.inputs if pin not in (register.clocked_on, register.clear_pin))
        output, = topology.outputs
        polarity = topology.function[output]
        if polarity not in ("IQ", "IQN"):
            raise ValueError(f"{topology.name}: output {output} follows {polarity!r}, neither IQ nor IQN")
        return cls(register, data, output, polarity == "IQN")

    @property
    def clock(self):
        return self.register.clocked_on

    @property
    def reset(self):
        return self.register.clear_pin

    def sides(self, pin):
        """Side states of the other data pins in which pin decides IQ, with the sense."""
        return logic.sensitising(self.register.next_state, list(self.data), pin)

    def stored(self, state):
        """IQ that a CLK rise captures from one data state."""
        return int(logic.compile_function(self.register.next_state, list(self.data))(state))

    def through(self, pin, side, stored):
        """The data state, in port order, in which pin sets IQ to stored."""
        for level in (0, 1):
            state = {**side, pin: level}
            if self.stored(state) == stored:
                return {name: state[name] for name in self.data}
        raise ValueError(f"{pin} cannot store {stored} with {side}")

    def level(self, stored):
        """Output level for a stored IQ."""
        return 1 - stored if self.inverted else stored

    def edge(self, stored):
        """Output edge when IQ becomes stored."""
        return "rise" if self.level(stored) else "fall"

    def steady(self, stored):
        """Output level that must last while IQ keeps stored."""
        return "high" if self.level(stored) else "low"

    def capture_states(self):
        """Data states of CAPTURES, three through the first data pin and two through the second."""
        first = self.data[0]
        second = self.data[1] if len(self.data) > 1 else first
        first_side, _ = self.sides(first)[0]
        second_side, _ = self.sides(second)[0]
        pins = (first, first, first, second, second)
        sides = (first_side, first_side, first_side, second_side, second_side)
        return [self.through(pin, side, stored) for pin, side, stored in zip(pins, sides, CAPTURES)]

    def one_state(self):
        """The data state that stores 1 through the first data pin."""
        side, _ = self.sides(self.data[0])[0]
        return self.through(self.data[0], side, 1)


# ------------------------------------------------------------------------------
# CLK and RN to the output over the loads at one slew
# ------------------------------------------------------------------------------

def arc_opening(cell, title, ports, netlist, c, output, ramp, loads_pf, phase_load=PHASE_LOAD):
    """Header, instance, supplies and load of a deck swept over loads_pf, and its phase."""
    lines = header(f"{cell} {title}, {c.name}", c, netlist)
    lines += [f".param cl={loads_pf[0] * 1e-12:.6e}", instance(ports).replace("DUT", cell)]
    lines += supplies(c)
    lines.append(f"cload {output.lower()} 0 {{cl}}")

    # a timeline for the largest load serves every load
    phase = PHASE_BASE + 1.5 * ramp + phase_load * loads_pf[-1] * 1e-12
    return lines, phase


def load_sweep(loads_pf, stop, step):
    return [".control",
            f"foreach load {' '.join(f'{l * 1e-12:.6e}' for l in loads_pf)}",
            "  alterparam cl = $load",
            "  reset",
            f"  tran {step:.4e} {whole_steps(stop, step):.6e}"]


def output_edges(ff):
    """(capture, output edge) of the CLK rises after the first."""
    return [(k, ff.edge(CAPTURES[k])) for k in range(1, len(CAPTURES))]


def arc_states(ff):
    """Held state at the start of each measured phase of the clock arc deck."""
    states = ff.capture_states()
    found = {}
    for k, _ in output_edges(ff):
        state = {ff.clock: 0, **states[k], **({ff.reset: 1} if ff.reset else {})}
        found[k] = {**state, ff.output: ff.level(CAPTURES[k - 1])}
    return found


def clear_states(ff):
    """Held states before and after the clear of the clear arc deck."""
    data = ff.one_state()
    return ({ff.clock: 1, **data, ff.reset: 1, ff.output: ff.level(1)}, {ff.clock: 1, **data, ff.reset: 0})


def clock_arc_deck(cell, ports, netlist, c, ff, slew_ns, loads_pf, step=STEP, phase_load=PHASE_LOAD):
    """Five CLK rises capture 0, 1, 0 through the first data pin and 1, 0 through the second.

    Each output edge occurs twice; the slower of the two stands for the arc.
    """
    vdd, y = c.vdd, ff.output.lower()
    clock = ff.clock
    ramp = C.full_ramp(slew_ns) * 1e-9
    data_ramp = C.full_ramp(DATA_SLEW) * 1e-9
    lines, phase = arc_opening(cell, f"{clock} to {ff.output} at {slew_ns} ns", ports, netlist, c,
                               ff.output, ramp, loads_pf, phase_load)
    for pin in ports:
        if pin not in (*ff.data, clock, "VDD", "VSS", ff.output):
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd}")

    rises = [START + LEAD + k * 2 * phase for k in range(len(CAPTURES))]
    clock_edges = []
    for time in rises:
        clock_edges += [(time, ramp, 1), (time + phase, ramp, 0)]
    lines.append(pwl(clock, waveform(0, clock_edges), vdd))
    states = ff.capture_states()
    for pin in ff.data:
        levels = [state[pin] for state in states]
        changes = [(rises[k] - phase, data_ramp, level) for k, level in enumerate(levels) if k]
        lines.append(pwl(pin, waveform(levels[0], changes), vdd))
    stop = rises[-1] + 2 * phase

    lines += load_sweep(loads_pf, stop, step)
    names = []
    for k, direction in output_edges(ff):
        at = rises[k]
        lines += ["  " + delay_measure(f"d{k}", at, y, direction, vdd),
                  "  " + slew_measure(f"s{k}", y, direction, vdd, at),
                  f"  meas tran q{k} integ i(vvdd) from={at - ramp / 2 - SETTLE:.6e} to={at + phase - ramp / 2 - SETTLE:.6e}",
                  f"  meas tran i{k} find i(vvdd) at={at - ramp / 2 - SETTLE:.6e}"]
        names += [f"d{k}", f"s{k}", f"q{k}", f"i{k}"]
    lines += [f"  echo RESULT load=$load span={phase:.6e} " + " ".join(f"{n}=$&{n}" for n in names),
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["load", "span", *names], len(loads_pf)


def clear_arc_deck(cell, ports, netlist, c, ff, slew_ns, loads_pf, step=STEP, phase_load=PHASE_LOAD):
    """A stored 1 cleared by RN falling with CLK high."""
    vdd, y = c.vdd, ff.output.lower()
    clock, clear = ff.clock, ff.reset
    direction = ff.edge(0)
    ramp = C.full_ramp(slew_ns) * 1e-9
    clock_ramp = C.full_ramp(DATA_SLEW) * 1e-9
    lines, phase = arc_opening(cell, f"{clear} to {ff.output} at {slew_ns} ns", ports, netlist, c,
                               ff.output, ramp, loads_pf, phase_load)
    for pin, level in ff.one_state().items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if level else 0}")
    capture = START + LEAD
    falls = capture + 2 * phase
    # CLK stays high, the slower side state of the clear
    lines.append(pwl(clock, waveform(0, [(capture, clock_ramp, 1)]), vdd))
    lines.append(pwl(clear, waveform(1, [(falls, ramp, 0), (falls + 2 * phase, ramp, 1)]), vdd))
    stop = falls + 2 * phase - ramp

    lines += load_sweep(loads_pf, stop, step)
    lines += ["  " + delay_measure("d1", falls, y, direction, vdd),
              "  " + slew_measure("s1", y, direction, vdd, falls),
              f"  meas tran q1 integ i(vvdd) from={falls - ramp / 2 - SETTLE:.6e} to={stop - SETTLE:.6e}",
              f"  meas tran i1 find i(vvdd) at={falls - ramp / 2 - SETTLE:.6e}",
              f"  meas tran i2 find i(vvdd) at={stop - SETTLE:.6e}",
              f"  echo RESULT load=$load span={stop - falls + ramp / 2:.6e} d1=$&d1 s1=$&s1 q1=$&q1 i1=$&i1 i2=$&i2",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["load", "span", "d1", "s1", "q1", "i1", "i2"], len(loads_pf)


# ------------------------------------------------------------------------------
# Constraints by bisection
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    """One constraint: stimulus with separation sep, and what the output must do.

    expect is "rise" or "fall" (the output must cross within the grown
    reference delay of at) or "high" or "low" (the output must stay there).
    """
    kind:    str
    sources: dict               # pin -> pwl points
    at:      float              # s, 50% point of the judged input edge
    stop:    float              # s
    expect:  str
    low:     float              # s, separation expected to fail
    high:    float              # s, separation expected to pass
    far:     float              # s, reference separation
    step:    float = 5e-12      # s
    fixed:   dict = field(default_factory=dict)


def trial_opening(cell, ports, netlist, c, output, trial):
    """Header, instance, supplies, held pins, sources and load of one trial."""
    vdd, y = c.vdd, output.lower()
    lines = header(f"{cell} {trial.kind}, {c.name}", c, netlist)
    lines += [f".param sep={trial.far:.6e}", instance(ports).replace("DUT", cell)]
    lines += supplies(c)
    for pin, level in trial.fixed.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if level else 0}")
    for pin, points in trial.sources.items():
        lines.append(pwl(pin, points, vdd))
    lines.append(f"cload {y} 0 {C.LOADS[C.CAP_LOAD_INDEX] * 1e-12:.6e}")
    return lines


def verdict(trial, output, c, timely=True):
    """Control lines that judge one run into vector verdict, -1 where unjudged.

    An expected edge must end settled at its rail and, where timely, be past
    the midpoint at $&limit. An expected level must hold from 0.5 ns before
    the judged edge to the end.
    """
    vdd, y = c.vdd, output.lower()
    mid, rail = vdd * C.DELAY_AT, vdd * RAIL_SHARE
    if trial.expect in ("rise", "fall"):
        late = "gt" if trial.expect == "rise" else "lt"
        settled = f"(vend gt {vdd - rail:.4f})" if trial.expect == "rise" else f"(vend lt {rail:.4f})"
        lines = ["  let verdict = -1"]
        if timely:
            lines.append(f"  meas tran vcheck find v({y}) at=$&limit")
        lines.append(f"  meas tran vend find v({y}) at={trial.stop - SETTLE:.6e}")
        lines.append(f"  let verdict = (vcheck {late} {mid:.4f}) & {settled}" if timely else
                     f"  let verdict = {settled}")
        return lines
    extreme, compare = ("min", f"gt {vdd - rail:.4f}") if trial.expect == "high" else ("max", f"lt {rail:.4f}")
    return ["  let verdict = -1",
            f"  meas tran vext {extreme} v({y}) from={trial.at - 0.5e-9:.6e} to={trial.stop - SETTLE:.6e}",
            f"  let verdict = vext {compare}"]


def placed_deck(cell, ports, netlist, c, output, trial, sep):
    """One run with the judged edge at a given separation (s), judged on the value it leaves."""
    lines = trial_opening(cell, ports, netlist, c, output, trial)
    lines += [".control",
              f"alterparam sep = {sep:.6e}",
              "reset",
              f"tran {trial.step:.4e} {whole_steps(trial.stop, trial.step):.6e}",
              *[line.strip() for line in verdict(trial, output, c, timely=False)],
              "echo RESULT verdict=$&verdict",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["verdict"], 1


def reference_run(trial, output, vdd, sep):
    """Control lines of a reference run at separation sep (s), its delay grown into the limit."""
    return [f"alterparam sep = {sep:.6e}", "reset",
            f"tran {trial.step:.4e} {whole_steps(trial.stop, trial.step):.6e}",
            delay_measure("delay", trial.at, output.lower(), trial.expect, vdd),
            "set found = $&delay", "setplot const", "let reference = $found",
            f"let limit = {trial.at:.6e} + {GROWTH} * reference"]


def settled_deck(cell, ports, netlist, c, output, trial, sep, still):
    """One run at a separation sep (s), judged against a reference run at still (s).

    It reports the reference delay, the run's delay over it (-1 where the
    output did not cross) and the verdict.
    """
    if trial.expect not in ("rise", "fall"):
        raise ValueError(f"{trial.kind}: a {trial.expect} level has no reference delay")
    vdd, y = c.vdd, output.lower()
    tran = f"tran {trial.step:.4e} {whole_steps(trial.stop, trial.step):.6e}"
    lines = trial_opening(cell, ports, netlist, c, output, trial)
    lines += [".control", *reference_run(trial, output, vdd, still),
              f"alterparam sep = {sep:.6e}", "reset", tran,
              "let ratio = -1",
              delay_measure("placed", trial.at, y, trial.expect, vdd),
              "let ratio = placed / reference",
              *[line.strip() for line in verdict(trial, output, c)],
              "echo RESULT reference=$&reference ratio=$&ratio verdict=$&verdict",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["reference", "ratio", "verdict"], 1


def search_run(trial, judge, value, indent="  "):
    """Control lines of one trial at separation value, its verdict into vector pass."""
    # Vectors made while a transient plot is current vanish with the next
    # run, so the search state is kept in the const plot.
    lines = [f"let sep = {value}",
             "alterparam sep = $&sep",
             "reset",
             f"tran {trial.step:.4e} {whole_steps(trial.stop, trial.step):.6e}",
             *[line[2:] for line in judge],
             "set outcome = $&verdict",
             "setplot const",
             "let pass = $outcome",
             "if pass lt 0",
             "  let broken = broken + 1",
             "end"]
    return [indent + line for line in lines]


def trial_deck(cell, ports, netlist, c, output, trial):
    """A reference trial, both ends of the range and a fixed bisection."""
    vdd = c.vdd
    lines = trial_opening(cell, ports, netlist, c, output, trial)
    judge = verdict(trial, output, c)

    def run(value):
        return search_run(trial, judge, value)

    lines += [".control", "let broken = 0"]
    if trial.expect in ("rise", "fall"):
        lines += reference_run(trial, output, vdd, trial.far)
    else:
        lines.append("let reference = 0")
    lines += run(f"{trial.high:.6e}") + ["  let passhigh = pass"]
    lines += run(f"{trial.low:.6e}") + ["  let passlow = pass"]
    lines += [f"let low = {trial.low:.6e}",
              f"let high = {trial.high:.6e}",
              "let count = 0",
              f"while count < {STEPS}"]
    lines += run("(low + high) / 2")
    lines += ["  if pass", "    let high = sep", "  else", "    let low = sep", "  end",
              "  let count = count + 1",
              "end",
              "echo RESULT reference=$&reference broken=$&broken passhigh=$&passhigh passlow=$&passlow "
              "low=$&low high=$&high",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["reference", "broken", "passhigh", "passlow", "low", "high"], 1


# ------------------------------------------------------------------------------
# Constraints swept over the data slew
# ------------------------------------------------------------------------------

# The first point of a sweep searches its whole range, and each later point a
# narrow bracket centred on the line through the two points before it, moved
# by whole widths until its ends fail and pass. Every result lies on one grid
# of FINE from 0, and a bisection ends early once its bracket is within
# RESOLUTION of the figure, because a slow edge's constraint of over 1 ns
# needs no picosecond.
FIRST_STEPS = 9
SWEEP_WIDTH = 0.1e-9   # s, bracket of a later point
SWEEP_STEPS = 6
SHIFTS      = 16       # largest count of bracket moves at one point
FINE        = SWEEP_WIDTH / 2 ** SWEEP_STEPS
RESOLUTION  = 0.01     # share of the figure


def affine(time):
    """(constant, sep coefficient) of a pwl time that is a number or an expression in sep."""
    if not isinstance(time, str):
        return float(time), 0
    value = lambda sep: eval(time, {"__builtins__": {}}, {"sep": sep})
    constant = value(0.0)
    coefficient = round((value(1e-9) - constant) / 1e-9)
    if coefficient not in (-1, 0, 1) or abs(value(2e-9) - constant - 2e-9 * coefficient) > 1e-18:
        raise ValueError(f"pwl time {time!r} is not a time plus or minus sep")
    return constant, coefficient


def sweep_sources(trials, vdd):
    """pwl sources whose times are deck parameters, and each trial's values of them."""
    first = trials[0]
    lines, values = [], [dict() for _ in trials]
    for pin, points in first.sources.items():
        parts = []
        for number, (time, level) in enumerate(points):
            name = f"t_{pin.lower()}_{number}"
            terms = [affine(trial.sources[pin][number][0]) for trial in trials]
            if any(trial.sources[pin][number][1] != level for trial in trials):
                raise ValueError(f"{first.kind}: the level of {pin} point {number} differs between slews")
            if len({coefficient for _, coefficient in terms}) != 1:
                raise ValueError(f"{first.kind}: the sep term of {pin} point {number} differs between slews")
            coefficient = terms[0][1]
            sep = {1: " + sep", -1: " - sep", 0: ""}[coefficient]
            parts.append((f"{name}{sep}", level))
            for k, (constant, _) in enumerate(terms):
                values[k][name] = constant
        lines.append(pwl(pin, parts, vdd))
    return lines, values


def sweep_deck(cell, ports, netlist, c, output, trials, slews):
    """One constraint searched at each data slew in turn, a point's bracket predicted from the points before."""
    vdd, y = c.vdd, output.lower()
    first = trials[0]
    if len(trials) != len(slews) or list(slews) != sorted(slews):
        raise ValueError(f"{first.kind}: {len(trials)} trials for the rising slews {list(slews)}")
    sources, values = sweep_sources(trials, vdd)
    lines = header(f"{cell} {first.kind} over {len(slews)} data slews, {c.name}", c, netlist)
    lines += [f".param sep={first.far:.6e}",
              ".param " + " ".join(f"{name}={value:.6e}" for name, value in values[0].items()),
              instance(ports).replace("DUT", cell)]
    lines += supplies(c)
    for pin, level in first.fixed.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if level else 0}")
    lines += sources
    lines.append(f"cload {y} 0 {C.LOADS[C.CAP_LOAD_INDEX] * 1e-12:.6e}")

    lines += [".control", "let broken = 0"]
    keys = ["broken"]
    for k, (trial, slew) in enumerate(zip(trials, slews)):
        tran = f"tran {trial.step:.4e} {whole_steps(trial.stop, trial.step):.6e}"
        judge = verdict(trial, output, c)

        def run(value, indent="  "):
            return search_run(trial, judge, value, indent)

        lines.append(f"* data slew {slew} ns")
        lines += [f"alterparam {name} = {value:.6e}" for name, value in values[k].items()]
        if trial.expect in ("rise", "fall"):
            lines += reference_run(trial, output, vdd, trial.far)
        else:
            lines.append("let reference = 0")

        # bracket, predicted after the first point
        if k == 0:
            steps = FIRST_STEPS
            if abs(trial.high - trial.low - FINE * 2 ** FIRST_STEPS) > 1e-18 or \
                    abs(trial.low / FINE - round(trial.low / FINE)) > 1e-6:
                raise ValueError(f"{first.kind}: range {trial.low} to {trial.high} s is no whole first bracket")
            lines += [f"let low = {trial.low:.6e}", f"let width = {trial.high - trial.low:.6e}"]
        else:
            steps = SWEEP_STEPS
            if k == 1:
                guess = "high0"
            else:
                ratio = (slew - slews[k - 1]) / (slews[k - 1] - slews[k - 2])
                guess = f"high{k - 1} + (high{k - 1} - high{k - 2}) * {ratio:.6g}"
            lines += [f"let guess = {guess}",
                      f"let low = (floor(guess / {FINE:.6e} + 0.5) - {2 ** (SWEEP_STEPS - 1)}) * {FINE:.6e}",
                      f"let width = {SWEEP_WIDTH:.6e}"]
        lines += ["let high = low + width", "let shifts = 0"]
        lines += run("high", "") + ["let passhigh = pass",
                                    f"while (passhigh eq 0) and (shifts lt {SHIFTS})",
                                    "  let low = high", "  let high = high + width"]
        lines += run("high") + ["  let passhigh = pass", "  let shifts = shifts + 1", "end",
                                "if shifts eq 0"]
        lines += run("low") + ["  let passlow = pass",
                               f"  while (passlow eq 1) and (shifts lt {SHIFTS})",
                               "    let high = low", "    let low = low - width"]
        lines += run("low", "    ") + ["    let passlow = pass", "    let shifts = shifts + 1", "  end",
                                       "else", "  let passlow = 0", "end"]

        # bisection, to the finer of FINE and RESOLUTION of the figure
        lines += ["let count = 0", f"while count < {steps}",
                  f"  let res = {RESOLUTION} * abs(high)",
                  f"  if res lt {FINE:.6e}", f"    let res = {FINE:.6e}", "  end",
                  f"  if (high - low) gt (res + {FINE / 2:.6e})"]
        lines += run("(low + high) / 2", "    ")
        lines += ["    if pass", "      let high = sep", "    else", "      let low = sep", "    end",
                  "  end", "  let count = count + 1", "end"]

        # The grid counts are printed, as echo keeps six digits.
        names = ("reference", "passhigh", "passlow", "low", "high", "shifts")
        lines += [f"let {name}{k} = {name}" for name in names]
        lines += [f"let lowcount{k} = low / {FINE:.6e}", f"let highcount{k} = high / {FINE:.6e}"]
        keys += [f"{name}{k}" for name in ("reference", "passhigh", "passlow", "lowcount", "highcount", "shifts")]
    lines += ["echo RESULT " + " ".join(f"{key}=$&{key}" for key in keys), ".endc", ".end"]
    return "\n".join(lines) + "\n", keys, 1


def bracket(value_ns):
    """Widest final bracket (ns) of a sweep's search that ends at value_ns."""
    fine = FINE * 1e9
    return max(fine, RESOLUTION * abs(value_ns)) + fine / 2


def sweep_point(row, k):
    """The search row of point k of a sweep, in the form of a single search's."""
    found = {name: row[f"{name}{k}"] for name in ("reference", "passhigh", "passlow")}
    found.update(low=row[f"lowcount{k}"] * FINE, high=row[f"highcount{k}"] * FINE, broken=row["broken"])
    return found


# ------------------------------------------------------------------------------
# Trials of each constraint
# ------------------------------------------------------------------------------

# search ranges of the separation (s), as (fails, passes)
RANGES = {
    "setup":       (-0.6e-9,  0.2e-9),
    "hold":        ( 0.0,     0.8e-9),
    "recovery":    ( 0.1e-9,  0.9e-9),
    "removal":     (-0.8e-9,  0.0),
    "clock_high":  ( 0.1e-9,  1.3e-9),
    "clock_low":   ( 0.1e-9,  1.3e-9),
    "clear_low":   ( 0.1e-9,  1.3e-9),
}

# A pulse search reaches a full ramp further, because a slow edge needs it.
PULSES = ("clock_high", "clock_low", "clear_low")


def search_range(kind, ramp):
    """Failing and passing ends (s) of one search."""
    low, high = RANGES[kind]
    return (low, high + ramp) if kind in PULSES else (low, high)


def grid(trial):
    """Origin and step (ns) of the separations that a search can return."""
    return trial.low * 1e9, (trial.high - trial.low) * 1e9 / 2 ** STEPS


def timeline(clock_ramp, data_ramp):
    phase = PHASE_BASE + clock_ramp + data_ramp
    first = START + LEAD + clock_ramp / 2
    return phase, first, first + 2 * phase


def trial_timeline(clock_ramp, data_ramp):
    """CLK high, CLK low and judged phases of a setup, hold, recovery or removal trial, and the two rises.

    No data edge falls in the first CLK-high phase, so only the two later
    phases make room for a data ramp.
    """
    high_phase = TRIAL_BASE + clock_ramp
    phase = TRIAL_BASE + clock_ramp + data_ramp
    first = START + LEAD + clock_ramp / 2
    return high_phase, phase, first, first + high_phase + phase


def reference_separation(kind, clock_ramp, data_ramp):
    """Separation (s) of a reference trial, its whole data or RN ramp clear of the CLK ramps.

    A setup or recovery edge is centred in the CLK-low phase, half of
    TRIAL_BASE from either CLK ramp. A hold or removal edge begins TRIAL_BASE
    after the CLK ramp ends, where the output has settled. A removal trial
    judges a level and runs no reference, so there the separation only opens
    the deck.
    """
    if kind in ("setup", "recovery"):
        return (TRIAL_BASE + clock_ramp + data_ramp) / 2
    if kind in ("hold", "removal"):
        return TRIAL_BASE + (clock_ramp + data_ramp) / 2
    raise ValueError(f"{kind} has no reference trial of a data or RN edge")


def data_trial(kind, ff, pin, side, direction, data_slew, clock_slew):
    """Setup or hold of one data pin, in one side state, for its rising or falling edge."""
    clock = ff.clock
    clock_ramp, data_ramp = C.full_ramp(clock_slew) * 1e-9, C.full_ramp(data_slew) * 1e-9
    high_phase, phase, first, second = trial_timeline(clock_ramp, data_ramp)
    clock_points = waveform(0, [(first, clock_ramp, 1), (first + high_phase, clock_ramp, 0),
                                (second, clock_ramp, 1)])
    final = 1 if direction == "rise" else 0
    if kind == "setup":
        judged = final
        points = waveform(1 - final, [(f"{second:.6e} - sep", data_ramp, final)])
    else:
        judged = 1 - final
        # the judged level starts with the CLK fall, so a slow edge leaves the first capture alone
        points = waveform(final, [(first + high_phase + data_ramp / 2, data_ramp, judged),
                                  (f"{second:.6e} + sep", data_ramp, final)])
    fixed = dict(side)
    if ff.reset:
        fixed[ff.reset] = 1
    low, high = RANGES[kind]
    state = " ".join(f"{name}={level}" for name, level in side.items())
    return Trial(f"{kind} {pin} {direction} {state}".strip(), {clock: clock_points, pin: points}, second,
                 second + phase, ff.edge(ff.stored({**side, pin: judged})), low, high,
                 reference_separation(kind, clock_ramp, data_ramp), fixed=fixed)


def clear_trial(kind, ff, reset_slew, clock_slew):
    """Recovery or removal of the clear pin against the CLK rise, a 1 waiting at the data pins."""
    clock, reset = ff.clock, ff.reset
    clock_ramp, reset_ramp = C.full_ramp(clock_slew) * 1e-9, C.full_ramp(reset_slew) * 1e-9
    high_phase, phase, first, second = trial_timeline(clock_ramp, reset_ramp)
    clock_points = waveform(0, [(first, clock_ramp, 1), (first + high_phase, clock_ramp, 0),
                                (second, clock_ramp, 1)])
    release = f"{second:.6e} - sep" if kind == "recovery" else f"{second:.6e} + sep"
    points = waveform(0, [(release, reset_ramp, 1)])
    low, high = RANGES[kind]
    expect = ff.edge(1) if kind == "recovery" else ff.steady(0)
    return Trial(f"{kind} {reset}", {clock: clock_points, reset: points}, second, second + phase,
                 expect, low, high, reference_separation(kind, clock_ramp, reset_ramp), fixed=ff.one_state())


def pulse_trial(kind, ff, stored, clock_slew):
    """Shortest CLK high or low pulse, or RN low pulse, that still works."""
    clock, reset, pin = ff.clock, ff.reset, ff.data[0]
    side, _ = ff.sides(pin)[0]
    ramp = C.full_ramp(clock_slew) * 1e-9
    data_ramp = C.full_ramp(DATA_SLEW) * 1e-9
    phase, first, second = timeline(ramp, data_ramp)
    fixed = dict(side)
    if reset and kind != "clear_low":
        fixed[reset] = 1
    low, high = search_range(kind, ramp)
    expect = ff.edge(stored)
    before, after = ff.through(pin, side, 1 - stored)[pin], ff.through(pin, side, stored)[pin]
    if kind == "clock_high":
        clock_points = waveform(0, [(first, ramp, 1), (first + phase, ramp, 0)]) + pulse(0, f"{second:.6e}", ramp)
        sources = {clock: clock_points, pin: waveform(before, [(first + phase, data_ramp, after)])}
    elif kind == "clock_low":
        clock_points = waveform(0, [(first, ramp, 1)]) + pulse(1, f"{second:.6e} - sep", ramp)
        sources = {clock: clock_points, pin: waveform(before, [(first + 1.5e-9, data_ramp, after)])}
    else:
        fixed[pin] = ff.through(pin, side, 1)[pin]
        # CLK keeps a sharp edge, as RN's max_transition lies past CLK's
        sources = {clock: waveform(0, [(first, data_ramp, 1)]),
                   reset: [(0.0, 1)] + pulse(1, f"{second:.6e}", ramp)}
        expect = ff.edge(0)
    # A slow RN edge clears the cell before its 50% point, so delays are
    # taken from the start of the judged edge.
    stop = second + high + ramp / 2 + phase
    return Trial(f"{kind} {stored} {clock_slew}", sources, second - ramp / 2, stop, expect, low, high, high,
                 fixed=fixed)


# ------------------------------------------------------------------------------
# Energy with the output steady, and leakage in each stored state
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    """Pins that change together one phase after the event before."""
    levels: dict            # pin -> level after the event
    ramp:   float           # s, 0 to 100% time of its edges
    tag:    tuple = None    # measured where given


def event_deck(cell, title, ports, netlist, c, ff, start, events, slowest, nodes=()):
    """A transient of events one phase apart.

    For each tagged event it reports the supply charge from just before the
    event to just before the next one, the supply current at both ends and
    the output level at both ends. Given the cell's internal nodes, it also
    reports the leakage of the state held before each tagged event.
    """
    vdd, y = c.vdd, ff.output.lower()
    phase = PHASE_BASE + 1.5 * slowest
    times = [START + LEAD + k * phase for k in range(len(events))]
    stop = times[-1] + phase
    bounds = [t - e.ramp / 2 - SETTLE for t, e in zip(times, events)] + [stop - SETTLE]
    inputs = [p for p in ports if p in start]

    lines = header(f"{cell} {title}, {c.name}", c, netlist)
    lines += [instance(ports).replace("DUT", cell), *supplies(c)]
    lines.append(f"cload {y} 0 {C.LOADS[C.CAP_LOAD_INDEX] * 1e-12:.6e}")
    for pin in inputs:
        edges = [(t, e.ramp, e.levels[pin]) for t, e in zip(times, events) if pin in e.levels]
        source = pwl(pin, waveform(start[pin], edges), vdd)
        if nodes:
            # the operating points below take the DC value, the transient the pwl
            lines.append(f".param level_{pin.lower()} = {vdd if start[pin] else 0}")
            source = source.replace(" 0 pwl(", f" 0 dc {{level_{pin.lower()}}} pwl(", 1)
        lines.append(source)
    for node in nodes:
        lines += [f".param guess_{node} = 0", f".nodeset v(xdut.{node}) = {{guess_{node}}}"]

    # Each operating point resets the circuit, so the transient figures are
    # kept in variables and the operating points run after all of them.
    lines += [".control", f"tran {POWER_STEP:.4e} {whole_steps(stop, POWER_STEP):.6e}"]
    points, names, spans, levels = [], [], {}, dict(start)
    for k, event in enumerate(events):
        before = dict(levels)
        levels.update(event.levels)
        if event.tag is None:
            continue
        a, b = bounds[k], bounds[k + 1]
        lines += [f"meas tran q{k} integ i(vvdd) from={a:.6e} to={b:.6e}",
                  f"meas tran ia{k} find i(vvdd) at={a:.6e}",
                  f"meas tran ib{k} find i(vvdd) at={b:.6e}",
                  f"meas tran va{k} find v({y}) at={a:.6e}",
                  f"meas tran vb{k} find v({y}) at={b:.6e}"]
        measured = [f"{name}{k}" for name in ("q", "ia", "ib", "va", "vb")]
        lines += [f"set {name} = $&{name}" for name in measured]
        names += measured
        spans[k] = b - a
        if not nodes:
            continue
        for node in nodes:
            lines += [f"meas tran n{k}_{node} find v(xdut.{node}) at={a:.6e}", f"set n{k}_{node} = $&n{k}_{node}"]
        points += [f"alterparam level_{pin.lower()} = {vdd if before[pin] else 0}" for pin in inputs]
        points += [f"alterparam guess_{node} = $n{k}_{node}" for node in nodes]
        points += ["reset", "op", "let leak = i(vvdd)", f"let level = v({y})",
                   f"set leak{k} = $&leak", f"set vop{k} = $&level", "setplot const"]
        names += [f"leak{k}", f"vop{k}"]
    lines += points
    lines += ["echo RESULT " + " ".join(f"{n}=${n}" for n in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names, 1, spans


def internal_nodes(netlist, cell):
    """Nodes of an extracted cell that are not its ports, from its devices and wiring."""
    text = Path(netlist).read_text()
    if f".subckt {cell} " not in text or ".ends" not in text.split(f".subckt {cell} ", 1)[1]:
        raise ValueError(f"{netlist} holds no complete .subckt {cell}")
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0].splitlines()
    ports = set(body[0].split())
    nodes = set()
    for line in body[1:]:
        words = line.split()
        if not words:
            continue
        count = {"x": 4, "m": 4, "c": 2, "r": 2}.get(words[0][0].lower(), 0)
        nodes.update(words[1:1 + count])
    return sorted(node for node in nodes - ports if node not in ("0",))


def clock_power_events(ff, ramp):
    """CLK edges in each stored value and data state, and with RN low.

    A CLK rise stores the value, the data move to the state while CLK is
    high, and CLK falls and rises again with that state at the pins. The fall
    is measured in every case. The rise is measured too, and it leaves the
    output steady only where the state stores the same value.
    """
    clock, reset = ff.clock, ff.reset
    data_ramp = C.full_ramp(DATA_SLEW) * 1e-9
    side, _ = ff.sides(ff.data[0])[0]
    events = []
    for stored in (0, 1):
        capture = ff.through(ff.data[0], side, stored)
        for state in logic.states(list(ff.data)):
            case = {**state, **({reset: 1} if reset else {}), "stored": stored}
            events += [Event(capture, data_ramp),
                       Event({clock: 1}, data_ramp),
                       Event(dict(state), data_ramp),
                       Event({clock: 0}, ramp, ("clock_fall", case)),
                       Event({clock: 1}, ramp, ("clock_rise", case)),
                       Event({clock: 0}, ramp)]
    if reset:
        # RN low clears the cell and holds it while CLK runs
        state = {pin: 0 for pin in ff.data}
        case = {**state, reset: 0, "stored": 0}
        events += [Event({**state, reset: 0}, data_ramp),
                   Event({clock: 1}, ramp, ("clock_rise", case)),
                   Event({clock: 0}, ramp, ("clock_fall", case)),
                   Event({reset: 1}, data_ramp)]
    return events


def input_power_events(ff, ramp):
    """Each data pin's edges at either CLK level in its first side state, and RN's with a stored 0."""
    clock, reset = ff.clock, ff.reset
    data_ramp = C.full_ramp(DATA_SLEW) * 1e-9
    events = []
    for pin in ff.data:
        side, _ = ff.sides(pin)[0]
        events.append(Event({**side, pin: 0}, data_ramp))
        for level in (0, 1):
            events += [Event({pin: 1}, ramp, ("input_rise", pin, level)),
                       Event({pin: 0}, ramp, ("input_fall", pin, level)),
                       Event({clock: 1 - level}, data_ramp)]
    if reset:
        side, _ = ff.sides(ff.data[0])[0]
        events += [Event(ff.through(ff.data[0], side, 0), data_ramp),
                   Event({clock: 1}, data_ramp),
                   Event({clock: 0}, data_ramp)]
        for level in (0, 1):
            events += [Event({reset: 0}, ramp, ("input_fall", reset, level)),
                       Event({reset: 1}, ramp, ("input_rise", reset, level)),
                       Event({clock: 1 - level}, data_ramp)]
    return events


def power_start(ff):
    """Levels of the inputs before the first event."""
    return {**{pin: 0 for pin in ff.data}, ff.clock: 0, **({ff.reset: 1} if ff.reset else {})}
