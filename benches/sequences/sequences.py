import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "char"))
import cells  # noqa: E402
import spice  # noqa: E402

# STIMULUS
# The settling time is five times the slowest output edge of the stand-in XOR2
# at ss (0.57 ns), so an extracted cell may be 1.75 times slower before the
# margin check stops the bench. The slew is the library's figure point, driven
# as a straight rail-to-rail ramp.
SETTLE = 3.0  # ns given to each input change, ramp included
SLEW = 0.1  # ns, 20 to 80 %
RAMP = SLEW / 0.6  # ns, rail to rail
MAX_STEP = 0.25  # ns, the largest ngspice time step
LOAD = "8f"  # on every output
MARGIN = 3  # least ratio of the settling time to the slowest edge
TOLERANCE = 1e-3  # ns, how far a sample may lie past the end of its window

POWER = ("VDD", "VSS")


class BenchError(Exception):
    pass


# CELL
@dataclass
class Cell:
    name: str
    ports: list  # model ports in their declared order
    pairs: list  # input pairs, such as A for A_T and A_F
    outputs: list  # output pins, rails and single pins alike
    model: Path

    @property
    def inputs(self):
        return [f"{pair}_{rail}" for pair in self.pairs for rail in "TF"]

    @property
    def output_pairs(self):
        """(true rail, false rail) of each dual-rail output."""
        return [(f"{name[:-2]}_T", name) for name in self.outputs
                if name.endswith("_F") and f"{name[:-2]}_T" in self.outputs]


def describe(name, model):
    """The cell as its Verilog model declares it. Every input must belong to
    a _T and _F pair."""
    model = Path(model)
    if not model.is_file():
        raise BenchError(f"{name}: there is no Verilog model {model}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", model.read_text(), flags=re.S)
    found = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise BenchError(f"{name}: {model} holds no module {name}")
    ports = [port.strip() for port in found.group(1).split(",") if port.strip()]
    directions = {}
    for direction, names in re.findall(r"\b(input|output)\s+(?:wire\s+|reg\s+)?([^;]+);", found.group(2)):
        for port in names.split(","):
            directions[port.strip()] = direction
    if undeclared := [port for port in ports if port not in directions]:
        raise BenchError(f"{name}: {model} gives no direction for {', '.join(undeclared)}")
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]
    pairs = []
    for port in inputs:
        if not re.fullmatch(r"\w+_[TF]", port) or not {f"{port[:-2]}_T", f"{port[:-2]}_F"} <= set(inputs):
            raise BenchError(f"{name}: input {port} is not one rail of a dual-rail pair")
        if port[:-2] not in pairs:
            pairs.append(port[:-2])
    if not pairs or not outputs:
        raise BenchError(f"{name}: {model} declares no dual-rail input or no output")
    return Cell(name, ports, pairs, outputs, model)


# SEQUENCES
@dataclass
class Sequence:
    label: str
    changes: list  # (rail, level) in the order applied


@dataclass
class Change:
    sequence: int  # counted from 1
    label: str
    position: int  # counted from 1 within the sequence
    rail: str
    level: int

    def edge(self):
        return f"{self.rail} {'rises' if self.level else 'falls'}"

    def where(self):
        return f"sequence {self.sequence} ({self.label}), change {self.position} ({self.edge()})"


def spacer_data_spacer(pairs):
    """Every sequence that takes the pairs from spacer to one data word, a pair
    at a time in every order, and back to spacer, a pair at a time in every
    order."""
    found = []
    for word in itertools.product((0, 1), repeat=len(pairs)):
        rails = [f"{pair}_{'T' if bit else 'F'}" for pair, bit in zip(pairs, word)]
        value = " ".join(f"{pair}={bit}" for pair, bit in zip(pairs, word))
        for arrival in itertools.permutations(range(len(pairs))):
            for back in itertools.permutations(range(len(pairs))):
                label = (f"{value}, arrival {' '.join(pairs[index] for index in arrival)}, "
                         f"return {' '.join(pairs[index] for index in back)}")
                found.append(Sequence(label, [(rails[index], 1) for index in arrival] +
                                      [(rails[index], 0) for index in back]))
    return found


def flatten(sequences):
    """The changes of all sequences in the order they are applied."""
    return [Change(number, sequence.label, position, rail, level)
            for number, sequence in enumerate(sequences, 1)
            for position, (rail, level) in enumerate(sequence.changes, 1)]


def begins(index, settle=SETTLE):
    """Start of the input ramp of a change, in ns. The first window lets the
    cell settle at all-spacer from its operating point."""
    return settle * (index + 1)


def waves(cell, changes, settle=SETTLE):
    """A piecewise-linear source for each input rail, in units of vdd."""
    points = {rail: [(0.0, 0)] for rail in cell.inputs}
    levels = dict.fromkeys(cell.inputs, 0)
    for index, change in enumerate(changes):
        if change.rail not in levels:
            raise BenchError(f"{cell.name}: {change.where()} drives {change.rail}, which is no input")
        if change.level == levels[change.rail]:
            raise BenchError(f"{cell.name}: {change.where()} leaves {change.rail} where it is")
        start = begins(index, settle)
        points[change.rail] += [(start, levels[change.rail]), (start + RAMP, change.level)]
        levels[change.rail] = change.level
    return points


# TRANSISTORS
def header(corner):
    """Models, temperature and supply of a corner of char/cells.py, for a run by hand."""
    if corner not in cells.CORNERS:
        raise BenchError(f"corner {corner} is none of {', '.join(cells.CORNERS)}")
    section, vdd, temp, _ = cells.CORNERS[corner]
    models = spice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f"* {corner}", spice.models(section), f".lib {models}/cornerRES.lib res_typ",
                      f".temp {temp}", f".param vdd={vdd}", ""])


def deck(cell, changes, netlist, settle=SETTLE):
    order = spice.ports(netlist, cell.name)
    if unknown := [port for port in order if port not in cell.ports and port not in POWER]:
        raise BenchError(f"{cell.name}: the netlist has ports {', '.join(unknown)} that the model lacks")
    if missing := [port for port in cell.ports + list(POWER) if port not in order]:
        raise BenchError(f"{cell.name}: the netlist lacks ports {', '.join(missing)}")
    nodes = {port: port.lower() for port in cell.ports} | {"VDD": "vdd", "VSS": "0"}
    stop = begins(len(changes), settle)
    lines = [f"* {cell.name} through {len(changes)} single input changes", ".include header.spice",
             ".include cell.spice", ".options klu", "vdd vdd 0 {vdd}"]

    # INPUTS
    for rail, points in waves(cell, changes, settle).items():
        words = [f"{moment:.4f}n {'{vdd}' if level else '0'}" for moment, level in points]
        lines.append(f"v{rail.lower()} {rail.lower()} 0 pwl(" + words[0])
        lines += [f"+ {' '.join(words[start:start + 8])}" for start in range(1, len(words), 8)]
        lines.append("+ )")

    # CELL AND LOADS
    lines.append(f"xcell {' '.join(nodes[port] for port in order)} {cell.name}")
    lines += [f"c{output.lower()} {output.lower()} 0 {LOAD}" for output in cell.outputs]

    vectors = " ".join(["v(vdd)"] + [f"v({output.lower()})" for output in cell.outputs])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {MAX_STEP:g}n {stop:.4f}n 0 {MAX_STEP:g}n", f"wrdata outputs.txt {vectors}",
              f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def transistors(cell, changes, netlist, header_text, folder, settle=SETTLE):
    """(time in ns, vdd, {output: volts}) of one ngspice session through every change."""
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise BenchError(f"{cell.name}: there is no netlist {netlist}")
    try:
        spice.prepare(folder, deck(cell, changes, netlist, settle), netlist)
        (folder / "header.spice").write_text(header_text)
        spice.run(folder)
        columns = spice.read_columns(folder / "outputs.txt", 2 + len(cell.outputs))
    except spice.SpiceError as error:
        raise BenchError(f"{cell.name}: {error}")
    return columns[0] * 1e9, columns[1], dict(zip(cell.outputs, columns[2:]))


# MODEL
def testbench(cell, changes, settle=SETTLE):
    outputs = ", ".join(cell.outputs)
    shown = " ".join("%b" for _ in cell.outputs)
    lines = ["`timescale 1ns/1ps", "module sequences_bench;", f"  reg {', '.join(cell.inputs)};",
             f"  wire {outputs};", "",
             f"  {cell.name} dut ({', '.join(f'.{port}({port})' for port in cell.ports)});", "",
             "  initial begin", "    " + " ".join(f"{rail} = 0;" for rail in cell.inputs),
             f"    #{settle:g} $display(\"start {shown}\", {outputs});"]
    for index, change in enumerate(changes):
        lines.append(f"    {change.rail} = {change.level}; #{settle:g} $display(\"sample {index} {shown}\", {outputs});")
    lines += ["    $display(\"finished\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model(cell, changes, folder, settle=SETTLE):
    """{output: level} of the Verilog model after each change, in Icarus with
    zero delay. A level of x or z fails."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "testbench.v").write_text(testbench(cell, changes, settle))
    compile_line = ["iverilog", "-g2012", "-gno-specify", "-I", str(cell.model.resolve().parent),
                    "-I", str(ROOT / "verilog"), "-o", "bench.vvp", "testbench.v", str(cell.model.resolve())]
    try:
        built = subprocess.run(compile_line, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / "iverilog.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise BenchError(f"{cell.name}: iverilog failed on {cell.model}: {(built.stdout + built.stderr).strip()}")
        done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"{cell.name}: {error.filename} is not on the PATH")
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{cell.name}: vvp exited with {done.returncode} in {folder}")
    return read_model(cell, changes, done.stdout)


def read_model(cell, changes, log):
    """The samples of a vvp log, each checked for x and z."""
    width = len(cell.outputs)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["start"] and len(words) == 1 + width:
            found["start"] = words[1:]
        elif words[:1] == ["sample"] and len(words) == 2 + width and words[1].isdigit():
            found[int(words[1])] = words[2:]
    if "start" not in found:
        raise BenchError(f"{cell.name}: the model printed no level at all-spacer")
    start = dict(zip(cell.outputs, found["start"]))
    if bad := [output for output, level in start.items() if level not in ("0", "1")]:
        raise BenchError(f"{cell.name}: at all-spacer before the first change the model's {bad[0]} is {start[bad[0]]}")
    samples = []
    for index, change in enumerate(changes):
        if index not in found:
            raise BenchError(f"{cell.name}: {change.where()}: the model printed no sample")
        levels = dict(zip(cell.outputs, found[index]))
        if bad := [output for output, level in levels.items() if level not in ("0", "1")]:
            raise BenchError(f"{cell.name}: {change.where()}: the model's {bad[0]} is {levels[bad[0]]}")
        samples.append({output: int(level) for output, level in levels.items()})
    if "finished" not in log.split():
        raise BenchError(f"{cell.name}: the model's simulation ended before its last sample")
    return samples


# JUDGEMENT
def sample_rows(moments, changes, settle=SETTLE):
    """The time step that samples each change: the last one at or before the
    end of its window, which must lie within one time step of that end."""
    rows = []
    for index, change in enumerate(changes):
        end = begins(index + 1, settle)
        row = int(np.searchsorted(moments, end + TOLERANCE, side="right")) - 1
        if row < 0 or moments[row] < end - MAX_STEP - TOLERANCE:
            last = f"{moments[-1]:.4f} ns" if len(moments) else "no time at all"
            raise BenchError(f"{change.where()}: the waveform has no sample at the end of the change "
                             f"({end:.4f} ns, the waveform's last step is at {last})")
        rows.append(row)
    return rows


def levels(volts, supply):
    """1 above VDD/2, else 0."""
    return (np.asarray(volts) > np.asarray(supply) / 2).astype(int)


def illegal_samples(cell, supply, outputs):
    """Time steps at which both rails of one output are above VDD/2, summed
    over the dual-rail outputs."""
    return int(sum(np.sum(levels(outputs[true], supply) & levels(outputs[false], supply))
                   for true, false in cell.output_pairs))


def slowest_edge(moments, supply, outputs, changes, settle=SETTLE):
    """(delay in ns, change, output) of the slowest output edge: from the middle
    of the input ramp to the last crossing of VDD/2 in the change's window."""
    worst = (0.0, None, None)
    for output, volts in outputs.items():
        above = levels(volts, supply)
        crossings = np.nonzero(np.diff(above))[0]
        for row in crossings:
            middle = supply[row] / 2
            share = (middle - volts[row]) / (volts[row + 1] - volts[row])
            moment = moments[row] + share * (moments[row + 1] - moments[row])
            index = int(np.floor(moment / settle)) - 1
            if not 0 <= index < len(changes):
                continue
            delay = moment - (begins(index, settle) + RAMP / 2)
            if delay > worst[0]:
                worst = (delay, changes[index], output)
    return worst


def measured(cell, changes, moments, supply, outputs, settle=SETTLE):
    """{output: level} of the transistors at the end of each change."""
    return [{output: int(outputs[output][row] > supply[row] / 2) for output in cell.outputs}
            for row in sample_rows(moments, changes, settle)]


def compare(cell, changes, expected, moments, supply, outputs, settle=SETTLE):
    """Each output that differs from the model at the end of a change, as
    (change, output, expected, measured level, measured volts)."""
    found = []
    rows = sample_rows(moments, changes, settle)
    for change, model_levels, row in zip(changes, expected, rows):
        for output in cell.outputs:
            level = int(outputs[output][row] > supply[row] / 2)
            if level != model_levels[output]:
                found.append((change, output, model_levels[output], level, float(outputs[output][row])))
    return found


def check_margin(name, slowest, settle=SETTLE):
    delay, change, output = slowest
    if delay * MARGIN > settle:
        raise BenchError(f"{name}: the slowest edge ({output} after {change.where()}, {delay:.3f} ns) "
                         f"is more than 1/{MARGIN} of the settling time ({settle:g} ns)")


def write_mismatches(path, cell, corner, found, compared):
    lines = [f"{cell.name} at {corner}: {len(found)} of {compared} outputs differ from the model", ""]
    if found:
        lines.append(f"{'sequence':<44} {'change':<18} {'output':<8} {'expected':<9} measured")
    for change, output, expected, level, volts in found:
        lines.append(f"{f'{change.sequence} ({change.label})':<44} "
                     f"{f'{change.position} ({change.edge()})':<18} "
                     f"{output:<8} {expected:<9} {level} ({round(volts, 3) + 0.0:.3f} V)")
    Path(path).write_text("\n".join(lines) + "\n")


# BENCH
@dataclass
class Result:
    sequences: int
    changes: int
    mismatches: list
    illegal: int
    slowest: tuple
    seconds: float
    expected: list  # {output: level} of the model after each change
    levels: list  # the same of the transistors


def bench(name, netlist, header_text, folder, model_path=None, corner="", sequences=None, settle=SETTLE):
    """Every sequence of the cell on its transistors and on its model, in one
    ngspice session and one Icarus run."""
    began = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = describe(name, model_path or ROOT / "verilog" / f"{name}.v")
    sequences = spacer_data_spacer(cell.pairs) if sequences is None else sequences
    changes = flatten(sequences)

    expected = model(cell, changes, folder / "icarus", settle)
    moments, supply, outputs = transistors(cell, changes, netlist, header_text, folder / "ngspice", settle)

    found = compare(cell, changes, expected, moments, supply, outputs, settle)
    write_mismatches(folder / "mismatches.txt", cell, corner, found, len(changes) * len(cell.outputs))
    slowest = slowest_edge(moments, supply, outputs, changes, settle)
    check_margin(name, slowest, settle)
    return Result(len(sequences), len(changes), found, illegal_samples(cell, supply, outputs), slowest,
                  time.monotonic() - began, expected, measured(cell, changes, moments, supply, outputs, settle))


def report(cell, result):
    lines = [f"sequences = {result.sequences}", f"changes = {result.changes}",
             f"mismatches = {len(result.mismatches)}"]
    if cell.output_pairs:
        lines.append(f"illegal_samples = {result.illegal}")
    lines += [f"slowest_edge_ns = {result.slowest[0]:.4f}", f"seconds = {result.seconds:.1f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Compare a dual-rail cell's transistors with its Verilog model "
                                                 "through every spacer-data-spacer sequence.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="a netlist to run by hand, in place of $SIGNOFF_NETLIST")
    parser.add_argument("--corner", choices=sorted(cells.CORNERS), help="the corner of a run by hand")
    parser.add_argument("--model", help="default: verilog/CELL.v")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR, or build/sequences/CELL_CORNER by hand")
    parser.add_argument("--settle", type=float, default=SETTLE, help=f"ns for each change (default {SETTLE:g})")
    args = parser.parse_args()

    if args.corner:
        if not args.netlist:
            sys.exit("sequences: a run by hand needs --netlist")
        netlist, corner, header_text = args.netlist, args.corner, header(args.corner)
        folder = args.folder or ROOT / "build" / "sequences" / f"{args.cell}_{args.corner}"
    else:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            sys.exit(f"sequences: {', '.join(missing)} not set; give --corner and --netlist to run by hand")
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        if not header_path.is_file():
            sys.exit(f"sequences: there is no header {header_path}")
        netlist, corner = args.netlist or os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", "")
        header_text, folder = header_path.read_text(), args.folder or os.environ["SIGNOFF_DIR"]

    try:
        cell = describe(args.cell, args.model or ROOT / "verilog" / f"{args.cell}.v")
        result = bench(args.cell, netlist, header_text, folder, cell.model, corner, settle=args.settle)
    except BenchError as error:
        sys.exit(f"sequences: {error}")
    print(report(cell, result))


if __name__ == "__main__":
    main()
