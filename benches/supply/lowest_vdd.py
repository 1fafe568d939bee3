import argparse
import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "char"))
import spice  # noqa: E402

CELLS = ["ids_c2_1", "ids_c2s_1"]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 125]
LOW, HIGH, STEPS = 0.3, 3.3, 9  # V, V and bisection steps, so about 6 mV
TOGGLE = 100  # ns given to each input change
LEVELS = [0, 1, 1, 0, 0, 1, 1, 0]  # Q after each toggle of A up, B up, A down, B down, B up, A up, B down, A down


class SupplyError(Exception):
    pass


def deck(cell, process, temp, vdd):
    times = [TOGGLE * (index + 1) for index in range(8)]
    a = [(times[0], 1), (times[2], 0), (times[5], 1), (times[7], 0)]
    b = [(times[1], 1), (times[3], 0), (times[4], 1), (times[6], 0)]

    def wave(edges):
        points, level = ["0 0"], 0
        for moment, after in edges:
            points += [f"{moment}n {level * vdd:g}", f"{moment + 1}n {after * vdd:g}"]
            level = after
        return " ".join(points)

    reads = [f"meas tran q{index} find v(q) at={moment + TOGGLE - 1}n" for index, moment in enumerate(times)]
    return "\n".join([f"* {cell} toggled both ways at {process}, {temp} C, {vdd:.4f} V",
                      spice.models(f"mos_{process}"), ".include cell.spice", f".temp {temp}",
                      f"vdd vdd 0 {vdd:.4f}", f"va a 0 pwl({wave(a)})", f"vb b 0 pwl({wave(b)})",
                      f"x1 a b q vdd 0 {cell}", "cq q 0 8f", ".control",
                      f"tran 10p {times[-1] + TOGGLE}n 0 200p", *reads, f"echo {spice.FINISHED}", "quit", ".endc",
                      ".end", ""])


def switches(netlist, folder, cell, process, temp, vdd):
    """Whether Q takes every level of the sequence within 10 % of its rail."""
    spice.prepare(folder, deck(cell, process, temp, vdd), netlist)
    try:
        log = spice.run(folder)
        found = [spice.printed(log, f"q{index}") for index in range(len(LEVELS))]
    except spice.SpiceError as error:
        raise SupplyError(f"{cell} at {process}, {temp} C, {vdd:.4f} V: {error}")
    return all(abs(volts - level * vdd) <= 0.1 * vdd for volts, level in zip(found, LEVELS))


def lowest(works, low=LOW, high=HIGH, steps=STEPS):
    """The least supply at which works(vdd) holds, to (high - low) / 2**steps,
    taking it to fail below some supply and to hold above. None where it
    already holds at low."""
    if not works(high):
        raise SupplyError(f"it does not work at {high} V, the top of the search")
    if works(low):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if works(middle) else (middle, high)
    return high


def search(cell, process, temp, netlists, runs):
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise SupplyError(f"{netlist} is missing (run signoff extract)")
    count = itertools.count()

    def works(vdd):
        return switches(netlist, Path(runs) / f"{cell}_{process}_{temp}" / f"run{next(count)}", cell, process, temp, vdd)

    try:
        return lowest(works), next(count)
    except SupplyError as error:
        raise SupplyError(f"{cell} at {process}, {temp} C: {error}")


def report(found, run):
    lines = ["# Lowest supply of the C-elements", "",
             "The least VDD at which each C-element, loaded with 8 fF, takes every level of the sequence A up, B up, "
             f"A down, B down, B up, A up, B down, A down, each toggle given {TOGGLE} ns. It is bisected between "
             f"{LOW} V and {HIGH} V in {STEPS} steps (about {(HIGH - LOW) / 2 ** STEPS * 1000:.0f} mV) on the "
             "extracted netlists, and written by `benches/supply/lowest_vdd.py`.", f"Run: {run}.", "",
             "| process | temperature (C) | " + " | ".join(f"`{cell}` (V)" for cell in CELLS) + " |",
             "|---|---|" + "---|" * len(CELLS)]
    for process, temp in itertools.product(PROCESSES, TEMPERATURES):
        values = [found[cell, process, temp][0] for cell in CELLS]
        lines.append(f"| {process} | {temp} | " + " | ".join(f"{value:.3f}" if value else f"< {LOW}" for value in values) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Find the lowest VDD at which each C-element switches.")
    parser.add_argument("--netlists", default=ROOT / "build" / "extracted")
    parser.add_argument("--runs", default=ROOT / "build" / "supply")
    parser.add_argument("--out", default=ROOT / "doc" / "reports" / "c_element_supply.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args()
    points = list(itertools.product(CELLS, PROCESSES, TEMPERATURES))
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            futures = {point: pool.submit(search, *point, args.netlists, args.runs) for point in points}
            found = {point: future.result() for point, future in futures.items()}
    except SupplyError as error:
        sys.exit(f"lowest_vdd: {error}")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    count = sum(runs for _, runs in found.values())
    Path(args.out).write_text(report(found, f"`benches/supply/lowest_vdd.py` at {commit or 'no git commit'}, {count} ngspice runs"))
    print(f"{count} ngspice runs, wrote {args.out}")


if __name__ == "__main__":
    main()
