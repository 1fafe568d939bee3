import itertools
import re

# CELLS
# Inputs in port order, and each output's function in Liberty syntax. A
# state-holding cell names its state nodes, each set and reset by a function of
# the inputs and held otherwise, the fixed sequence of input toggles, from
# every input low, that the characteriser plays to reach each of its arcs, and
# the level of each inner net of the schematic that stores the state or
# carries an input to the stored node. Operating points start from these.
C_ELEMENT = {"inputs": ["A", "B"], "outputs": {"Q": "IQ"}, "nodes": {"IQ": {"set": "A&B", "reset": "!A&!B"}},
             "sequence": ["A", "B", "A", "B", "B", "A", "B", "A"], "inner": {"qn": "!IQ"}}
CELLS = {
    "ids_inv_1": {"inputs": ["A"], "outputs": {"Y": "!A"}},
    "ids_tap_1": {"inputs": [], "outputs": {}},
    "ids_c2_1": C_ELEMENT,
    "ids_c2s_1": C_ELEMENT,
    "ids_xor2_1": {"inputs": ["A_T", "A_F", "B_T", "B_F"], "outputs": {"Y_T": "M_TF|M_FT", "Y_F": "M_TT|M_FF"},
                   "nodes": {"M_TF": {"set": "A_T&B_F", "reset": "!A_T&!B_F"},
                             "M_FT": {"set": "A_F&B_T", "reset": "!A_F&!B_T"},
                             "M_TT": {"set": "A_T&B_T", "reset": "!A_T&!B_T"},
                             "M_FF": {"set": "A_F&B_F", "reset": "!A_F&!B_F"}},
                   "legal": "!(A_T&A_F)&!(B_T&B_F)",
                   "sequence": ["A_T", "B_T", "A_T", "A_F", "B_T", "A_F", "A_T", "B_F", "A_T", "A_F", "B_F", "A_F", "A_F",
                                "B_T", "A_F", "A_T", "B_T", "A_T", "A_F", "B_F", "A_F", "A_T", "B_F", "A_T", "A_T", "B_T",
                                "A_T", "B_T", "A_T", "B_F", "A_T", "B_F", "A_F", "B_T", "A_F", "B_T", "A_F", "B_F", "A_F",
                                "B_F", "A_T", "B_T", "B_T", "B_F", "A_T", "A_T", "B_F", "B_T", "A_T", "A_F", "B_T", "B_F",
                                "A_F", "A_F", "B_F", "B_T", "A_F"],
                   "inner": {"qn_tf": "!M_TF", "qn_ft": "!M_FT", "qn_tt": "!M_TT", "qn_ff": "!M_FF",
                             "q_tf": "M_TF", "q_ft": "M_FT", "q_tt": "M_TT", "q_ff": "M_FF"}},
    "ids_fac_1": {"inputs": ["A_T", "A_F", "B_T", "B_F", "CI_T", "CI_F"], "outputs": {"CO_T": "M_T", "CO_F": "M_F"},
                  "nodes": {"M_T": {"set": "A_T&B_T|A_T&CI_T|B_T&CI_T", "reset": "!A_T&!B_T&!CI_T"},
                            "M_F": {"set": "A_F&B_F|A_F&CI_F|B_F&CI_F", "reset": "!A_F&!B_F&!CI_F"}},
                  "legal": "!(A_T&A_F)&!(B_T&B_F)&!(CI_T&CI_F)",
                  "sequence": ["A_T", "B_T", "A_T", "B_T", "A_T", "CI_T", "A_T", "CI_T", "A_F", "B_F", "A_F", "B_F",
                               "A_F", "CI_F", "A_F", "CI_F", "B_T", "A_T", "B_T", "A_T", "B_T", "CI_T", "B_T", "B_F",
                               "A_F", "B_F", "A_F", "B_F", "CI_T", "CI_F", "CI_F", "CI_T", "A_T", "B_F", "CI_T", "CI_F",
                               "B_F", "A_T", "B_F", "CI_F", "CI_T", "B_T", "CI_T", "CI_F", "A_F"],
                  "inner": {"zn_t": "!M_T", "zn_f": "!M_F"}},
    "ids_cd2_1": {"inputs": ["A_T", "A_F", "B_T", "B_F"], "outputs": {"CD": "IQ"},
                  "nodes": {"IQ": {"set": "(A_T|A_F)&(B_T|B_F)", "reset": "!A_T&!A_F&!B_T&!B_F"}},
                  "legal": "!(A_T&A_F)&!(B_T&B_F)",
                  "sequence": ["A_T", "B_T", "A_T", "B_T", "A_T", "B_F", "A_T", "B_F", "A_F", "B_T", "B_T", "A_F",
                              "A_F", "B_F", "A_F", "A_T", "B_F", "A_T", "B_T", "A_T", "A_T", "B_T", "B_T", "A_F",
                              "A_F", "B_T", "B_F", "A_T", "A_T", "B_F", "B_F", "A_F"],
                  "inner": {"qn": "!IQ", "a_or": "A_T|A_F", "b_or": "B_T|B_F"}},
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


class SequenceError(Exception):
    pass


def names_in(function):
    return set(re.findall(r"[A-Za-z_]\w*", function))


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function of !, &, | and ^ for the pin values."""
    if not re.fullmatch(r"[\w\s!&|^()]+", function):
        raise FunctionError(f"'{function}' is no function of !, &, | and ^")
    if missing := names_in(function) - set(values):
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


# STATE-HOLDING CELLS
def holds_state(cell):
    return bool(CELLS[cell].get("nodes"))


def next_nodes(cell, vector, nodes):
    """The state nodes after the inputs take the vector, from the nodes held before."""
    found = {}
    for node, rule in CELLS[cell]["nodes"].items():
        rises, falls = evaluate(rule["set"], vector), evaluate(rule["reset"], vector)
        if rises and falls:
            raise FunctionError(f"{cell}: {node} is both set and reset by {when(vector)}")
        found[node] = 1 if rises else 0 if falls else nodes.get(node)
    return found


def shown(cell, vector, nodes):
    """Each output's level for the inputs and state nodes."""
    return {output: evaluate(function, vector | nodes) for output, function in CELLS[cell]["outputs"].items()}


def start(cell):
    """The state with every input low, which every node must settle in."""
    vector = dict.fromkeys(CELLS[cell]["inputs"], 0)
    nodes = next_nodes(cell, vector, {})
    if None in nodes.values():
        raise FunctionError(f"{cell}: with every input low, {', '.join(n for n, v in nodes.items() if v is None)} "
                            "is neither set nor reset")
    return vector, nodes


def key(vector, nodes):
    return tuple(vector.items()), tuple(nodes.items())


def allowed(cell, vector):
    return evaluate(CELLS[cell].get("legal", "1"), vector) == 1


def reachable(cell):
    """Every (vector, nodes) state reached from the start by toggling one
    input at a time through allowed vectors."""
    first = start(cell)
    found, queue = {key(*first): first}, [first]
    while queue:
        vector, nodes = queue.pop(0)
        for pin in CELLS[cell]["inputs"]:
            moved = vector | {pin: 1 - vector[pin]}
            if not allowed(cell, moved):
                continue
            after = (moved, next_nodes(cell, moved, nodes))
            if key(*after) not in found:
                found[key(*after)] = after
                queue.append(after)
    return list(found.values())


def toggle(cell, vector, nodes, pin):
    """One input change: (arcs it makes, the state after), where each arc is
    (pin, output, output edge, sense, side state). The side state holds the
    state nodes that the output's function reads and the other inputs that
    it or those nodes read."""
    moved = vector | {pin: 1 - vector[pin]}
    after = next_nodes(cell, moved, nodes)
    before_out, after_out = shown(cell, vector, nodes), shown(cell, moved, after)
    made = []
    for output, function in CELLS[cell]["outputs"].items():
        read = names_in(function)
        for node in nodes:
            if node in read:
                read |= names_in(CELLS[cell]["nodes"][node]["set"]) | names_in(CELLS[cell]["nodes"][node]["reset"])
        side = {name: level for name, level in (vector | nodes).items() if name in read and name != pin}
        if before_out[output] != after_out[output]:
            edge = "rise" if after_out[output] else "fall"
            sense = "positive_unate" if after_out[output] == moved[pin] else "negative_unate"
            made.append((pin, output, edge, sense, side))
    return made, (moved, after)


def state_arcs(cell):
    """{(pin, output, edge, sense): side states} over every reachable state."""
    found = {}
    for vector, nodes in reachable(cell):
        for pin in CELLS[cell]["inputs"]:
            if not allowed(cell, vector | {pin: 1 - vector[pin]}):
                continue
            for pin_, output, edge, sense, side in toggle(cell, vector, nodes, pin)[0]:
                sides = found.setdefault((pin_, output, edge, sense), [])
                if side not in sides:
                    sides.append(side)
    return found


def walk(cell, sequence=None):
    """The cell's sequence played from the start: for each toggle, (pin, the
    state before, the arcs it makes, the state after)."""
    sequence = CELLS[cell]["sequence"] if sequence is None else sequence
    state, steps = start(cell), []
    for pin in sequence:
        if pin not in CELLS[cell]["inputs"]:
            raise SequenceError(f"{cell}: the sequence toggles {pin}, which is no input")
        if not allowed(cell, state[0] | {pin: 1 - state[0][pin]}):
            raise SequenceError(f"{cell}: toggle {len(steps) + 1} of the sequence ({pin}) leads to a vector that is not allowed")
        made, after = toggle(cell, *state, pin)
        steps.append((pin, state, made, after))
        state = after
    return steps


def check_sequence(cell, sequence=None):
    """The walk, once it is known to reach every arc from every side state."""
    steps = walk(cell, sequence)
    reached = [(pin, output, edge, sense, side) for _, _, made, _ in steps for pin, output, edge, sense, side in made]
    for (pin, output, edge, sense), sides in state_arcs(cell).items():
        for side in sides:
            if (pin, output, edge, sense, side) not in reached:
                state = " ".join(f"{name}={level}" for name, level in side.items())
                raise SequenceError(f"{cell}: the sequence never reaches {pin} to {output} {edge} from {state}")
    return steps


def condition(sides, names):
    """A Liberty condition on the named pins that holds in each side state."""
    vectors = []
    for side in sides:
        vector = {name: side[name] for name in names if name in side}
        if vector and vector not in vectors:
            vectors.append(vector)
    return "|".join(f"({when(vector)})" for vector in vectors) if len(vectors) > 1 else when(vectors[0]) if vectors else ""


def statetable(cell):
    """(input names, node names, rows) of a Liberty statetable."""
    inputs, nodes = CELLS[cell]["inputs"], list(CELLS[cell]["nodes"])
    rows = []
    for vector in states(cell):
        after = next_nodes(cell, vector, dict.fromkeys(nodes))
        now = " ".join("H" if vector[name] else "L" for name in inputs)
        rows.append(f"{now} : {' '.join('-' for _ in nodes)} : {' '.join({1: 'H', 0: 'L', None: 'N'}[after[n]] for n in nodes)}")
    return inputs, nodes, rows


def cover(cell):
    """A short toggle sequence that makes every arc from every side state:
    from each state, the nearest toggle that makes an arc not yet made, by a
    breadth-first search in input order. The cells' fixed sequences were
    written with it."""
    needed = {(*arc, tuple(side.items())) for arc, sides in state_arcs(cell).items() for side in sides}
    state, sequence, made = start(cell), [], set()
    while made != needed:
        queue, seen, found = [(state, [])], {key(*state)}, None
        while queue and not found:
            current, path = queue.pop(0)
            for pin in CELLS[cell]["inputs"]:
                if not allowed(cell, current[0] | {pin: 1 - current[0][pin]}):
                    continue
                arcs, after = toggle(cell, *current, pin)
                if {(*arc[:4], tuple(arc[4].items())) for arc in arcs} - made:
                    found = path + [pin]
                    break
                if key(*after) not in seen:
                    seen.add(key(*after))
                    queue.append((after, path + [pin]))
        if not found:
            raise SequenceError(f"{cell}: no toggle reaches the arcs still missing")
        for pin in found:
            arcs, state = toggle(cell, *state, pin)
            made |= {(*arc[:4], tuple(arc[4].items())) for arc in arcs}
        sequence += found
    return sequence
