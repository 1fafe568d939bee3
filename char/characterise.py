import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402
import liberty  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import walks  # noqa: E402
from walks import MAX_STEP, OPTIONS, SETTLE, START  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"


class CharacteriseError(Exception):
    pass


@dataclass
class Edges:
    """One ngspice session: an input rises then falls in one side state, at one
    slew, repeated for every load."""
    cell: str
    corner: str
    pin: str
    side: dict
    slew: float
    netlist: Path = None
    folder: Path = None
    ramp: float = 0.0
    rise_at: float = 0.0
    fall_at: float = 0.0
    stop: float = 0.0
    results: list = field(default_factory=list)

    def __post_init__(self):
        # A straight rail-to-rail ramp whose 20 to 80 % time is the slew.
        self.ramp = self.slew / 0.6
        self.rise_at = START + self.ramp / 2
        self.fall_at = self.rise_at + self.ramp + SETTLE
        self.stop = self.fall_at + self.ramp / 2 + SETTLE

    def where(self, load=None):
        side = " ".join(f"{pin}={level}" for pin, level in self.side.items()) or "no side input"
        point = f"slew {self.slew:g} ns" + (f", load {load * 1e3:g} fF" if load is not None else "")
        return f"{self.cell} at {self.corner}, {self.pin} with {side}, {point}"


def netlist(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: {path} is missing (run signoff extract)")
    return path


def instance(cell, path, nodes, name="xdut"):
    order = spice.ports(path, cell)
    missing = [port for port in order if port not in nodes]
    if missing:
        raise CharacteriseError(f"{cell}: the netlist has ports {', '.join(missing)} that the characteriser does not know")
    return f"{name} {' '.join(nodes[port] for port in order)} {cell}"


def edges_deck(task):
    section, vdd, temp, _ = cells.CORNERS[task.corner]
    description = cells.CELLS[task.cell]
    nodes = {"VDD": "vdd", "VSS": "0"} | {pin: pin.lower() for pin in description["inputs"] + list(description["outputs"])}
    half = task.ramp / 2
    points = [(0, 0), (task.rise_at - half, 0), (task.rise_at + half, vdd), (task.fall_at - half, vdd),
              (task.fall_at + half, 0)]
    wave = " ".join(f"{moment:.6g}n {volts:g}" for moment, volts in points)
    lines = [f"* {task.where()}", spice.models(section), ".include cell.spice", f".temp {temp}", OPTIONS,
             f"vvdd vdd 0 {vdd}", f"v{task.pin.lower()} {task.pin.lower()} 0 pwl({wave})"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {level * vdd}" for pin, level in task.side.items()]
    lines += [instance(task.cell, task.netlist, nodes)]
    lines += [f"c{output.lower()} {output.lower()} 0 {cells.LOADS[0]}p" for output in description["outputs"]]
    vectors = " ".join([f"v({task.pin.lower()})"] + [f"v({output.lower()})" for output in description["outputs"]]
                       + ["i(vvdd)", f"i(v{task.pin.lower()})"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for index, load in enumerate(cells.LOADS):
        lines += [f"alter c{output.lower()} = {load}p" for output in description["outputs"]]
        lines += [f"tran {MAX_STEP / 5:g}n {task.stop:.6g}n 0 {MAX_STEP:g}n", f"wrdata out{index}.txt {vectors}"]
    lines += [f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, path):
    section, vdd, temp, _ = cells.CORNERS[corner]
    description = cells.CELLS[cell]
    nodes = {"VDD": "vdd", "VSS": "0"} | {pin: pin.lower() for pin in description["inputs"] + list(description["outputs"])}
    lines = [f"* {cell} leakage at {corner}", spice.models(section), ".include cell.spice", f".temp {temp}",
             f"vvdd vdd 0 {vdd}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in description["inputs"]]
    lines += [instance(cell, path, nodes), ".control"]
    for index, vector in enumerate(cells.states(cell)):
        lines += [f"alter v{pin.lower()} dc = {level * vdd}" for pin, level in vector.items()]
        power = " ".join([f"- {vdd} * i(vvdd)"] + [f"- {level * vdd} * i(v{pin.lower()})" for pin, level in vector.items()])
        lines += ["op", f"let leak{index} = {power}", f"print leak{index}"]
    lines += [f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_edges(task):
    description = cells.CELLS[task.cell]
    vdd = cells.CORNERS[task.corner][1]
    outputs = list(description["outputs"])
    spice.prepare(task.folder, edges_deck(task), task.netlist)
    try:
        spice.run(task.folder)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{task.where()}: {error}")
    for index, load in enumerate(cells.LOADS):
        try:
            columns = spice.read_columns(task.folder / f"out{index}.txt", 4 + len(outputs))
        except spice.SpiceError as error:
            raise CharacteriseError(f"{task.where(load)}: {error}")
        moments = columns[0]
        vin, vouts, supply, source = columns[1], columns[2:2 + len(outputs)], columns[-2], columns[-1]
        nano = 1e-9
        edges = {"rise": ((task.rise_at - task.ramp / 2) * nano, (task.fall_at - task.ramp / 2) * nano, 1),
                 "fall": ((task.fall_at - task.ramp / 2) * nano, moments[-1], 0)}
        point = {"load": load, "outputs": {}, "charge": {}, "supply": {}, "window": {}}
        for in_edge, (start, stop, level) in edges.items():
            point["charge"][in_edge] = -measure.charge(moments, source, start, stop)
            point["supply"][in_edge] = -vdd * measure.charge(moments, supply, start, stop)
            point["window"][in_edge] = stop - start
            for output, vout in zip(outputs, vouts):
                final = cells.evaluate(description["outputs"][output], task.side | {task.pin: level})
                first = cells.evaluate(description["outputs"][output], task.side | {task.pin: 1 - level})
                if not measure.settled(np.interp(stop, moments, vout), vdd, final):
                    raise CharacteriseError(f"{task.where(load)}: {output} did not settle after {task.pin} {in_edge}")
                if final == first:
                    continue
                out_edge = "rise" if final else "fall"
                try:
                    found = measure.delay(moments, vin, vout, vdd, in_edge, out_edge, after=start) / nano
                    slew = measure.transition(moments, vout, vdd, out_edge, after=start) / nano
                except measure.MeasureError as error:
                    raise CharacteriseError(f"{task.where(load)}: {output} after {task.pin} {in_edge}: {error}")
                point["outputs"].setdefault(output, {})[out_edge] = {"delay": found, "slew": slew, "in_edge": in_edge,
                                                                     "end": float(np.interp(stop, moments, vout))}
        task.results.append(point)
    return task


def run_leakage(cell, corner, path, folder):
    spice.prepare(folder, leakage_deck(cell, corner, path), path)
    try:
        log = spice.run(folder)
        return [spice.printed(log, f"leak{index}") for index in range(len(cells.states(cell)))]
    except spice.SpiceError as error:
        raise CharacteriseError(f"{cell} at {corner}, leakage: {error}")


def tables(corner, names, tasks, leakage):
    """Per cell: timing, power, capacitance and leakage, each entry from the
    slowest side state."""
    vdd = cells.CORNERS[corner][1]
    found = {}
    for cell in names:
        states = cells.states(cell)
        entry = {"leakage": {cells.when(vector): watts for vector, watts in zip(states, leakage[cell])},
                 "arcs": [], "capacitance": {}}
        for pin, output, sense, sides in cells.arcs(cell):
            mine = [task for task in tasks if task.cell == cell and task.pin == pin and task.side in sides]
            senses = {other for other_pin, other_output, other, _ in cells.arcs(cell) if (other_pin, other_output) == (pin, output)}
            condition = "|".join(f"({cells.when(side)})" for side in sides) if len(senses) > 1 else ""
            arc = {"pin": pin, "output": output, "sense": sense, "condition": condition, "tables": {}}
            for out_edge in ("rise", "fall"):
                delay, slew, energy = (np.zeros((len(cells.SLEWS), len(cells.LOADS))) for _ in range(3))
                for row, value in enumerate(cells.SLEWS):
                    for column, load in enumerate(cells.LOADS):
                        by_state = {}
                        for task in mine:
                            if task.slew != value:
                                continue
                            point = task.results[column]
                            times = point["outputs"][output][out_edge]
                            by_state[tuple(task.side.items())] = (times, point, task)
                        state, _ = measure.slowest({key: item[0]["delay"] for key, item in by_state.items()})
                        times, point, task = by_state[state]
                        delay[row, column], slew[row, column] = times["delay"], times["slew"]
                        in_edge = times["in_edge"]
                        after = dict(task.side) | {pin: 1 if in_edge == "rise" else 0}
                        standing = entry["leakage"][cells.when({name: after[name] for name in cells.CELLS[cell]["inputs"]})]
                        internal = point["supply"][in_edge] - standing * point["window"][in_edge]
                        if out_edge == "rise":
                            internal -= load * 1e-12 * vdd * times["end"]
                        energy[row, column] = internal * 1e12
                arc["tables"][out_edge] = {"delay": delay, "slew": slew, "energy": energy}
            entry["arcs"].append(arc)
            charges = {edge: max(abs(task.results[0]["charge"][edge]) for task in mine if task.slew == cells.SLEWS[0])
                       for edge in ("rise", "fall")}
            entry["capacitance"][pin] = {edge: charge / vdd * 1e12 for edge, charge in charges.items()}
        found[cell] = entry
    return found


def walk_tasks(corner, name, path, runs):
    """One run of the cell's fixed sequence for each slew."""
    try:
        steps = cells.check_sequence(name)
    except (cells.SequenceError, cells.FunctionError) as error:
        raise CharacteriseError(f"{error} (corner {corner})")
    return [walks.Walk(name, corner, slew, steps, path, Path(runs) / corner / name / f"walk_slew{slew:g}")
            for slew in cells.SLEWS]


def run_walk(task):
    line = instance(task.cell, task.netlist, walks.nodes_of(task.cell))
    try:
        return walks.run_walk(task, line)
    except walks.WalkError as error:
        raise CharacteriseError(str(error))


def run_state_leakage(cell, corner, path, folder):
    def instance_of(nodes, name):
        return instance(cell, path, nodes, name)
    try:
        return walks.run_leakage(cell, corner, path, folder, instance_of)
    except walks.WalkError as error:
        raise CharacteriseError(str(error))


def characterise(corner, names, runs, workers, extracted=EXTRACTED):
    """Run every ngspice session of one corner; (tables, run count, seconds)."""
    started = time.monotonic()
    netlists = {name: netlist(name, extracted) for name in names}
    combinational = [name for name in names if not cells.holds_state(name)]
    sequential = [name for name in names if cells.holds_state(name)]
    walk_list = [task for name in sequential for task in walk_tasks(corner, name, netlists[name], runs)]
    tasks = {}
    for name in combinational:
        for pin, output, sense, sides in cells.arcs(name):
            for side in sides:
                for slew in cells.SLEWS:
                    # An input that moves several outputs in one side state is run once.
                    key = (name, pin, tuple(side.items()), slew)
                    side_name = "_".join(f"{other}{level}" for other, level in side.items()) or "alone"
                    folder = Path(runs) / corner / name / f"{pin}_{side_name}_slew{slew:g}"
                    tasks.setdefault(key, Edges(name, corner, pin, side, slew, netlists[name], folder))
    tasks = list(tasks.values())
    with ThreadPoolExecutor(workers) as pool:
        leaks = {name: pool.submit(run_state_leakage if name in sequential else run_leakage, name, corner, netlists[name],
                                   Path(runs) / corner / name / "leakage") for name in names}
        done = [pool.submit(run_walk, task) for task in walk_list] + [pool.submit(run_edges, task) for task in tasks]
        for future in done + list(leaks.values()):
            future.result()
    leakage = {name: future.result() for name, future in leaks.items()}
    found = tables(corner, combinational, tasks, leakage)
    for name in sequential:
        try:
            found[name] = walks.tables(corner, name, walk_list, leakage[name])
        except (walks.WalkError, measure.MeasureError) as error:
            raise CharacteriseError(str(error))
    found = {name: found[name] for name in names}
    count = len(tasks) + len(walk_list) + len(names)
    return found, count, time.monotonic() - started


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"


def main():
    parser = argparse.ArgumentParser(description="Characterise idle_spacer cells with ngspice and write Liberty.")
    parser.add_argument("--corner", action="append", choices=list(cells.CORNERS))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the netlists of signoff extract")
    parser.add_argument("--lef", default=ROOT / "build" / "lef", help="folder of the LEF abstracts that give each area")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    names = args.cells or list(cells.CELLS)
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        sys.exit(f"characterise: unknown cell {', '.join(unknown)}")

    for corner in args.corner or list(cells.CORNERS):
        target = Path(args.out) / f"{cells.CORNERS[corner][3]}.lib"
        target.unlink(missing_ok=True)
        try:
            found, count, seconds = characterise(corner, names, args.runs, args.workers, args.extracted)
            text = liberty.library(corner, found, {name: liberty.area(Path(args.lef) / f"{name}.lef") for name in names},
                                   f"ngspice runs of char/characterise.py at {commit()}")
        except (CharacteriseError, spice.SpiceError, liberty.LibertyError, measure.MeasureError,
                cells.FunctionError, cells.SequenceError) as error:
            sys.exit(f"characterise: {error}")
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(".partial")
        partial.write_text(text)
        partial.rename(target)
        print(f"{corner}: {count} ngspice runs in {seconds:.1f} s with {args.workers} workers, wrote {target}")


if __name__ == "__main__":
    main()
