import itertools
import re

# CELLS
# Inputs in port order, and each output's function in Liberty syntax.
CELLS = {
    "ids_inv_1": {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "ids_tap_1": {"inputs": [], "outputs": {}},
}

# CORNERS
# name: (model section of cornerMOShv.lib, VDD in V, temperature in C, Liberty name)
CORNERS = {
    "tt": ("mos_tt", 3.3, 25, "idle_spacer_tt_3p30V_25C"),
    "ss": ("mos_ss", 3.0, 125, "idle_spacer_ss_3p00V_125C"),
}

# TABLE INDICES
# Slews in ns (20 to 80 %) and loads in pF. Input pins of the library take 4 to
# 10 fF, so the loads run from one small pin (2 fF) to about twenty pins and a
# long wire (200 fF). The slews cover the fastest edge our cells make at 2 fF at
# tt (about 30 ps) up to the slowest at 200 fF at ss (about 1.5 ns for the
# inverter, more through stacked devices), with margin to 3 ns. Both are spaced
# by about a factor of 3, so the tables bend gently between entries.
SLEWS = [0.03, 0.1, 0.3, 1.0, 3.0]
LOADS = [0.002, 0.008, 0.025, 0.07, 0.2]


class FunctionError(Exception):
    pass


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function of !, &, | and ^ for the pin values."""
    if not re.fullmatch(r"[\w\s!&|^()]+", function):
        raise FunctionError(f"'{function}' is no function of !, &, | and ^")
    names = set(re.findall(r"[A-Za-z_]\w*", function))
    if missing := names - set(values):
        raise FunctionError(f"'{function}' names {', '.join(sorted(missing))}, which has no value")
    text = re.sub(r"[A-Za-z_]\w*", lambda found: str(int(bool(values[found.group()]))), function)
    return eval(text.replace("!", "1-"), {"__builtins__": {}}) & 1


def arcs(cell):
    """(input, output, sense, side states): every side state of the other inputs
    in which the output follows the input, grouped by the sense it follows with."""
    description = CELLS[cell]
    found = []
    for pin in description["inputs"]:
        others = [name for name in description["inputs"] if name != pin]
        for output, function in description["outputs"].items():
            by_sense = {}
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(function, side | {pin: level}) for level in (0, 1))
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    by_sense.setdefault(sense, []).append(side)
            found += [(pin, output, sense, states) for sense, states in by_sense.items()]
    return found


def states(cell):
    """Every input vector of the cell, as {pin: level}."""
    inputs = CELLS[cell]["inputs"]
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(vector):
    """A Liberty condition for an input vector, such as 'A&!B'."""
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())
