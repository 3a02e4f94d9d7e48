# ==============================================================================
# logic.py  Boolean functions of cells and their unateness
# ==============================================================================

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")
PYTHON = {"!": " not ", "&": " and ", "|": " or ", "^": " != ", "(": "(", ")": ")"}


def compile_function(expression, inputs):
    """A Python predicate of the input values for a Verilog-style expression."""
    parts = []
    for name, symbol in TOKEN.findall(expression):
        if name:
            if name not in inputs:
                raise ValueError(f"function {expression!r} names {name}, which is no input")
            parts.append(f"v[{name!r}]")
        elif symbol in PYTHON:
            parts.append(PYTHON[symbol])
        elif symbol.strip():
            raise ValueError(f"function {expression!r} has an unknown symbol {symbol!r}")
    code = compile("".join(parts).strip(), "<function>", "eval")
    return lambda v: bool(eval(code, {}, {"v": v}))


def states(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def sensitising(expression, inputs, pin):
    """Side states in which pin decides the output, with the arc's sense."""
    f = compile_function(expression, inputs)
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = f({**side, pin: 0}), f({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def sense(expression, inputs, pin):
    senses = {s for _, s in sensitising(expression, inputs, pin)}
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"
