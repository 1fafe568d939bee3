import argparse
import csv
import itertools
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# A signoff run writes only into its own folder, so the imported modules
# leave no bytecode beside their sources.
sys.dont_write_bytecode = True
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [str(ROOT / "char"), str(HERE)]
import cells  # noqa: E402
import measure  # noqa: E402
import search  # noqa: E402
import shared  # noqa: E402
import spice  # noqa: E402

RISE, FALL = 10e-12, 100e-12  # s, time constants of the strike current
STRIKE, WINDOW = 0.1e-9, 3e-9  # s, start of the strike and end of the transient
STEP, MAX_STEP = 1e-12, 20e-12  # s, of the adaptive transient
PACE, PACED = 2.5e-12, 60e-12  # s, breakpoint spacing over the strike's rise

# The truncation-error limit is tightened from ngspice's trtol=7, so the step
# stays short through the recovery and grows on the flat tail. The strike's
# 10 ps rise is paced by breakpoints, because a 20 ps step over it alone
# loses 2.5 % of the charge.
OPTIONS = ".options klu trtol=1"
SUPPLIES = {"vdd": "vdd", "vss": "0"}
JUNCTIONS = {"sg13_hv_nmos": "n+", "sg13_hv_pmos": "p+", "sg13_lv_nmos": "n+", "sg13_lv_pmos": "p+"}
SERIAL = itertools.count(1)


class QcritError(Exception):
    pass


# NETLIST
@dataclass
class Netlist:
    cell: str
    path: Path
    ports: list
    names: dict  # lower-case net: the net as written
    junctions: dict  # lower-case net: {"n+", "p+"}

    def instance(self):
        return " ".join(SUPPLIES.get(port, port) for port in self.ports)

    def net(self, name):
        """The net's name in the testbench."""
        name = name.lower()
        if name not in self.names:
            raise QcritError(f"{self.cell}: node {name} is not in the netlist {self.path}")
        return SUPPLIES.get(name, name) if name in self.ports else f"xdut.{name}"

    def struck(self):
        return sorted(net for net in self.junctions if net not in SUPPLIES)


def statements(text):
    """The statements of a SPICE file, continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def read_netlist(path, cell):
    """The cell's ports and the junction kinds on each net, from its device lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise QcritError(f"{cell}: the netlist {path} is missing")
    body, ports = None, []
    for line in statements(text):
        words = line.split()
        if body is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports, body = [word for word in words[2:] if "=" not in word], []
        elif words[0].lower().startswith(".ends"):
            break
        else:
            body.append(words)
    if body is None:
        raise QcritError(f"{cell}: {path} holds no .subckt {cell}")
    names = {port.lower(): port for port in ports}
    junctions = {}
    for words in body:
        # Parameters are written name=value, so the positional words are the
        # name, the nets and the model.
        positional = [word for word in words if "=" not in word]
        kind = words[0][0].lower()
        if kind in "xm":
            model = positional[-1].lower()
            if model not in JUNCTIONS or len(positional) != 6:
                raise QcritError(f"{cell}: {path}: device {words[0]} ({model}) is no four-terminal MOS device of the kit")
            for net in positional[1:5]:
                names.setdefault(net.lower(), net)
            for net in (positional[1], positional[3]):
                junctions.setdefault(net.lower(), set()).add(JUNCTIONS[model])
        elif kind in "cr" and len(positional) >= 3:
            for net in positional[1:3]:
                names.setdefault(net.lower(), net)
        elif not words[0].startswith("."):
            raise QcritError(f"{cell}: {path}: device {words[0]} is neither a MOS device, a capacitor nor a resistor")
    ports = [port.lower() for port in ports]
    description = cells.CELLS[cell]
    pins = [pin.lower() for pin in description["inputs"] + list(description["outputs"])]
    for pin in pins:
        if pin not in ports:
            raise QcritError(f"{cell}: pin {pin} of char/cells.py is no port of {path}")
    for port in ports:
        if port not in pins and port not in SUPPLIES:
            raise QcritError(f"{cell}: port {port} of {path} is neither a pin of char/cells.py nor a supply")
    return Netlist(cell, path, ports, names, junctions)


def read_header(path, cell):
    """VDD and temperature of the corner that the header sets."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise QcritError(f"{cell}: the corner header {path} is missing")
    vdd = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if not vdd or not temp:
        raise QcritError(f"{cell}: the corner header {path} sets no {'vdd' if not vdd else 'temperature'}")
    return float(vdd.group(1)), float(temp.group(1))


def write_header(path, corner):
    section, vdd, temp, _ = cells.CORNERS[corner]
    Path(path).write_text(f"* {corner}\n{spice.models(section)}\n.temp {temp}\n.param vdd={vdd}\n")


# HELD STATES
@dataclass
class State:
    number: int
    label: str
    vector: dict
    levels: dict  # testbench net of each output and stored inner net: logic level


def held_states(netlist):
    """Every reachable state of a state-holding cell, or every allowed input vector."""
    cell = netlist.cell
    description = cells.CELLS[cell]
    if cells.holds_state(cell):
        found = cells.reachable(cell)
    else:
        found = [(vector, {}) for vector in cells.states(cell) if cells.allowed(cell, vector)]
    states = []
    for number, (vector, nodes) in enumerate(found):
        levels = {netlist.net(output): level for output, level in cells.shown(cell, vector, nodes).items()}
        for net, function in description.get("inner", {}).items():
            levels[netlist.net(net)] = cells.evaluate(function, vector | nodes)
        label = " ".join(f"{name}={level}" for name, level in (vector | nodes).items()) or "no inputs"
        states.append(State(number, label, vector, levels))
    return states


# PROBES
@dataclass
class Probe:
    node: str
    state: State
    pull: str
    charge: float
    purpose: str
    flipped: bool
    margin: float
    peak: float
    waves: dict = field(repr=False)


def check_waves(waves, levels, vdd):
    """Stop on a transient that cannot be read: a missing or non-numeric
    vector, one of another length, time that runs backwards or stops short of
    the window, or a start away from the held state."""
    moments = waves.get("time")
    if moments is None or moments.size < 3:
        raise spice.SpiceError("the transient has no time points")
    for net in levels:
        if net not in waves:
            raise spice.SpiceError(f"the transient has no vector {net}")
    for net, wave in waves.items():
        if wave.shape != moments.shape:
            raise spice.SpiceError(f"{net} has {wave.size} points and time {moments.size}")
        if not np.isfinite(wave).all():
            raise spice.SpiceError(f"{net} holds a value that is not a number")
    if (np.diff(moments) < 0).any():
        raise spice.SpiceError("time runs backwards")
    if abs(moments[0]) > 1e-15 or abs(moments[-1] - WINDOW) > 1e-15:
        raise spice.SpiceError(f"the transient ran from {moments[0]:.4g} s to {moments[-1]:.4g} s, not over the "
                               f"{WINDOW * 1e9:g} ns window")
    for net, level in levels.items():
        if not measure.settled(waves[net][0], vdd, level):
            raise spice.SpiceError(f"the transient starts with {net} at {waves[net][0]:.3g} V, out of the held state")


def pull(junctions, volts, vdd):
    """The direction in which a strike can upset a node at this voltage: down
    for an n+ junction on a high node, up for a p+ junction on a low one."""
    high = volts >= vdd / 2
    if high and "n+" in junctions:
        return "down"
    if not high and "p+" in junctions:
        return "up"
    return None


def source_line(source, net):
    """A strike source on a net, idle until it is altered."""
    return f"{source} {net} 0 exp(0 0 {STRIKE:g} {RISE:g} {STRIKE:g} {FALL:g})"


def pace_lines():
    """A source on a net of its own whose corners are breakpoints every PACE
    from the strike over PACED, so that the step follows the strike's rise."""
    count = round(PACED / PACE)
    corners = " ".join(f"{STRIKE + index * PACE:.6g} 0" for index in range(count + 1))
    return [f"vpace pace 0 pwl(0 0 {corners})", "rpace pace 0 1k"]


def alter(source, pull, charge):
    """The command that sets a strike source to deliver the charge. A
    positive current leaves the net through the source, which pulls it down.
    With both delays at STRIKE, ngspice's exp() gives exactly
    Q / (FALL - RISE) (exp(-t/FALL) - exp(-t/RISE)) from STRIKE on. Note that
    ngspice takes a second delay of zero as unset and replaces it with the
    first plus the time step, which adds 1 % to the charge, so the strike
    never starts at zero."""
    amplitude = charge / (FALL - RISE) * (1 if pull == "down" else -1)
    return f"alter @{source}[exp] = [ 0 {amplitude:.9g} {STRIKE:g} {RISE:g} {STRIKE:g} {FALL:g} ]"


class Session:
    """One ngspice circuit of the cell in one held state, with a strike source
    on every struck node, each left at zero until it is struck."""

    def __init__(self, bench, state):
        self.bench, self.state = bench, state
        self.sources = {net: f"istrike{index}" for index, net in enumerate(bench.nodes)}
        self.struck = None
        self.lines = self.deck()
        (bench.folder / f"state{state.number}.sp").write_text("\n".join(self.lines) + "\n")
        self.engine = shared.shared()
        self.title = self.lines[0]
        self.loaded = False
        try:
            self.engine.load(self.lines)
            self.loaded = True
            self.engine.command("op")
            nets = sorted(set(self.state.levels) | {bench.netlist.net(node) for node in bench.nodes})
            self.volts = {net: float(values[0]) for net, values in self.engine.vectors(nets).items()}
            self.engine.command("destroy all")
        except spice.SpiceError as error:
            raise QcritError(f"{bench.where(state=state)}, operating point: {error}")
        for net, level in state.levels.items():
            if not measure.settled(self.volts[net], bench.vdd, level):
                raise QcritError(f"{bench.where(state=state)}: the operating point lost the state "
                                 f"({net} at {self.volts[net]:.3g} V)")

    def deck(self):
        bench, state = self.bench, self.state
        vdd = bench.vdd
        lines = [f"* qcrit {bench.cell} {bench.corner} state {state.number} {state.label} #{next(SERIAL)}",
                 f".include {bench.header.resolve()}", f".include {bench.netlist.path.resolve()}", OPTIONS,
                 f"vvdd vdd 0 {vdd:g}"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {level * vdd:g}" for pin, level in state.vector.items()]
        lines += [f"xdut {bench.netlist.instance()} {bench.cell}"]
        lines += [f".nodeset v({net})={level * vdd:g}" for net, level in state.levels.items()]
        lines += [source_line(source, bench.netlist.net(node)) for node, source in self.sources.items()]
        return lines + pace_lines() + [".end"]

    def pull(self, node):
        bench = self.bench
        return pull(bench.netlist.junctions[node], self.volts[bench.netlist.net(node)], bench.vdd)

    def probe(self, node, pull, charge, purpose):
        bench = self.bench
        net = bench.netlist.net(node)
        watched = sorted(set(self.state.levels) | {net})
        try:
            self.engine.select(self.title)
            if self.struck not in (None, node):
                self.engine.command(alter(self.sources[self.struck], "down", 0))
            self.struck = node
            self.engine.command(alter(self.sources[node], pull, charge))
            self.engine.command(f"tran {STEP:g} {WINDOW:g} 0 {MAX_STEP:g}")
            waves = self.engine.vectors(["time", *watched])
            self.engine.command("destroy all")
            check_waves(waves, self.state.levels, bench.vdd)
        except spice.SpiceError as error:
            raise QcritError(f"{bench.where(node, self.state, pull, charge)}: {error}")
        levels = self.state.levels
        peak = float(waves[net].min() if pull == "down" else waves[net].max())
        return Probe(bench.netlist.names[node], self.state, pull, charge, purpose,
                     search.flipped(levels, waves, bench.vdd, bench.holds),
                     search.margin(levels, waves, bench.vdd), peak, waves)

    def close(self):
        if self.loaded:
            self.engine.remove(self.title)
            self.loaded = False


# BENCH
@dataclass
class Result:
    node: str
    junctions: str
    exposed: list  # (state label, pull) of every state in which a strike can upset the node
    charge: float = None  # least flipping charge, C, or None above HIGHEST
    weakest: Probe = None  # the weakest state's flipping probe, or its HIGHEST probe
    half: Probe = None
    double: Probe = None
    probes: int = 0


class Bench:
    def __init__(self, cell, netlist, header, folder, corner, only=None):
        if cell not in cells.CELLS:
            raise QcritError(f"{cell} is no cell of char/cells.py")
        self.cell, self.corner, self.folder, self.header = cell, corner, Path(folder), Path(header)
        self.vdd, self.temp = read_header(header, cell)
        self.netlist = read_netlist(netlist, cell)
        self.holds = cells.holds_state(cell)
        self.nodes = self.netlist.struck()
        for name in only or []:
            self.netlist.net(name)
            if name.lower() not in self.nodes:
                raise QcritError(f"{cell}: node {name} of {self.netlist.path} has no transistor diffusion to strike")
        self.chosen = [name.lower() for name in only] if only else self.nodes
        self.states = held_states(self.netlist)
        self.probes, self.results, self.exposure, self.seconds = [], [], [], 0.0

    def where(self, node=None, state=None, pull=None, charge=None):
        words = [f"{self.cell} at {self.corner}"]
        if node:
            words.append(f"node {self.netlist.names[node]}")
        if state:
            words.append(f"state {state.label}")
        if charge is not None:
            words.append(f"{charge * 1e15:.4g} fC pulled {pull}")
        return ", ".join(words)

    def run(self):
        began = time.monotonic()
        shutil.rmtree(self.folder / "waves", ignore_errors=True)
        (self.folder / "waves").mkdir(parents=True)
        sessions = []
        try:
            for state in self.states:
                sessions.append(Session(self, state))
            self.exposure = [(session.state, {node: (session.volts[self.netlist.net(node)], session.pull(node))
                                              for node in self.chosen}) for session in sessions]
            self.results = [self.strike(node, sessions) for node in self.chosen]
        finally:
            for session in sessions:
                session.close()
        self.seconds = time.monotonic() - began
        return self.results

    def strike(self, node, sessions):
        targets = [(session, session.pull(node)) for session in sessions if session.pull(node)]
        result = Result(self.netlist.names[node], " ".join(sorted(self.netlist.junctions[node])),
                        [(session.state.label, pull) for session, pull in targets])
        if not targets:
            return result
        seen = {}

        def flips(target, index, purpose):
            session, pull = target
            probe = self.probe(session, node, pull, search.charge(index), purpose)
            seen[session.state.number, index] = probe
            result.probes += 1
            return probe.flipped

        try:
            index, weakest = search.least(targets, flips)
        except search.SearchError as error:
            session, pull = error.target
            raise QcritError(f"{self.where(node, session.state, pull, search.LOWEST)}: {error}")

        # Above the range, every 1 pC run is kept as the evidence.
        if index is None:
            evidence = [self.keep(probe) for key, probe in seen.items() if key[1] == search.TOP]
            result.weakest = min(evidence, key=lambda probe: probe.margin)
            return result

        # Proof in the weakest state
        session, pull = weakest
        result.charge = search.charge(index)
        result.weakest = seen[session.state.number, index]
        result.half = self.keep(self.probe(session, node, pull, result.charge / 2, "half"))
        result.double = self.keep(self.probe(session, node, pull, result.charge * 2, "double"))
        result.probes += 2
        return result

    def probe(self, session, node, pull, charge, purpose):
        probe = session.probe(node, pull, charge, purpose)
        self.probes.append(probe)
        return probe

    def keep(self, probe):
        """Write a probe's waveforms into the run folder as evidence."""
        path = self.folder / "waves" / f"{probe.node}_state{probe.state.number}_{probe.purpose}_{probe.charge * 1e15:.4g}fC.csv"
        names = list(probe.waves)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(names)
            writer.writerows(zip(*(probe.waves[name] for name in names)))
        return probe

    def figures(self):
        return figures(self.results, self.where()) | {"probes": len(self.probes), "seconds": self.seconds}

    # REPORT
    def rows(self):
        found = []
        for result in self.results:
            row = {"node": result.node, "junctions": result.junctions, "states": len(result.exposed),
                   "weakest_state": "", "pull": "", "critical_fc": "", "half_fc": "", "at_half": "",
                   "double_fc": "", "at_double": "", "margin_v": "", "peak_v": "", "probes": result.probes,
                   "exposed_in": "; ".join(f"{label} {pull}" for label, pull in result.exposed)}
            if not result.exposed:
                row["critical_fc"] = "never exposed"
            elif result.charge is None:
                row |= {"weakest_state": result.weakest.state.label, "pull": result.weakest.pull,
                        "critical_fc": "> 1 pC", "margin_v": f"{result.weakest.margin:.3f}",
                        "peak_v": f"{result.weakest.peak:.3f}"}
            else:
                row |= {"weakest_state": result.weakest.state.label, "pull": result.weakest.pull,
                        "critical_fc": f"{result.charge * 1e15:.4g}",
                        "half_fc": f"{result.half.charge * 1e15:.4g}",
                        "at_half": "flip" if result.half.flipped else "no flip",
                        "double_fc": f"{result.double.charge * 1e15:.4g}",
                        "at_double": "flip" if result.double.flipped else "no flip"}
            found.append(row)
        return found

    def write_report(self, found):
        rows = self.rows()
        with (self.folder / "nodes.csv").open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        with (self.folder / "probes.csv").open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["probe", "node", "state", "pull", "charge_fc", "purpose", "flipped", "margin_v", "peak_v"])
            for number, probe in enumerate(self.probes, 1):
                writer.writerow([number, probe.node, probe.state.label, probe.pull, f"{probe.charge * 1e15:.6g}",
                                 probe.purpose, int(probe.flipped), f"{probe.margin:.4f}", f"{probe.peak:.4f}"])
        lines = [f"# Critical charge of {self.cell} at {self.corner} ({self.vdd:g} V, {self.temp:g} C)", "",
                 f"Netlist `{self.netlist.path}`, {len(self.states)} held states, {found['probes']} probes in "
                 f"{found['seconds']:.1f} s.",
                 f"The least critical charge is {self.summary()}.", "",
                 "| node | junctions | states | weakest state | pull | critical charge (fC) | half (fC) | at half "
                 "| double (fC) | at double | margin at 1 pC (V) | peak at 1 pC (V) | probes | exposed in |",
                 "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(str(value) for value in row.values()) + " |" for row in rows]
        lines += ["", "Each node's voltage in each held state, and the pull of a strike that can upset it there.", "",
                  "| state | " + " | ".join(self.netlist.names[node] for node in self.chosen) + " |",
                  "|---|" + "---|" * len(self.chosen)]
        for state, nodes in self.exposure:
            lines.append(f"| {state.label} | " + " | ".join(f"{volts:.2f} V" + (f", {pull}" if pull else "")
                                                           for volts, pull in nodes.values()) + " |")
        (self.folder / "nodes.md").write_text("\n".join(lines) + "\n")

    def summary(self):
        flipped = [result for result in self.results if result.charge is not None]
        if not flipped:
            return "above 1 pC at every node"
        result = min(flipped, key=lambda result: result.charge)
        return (f"{result.charge * 1e15:.4g} fC at {result.node}, pulled {result.weakest.pull} in "
                f"{result.weakest.state.label}")


def figures(results, where):
    """The bench's figures over the nodes. Where no node flips at 1 pC,
    least_fc is 1000, the top of the range, which every exposed node has
    been shown to survive. A bench that struck no node stops instead."""
    struck = [result for result in results if result.exposed]
    if not struck:
        raise QcritError(f"{where}: no node can be upset in any held state, so nothing was struck")
    flipped = [result for result in struck if result.charge is not None]
    least = min((result.charge for result in flipped), default=search.HIGHEST)
    return {"least_fc": least * 1e15,
            "half_flips": sum(result.half.flipped for result in flipped),
            "double_misses": sum(not result.double.flipped for result in flipped),
            "unflipped_nodes": len(struck) - len(flipped),
            "struck_nodes": len(struck)}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the critical charge of every node of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="the cell's netlist, for a run by hand (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(cells.CORNERS), help="the corner of a run by hand")
    parser.add_argument("--out", help="the run folder of a run by hand (default: build/qcrit/CELL_CORNER)")
    parser.add_argument("--node", action="append", help="strike only this node (by hand, repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            if not args.corner:
                raise QcritError(f"{args.cell}: a run by hand needs --corner")
            corner = args.corner
            folder = Path(args.out or ROOT / "build" / "qcrit" / f"{args.cell}_{corner}")
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            write_header(header, corner)
            netlist = folder / "cell.spice"
            try:
                shutil.copy(args.netlist, netlist)
            except OSError:
                raise QcritError(f"{args.cell}: the netlist {args.netlist} is missing")
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise QcritError(f"{args.cell}: {', '.join(missing)} not set; by hand, give --netlist and --corner")
            if args.node or args.corner or args.out:
                raise QcritError(f"{args.cell}: a signoff run strikes every node at its own corner")
            corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
        bench = Bench(args.cell, netlist, header, folder, corner, args.node)
        bench.run()
        found = bench.figures()
        bench.write_report(found)
    except (QcritError, spice.SpiceError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print(f"{bench.where()} ({bench.vdd:g} V, {bench.temp:g} C): least critical charge {bench.summary()}")
    print(f"{found['probes']} probes in {found['seconds']:.2f} s, table in {folder / 'nodes.md'}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
