import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [str(HERE), str(ROOT / "benches" / "adder"), str(ROOT / "benches" / "qcrit")]
import handshake  # noqa: E402
import upset  # noqa: E402
from handshake import HandshakeError  # noqa: E402
from qcrit import JUNCTIONS, pull, statements  # noqa: E402

# STRIKE
CHARGE = 1e-12  # C, every run of the word classes
RISE, FALL = 10e-12, 100e-12  # s, time constants of the strike current
RAMP, SETTLE = 2.0, 1.0  # ns, supply ramp and wait before the word
HOLD = 5.0  # ns from the held word to the strike
STALL = 20.0  # ns, the longest wait for CD, as at the logic level
SHARED_LOW, SHARED_HIGH, SHARED_STEPS = 1e-15, 1e-12, 8  # C, log bisection of the shared strike

# The output rail that each minterm of the DIMS XOR2 sets.
MINTERM_RAIL = {"minterm_tf": "Y_T", "minterm_ft": "Y_T", "minterm_tt": "Y_F", "minterm_ff": "Y_F"}
# The join's storage net, which holds its inverted state.
JOIN_STORAGE = "qn"


class SpiceUpsetError(Exception):
    pass


# KINDS OF NODE
def block_inputs(block):
    driven = upset.drivers(block)
    return {net for instance in block.instances.values() for net in instance.pins.values()} - set(driven)


def kinds(block):
    """[(kind, test of a flip)] for the seven kinds of node, in the order of the report."""
    inputs, join_names = block_inputs(block), set(upset.joins(block))

    def propagate(node):
        instance = block.instances[node.instance]
        return all(instance.pins[pin] in inputs for pin in block.models[node.cell].inputs)

    def xor2(flip):
        return not flip.pulse and flip.node.cell == "ids_xor2_1" and flip.node.group == "copy_a"

    return [
        ("propagate XOR2 minterm", lambda flip: xor2(flip) and propagate(flip.node)),
        ("sum XOR2 minterm", lambda flip: xor2(flip) and not propagate(flip.node)),
        ("carry rail", lambda flip: not flip.pulse and flip.node.cell == "ids_fac_1"),
        ("join", lambda flip: flip.pulse and flip.node.instance in join_names),
        ("ids_cd2_1 C-element", lambda flip: not flip.pulse and flip.node.cell == "ids_cd2_1"),
        ("ids_cd2_1 OR output", lambda flip: flip.pulse and flip.node.cell == "ids_cd2_1"),
        ("completion tree", lambda flip: not flip.pulse and flip.node.cell == "ids_c2_1"),
    ]


@dataclass
class Choice:
    kind: str
    flip: upset.Flip
    held: upset.Held
    adder: str  # the logic level's word class on the adder
    control: str  # and on the control


def pick(candidates):
    """The first (flip, adder class, control class) whose classes differ,
    else the first whose adder class is not masked, else the first."""
    for test in (lambda adder, control: adder != control, lambda adder, control: adder != "masked",
                 lambda adder, control: True):
        for flip, adder, control in candidates:
            if test(adder, control):
                return flip, adder, control
    return None


def choose(block, folder):
    """One flip of each kind, from the logic level's states, with its
    logic-level classes, and {kind: (flips, adder classes, control classes)}
    of every flip of the logic level."""
    case_list = upset.cases()
    adder_text, control_text = upset.simulation(block, block.text), upset.simulation(block, upset.control(block))
    surveyed = upset.survey(block, adder_text, case_list, folder / "survey")
    flips = upset.choose(block.nodes, surveyed) + upset.choose_pulses(block, surveyed)
    adder = upset.strike_runs(block, adder_text, flips, folder / "adder")
    control = upset.strike_runs(block, control_text, flips, folder / "control")
    chosen, counts = [], {}
    for kind, test in kinds(block):
        candidates = [(flip, first.verdict, second.verdict) for flip, first, second in zip(flips, adder, control)
                      if test(flip)]
        counts[kind] = (len(candidates), Counter(first for _, first, _ in candidates),
                        Counter(second for _, _, second in candidates))
        found = pick(candidates)
        if found is None:
            raise SpiceUpsetError(f"the logic level chose no state for a node of kind {kind}")
        flip, first, second = found
        chosen.append(Choice(kind, flip, surveyed[flip.case], first, second))
    return chosen, counts


# NETS
def storage_net(flip):
    """The net of the extracted block that the strike hits, and its logic
    level. A state node's storage net holds the inverted state, and so does
    the storage net of a join whose output is pulsed."""
    if flip.pulse and flip.pin != flip.node.output:
        return f"x{flip.node.instance}_{flip.pin}", 1 - flip.level
    net = JOIN_STORAGE if flip.pulse else upset.STORAGE.get((flip.node.cell, flip.node.primitive))
    if net is None:
        raise SpiceUpsetError(f"node {flip.target}: no storage net is known for {flip.node.cell}")
    return f"x{flip.node.instance}_{net}", flip.level


def junctions(text):
    """{net: junction kinds} of every MOS drain and source of the extracted block."""
    found = {}
    for line in statements(text):
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in JUNCTIONS or len(positional) != 6:
            continue
        for net in (positional[1], positional[3]):
            found.setdefault(net.lower(), set()).add(JUNCTIONS[model])
    return found


def control_netlist(text, block):
    """The extracted block with copy A's rail on both inputs of every join:
    each gate of a join device on copy B's rail moves to copy A's."""
    driven, members = upset.drivers(block), block.groups.members()
    swaps = {}
    for name in upset.joins(block):
        instance = block.instances[name]
        nets = [instance.pins[pin] for pin in block.models[instance.cell].inputs]
        from_a = [net for net in nets if driven.get(net) in members["copy_a"]]
        from_b = [net for net in nets if driven.get(net) in members["copy_b"]]
        if len(from_a) != 1 or len(from_b) != 1:
            raise SpiceUpsetError(f"join {name} does not take one input from each copy")
        swaps[name] = (from_b[0], from_a[0])
    return "\n".join(swap_gates(text.splitlines(), swaps)) + "\n"


def swap_gates(text_lines, swaps):
    """The netlist lines with every gate of a join's device on copy B's net
    moved to copy A's, for {join: (copy B's net, copy A's net)}. A join's
    devices are those with a terminal on one of its own nets."""
    lines, counts = [], {name: [0, 0] for name in swaps}
    for line in text_lines:
        words = line.split()
        owner = None
        if words and words[0][0].lower() == "x" and len(words) > 5:
            owner = next((name for name in swaps if any(word.lower().startswith(f"x{name}_") for word in words[1:5])),
                         None)
        if owner:
            copy_b, copy_a = swaps[owner]
            if words[2].lower() == copy_a.lower():
                counts[owner][0] += 1
            if words[2].lower() == copy_b.lower():
                counts[owner][1] += 1
                words[2] = copy_a
                line = " ".join(words)
        lines.append(line)
    for name, (on_a, on_b) in counts.items():
        if on_b == 0 or on_a != on_b:
            raise SpiceUpsetError(f"join {name}: {on_a} gates on copy A's rail and {on_b} on copy B's in the "
                                  "extracted block, which the control cannot swap")
    return lines


# ENVIRONMENT
def strike_environment(case, vdd, until_taken=False, hold=HOLD, stall=STALL):
    """The handshake of one strike: every pair but the held one arrives after
    the supply ramp, the strike comes HOLD later, the receiver takes a word
    1 ns after CD rises, the held pair follows the word or STALL, and the
    inputs return to spacer. until_taken ends the run once a word is taken."""
    pairs = {pair: bit for pair, bit in zip(upset.PAIRS, reversed(upset.pattern(case.word).split("'b")[1]))}
    start = RAMP + SETTLE
    held_pair = case.last.lower()
    arrive = "\n".join(f"      {pair.lower()}_{'t' if bit == '1' else 'f'} = 1;" for pair, bit in pairs.items()
                       if pair != case.last)
    last = f"{held_pair}_{'t' if pairs[case.last] == '1' else 'f'}"
    rails = ", ".join(handshake.ENV_INPUTS[1:])
    outputs = handshake.ENV_RAILS + ["level0", "done"]
    text = f"""`timescale 1ns/1ps
module environment ({", ".join(handshake.ENV_INPUTS + outputs)});
  input {", ".join(handshake.ENV_INPUTS)};
  output reg {", ".join(outputs)};
  reg seen;

  task await_cd(input value);
    begin
      seen = 0;
      fork
        begin
          wait (cd == value);
          seen = 1;
        end
        #{stall:g};
      join_any
      disable fork;
    end
  endtask

  task take;
    begin
      $display("take 0 at %.4f rails %b%b %b%b %b%b %b%b %b%b", $realtime, {rails});
      if ({int(until_taken)}) begin
        $display("finished at %.4f", $realtime);
        done = 1;
        #{stall:g};
      end
    end
  endtask

  initial begin
    {{{", ".join(handshake.ENV_RAILS)}}} = 0;
    done = 0;
    level0 = 1;
    #{start:g};
    begin
{arrive}
    end
    $display("present 0 at %.4f", $realtime);
    #{hold:g};
    $display("held 0 at %.4f rails %b%b%b%b%b%b%b%b%b%b cd %b", $realtime, {rails}, cd);
    await_cd(1);
    if (seen) begin
      #{handshake.TAKE:g} take;
      {last} = 1;
    end else begin
      {last} = 1;
      $display("deliver 0 at %.4f", $realtime);
      await_cd(1);
      if (seen) #{handshake.TAKE:g} take;
      else $display("stall 0 at %.4f rising", $realtime);
    end
    #{handshake.TAKE:g};
    {{{", ".join(handshake.ENV_RAILS)}}} = 0;
    $display("spacer 0 at %.4f", $realtime);
    await_cd(0);
    if (!seen) $display("stall 0 at %.4f falling", $realtime);
    $display("finished at %.4f", $realtime);
    done = 1;
  end
endmodule
"""
    bound = start + hold + 3 * stall + 4 * handshake.TAKE + 5.0
    return handshake.Environment(text, outputs, [vdd], bound, RAMP), start + hold


def strike_lines(strikes, moment):
    """A current source on each (net, pull, charge), from moment in ns. The
    strike is not paced by breakpoints as in the critical-charge bench,
    because on the whole adder a 2.5 ps breakpoint train stopped ngspice with
    "timestep too small" in the strike's rise."""
    begin = moment * 1e-9
    lines = []
    for index, (net, direction, charge) in enumerate(strikes):
        amplitude = charge / (FALL - RISE) * (1 if direction == "down" else -1)
        lines.append(f"istrike{index} xadder.{net} 0 exp(0 {amplitude:.9g} {begin:.6g} {RISE:g} {begin:.6g} {FALL:g})")
    return lines


# RUN
@dataclass
class Run:
    label: str
    verdict: str  # masked, wrong, flagged or stall
    word: str
    seconds: float


def word_class(case, log, waves, what):
    """The class of the word that the receiver took, from the environment's log."""
    taken = re.search(r"^take 0 at ([\d.]+) rails ([01 ]+)$", log, re.M)
    stalled = re.search(r"^stall 0 at [\d.]+ (rising|falling)$", log, re.M)
    if taken:
        rails = taken.group(2).split()
        if len(rails) != len(upset.OUTPUTS):
            raise SpiceUpsetError(f"{what}: the receiver printed {taken.group(2)}, not five bits")
        moment = float(taken.group(1))
        rises = handshake.crossings(waves["time"], waves["cd"], waves["vdd"] / 2, True)
        if not any(rise <= moment for rise in rises):
            raise SpiceUpsetError(f"{what}: a word was taken at {moment:.3f} ns without a CD edge in the waveform")
        verdict = upset.judge("".join(rails), case.word, what)
        if verdict == "masked" and stalled and stalled.group(1) == "falling":
            verdict = "stall"
        return verdict, "".join(rails)
    if stalled and stalled.group(1) == "rising":
        return "stall", ""
    raise SpiceUpsetError(f"{what}: the environment printed neither a taken word nor a stall")


def strike_run(folder, netlist, header, case, held, strikes, what, until_taken=False):
    """One handshake with the strikes; the word class and the taken rails."""
    began = time.monotonic()
    vdd = handshake.header_vdd(header)
    env, moment = strike_environment(case, vdd, until_taken)
    probes = sorted({net for net, _, _ in strikes})
    try:
        log, waves = handshake.run(folder, netlist, header, env, extra=strike_lines(strikes, moment),
                                   probes=[f"xadder.{net}" for net in probes])
    except HandshakeError as error:
        raise SpiceUpsetError(f"{what}: {error}")
    state = re.search(r"^held 0 at [\d.]+ rails ([01]+) cd ([01])$", log, re.M)
    if not state:
        raise SpiceUpsetError(f"{what}: the environment did not print the held state, see {folder}/deck.log")
    if (state.group(1), state.group(2)) != (held.rails, held.cd):
        raise SpiceUpsetError(f"{what}: the extracted adder holds rails {state.group(1)} and CD {state.group(2)} "
                              f"before the strike, and the logic level {held.rails} and {held.cd}")
    before = np.searchsorted(waves["time"], moment) - 1
    for net, direction, _ in strikes:
        volts = waves[f"xadder.{net}".lower()][before]
        if (volts > vdd / 2) != (direction == "down"):
            raise SpiceUpsetError(f"{what}: node {net} is at {volts:.3g} V before the strike, on the wrong side "
                                  f"for a strike that pulls it {direction}")
    verdict, word = word_class(case, log, waves, what)
    return Run(what, verdict, word, time.monotonic() - began)


# BENCH
@dataclass
class Strike:
    choice: Choice
    netlist: str  # adder or control
    net: str
    direction: str


def plan_strikes(chosen, text):
    found = junctions(text)
    strikes = []
    for choice in chosen:
        net, level = storage_net(choice.flip)
        if net.lower() not in found:
            raise SpiceUpsetError(f"node {choice.flip.target}, {choice.flip.case}: the extracted block has no "
                                  f"net {net} with a drain on it")
        direction = pull(found[net.lower()], level, 1)
        if direction is None:
            raise SpiceUpsetError(f"node {choice.flip.target}: net {net} at {level} has no junction that can upset it")
        strikes += [Strike(choice, "adder", net, direction), Strike(choice, "control", net, direction)]
    return strikes


def shared_pair(block, chosen, text):
    """The sum minterm's storage net and the storage net of the join of the
    rail that it sets, each with its pull, for the shared strike."""
    choice = next(choice for choice in chosen if choice.kind == "sum XOR2 minterm")
    node = choice.flip.node
    rail = block.instances[node.instance].pins[MINTERM_RAIL[node.primitive]]
    join = next((name for name in upset.joins(block) if rail in block.instances[name].pins.values()), None)
    if join is None:
        raise SpiceUpsetError(f"no join takes the rail {rail} of {node.instance}")
    join_node = next(other for other in block.nodes if other.instance == join)
    found = junctions(text)
    copy_net, copy_level = storage_net(choice.flip)
    join_net, join_level = f"x{join}_{JOIN_STORAGE}", 1 - choice.held.states[join_node]
    pairs = []
    for net, level in ((copy_net, copy_level), (join_net, join_level)):
        direction = pull(found.get(net.lower(), set()), level, 1)
        if direction is None:
            raise SpiceUpsetError(f"shared strike: net {net} at {level} has no junction that can upset it")
        pairs.append((net, direction))
    return choice, pairs


def workers():
    return max(1, min(4, len(os.sched_getaffinity(0))))


def bench(folder, netlist, header, shared=False):
    began = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        block = upset.read_block()
        upset.transistor_nodes(block, netlist)
        chosen, counts = choose(block, folder / "logic")
    except upset.BenchError as error:
        raise SpiceUpsetError(str(error))
    text = Path(netlist).read_text()
    control_path = folder / "control.spice"
    control_path.write_text(control_netlist(text, block))
    paths = {"adder": Path(netlist), "control": control_path}
    strikes = plan_strikes(chosen, text)

    def one(index, strike):
        expected = strike.choice.adder if strike.netlist == "adder" else strike.choice.control
        what = f"{strike.choice.kind} {strike.choice.flip.target}, {strike.choice.flip.case}, {strike.netlist}"
        found = strike_run(folder / f"run{index:02d}", paths[strike.netlist], header, strike.choice.flip.case,
                           strike.choice.held, [(strike.net, strike.direction, CHARGE)], what)
        return strike, expected, found

    with ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(lambda item: one(*item), enumerate(strikes)))
    shared_result = shared_strike(block, chosen, text, paths["adder"], header, folder) if shared else None
    return Result(results, counts, shared_result, time.monotonic() - began)


@dataclass
class Result:
    runs: list  # (Strike, logic-level class, Run)
    counts: dict  # {kind: (flips, adder classes, control classes)} of the logic level
    shared: tuple  # (Choice, [(net, pull)], least charge or None, [(charge, Run)]), or None
    seconds: float


def shared_strike(block, chosen, text, netlist, header, folder):
    """The least charge, at each of the two nodes, that gives a wrong word when
    the sum minterm and the join of its rail are struck together; None when
    1 pC does not."""
    choice, pairs = shared_pair(block, chosen, text)
    runs = []

    def wrong(charge):
        what = f"shared strike of {' and '.join(net for net, _ in pairs)} at {charge * 1e15:.4g} fC, {choice.flip.case}"
        found = strike_run(folder / f"shared{len(runs):02d}", netlist, header, choice.flip.case, choice.held,
                           [(net, direction, charge) for net, direction in pairs], what, until_taken=True)
        runs.append((charge, found))
        return found.verdict == "wrong"

    least = None
    if wrong(SHARED_HIGH):
        low, high = math.log(SHARED_LOW), math.log(SHARED_HIGH)
        for _ in range(SHARED_STEPS):
            middle = (low + high) / 2
            if wrong(math.exp(middle)):
                high = middle
            else:
                low = middle
        least = math.exp(high)
    return choice, pairs, least, runs


# REPORT
CLASSES = ("wrong", "flagged", "stall", "masked")


def figures(result):
    disagreements = sum(1 for _, expected, found in result.runs if found.verdict != expected)
    lines = [f"disagreements = {disagreements}", f"runs = {len(result.runs)}"]
    if result.shared:
        _, _, least, runs = result.shared
        lines.append(f"shared_wrong_at_1pc = {int(least is not None)}")
        if least is not None:
            lines.append(f"shared_least_fc = {least * 1e15:.4g}")
        lines.append(f"shared_runs = {len(runs)}")
    lines.append(f"seconds = {result.seconds:.1f}")
    return "\n".join(lines)


def table(runs):
    lines = ["| kind | node | word, held pair | netlist | logic level | transistors | taken | seconds |",
             "|---|---|---|---|---|---|---|---|"]
    for strike, expected, found in runs:
        choice = strike.choice
        lines.append(f"| {choice.kind} | `{strike.net}` ({strike.direction}) | {choice.flip.case} | "
                     f"{strike.netlist} | {expected} | {found.verdict} | {found.word or '-'} | {found.seconds:.0f} |")
    return "\n".join(lines)


def revision():
    """The commit of the working tree, marked when tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown commit"
    if commit.returncode != 0:
        return "an unknown commit"
    return commit.stdout.strip() + (" with changes" if changed.stdout.strip() else "")


def report(result, corner, netlist):
    """The upset report: the logic level's counts by kind, the strikes and the shared strike."""
    netlist = Path(netlist).resolve()
    netlist = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    lines = ["# Upset of the step-3 adder", "",
             f"Written by `benches/upset/upset_spice.py --shared --report` at {revision()}, from one run at {corner} "
             f"on the extracted routed adder `{netlist}`, in {result.seconds:.0f} s.", "",
             "## Logic level", "",
             "Every flip of the logic level's held states (state nodes) and every pulse of a driven net, by kind.", "",
             "| kind | flips | adder: " + ", ".join(CLASSES) + " | control: " + ", ".join(CLASSES) + " |",
             "|---|---|---|---|"]
    for kind, (count, adder, control) in result.counts.items():
        lines.append(f"| {kind} | {count} | {' / '.join(str(adder[name]) for name in CLASSES)} | "
                     f"{' / '.join(str(control[name]) for name in CLASSES)} |")
    disagreements = sum(1 for _, expected, found in result.runs if found.verdict != expected)
    lines += ["", "## Strikes of 1 pC", "",
              f"{len(result.runs)} runs, {disagreements} of them with a word class other than the logic level's.", "",
              table(result.runs)]
    if result.shared:
        choice, pairs, least, runs = result.shared
        nets = " and ".join(f"`{net}` ({direction})" for net, direction in pairs)
        lines += ["", "## Shared strike", "",
                  f"The same current strikes {nets} together, with {choice.flip.case}.",
                  (f"The least charge at each node that gives a wrong word is {least * 1e15:.4g} fC."
                   if least is not None else "1 pC at each node gives no wrong word."), "",
                  "| charge at each node (fC) | class | taken |", "|---|---|---|"]
        lines += [f"| {charge * 1e15:.4g} | {found.verdict} | {found.word or '-'} |" for charge, found in runs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strike the extracted adder and its control with 1 pC at one node "
                                                 "of each kind, and compare the word class with the logic level.")
    parser.add_argument("--corner", help="a corner of char/cells.py, for a run by hand")
    parser.add_argument("--netlist", default=str(upset.EXTRACTED), help="the extracted block, for a run by hand")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR, or build/upset_spice by hand")
    parser.add_argument("--shared", action="store_true", help="also run the shared strike, for the report")
    parser.add_argument("--report", help="also write the report here, for doc/reports/upset.md")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            header, netlist = handshake.corner_header(args.corner), Path(args.netlist)
            folder, corner = Path(args.folder or ROOT / "build" / "upset_spice"), args.corner
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise SpiceUpsetError(f"{', '.join(missing)} not set; by hand, give --corner")
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"])
            folder, corner = Path(args.folder or os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "?")
        if not netlist.is_file():
            raise SpiceUpsetError(f"there is no extracted netlist {netlist}")
        result = bench(folder, netlist, header, args.shared)
    except (SpiceUpsetError, HandshakeError, OSError) as error:
        print(f"upset_spice: {error}", file=sys.stderr)
        return 1
    text = report(result, corner, netlist)
    (folder / "upset.md").write_text(text)
    if args.report:
        Path(args.report).write_text(text)
    print(figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
