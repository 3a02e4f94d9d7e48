# ==============================================================================
# sequence.py  Timed vector sequences of the clocked cells
# ==============================================================================

import itertools
import re
from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# Timing of one cycle (ps)
# ------------------------------------------------------------------------------

# CLK is low for the first half of a cycle and rises at its middle. Data moves
# in the middle of the low phase, far from either CLK edge, because the ELFF
# captures data that arrives after the CLK rise.
PERIOD      = 5000
RISE        = PERIOD // 2
DATA_AT     = PERIOD // 4
SLEW        = 350          # 20% to 80%, the CLK max_transition
LOAD_PF     = 0.01
GUARD       = 50           # past a recovery or removal limit

# RN falls this long after the CLK rise, early, in the middle and late in a
# window of about 480 ps at the typical corner.
OFFSETS     = (50, 250, 400)

# Samples are read just before CLK falls and just before the next data move,
# each clear of the nearest input ramp.
SAMPLE_HIGH = PERIOD - 100
SAMPLE_LOW  = PERIOD + DATA_AT - 400


class SequenceError(ValueError):
    """A sequence that does not exercise what the check claims of it."""


@dataclass(frozen=True)
class Event:
    time:  int     # ps, the 50% crossing
    pin:   str
    value: int


@dataclass(frozen=True)
class Sample:
    time:  int     # ps
    label: str     # the vector that the sample judges


@dataclass
class Sequence:
    cell:        str
    data:        list            # data pins
    clock:       str
    clear:       str             # clear pin, or None
    output:      str
    inverted:    bool            # the output is QN = !IQ
    initial:     dict            # pin -> value at time 0
    events:      list = field(default_factory=list)
    samples:     list = field(default_factory=list)
    rises:       list = field(default_factory=list)   # CLK rise times
    mid_window:  list = field(default_factory=list)   # (CLK rise, RN fall) pairs
    held_reset:  tuple = None                          # (from, to) with RN low, CLK running, F true
    end:         int = 0

    @property
    def pins(self):
        """Every input: data, clock and clear."""
        return self.data + [self.clock] + ([self.clear] if self.clear else [])

    def value_at(self, pin, time):
        """The level of a pin just before time."""
        earlier = [event for event in self.events if event.pin == pin and event.time < time]
        if not earlier:
            return self.initial[pin]
        return max(earlier, key=lambda event: event.time).value


# ------------------------------------------------------------------------------
# Register function
# ------------------------------------------------------------------------------

def function(expression, values):
    """Value of a Liberty or Verilog expression of & | ! and pin names."""
    if not re.fullmatch(r"[A-Za-z0-9_&|!() ]+", expression):
        raise SequenceError(f"cannot read the expression {expression!r}")
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                  lambda match: f"values[{match.group(0)!r}]", expression)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {"values": values})))
    except KeyError as error:
        raise SequenceError(f"{expression!r} names {error}, which is no data pin") from None


def gray(count):
    """Every combination of count bits, one bit changing at a time."""
    return [tuple((k ^ (k >> 1)) >> bit & 1 for bit in reversed(range(count))) for k in range(2 ** count)]


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

class Builder:
    def __init__(self, topology, recovery=None, removal=None):
        register = topology.register
        if register is None:
            raise SequenceError(f"{topology.name} has no register")
        self.register = register
        self.clear = register.clear_pin
        output, = topology.outputs
        self.sequence = Sequence(
            cell=topology.name,
            data=[pin for pin in topology.inputs if pin not in (register.clocked_on, self.clear)],
            clock=register.clocked_on, clear=self.clear, output=output,
            inverted=topology.function[output] == "IQN", initial={})
        self.recovery, self.removal = recovery, removal
        self.cycle = 0
        s = self.sequence
        s.initial = {pin: 0 for pin in s.data}
        s.initial[s.clock] = 0
        if self.clear:
            s.initial[self.clear] = 0

    def start(self):
        return self.cycle * PERIOD

    def set(self, time, pin, value):
        s = self.sequence
        if s.value_at(pin, time + 1) != value:
            s.events.append(Event(time, pin, value))

    def step(self, vector, label, clear=None):
        """One cycle: data moves, CLK rises and falls, two samples.

        clear is None (RN untouched), or (time in the cycle, level) for RN.
        """
        s, start = self.sequence, self.start()
        for pin, value in zip(s.data, vector):
            self.set(start + DATA_AT, pin, value)
        if clear is not None:
            offset, level = clear
            if not DATA_AT < offset < PERIOD - SLEW:
                raise SequenceError(f"{s.cell}: an RN edge at {offset} ps lies outside the cycle's free span")
            self.set(start + offset, self.clear, level)
        self.set(start + RISE, s.clock, 1)
        self.set(start + PERIOD, s.clock, 0)
        s.rises.append(start + RISE)
        s.samples.append(Sample(start + SAMPLE_HIGH, f"{label}, CLK high"))
        s.samples.append(Sample(start + SAMPLE_LOW, f"{label}, CLK low"))
        self.cycle += 1
        return start

    def vector(self, values):
        return tuple(values[pin] for pin in self.sequence.data)

    def name(self, vector):
        return " ".join(f"{pin}={value}" for pin, value in zip(self.sequence.data, vector))

    def true_and_false(self):
        """A data vector with F true and one with F false."""
        s = self.sequence
        found = {}
        for vector in itertools.product((0, 1), repeat=len(s.data)):
            found.setdefault(function(self.register.next_state, dict(zip(s.data, vector))), vector)
        if set(found) != {0, 1}:
            raise SequenceError(f"{s.cell}: {self.register.next_state} is constant")
        return found[1], found[0]

    # parts of the sequence

    def power_up(self):
        s = self.sequence
        if self.clear:
            self.step(self.vector(s.initial), "power-up with RN low")
            self.set(self.start() + DATA_AT, self.clear, 1)
        else:
            self.step(self.vector(s.initial), "first capture after power-up")

    def every_vector(self):
        """Each data vector captured twice in Gray order, then once in binary order."""
        count = len(self.sequence.data)
        for vector in gray(count):
            self.step(vector, f"{self.name(vector)}, captured")
            self.step(vector, f"{self.name(vector)}, held")
        for vector in itertools.product((0, 1), repeat=count):
            self.step(vector, f"{self.name(vector)}, again")

    def reset_held(self):
        """RN low with CLK running, through every data vector, F true first."""
        s = self.sequence
        true, _ = self.true_and_false()
        vectors = [true] + [v for v in itertools.product((0, 1), repeat=len(s.data)) if v != true]
        first = self.start()
        for number, vector in enumerate(vectors):
            clear = (DATA_AT + 1, 0) if number == 0 else None
            self.step(vector, f"{self.name(vector)} with RN held low", clear=clear)
        s.held_reset = (first + RISE, self.start())
        self.set(self.start() + DATA_AT + 1, self.clear, 1)

    def release_near_edges(self):
        """RN released a guard beyond recovery before a rise, and a guard beyond removal after one."""
        if self.recovery is None or self.removal is None:
            raise SequenceError(f"{self.sequence.cell}: recovery and removal are needed")
        true, false = self.true_and_false()
        self.step(false, "stored 0 before a reset")
        self.step(true, "reset asserted in the low phase", clear=(DATA_AT + 1, 0))
        before = RISE - round(self.recovery) - GUARD
        self.step(true, f"RN released {RISE - before} ps before the CLK rise, F true", clear=(before, 1))
        self.step(false, "stored 0 after the release")
        self.step(true, "reset asserted in the low phase", clear=(DATA_AT + 1, 0))
        after = RISE + max(round(self.removal), 0) + GUARD
        self.step(true, f"RN released {after - RISE} ps after the CLK rise, F true", clear=(after, 1))
        self.step(true, "first capture after that release")

    def reset_mid_evaluation(self):
        """RN asserted inside the window of a capture of F true, from either stored value."""
        s = self.sequence
        true, false = self.true_and_false()
        for stored, before in (("0", false), ("1", true)):
            for offset in OFFSETS:
                self.step(before, f"stored {stored} before a reset")
                start = self.step(true, f"RN asserted {offset} ps after the CLK rise, stored {stored}, F true",
                                  clear=(RISE + offset, 0))
                s.mid_window.append((start + RISE, start + RISE + offset))
                self.step(true, "RN released in the low phase, F true", clear=(DATA_AT + 1, 1))

    def finish(self):
        s = self.sequence
        s.events.sort(key=lambda event: event.time)
        s.end = self.start() + DATA_AT
        return s


def build(topology, recovery=None, removal=None):
    """The full sequence of one clocked cell; recovery and removal in ps."""
    builder = Builder(topology, recovery, removal)
    builder.power_up()
    builder.every_vector()
    if builder.clear:
        builder.reset_held()
        builder.release_near_edges()
        builder.reset_mid_evaluation()
    sequence = builder.finish()
    validate(sequence, topology)
    return sequence


# ------------------------------------------------------------------------------
# Validation
# ------------------------------------------------------------------------------

def input_space(sequence):
    """Every state of the data pins and of the clear pin."""
    pins = sequence.data + ([sequence.clear] if sequence.clear else [])
    return pins, set(itertools.product((0, 1), repeat=len(pins)))


def validate(sequence, topology):
    """Refuse a sequence that misses an input state or a reset case."""
    pins, space = input_space(sequence)
    if len(sequence.rises) < len(space):
        raise SequenceError(f"{sequence.cell}: {len(sequence.rises)} CLK rises are fewer than the "
                            f"{len(space)} states of {' '.join(pins)}")
    seen = {tuple(sequence.value_at(pin, rise) for pin in pins) for rise in sequence.rises}
    missing = sorted(space - seen)
    if missing:
        shown = ", ".join(" ".join(f"{p}={v}" for p, v in zip(pins, state)) for state in missing[:4])
        raise SequenceError(f"{sequence.cell}: no CLK rise sees {shown}")
    if not sequence.samples:
        raise SequenceError(f"{sequence.cell}: no sample is taken")
    if sequence.clear:
        if not sequence.mid_window:
            raise SequenceError(f"{sequence.cell}: RN is never asserted inside a window")
        if sequence.held_reset is None:
            raise SequenceError(f"{sequence.cell}: RN is never held low with CLK running")
    times = [event.time for event in sequence.events]
    if times != sorted(times):
        raise SequenceError(f"{sequence.cell}: events are out of order")
    return sequence
