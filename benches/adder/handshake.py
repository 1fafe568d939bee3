import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "char"))
import spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "adder4.spice"
BITS = 4
OUTPUTS = [f"S{bit}" for bit in range(BITS)] + ["CO"]
OPERANDS = [f"A{bit}" for bit in range(BITS)] + [f"B{bit}" for bit in range(BITS)] + ["CI"]

# WORDS
# (A, B, CI). The completion list covers carry chains of every length from
# CI and from each generating bit, and both values of every input and output
# bit. The sag list runs one word at each step of the staircase.
COMPLETION_WORDS = [(0, 0, 0), (15, 15, 1), (15, 0, 1), (7, 0, 1), (3, 0, 1), (1, 0, 1), (1, 15, 0), (2, 14, 0),
                    (4, 12, 0), (8, 8, 0), (5, 10, 0), (10, 5, 1), (6, 9, 0), (9, 6, 1), (12, 3, 0), (3, 12, 1)]
SAG_LEVELS = [3.3, 1.5, 1.2, 1.0, 0.9, 0.8, 0.7, 0.6, 3.3]
SAG_WORDS = [(15, 0, 1), (5, 10, 1), (7, 9, 0), (15, 15, 1), (10, 5, 0), (3, 12, 1), (8, 8, 0), (6, 9, 1), (15, 0, 1)]

# HANDSHAKE
RAMP = 10.0  # ns, every supply change
SETTLE = 2.0  # ns after the first ramp, with every input at spacer
TAKE = 1.0  # ns from CD rising to the receiver's sample
STALL = 2000.0  # ns without a CD edge before the next level
SLEW = 0.1  # ns, input rails, 20 to 80 %
LOAD = "8f"  # on every output rail and on CD
MAX_STEP = 0.1  # ns
# The staircase spends microseconds below 1 V, where a 0.3 ns step gave the
# same figures as 0.1 ns in half the time; 1 ns stopped in the first ramp at
# ss -40 C with "timestep too small".
SAG_MAX_STEP = 0.3  # ns
OPTIONS = ".options klu trtol=1"


class HandshakeError(Exception):
    pass


# WORD JUDGE
def expected(word):
    a, b, carry = word
    if not (0 <= a < 2 ** BITS and 0 <= b < 2 ** BITS and carry in (0, 1)):
        raise HandshakeError(f"word {word}: operands out of range")
    total = a + b + carry
    return [(total >> bit) & 1 for bit in range(BITS)] + [(total >> BITS) & 1]


def judge(word, rails):
    """'correct', 'wrong' or 'flagged' for the sampled (true, false) rails of
    S0 to S3 and CO. A bit with neither or both rails high flags the word."""
    if len(rails) != len(OUTPUTS):
        raise HandshakeError(f"word {word}: {len(rails)} output rail pairs, not {len(OUTPUTS)}")
    if any(true == false for true, false in rails):
        return "flagged"
    return "correct" if [true for true, _ in rails] == expected(word) else "wrong"


# BLOCK NETLIST
def block_ports(netlist):
    """The port order of the extracted block."""
    try:
        return spice.ports(netlist, "adder4")
    except spice.SpiceError as error:
        raise HandshakeError(str(error))


# ENVIRONMENT
def rails(names):
    return [f"{name}_{rail}" for name in names for rail in "TF"]


ENV_INPUTS = ["cd", *[name.lower() for name in rails(OUTPUTS)]]
ENV_RAILS = [name.lower() for name in rails(OPERANDS)]


@dataclass
class Environment:
    text: str  # Verilog module environment
    outputs: list  # input rails, supply levels and done
    levels: list  # V, of each supply level output
    bound: float  # ns, the longest run
    ramp: float  # ns, of every supply change


def environment(words, levels, ramp=RAMP, settle=SETTLE):
    """The sender and receiver of the four-phase handshake in Verilog. The
    words run in order. With one supply level per word, each operation runs
    at its own level, and the next level follows once the operation is done
    or a CD edge has not come within STALL."""
    if len(levels) not in (1, len(words)):
        raise HandshakeError(f"{len(levels)} supply levels for {len(words)} words")
    for word in words:
        expected(word)
    outputs = ENV_RAILS + [f"level{index}" for index in range(len(levels))] + ["done"]
    level_bus = "{" + ", ".join(f"level{index}" for index in reversed(range(len(levels)))) + "}"
    words_text = "\n".join(f"    words[{index}] = 9'b{carry:01b}{b:04b}{a:04b};"
                           for index, (a, b, carry) in enumerate(words))
    step = f"""      if (index > 0) begin
        {level_bus} = {len(levels)}'b1 << index;
        #{ramp};
      end
""" if len(levels) > 1 else ""
    text = f"""`timescale 1ns/1ps
module environment ({", ".join(ENV_INPUTS + outputs)});
  input {", ".join(ENV_INPUTS)};
  output reg {", ".join(outputs)};
  reg [8:0] words [0:{len(words) - 1}];
  reg edge_seen;
  integer index;

  task present(input [8:0] value);
    begin
      {{a3_t, a2_t, a1_t, a0_t}} = value[3:0];
      {{a3_f, a2_f, a1_f, a0_f}} = ~value[3:0];
      {{b3_t, b2_t, b1_t, b0_t}} = value[7:4];
      {{b3_f, b2_f, b1_f, b0_f}} = ~value[7:4];
      ci_t = value[8];
      ci_f = ~value[8];
    end
  endtask

  task spacer;
    begin
      {{a3_t, a2_t, a1_t, a0_t, a3_f, a2_f, a1_f, a0_f}} = 8'b0;
      {{b3_t, b2_t, b1_t, b0_t, b3_f, b2_f, b1_f, b0_f}} = 8'b0;
      ci_t = 0;
      ci_f = 0;
    end
  endtask

  task await_cd(input value);
    begin
      edge_seen = 0;
      fork
        begin
          wait (cd == value);
          edge_seen = 1;
        end
        #{STALL};
      join_any
      disable fork;
    end
  endtask

  initial begin
{words_text}
    done = 0;
    spacer;
    {level_bus} = {len(levels)}'b1;
    #{ramp + settle};
    for (index = 0; index < {len(words)}; index = index + 1) begin
{step}      // A CD that has not fallen yet keeps the next word back, as the
      // four-phase protocol asks, for at most one more stall.
      edge_seen = 1;
      if (cd) begin
        await_cd(0);
        if (!edge_seen) $display("stall %0d at %.4f falling", index, $realtime);
      end
      if (edge_seen) begin
        $display("present %0d at %.4f", index, $realtime);
        present(words[index]);
        await_cd(1);
        if (edge_seen) begin
          #{TAKE};
          $display("take %0d at %.4f rails %b%b %b%b %b%b %b%b %b%b", index, $realtime,
                   s0_t, s0_f, s1_t, s1_f, s2_t, s2_f, s3_t, s3_f, co_t, co_f);
        end else
          $display("stall %0d at %.4f rising", index, $realtime);
        spacer;
        $display("spacer %0d at %.4f", index, $realtime);
        await_cd(0);
        if (!edge_seen) $display("stall %0d at %.4f falling", index, $realtime);
      end
    end
    $display("finished at %.4f", $realtime);
    done = 1;
  end
endmodule
"""
    return Environment(text, outputs, list(levels), settle + len(words) * (2 * ramp + 2 * STALL + TAKE), ramp)


# DECK
def deck(header, env, ports, max_step=MAX_STEP, extra=(), probes=()):
    """The ngspice deck of one run: the supply follows the level outputs of
    the environment with the environment's ramps, every input rail swings between 0
    and the supply, and the environment reads CD and the output rails against
    half the supply. extra lines go into the circuit, and probes are more
    nodes to write out."""
    analog_in = ["cd", *[name.lower() for name in rails(OUTPUTS)]]
    lines = ["* adder4 four-phase handshake closed through CD", header.rstrip(), ".include adder4.spice", OPTIONS]
    supply = " + ".join(f"{level:g} * V(level{index}_v)" for index, level in enumerate(env.levels))
    lines += [f"bvdd vdd 0 V = {supply}", "vvss vss 0 0"]
    nodes = ["vdd" if port == "VDD" else "vss" if port == "VSS" else port.lower() for port in ports]
    lines.append(f"xadder {' '.join(nodes)} adder4")
    lines += [f"c{name} {name} vss {LOAD}" for name in analog_in + ["ack"]]
    for name in analog_in:
        lines.append(f"b{name}_n {name}_n 0 V = V({name}) / max(V(vdd), 0.05)")
    lines.append(f"aread [{' '.join(f'{name}_n' for name in analog_in)}] [{' '.join(f'{name}_d' for name in analog_in)}] "
                 "threshold")
    lines.append(".model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f"aenvironment [{' '.join(f'{name}_d' for name in analog_in)}] "
                 f"[{' '.join(f'{name}_d' for name in env.outputs)}] null environment")
    lines.append('.model environment d_cosim simulation="ivlng" sim_args=["environment.vvp"]')
    edge = SLEW / 0.6
    lines.append(f"adrive [{' '.join(f'{name}_d' for name in ENV_RAILS)}] [{' '.join(f'{name}_v' for name in ENV_RAILS)}] "
                 "drive")
    lines.append(f".model drive dac_bridge(out_low=0 out_high=1 t_rise={edge:g}n t_fall={edge:g}n)")
    level_names = [f"level{index}" for index in range(len(env.levels))]
    lines.append(f"alevel [{' '.join(f'{name}_d' for name in level_names + ['done'])}] "
                 f"[{' '.join(f'{name}_v' for name in level_names + ['done'])}] ramp")
    lines.append(f".model ramp dac_bridge(out_low=0 out_high=1 t_rise={env.ramp:g}n t_fall={env.ramp:g}n)")
    lines += [f"b{name} {name} vss V = V({name}_v) * V(vdd)" for name in ENV_RAILS]
    lines += list(extra)
    written = " ".join(f"v({name})" for name in ["vdd"] + analog_in + list(probes))
    lines += [".control", "stop when v(done_v) > 0.5", f"tran {min(0.01, max_step):g}n {env.bound:g}n 0 {max_step:g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {written}",
              f"echo {spice.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def run(folder, netlist, header, env, max_step=MAX_STEP, extra=(), probes=()):
    """Build and run one handshake on the extracted block; the environment's
    log lines and the waveforms as {name: array}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ports = block_ports(netlist)
    shutil.copy(netlist, folder / "adder4.spice")
    (folder / "environment.v").write_text(env.text)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "environment.vvp", "environment.v"], cwd=folder,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise HandshakeError(f"iverilog failed on the environment: {compiled.stderr.strip()}")
    (folder / "deck.sp").write_text(deck(header, env, ports, max_step, extra, probes))
    (folder / ".spiceinit").write_text(spice.spiceinit())
    environment_vars = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment_vars)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or spice.FINISHED not in log:
        raise HandshakeError(f"ngspice did not finish the handshake (exit {done.returncode}), see {folder / 'deck.log'}")
    if "finished at" not in log:
        raise HandshakeError(f"the environment did not finish its words, see {folder / 'deck.log'}")
    return log, read_waves(folder / "waves.txt")


def read_waves(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise HandshakeError(f"{path}: ngspice wrote no waveforms")
    names = lines[0].split() if lines else []
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise HandshakeError(f"{path}: a waveform line cannot be read ({error})")
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names):
        raise HandshakeError(f"{path}: the waveforms have no usable table")
    waves = {name.removeprefix("v(").removesuffix(")"): data[:, index] for index, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9
    return waves


@dataclass
class Operation:
    index: int
    present: float
    take: float = None
    rails: list = None
    spacer: float = None
    stalls: list = field(default_factory=list)


def read_log(log, count):
    """The environment's record of each operation, in ns."""
    operations = {}
    for kind, index, moment, rest in re.findall(r"^(present|take|spacer|stall) (\d+) at ([\d.]+)(.*)$", log, re.M):
        index, moment = int(index), float(moment)
        if kind == "present":
            operations[index] = Operation(index, moment)
            continue
        if kind == "stall" and index not in operations:
            operations[index] = Operation(index, None, stalls=["not presented, CD still high"])
            continue
        if index not in operations:
            raise HandshakeError(f"the environment reported '{kind}' of word {index} before presenting it")
        operation = operations[index]
        if kind == "take":
            bits = re.findall(r"([01])([01])", rest)
            operation.take, operation.rails = moment, [(int(true), int(false)) for true, false in bits]
        elif kind == "spacer":
            operation.spacer = moment
        else:
            operation.stalls.append(rest.strip())
    if sorted(operations) != list(range(count)):
        raise HandshakeError(f"the environment presented words {sorted(operations)}, not 0 to {count - 1}")
    return [operations[index] for index in range(count)]


# MEASUREMENT
def crossings(time, wave, threshold, rising):
    """Times at which the wave crosses the threshold (an array or a number)
    in the given direction, by linear interpolation."""
    above = wave > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        level = threshold[index:index + 2] if np.ndim(threshold) else (threshold, threshold)
        before, after = wave[index] - level[0], wave[index + 1] - level[1]
        fraction = before / (before - after) if before != after else 0.0
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def first_after(moments, start, end=np.inf):
    found = [moment for moment in moments if start <= moment < end]
    return found[0] if found else None


def settled_from(time, state, start, end):
    """The first time after start from which the boolean state holds up to
    end, or None where it does not hold at end."""
    window = (time >= start) & (time <= end)
    if not window.any() or not state[window][-1]:
        return None
    indices = np.nonzero(window)[0]
    broken = indices[~state[indices]]
    first = indices[0] if broken.size == 0 else broken[-1] + 1
    return float(time[first])


def valid_word(waves):
    half = waves["vdd"] / 2
    state = np.ones_like(waves["time"], dtype=bool)
    for name in OUTPUTS:
        true, false = waves[f"{name.lower()}_t"] > half, waves[f"{name.lower()}_f"] > half
        state &= true != false
    return state


def spacer_word(waves):
    half = waves["vdd"] / 2
    state = np.ones_like(waves["time"], dtype=bool)
    for name in rails(OUTPUTS):
        state &= waves[name.lower()] < half
    return state


def illegal_samples(waves):
    half = waves["vdd"] / 2
    count = 0
    for name in OUTPUTS:
        count += int(np.sum((waves[f"{name.lower()}_t"] > half) & (waves[f"{name.lower()}_f"] > half)))
    return count


def margins(waves, operations):
    """(cd_margin_ns, cd_fall_margin_ns, reset_width_ns): the least time from
    the outputs settling valid to CD rising, from the outputs settling at
    spacer to CD falling, and of CD low between two operations."""
    time, half = waves["time"], waves["vdd"] / 2
    rises, falls = crossings(time, waves["cd"], half, True), crossings(time, waves["cd"], half, False)
    valid, spacer = valid_word(waves), spacer_word(waves)
    rise_margins, fall_margins, widths = [], [], []
    for position, operation in enumerate(operations):
        following = operations[position + 1].present if position + 1 < len(operations) else time[-1]
        if operation.take is None or operation.spacer is None:
            raise HandshakeError(f"word {operation.index}: CD did not complete the operation ({operation.stalls})")
        rise = first_after(rises, operation.present, operation.take)
        if rise is None:
            raise HandshakeError(f"word {operation.index}: no CD rise before the word was taken")
        ready = settled_from(time, valid, operation.present, operation.take)
        if ready is None:
            raise HandshakeError(f"word {operation.index}: the outputs were not a valid word when it was taken")
        rise_margins.append(rise - ready)
        fall = first_after(falls, operation.spacer, following)
        if fall is None:
            raise HandshakeError(f"word {operation.index}: no CD fall after the spacer")
        empty = settled_from(time, spacer, operation.spacer, following)
        if empty is None:
            raise HandshakeError(f"word {operation.index}: the outputs did not return to spacer")
        fall_margins.append(fall - empty)
        if position + 1 < len(operations):
            again = first_after(rises, fall, operations[position + 1].take or following)
            if again is not None:
                widths.append(again - fall)
    if not widths:
        raise HandshakeError("no CD low time between two operations")
    return min(rise_margins), min(fall_margins), min(widths)


# FIGURES
def completion(folder, netlist, header, vdd):
    log, waves = run(folder, netlist, header, environment(COMPLETION_WORDS, [vdd]))
    operations = read_log(log, len(COMPLETION_WORDS))
    rise, fall, width = margins(waves, operations)
    verdicts = [judge(COMPLETION_WORDS[operation.index], operation.rails) for operation in operations]
    return {"cd_margin_ns": rise, "cd_fall_margin_ns": fall, "reset_width_ns": width,
            "wrong_words": verdicts.count("wrong"), "flagged_words": verdicts.count("flagged"),
            "illegal_samples": illegal_samples(waves), "words": len(operations)}


def sag(folder, netlist, header):
    log, waves = run(folder, netlist, header, environment(SAG_WORDS, SAG_LEVELS), max_step=SAG_MAX_STEP)
    operations = read_log(log, len(SAG_WORDS))
    return sag_figures(operations, SAG_WORDS, SAG_LEVELS, waves["time"][-1]) | {"illegal_samples": illegal_samples(waves)}


def sag_figures(operations, words, levels, end):
    """The staircase's figures from the operations, one at each level. An
    operation completes when its word is taken with every bit valid. The
    figures are the lowest level at which one completed, the longest time
    between two completions (from the first word's presentation to the end of
    the run), the wrong and flagged words, and the completions once the
    supply is back above 3.0 V after its lowest level."""
    taken = [operation for operation in operations if operation.take is not None]
    verdicts = {operation.index: judge(words[operation.index], operation.rails) for operation in taken}
    completed = [operation for operation in taken if verdicts[operation.index] != "flagged"]
    if not completed:
        raise HandshakeError("no operation completed at any level")
    lowest = min(range(len(levels)), key=lambda index: levels[index])
    moments = [operations[0].present] + [operation.take for operation in completed] + [end]
    return {"lowest_vdd_v": min(levels[operation.index] for operation in completed),
            "longest_gap_ns": float(max(np.diff(moments))),
            "wrong_results": list(verdicts.values()).count("wrong"),
            "flagged_results": list(verdicts.values()).count("flagged"),
            "resumed": sum(1 for operation in completed if operation.index > lowest and levels[operation.index] > 3.0),
            "completed": len(completed), "stalls": sum(len(operation.stalls) for operation in operations)}


def corner_header(corner, temp=None):
    section, vdd, default_temp, _ = spice_corners()[corner]
    return f"* {corner}\n{spice.models(section)}\n.temp {default_temp if temp is None else temp}\n.param vdd={vdd}\n"


def spice_corners():
    import cells
    return cells.CORNERS


def header_vdd(text):
    found = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not found:
        raise HandshakeError("the corner header sets no vdd")
    return float(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the routed adder through a four-phase handshake closed by CD.")
    parser.add_argument("bench", choices=["completion", "sag"])
    parser.add_argument("--corner", help="a corner of char/cells.py, for a run by hand")
    parser.add_argument("--netlist", default=EXTRACTED, help="the extracted block, for a run by hand")
    parser.add_argument("--temp", type=float, help="temperature of a run by hand, in C")
    parser.add_argument("--folder", help="default: $SIGNOFF_DIR, or build/adder/BENCH_CORNER by hand")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if args.corner:
            header, netlist = corner_header(args.corner, args.temp), Path(args.netlist)
            folder = Path(args.folder or ROOT / "build" / "adder" / f"{args.bench}_{args.corner}")
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise HandshakeError(f"{', '.join(missing)} not set; by hand, give --corner")
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(args.folder or os.environ["SIGNOFF_DIR"]) / "run"
        if args.bench == "completion":
            found = completion(folder, netlist, header, header_vdd(header))
        else:
            found = sag(folder, netlist, header)
    except (HandshakeError, spice.SpiceError, OSError) as error:
        print(f"handshake: {error}", file=sys.stderr)
        return 1
    found["seconds"] = time.monotonic() - began
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())



# STEP CHECK
def first_margin(folder, netlist, header, word, vdd, max_step, ramp=2.0, settle=1.0):
    """cd_margin_ns of one word after a short supply ramp, at the given
    largest time step in ns, to hold the bench's time step against a finer one."""
    log, waves = run(folder, netlist, header, environment([word], [vdd], ramp, settle), max_step)
    operation = read_log(log, 1)[0]
    if operation.take is None:
        raise HandshakeError(f"word {word}: CD did not rise")
    rise = first_after(crossings(waves["time"], waves["cd"], waves["vdd"] / 2, True), operation.present, operation.take)
    ready = settled_from(waves["time"], valid_word(waves), operation.present, operation.take)
    if rise is None or ready is None:
        raise HandshakeError(f"word {word}: no CD rise or no valid word before it was taken")
    return rise - ready
