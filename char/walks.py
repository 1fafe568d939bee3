from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import cells
import measure
import spice

SETTLE = 4.0  # ns allowed for every output to settle after an edge
QUIET = 0.5  # share of SETTLE after a toggle that makes no arc
START = 1.0  # ns of operating point before the first edge
MAX_STEP = 0.1  # ns, the largest ngspice time step

# The truncation-error limit is tightened from ngspice's trtol=7, so that the
# step shrinks on every edge and the flat parts between edges take long steps.
# On ids_c2s_1 at tt this moved delays by 0.08 % and slews by 0.95 % against a
# 5 ps step cap, in a fifth of the time.
OPTIONS = ".option trtol=1 reltol=1e-4"
NANO = 1e-9


class WalkError(Exception):
    pass


@dataclass
class Walk:
    """One ngspice session of a state-holding cell: its fixed sequence played
    at one slew, repeated for every load."""
    cell: str
    corner: str
    slew: float
    steps: list
    netlist: Path = None
    folder: Path = None
    settle: float = SETTLE
    loads: list = field(default_factory=lambda: list(cells.LOADS))
    ramp: float = 0.0
    results: list = field(default_factory=list)

    def __post_init__(self):
        # A toggle that makes no arc only moves the state on, so its ramp is
        # the fastest slew's and its window shorter.
        self.ramp = self.slew / 0.6
        quick = cells.SLEWS[0] / 0.6
        self.windows = [(self.ramp, self.settle) if made else (quick, self.settle * QUIET)
                        for _, _, made, _ in self.steps]

    def begins(self, index):
        """Start of the input ramp of one toggle, in ns."""
        return START + sum(ramp + settle for ramp, settle in self.windows[:index])

    @property
    def stop(self):
        return self.begins(len(self.steps))

    def where(self, load=None, index=None):
        point = f"slew {self.slew:g} ns" + (f", load {load * 1e3:g} fF" if load is not None else "")
        if index is not None:
            pin, (vector, _), made, _ = self.steps[index]
            edge = "rise" if vector[pin] == 0 else "fall"
            arcs = ", ".join(f"{pin} to {output} {out_edge}" for _, output, out_edge, _, _ in made) or f"{pin} {edge}"
            point += f", toggle {index + 1} ({arcs})"
        return f"{self.cell} at {self.corner}, {point}"


def nodes_of(cell):
    description = cells.CELLS[cell]
    return {"VDD": "vdd", "VSS": "0"} | {pin: pin.lower() for pin in description["inputs"] + list(description["outputs"])}


def waves(task, vdd):
    """A piecewise-linear source for each input that plays the sequence."""
    points = {pin: [(0.0, 0.0)] for pin in cells.CELLS[task.cell]["inputs"]}
    for index, (pin, (vector, _), _, _) in enumerate(task.steps):
        begin = task.begins(index)
        level = vdd * vector[pin]
        points[pin] += [(begin, level), (begin + task.windows[index][0], vdd - level)]
    return {pin: " ".join(f"{moment:.6g}n {volts:g}" for moment, volts in pairs) for pin, pairs in points.items()}


def walk_deck(task, instance):
    section, vdd, temp, _ = cells.CORNERS[task.corner]
    description = cells.CELLS[task.cell]
    inputs, outputs = description["inputs"], list(description["outputs"])
    lines = [f"* {task.where()}, fixed sequence of {len(task.steps)} toggles", spice.models(section),
             ".include cell.spice", f".temp {temp}", OPTIONS, f"vvdd vdd 0 {vdd}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl({wave})" for pin, wave in waves(task, vdd).items()]
    lines += [instance]
    lines += [f"c{output.lower()} {output.lower()} 0 {task.loads[0]}p" for output in outputs]
    vectors = " ".join([f"v({name.lower()})" for name in inputs + outputs] + ["i(vvdd)"]
                       + [f"i(v{pin.lower()})" for pin in inputs])
    # The largest step grows with the settling time, so that a slow walk at a
    # low supply keeps the same number of points a toggle.
    step = MAX_STEP * task.settle / SETTLE
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index, load in enumerate(task.loads):
        lines += [f"alter c{output.lower()} = {load}p" for output in outputs]
        lines += [f"tran {step / 5:g}n {task.stop:.6g}n 0 {step:g}n", f"wrdata out{index}.txt {vectors}"]
    lines += [f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_walk(task, columns, load, vdd):
    """Per toggle of one load's run: each switching output's delay and slew,
    the toggled input's charge, and the supply's energy over the toggle."""
    description = cells.CELLS[task.cell]
    inputs, outputs = description["inputs"], list(description["outputs"])
    moments = columns[0]
    volts = dict(zip(inputs + outputs, columns[1:1 + len(inputs) + len(outputs)]))
    supply = columns[1 + len(inputs) + len(outputs)]
    sources = dict(zip(inputs, columns[2 + len(inputs) + len(outputs):]))
    found = []
    for index, (pin, (vector, _), made, (moved, nodes)) in enumerate(task.steps):
        start, stop = task.begins(index) * NANO, min(task.begins(index + 1) * NANO, moments[-1])
        in_edge = "rise" if moved[pin] else "fall"
        for output, level in cells.shown(task.cell, moved, nodes).items():
            if not measure.settled(np.interp(stop, moments, volts[output]), vdd, level):
                raise WalkError(f"{task.where(load, index)}: {output} did not settle to {'VDD' if level else 'VSS'}")
        point = {"pin": pin, "in_edge": in_edge, "outputs": {}, "window": stop - start,
                 "charge": -measure.charge(moments, sources[pin], start, stop),
                 "supply": -vdd * measure.charge(moments, supply, start, stop)}
        for _, output, out_edge, _, _ in made:
            try:
                delay = measure.delay(moments, volts[pin], volts[output], vdd, in_edge, out_edge, after=start) / NANO
                slew = measure.transition(moments, volts[output], vdd, out_edge, after=start) / NANO
            except measure.MeasureError as error:
                raise WalkError(f"{task.where(load, index)}: {error}")
            point["outputs"][output] = {"edge": out_edge, "delay": delay, "slew": slew,
                                        "end": float(np.interp(stop, moments, volts[output]))}
        found.append(point)
    return found


def run_walk(task, instance):
    spice.prepare(task.folder, walk_deck(task, instance), task.netlist)
    try:
        spice.run(task.folder)
    except spice.SpiceError as error:
        raise WalkError(f"{task.where()}: {error}")
    return read_walk(task)


def read_walk(task):
    """The measurements of every load's waveform in the task's folder."""
    vdd = cells.CORNERS[task.corner][1]
    count = len(cells.CELLS[task.cell]["inputs"])
    task.results = []
    for index, load in enumerate(task.loads):
        try:
            columns = spice.read_columns(task.folder / f"out{index}.txt",
                                         2 + 2 * count + len(cells.CELLS[task.cell]["outputs"]))
        except spice.SpiceError as error:
            raise WalkError(f"{task.where(load)}: {error}")
        task.results.append({"load": load, "steps": measure_walk(task, columns, load, vdd)})
    return task


# LEAKAGE
def state_name(cell, vector, nodes):
    """The leakage condition of a state, on the inputs and outputs."""
    return cells.when(vector | cells.shown(cell, vector, nodes))


def leakage_deck(cell, corner, instance_of):
    """One copy of the cell for each reachable state, all solved in one
    operating point. Each copy's outputs and storing inner nets are started at
    their levels, so the solver settles in the stored state that is meant."""
    section, vdd, temp, _ = cells.CORNERS[corner]
    lines = [f"* {cell} leakage in each reachable state at {corner}", spice.models(section), ".include cell.spice",
             f".temp {temp}"]
    control = []
    for index, (vector, nodes) in enumerate(cells.reachable(cell)):
        nodes_here = {name: f"{net}_{index}" if net != "0" else "0" for name, net in nodes_of(cell).items()}
        lines += [f"vvdd_{index} vdd_{index} 0 {vdd}"]
        lines += [f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {level * vdd}" for pin, level in vector.items()]
        lines += [instance_of(nodes_here, f"xdut_{index}")]
        for output, level in cells.shown(cell, vector, nodes).items():
            lines.append(f".nodeset v({output.lower()}_{index})={level * vdd}")
            control.append(f"print v({output.lower()}_{index})")
        for net, function in cells.CELLS[cell].get("inner", {}).items():
            lines.append(f".nodeset v(xdut_{index}.{net})={cells.evaluate(function, vector | nodes) * vdd}")
        power = " ".join([f"- {vdd} * i(vvdd_{index})"]
                         + [f"- {level * vdd} * i(v{pin.lower()}_{index})" for pin, level in vector.items()])
        control += [f"let leak{index} = {power}", f"print leak{index}"]
    lines += [".control", "op", *control, f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(cell, corner, path, folder, instance_of):
    vdd = cells.CORNERS[corner][1]
    spice.prepare(folder, leakage_deck(cell, corner, instance_of), path)
    found = {}
    try:
        log = spice.run(folder)
        for index, (vector, nodes) in enumerate(cells.reachable(cell)):
            for output, level in cells.shown(cell, vector, nodes).items():
                volts = spice.printed(log, f"v({output.lower()}_{index})")
                if not measure.settled(volts, vdd, level):
                    raise WalkError(f"{cell} at {corner}, leakage: the operating point of {state_name(cell, vector, nodes)} "
                                    f"lost its state ({output} at {volts:.3g} V)")
            found[state_name(cell, vector, nodes)] = spice.printed(log, f"leak{index}")
    except spice.SpiceError as error:
        raise WalkError(f"{cell} at {corner}, leakage: {error}")
    return found


# TABLES
def tables(corner, cell, walks, leakage):
    """Timing, power, capacitance and leakage of one state-holding cell. Each
    entry of an arc is that of its slowest side state among the toggles of the
    sequence that make the arc."""
    vdd = cells.CORNERS[corner][1]
    inputs = cells.CELLS[cell]["inputs"]
    mine = sorted((walk for walk in walks if walk.cell == cell), key=lambda walk: walk.slew)
    if [walk.slew for walk in mine] != cells.SLEWS:
        raise WalkError(f"{cell} at {corner}: the sequence ran at slews {[walk.slew for walk in mine]}")
    steps = mine[0].steps
    entry = {"leakage": leakage, "arcs": [], "capacitance": {}, "statetable": cells.statetable(cell)}
    outputs = list(cells.CELLS[cell]["outputs"])
    arcs = sorted(cells.state_arcs(cell).items(),
                  key=lambda item: (inputs.index(item[0][0]), outputs.index(item[0][1]), item[0][2] != "rise", item[0][3]))
    for (pin, output, edge, sense), sides in arcs:
        toggles = [index for index, (_, _, made, _) in enumerate(steps)
                   if any(arc[:4] == (pin, output, edge, sense) for arc in made)]
        if not toggles:
            raise WalkError(f"{cell} at {corner}: the sequence never reaches {pin} to {output} {edge}")
        delay, slew, energy = (np.zeros((len(cells.SLEWS), len(cells.LOADS))) for _ in range(3))
        for row, walk in enumerate(mine):
            for column, result in enumerate(walk.results):
                by_toggle = {index: result["steps"][index] for index in toggles}
                index, _ = measure.slowest({index: point["outputs"][output]["delay"] for index, point in by_toggle.items()})
                point = by_toggle[index]
                delay[row, column] = point["outputs"][output]["delay"]
                slew[row, column] = point["outputs"][output]["slew"]
                vector, nodes = steps[index][3]
                internal = point["supply"] - leakage[state_name(cell, vector, nodes)] * point["window"]
                if edge == "rise":
                    # The load has drawn VDD times its charge at the end of
                    # the window, which is short of full swing at large loads.
                    internal -= result["load"] * 1e-12 * vdd * point["outputs"][output]["end"]
                energy[row, column] = internal * 1e12
        entry["arcs"].append({"pin": pin, "output": output, "sense": sense,
                              "condition": cells.condition(sides, [name for name in inputs if name != pin]),
                              "tables": {edge: {"delay": delay, "slew": slew, "energy": energy}}})
    for pin in inputs:
        charges = {"rise": [], "fall": []}
        for point in mine[0].results[0]["steps"]:
            if point["pin"] == pin:
                charges[point["in_edge"]].append(abs(point["charge"]))
        if not charges["rise"] or not charges["fall"]:
            raise WalkError(f"{cell} at {corner}: the sequence does not move {pin} both ways")
        entry["capacitance"][pin] = {edge: max(values) / vdd * 1e12 for edge, values in charges.items()}
    return entry
