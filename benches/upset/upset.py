import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "block"))
from groups import GroupError, check_groups, read_groups  # noqa: E402

NETLIST = ROOT / "block" / "adder4.v"
GROUPS = ROOT / "block" / "adder4_groups.txt"
MODELS = ROOT / "verilog"
TOP = "adder4"
STRUCK_GROUPS = ("copy_a", "joins")

# HANDSHAKE
STEP_NS = 1.0  # between two arrivals, and from CD rising to the word being taken
STRIKE_NS = 0.1  # how long the struck node's input is forced
STALL_NS = 20.0  # the longest wait for CD, from the strike, the last rail or the spacer
RUN_NS = 100.0  # more than the longest run, for the watchdog

PAIRS = ("A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CI")  # bit i of a word's pattern
ARRIVAL = ("CI", "A0", "B0", "A1", "B1", "A2", "B2", "A3", "B3")
OUTPUTS = ("S0", "S1", "S2", "S3", "CO")

# WORDS
# (A, B, CI). The longest run of ones in (CI, C0, C1, C2, C3) takes every
# value from 0 to 5, every operand, sum and carry bit takes both values, and
# (0, 0, 0) and (12, 4, 0) give the case of design review S1.
WORDS = (
    (0, 0, 0), (0, 0, 1), (15, 15, 0), (15, 15, 1), (15, 0, 0), (1, 0, 1), (3, 0, 1), (7, 0, 1), (15, 0, 1),
    (0, 15, 1), (1, 1, 0), (5, 3, 0), (9, 7, 0), (10, 5, 0), (6, 10, 1), (12, 4, 0), (8, 8, 1),
)

# Each state primitive of the library sets once two of its inputs are high,
# resets once none is, and holds with exactly one high.
PRIMITIVES = {"ids_c2_udp": 2, "ids_th23_udp": 3}
EXTRACTED = ROOT / "build" / "extracted" / "adder4.spice"

# STORAGE NODES
# The schematic net that holds each model primitive's state, so each struck
# node of the model is a node of the extracted block, named x{instance}_{net}.
STORAGE = {("ids_xor2_1", "minterm_tf"): "qn_tf", ("ids_xor2_1", "minterm_ft"): "qn_ft",
           ("ids_xor2_1", "minterm_tt"): "qn_tt", ("ids_xor2_1", "minterm_ff"): "qn_ff",
           ("ids_fac_1", "rail_t"): "zn_t", ("ids_fac_1", "rail_f"): "zn_f",
           ("ids_c2_1", "state"): "qn", ("ids_c2s_1", "state"): "qn", ("ids_cd2_1", "state"): "qn"}

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)")


class BenchError(Exception):
    pass


# MODELS
@dataclass
class Model:
    name: str
    inputs: list
    outputs: list
    primitives: list  # (instance, primitive, output net, [input nets])


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def read_model(name, folder=MODELS):
    path = Path(folder) / f"{name}.v"
    if not path.is_file():
        raise BenchError(f"cell {name} has no Verilog model {path}")
    text = strip_comments(path.read_text())
    found = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise BenchError(f"{path} holds no module {name}")
    directions = {}
    for direction, names in re.findall(r"\b(input|output)\s+(?:wire\s+|reg\s+)?([^;]+);", found.group(2)):
        for port in names.split(","):
            directions[port.strip()] = direction
    primitives = []
    for primitive, instance, terminals in re.findall(r"^\s*(\w+_udp)\s+(\w+)\s*\(([^)]*)\)\s*;", found.group(2), re.M):
        nets = [net.strip() for net in terminals.split(",")]
        if primitive not in PRIMITIVES:
            raise BenchError(f"{path}: {instance} is a {primitive}, which the bench cannot strike")
        if len(nets) != 1 + PRIMITIVES[primitive]:
            raise BenchError(f"{path}: {instance} has {len(nets) - 1} inputs, and a {primitive} has "
                             f"{PRIMITIVES[primitive]}")
        primitives.append((instance, primitive, nets[0], nets[1:]))
    return Model(name, [port for port, way in directions.items() if way == "input"],
                 [port for port, way in directions.items() if way == "output"], primitives)


# NETLIST
@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # {pin: net}
    span: tuple  # (start, end) of the statement in the netlist text


def read_netlist(text):
    """{instance: Instance} of every cell of a structural netlist with one
    module, whose comments have been blanked."""
    found = {}
    for match in re.finditer(r"^[ \t]*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*?)\)\s*;", text, re.M | re.S):
        cell, name, body = match.groups()
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", body))
        found[name] = Instance(cell, name, pins, match.span())
    return found


def blank_comments(text):
    """The text with every comment replaced by spaces, so offsets stay put."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.S)


def rewire(text, instance, changes):
    """The netlist text with the named pins of one instance connected to other nets."""
    start, end = instance.span
    statement = text[start:end]
    for pin, net in changes.items():
        statement, count = re.subn(rf"\.{pin}\s*\(\s*\w*\s*\)", f".{pin}({net})", statement)
        if count != 1:
            raise BenchError(f"{instance.name}: pin {pin} is connected {count} times")
    return text[:start] + statement + text[end:]


@dataclass(frozen=True)
class Node:
    instance: str
    primitive: str  # its instance name inside the cell
    cell: str
    group: str
    output: str  # net inside the cell
    inputs: tuple  # nets inside the cell

    @property
    def name(self):
        return f"{self.instance}.{self.primitive}"

    @property
    def kind(self):
        return f"{self.group} {self.cell}"


@dataclass
class Block:
    text: str  # comments blanked
    instances: dict
    models: dict  # {cell: Model}
    groups: object
    nodes: list
    folder: Path  # of the models


def read_block(netlist=NETLIST, groups_path=GROUPS, models=MODELS):
    """The netlist, its cells' models and every state node of copy A, the joins and the completion tree."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"there is no netlist {netlist}")
    text = blank_comments(netlist.read_text())
    if not re.search(rf"\bmodule\s+{TOP}\b", text):
        raise BenchError(f"{netlist} holds no module {TOP}")
    instances = read_netlist(text)
    try:
        groups = read_groups(groups_path)
        check_groups(groups, groups_path, list(instances))
    except GroupError as error:
        raise BenchError(f"{netlist}: the nodes to be struck are not all there: {error}")
    cells = {instance.cell: read_model(instance.cell, models) for instance in instances.values()}
    nodes = []
    for group, names in groups.members().items():
        if group not in STRUCK_GROUPS:
            continue
        for name in names:
            model = cells[instances[name].cell]
            nodes += [Node(name, primitive, model.name, group, output, tuple(inputs))
                      for primitive, _, output, inputs in model.primitives]
    for group in STRUCK_GROUPS:
        if not any(node.group == group for node in nodes):
            raise BenchError(f"{netlist}: group {group} holds no state node to strike")
    return Block(text, instances, cells, groups, nodes, Path(models))


def transistor_nodes(block, extracted):
    """{struck node: its net in the extracted block}, or BenchError naming
    the first node that the extracted netlist lacks."""
    try:
        text = Path(extracted).read_text()
    except FileNotFoundError:
        raise BenchError(f"there is no extracted netlist {extracted}")
    nets = {word.lower() for word in re.findall(r"[\w.]+", text)}
    found = {}
    for node in block.nodes:
        net = STORAGE.get((node.cell, node.primitive))
        if net is None:
            raise BenchError(f"node {node.name}: no storage net is known for {node.cell} {node.primitive}")
        name = f"x{node.instance}_{net}"
        if name.lower() not in nets:
            raise BenchError(f"node {node.name}: its net {name} is not in {extracted}")
        found[node.name] = name
    return found


def joins(block):
    """The join instances, from the rail pairs of the group list."""
    return [name for pair in block.groups.pairs for name in pair]


def drivers(block):
    """{net: instance} of every cell output."""
    found = {}
    for instance in block.instances.values():
        for pin in block.models[instance.cell].outputs:
            if pin in instance.pins:
                found[instance.pins[pin]] = instance.name
    return found


def control(block):
    """The netlist text in which copy A's rail feeds both inputs of every join."""
    driven, members = drivers(block), block.groups.members()
    text = block.text
    for name in sorted(joins(block), key=lambda name: -block.instances[name].span[0]):
        instance = block.instances[name]
        nets = [instance.pins.get(pin) for pin in block.models[instance.cell].inputs]
        from_copy_a = [net for net in nets if driven.get(net) in members["copy_a"]]
        if len(nets) != 2 or not from_copy_a:
            raise BenchError(f"join {name} does not take two inputs with one from copy A")
        text = rewire(text, instance, {pin: from_copy_a[0] for pin in block.models[instance.cell].inputs})
    return text


def simulation(block, text):
    """The netlist text for Icarus: no supply pins, which the models lack, and a
    net of its own on every input of a struck cell. Icarus merges a port with
    the net outside, so a force on a cell's input would reach every cell on
    that net, and the private net keeps the force inside the struck cell."""
    instances = read_netlist(text)
    struck = sorted({node.instance for node in block.nodes}, key=lambda name: -instances[name].span[0])
    declarations, assignments = [], []
    for name in struck:
        instance = instances[name]
        changes = {}
        for pin in block.models[instance.cell].inputs:
            if pin not in instance.pins:
                raise BenchError(f"{name}: input {pin} is not connected")
            private = f"{name}_{pin}_private"
            changes[pin] = private
            declarations.append(f"  wire {private};")
            assignments.append(f"  assign {private} = {instance.pins[pin]};")
        text = rewire(text, instance, changes)
    text = re.sub(r",\s*\.(?:VDD|VSS)\s*\(\s*\w*\s*\)", "", text)
    header = re.search(rf"\bmodule\s+{TOP}\s*\([^)]*\)\s*;", text)
    if not header or "endmodule" not in text:
        raise BenchError(f"the netlist has no port list or no end of module {TOP}")
    ending = text.rindex("endmodule")
    text = (text[:header.end()] + "\n" + "\n".join(declarations) + "\n" + text[header.end():ending] +
            "\n".join(assignments) + "\n" + text[ending:])
    return re.sub(r"[ \t]+\n", "\n", text).lstrip("\n")


# CASES
@dataclass(frozen=True)
class Case:
    number: int
    word: tuple  # (A, B, CI)
    last: str  # the pair held back

    def __str__(self):
        return f"word A={self.word[0]} B={self.word[1]} CI={self.word[2]} with {self.last} last"


def check_word(word):
    if (not isinstance(word, tuple) or len(word) != 3 or
            not all(isinstance(value, int) and not isinstance(value, bool) for value in word)):
        raise BenchError(f"word {word!r}: a word is (A, B, CI), three integers")
    first, second, carry = word
    if not (0 <= first <= 15 and 0 <= second <= 15 and carry in (0, 1)):
        raise BenchError(f"word {word!r}: A and B must lie from 0 to 15 and CI must be 0 or 1")


def cases(words=WORDS):
    """Every word with each pair held back in turn, the others arriving in the fixed order."""
    for word in words:
        check_word(word)
    return [Case(number, word, last) for number, (word, last) in
            enumerate((word, last) for word in words for last in ARRIVAL)]


def pattern(word):
    """The word's bit for each pair, as a Verilog constant with PAIRS[0] as bit 0."""
    first, second, carry = word
    bits = [(first >> bit) & 1 for bit in range(4)] + [(second >> bit) & 1 for bit in range(4)] + [carry]
    return f"{len(PAIRS)}'b" + "".join(str(bit) for bit in reversed(bits))


def expected(word):
    """The true sum as (S0, S1, S2, S3, CO)."""
    total = sum(word)
    return tuple((total >> bit) & 1 for bit in range(len(OUTPUTS)))


# JUDGEMENT
def levels(rails, what):
    if len(rails) != 2 * len(OUTPUTS) or set(rails) - {"0", "1"}:
        raise BenchError(f"{what}: the outputs read {rails}, which is not ten levels of 0 and 1")
    return [rails[2 * index:2 * index + 2] for index in range(len(OUTPUTS))]


def judge(rails, word, what=""):
    """'wrong', 'flagged' or 'masked' for a taken word, given as the rails
    S0_T, S0_F, S1_T ... CO_F: flagged if a bit is spacer or illegal, wrong if
    every bit is valid and the word differs from the sum."""
    bits = levels(rails, what or f"word {word}")
    if any(pair in ("00", "11") for pair in bits):
        return "flagged"
    return "masked" if tuple(int(pair == "10") for pair in bits) == expected(word) else "wrong"


def pending(rails, what):
    """The outputs still at spacer; an illegal output fails."""
    bits = levels(rails, what)
    if "11" in bits:
        raise BenchError(f"{what}: output {OUTPUTS[bits.index('11')]} is illegal without any strike")
    return [output for output, pair in zip(OUTPUTS, bits) if pair == "00"]


# CHOICE OF STATES
@dataclass
class Held:
    rails: str
    cd: str
    states: dict  # {node: level}
    inputs: dict  # {node: (level, ...)}


@dataclass(frozen=True)
class Flip:
    node: Node
    case: Case
    pin: str  # the net inside the cell that is forced
    level: int
    pulse: bool = False  # a driven net, disturbed for a moment

    @property
    def target(self):
        return f"{self.node.instance}.{self.pin}" if self.pulse else self.node.name


def waiting(node, held):
    """A node waits for one input rail when exactly one of its inputs is high, so it holds its state."""
    return sum(held.inputs[node]) == 1


def strike_pin(node, held):
    """The input forced to flip the node: a low one to set a node at 0, the high one to reset a node at 1."""
    inputs = held.inputs[node]
    if held.states[node] == 0:
        return node.inputs[inputs.index(0)], 1
    return node.inputs[inputs.index(1)], 0


def choose(nodes, surveyed):
    """Every (node, case) in which every output but one is valid and the node waits for one input rail."""
    flips = []
    for case, held in surveyed.items():
        if len(pending(held.rails, str(case))) != 1:
            continue
        for node in nodes:
            if waiting(node, held):
                pin, level = strike_pin(node, held)
                flips.append(Flip(node, case, pin, level))
    return flips


# PULSES
# The SPICE bench also strikes driven nets, which a strike can only disturb for
# a moment: the output of every join and both OR outputs of every completion
# detector. Here such a net is forced to the other level for STRIKE_NS.
def pulse_targets(block):
    """(state node, net) of every driven net to be pulsed, with the state node
    that the net drives or that reads it."""
    join_names = set(joins(block))
    targets = []
    for node in block.nodes:
        if node.instance in join_names:
            targets.append((node, node.output))
        elif node.cell == "ids_cd2_1":
            targets += [(node, net) for net in node.inputs]
    return targets


def choose_pulses(block, surveyed):
    """Every (driven net, case) in which every output but one is valid, with
    the net pulsed to the other level."""
    flips = []
    for case, held in surveyed.items():
        if len(pending(held.rails, str(case))) != 1:
            continue
        for node, net in pulse_targets(block):
            level = held.states[node] if net == node.output else held.inputs[node][node.inputs.index(net)]
            flips.append(Flip(node, case, net, 1 - level, pulse=True))
    return flips


# TESTBENCH
def expression(nets):
    return "{" + ", ".join(nets) + "}"


def testbench(block, runs, strikes):
    """One simulation of every run. A run is (number, case, strike index), and
    a strike index of -1 marks a run without a strike, which prints the held state."""
    rails = [f"{output}_{rail}" for output in OUTPUTS for rail in "TF"]
    inputs = [f"{pair}_{rail}" for pair in PAIRS for rail in "TF"]
    states = expression(f"dut.{node.instance}.{node.output}" for node in block.nodes)
    node_inputs = expression(f"dut.{node.instance}.{net}" for node in block.nodes for net in node.inputs)
    lines = ["`timescale 1ns/1ps", "module upset_bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(rails)}, CD, ACK;", f"  reg [{len(PAIRS) - 1}:0] bits;", "  reg seen;", "",
             f"  {TOP} dut ({', '.join(f'.{port}({port})' for port in inputs + rails + ['CD', 'ACK'])});", ""]

    # ENVIRONMENT
    lines += ["  task arrive(input integer pair);", "    case (pair)"]
    lines += [f"      {index}: if (bits[{index}]) {pair}_T = 1'b1; else {pair}_F = 1'b1;"
              for index, pair in enumerate(PAIRS)]
    lines += ["    endcase", "  endtask", "",
              "  task spacer;", f"    {{{', '.join(inputs)}}} = {len(inputs)}'b0;", "  endtask", "",
              "  task wait_cd(input level);", "    begin", "      seen = 1'b0;", "      fork : watch",
              "        begin wait (CD === level); seen = 1'b1; disable watch; end",
              f"        begin #{STALL_NS:g}; disable watch; end", "      join", "    end", "  endtask", "",
              "  task hold_back(input integer last);", "    begin"]
    lines += [f"      if (last != {PAIRS.index(pair)}) begin arrive({PAIRS.index(pair)}); #{STEP_NS:g}; end"
              for pair in ARRIVAL]
    lines += ["    end", "  endtask", ""]

    # STRIKES
    lines += ["  task strike(input integer number, input integer index);", "    case (index)"]
    for index, (node, pin, level) in enumerate(strikes):
        cell = expression(f"dut.{node.instance}.{other.output}" for other in block.nodes
                          if other.instance == node.instance)
        target = f"dut.{node.instance}.{pin}"
        lines += [f"      {index}: begin", f"        $display(\"before %0d %b\", number, {cell});",
                  f"        force {target} = 1'b{level};", f"        #{STRIKE_NS:g} release {target};",
                  f"        #{STRIKE_NS:g} $display(\"after %0d %b\", number, {cell});", "      end"]
    lines += ["      default: $display(\"unknown %0d\", number);", "    endcase", "  endtask", ""]

    # RUN
    word = expression(rails)
    lines += [f"  task run(input integer number, input [{len(PAIRS) - 1}:0] pattern, input integer last, "
              "input integer index);",
              "    begin", "      bits = pattern;",
              f"      #{STEP_NS:g} $display(\"start %0d %b %b\", number, CD, {states});",
              "      hold_back(last);",
              "      if (index < 0)",
              f"        $display(\"held %0d %b %b %b %b\", number, {word}, CD, {states}, {node_inputs});",
              "      else", "        strike(number, index);",
              "      wait_cd(1'b1);", "      if (seen && index >= 0) begin",
              f"        #{STEP_NS:g} $display(\"taken %0d %b\", number, {word});", "        arrive(last);",
              "      end else begin", "        arrive(last);", "        wait_cd(1'b1);",
              f"        if (seen) #{STEP_NS:g} $display(\"taken %0d %b\", number, {word});",
              "        else $display(\"stall %0d\", number);", "      end",
              f"      #{STEP_NS:g} spacer;", "      wait_cd(1'b0);",
              "      $display(\"cleared %0d %b\", number, seen);", "    end", "  endtask", ""]
    lines += [f"  initial begin #{RUN_NS * (len(runs) + 1):g}; $display(\"timeout\"); $finish; end", "",
              "  initial begin", "    spacer;"]
    lines += [f"    run({number}, {pattern(case.word)}, {PAIRS.index(case.last)}, {index});"
              for number, case, index in runs]
    lines += ["    $display(\"finished\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(block, netlist_text, runs, strikes, folder):
    """{number: {kind: words}} of every line that vvp prints for the runs."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{TOP}.v").write_text(netlist_text)
    (folder / "testbench.v").write_text(testbench(block, runs, strikes))
    models = [str((block.folder / f"{cell}.v").resolve()) for cell in sorted(block.models)]
    compile_line = ["iverilog", "-g2012", "-gno-specify", "-I", str(block.folder.resolve()), "-o", "bench.vvp",
                    "testbench.v", f"{TOP}.v", *models]
    try:
        built = subprocess.run(compile_line, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / "iverilog.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed in {folder}: {(built.stdout + built.stderr).strip()[:2000]}")
        done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not on the PATH")
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} in {folder}: {done.stderr.strip()[:2000]}")
    return read_log(done.stdout, folder)


def read_log(log, folder):
    found, finished = {}, False
    for line in log.splitlines():
        words = line.split()
        if words == ["finished"]:
            finished = True
        elif words == ["timeout"]:
            raise BenchError(f"vvp in {folder} ran past its limit of simulated time")
        elif FINISH.fullmatch(line.strip()):
            continue
        elif (len(words) >= 2 and words[1].isdigit() and
              words[0] in ("start", "held", "before", "after", "taken", "stall", "cleared", "unknown")):
            found.setdefault(int(words[1]), {})[words[0]] = words[2:]
        else:
            raise BenchError(f"vvp in {folder} printed a line the bench cannot read: '{line}'")
    if not finished:
        raise BenchError(f"vvp in {folder} ended before its last run")
    return found


# RUNS
def start_check(block, lines, what):
    words = lines.get("start")
    if words and set("".join(words)) - {"0", "1"}:
        raise BenchError(f"{what}: the model cannot evaluate the word, the adder at spacer reads x or z "
                         f"({' '.join(words)})")
    if not words or len(words) != 2 or words[0] != "0" or words[1] != "0" * len(block.nodes):
        raise BenchError(f"{what}: the adder was not at spacer with CD low and every node at 0 before the run "
                         f"({' '.join(words or ['nothing'])})")


def survey(block, netlist_text, case_list, folder):
    """{case: Held} of the netlist, each case's word checked against the sum without any strike."""
    runs = [(case.number, case, -1) for case in case_list]
    found = simulate(block, netlist_text, runs, [], folder)
    width = sum(len(node.inputs) for node in block.nodes)
    surveyed = {}
    for case in case_list:
        lines, what = found.get(case.number, {}), str(case)
        start_check(block, lines, what)
        held = lines.get("held")
        if not held or len(held) != 4 or len(held[2]) != len(block.nodes) or len(held[3]) != width:
            raise BenchError(f"{what}: the held state was not printed in full")
        if set(held[1] + held[2] + held[3]) - {"0", "1"}:
            raise BenchError(f"{what}: the model cannot evaluate the word, the held state reads x or z "
                             f"({' '.join(held)})")
        rails, cd, states, levels_in = held
        if cd != "0":
            raise BenchError(f"{what}: CD is high while {case.last} is held back")
        if "taken" not in lines or len(lines["taken"]) != 1:
            raise BenchError(f"{what}: no word was taken without any strike")
        if judge(lines["taken"][0], case.word, what) != "masked":
            raise BenchError(f"{what}: without any strike the adder gives {lines['taken'][0]}, not the sum")
        if lines.get("cleared") != ["1"]:
            raise BenchError(f"{what}: CD did not fall within {STALL_NS:g} ns of the spacer without any strike")
        inputs, position = {}, 0
        for node in block.nodes:
            inputs[node] = tuple(int(level) for level in levels_in[position:position + len(node.inputs)])
            position += len(node.inputs)
        surveyed[case] = Held(rails, cd, {node: int(level) for node, level in zip(block.nodes, states)}, inputs)
    return surveyed


@dataclass
class Outcome:
    flip: Flip
    verdict: str  # wrong, flagged, stall or masked
    word: str  # the taken rails, or empty


def strike_runs(block, netlist_text, flips, folder):
    """The verdict of every flip on one netlist."""
    strikes = sorted({(flip.node, flip.pin, flip.level) for flip in flips},
                     key=lambda strike: (strike[0].name, strike[1], strike[2]))
    index_of = {strike: index for index, strike in enumerate(strikes)}
    runs = [(number, flip.case, index_of[(flip.node, flip.pin, flip.level)]) for number, flip in enumerate(flips)]
    found = simulate(block, netlist_text, runs, strikes, folder)
    outcomes = []
    for number, flip in enumerate(flips):
        lines, what = found.get(number, {}), f"node {flip.target}, {flip.case}"
        start_check(block, lines, what)
        siblings = [node for node in block.nodes if node.instance == flip.node.instance]
        before, after = (lines.get("before") or [""])[0], (lines.get("after") or [""])[0]
        if len(before) != len(siblings) or len(after) != len(siblings):
            raise BenchError(f"{what}: the states of {flip.node.instance} before and after the strike were not printed")
        if set(before + after) - {"0", "1"}:
            raise BenchError(f"{what}: the model cannot evaluate the states of {flip.node.instance} "
                             f"({before} to {after})")
        position = siblings.index(flip.node)
        changed = [sibling.name for sibling, old, new in zip(siblings, before, after) if old != new]
        if not flip.pulse and (changed != [flip.node.name] or after[position] != str(1 - int(before[position]))):
            raise BenchError(f"{what}: forcing {flip.pin} to {flip.level} changed {', '.join(changed) or 'nothing'} "
                             f"({before} to {after}), not the node alone")
        if len(lines.get("taken", [])) == 1:
            verdict, word = judge(lines["taken"][0], flip.case.word, what), lines["taken"][0]
        elif "stall" in lines:
            verdict, word = "stall", ""
        else:
            raise BenchError(f"{what}: the run printed neither a taken word nor a stall")
        if lines.get("cleared") not in (["0"], ["1"]):
            raise BenchError(f"{what}: the return to spacer was not printed")
        if lines["cleared"] == ["0"] and verdict == "masked":
            verdict = "stall"
        outcomes.append(Outcome(flip, verdict, word))
    return outcomes


# BENCH
@dataclass
class Result:
    nodes: list
    flips: list
    outcomes: list
    control: list
    seconds: float

    def count(self, verdict, outcomes=None):
        return sum(outcome.verdict == verdict for outcome in (self.outcomes if outcomes is None else outcomes))

    @property
    def struck(self):
        return {flip.node for flip in self.flips}


def write_outcomes(path, outcomes):
    lines = [f"{'node':<24} {'word':<34} {'verdict':<8} taken"]
    lines += [f"{outcome.flip.target:<24} {str(outcome.flip.case):<34} {outcome.verdict:<8} {outcome.word}"
              for outcome in outcomes]
    Path(path).write_text("\n".join(lines) + "\n")


def write_nodes(path, result):
    runs = Counter(flip.node for flip in result.flips)
    lines = [f"{'node':<24} {'kind':<20} states"]
    lines += [f"{node.name:<24} {node.kind:<20} {runs[node]}" for node in result.nodes]
    lines += ["", f"{'kind':<20} {'nodes':>6} {'struck':>7}"]
    for kind in dict.fromkeys(node.kind for node in result.nodes):
        members = [node for node in result.nodes if node.kind == kind]
        lines.append(f"{kind:<20} {len(members):>6} {sum(runs[node] > 0 for node in members):>7}")
    Path(path).write_text("\n".join(lines) + "\n")


def bench(folder, netlist=NETLIST, groups=GROUPS, models=MODELS, words=WORDS, nodes=None, extracted=EXTRACTED):
    """Every chosen flip on the netlist and on its control. nodes, when given,
    limits the flips to those node names. Every struck node must be a node of
    the extracted block too."""
    began = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case_list = cases(words)
    block = read_block(netlist, groups, models)
    transistor_nodes(block, extracted)
    if nodes is not None:
        if missing := [name for name in nodes if name not in {node.name for node in block.nodes}]:
            raise BenchError(f"{netlist}: there is no node {missing[0]} to strike")
    adder_text = simulation(block, block.text)
    control_text = simulation(block, control(block))

    surveyed = survey(block, adder_text, case_list, folder / "survey")
    flips = [flip for flip in choose(block.nodes, surveyed) if nodes is None or flip.node.name in nodes]
    if not flips:
        raise BenchError("no node waits for one input rail in any state of the word list")
    outcomes = strike_runs(block, adder_text, flips, folder / "adder")
    control_outcomes = strike_runs(block, control_text, flips, folder / "control")
    result = Result(block.nodes, flips, outcomes, control_outcomes, time.monotonic() - began)
    write_outcomes(folder / "adder_flips.txt", outcomes)
    write_outcomes(folder / "control_flips.txt", control_outcomes)
    write_nodes(folder / "nodes.txt", result)
    return result


def report(result):
    return "\n".join([f"wrong_words = {result.count('wrong')}", f"struck_nodes = {len(result.struck)}",
                      f"flagged_words = {result.count('flagged')}", f"stalls = {result.count('stall')}",
                      f"masked = {result.count('masked')}",
                      f"control_wrong_words = {result.count('wrong', result.control)}",
                      f"runs = {len(result.outcomes)}", f"seconds = {result.seconds:.1f}"])


def main():
    parser = argparse.ArgumentParser(description="Flip every waiting state node of the adder's copy A, joins "
                                                 "and completion tree, and judge the word that the receiver takes.")
    parser.add_argument("--netlist", default=str(NETLIST), help="default: block/adder4.v")
    parser.add_argument("--groups", default=str(GROUPS), help="default: block/adder4_groups.txt")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR, or build/upset by hand")
    parser.add_argument("--extracted", help="the extracted block (default: $SIGNOFF_NETLIST, or build/extracted/adder4.spice)")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "upset"
    extracted = args.extracted or os.environ.get("SIGNOFF_NETLIST") or EXTRACTED
    try:
        result = bench(folder, args.netlist, args.groups, extracted=extracted)
    except BenchError as error:
        sys.exit(f"upset: {error}")
    print(report(result))


if __name__ == "__main__":
    main()
