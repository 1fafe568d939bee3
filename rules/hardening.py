import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "rules"), str(ROOT / "block")]
import groups  # noqa: E402
import table  # noqa: E402

DECK = ROOT / "rules" / "hardening.lydrc"
TABLE = table.TABLE
RULES = {"ring_nmos": "HR.RING.n", "ring_pmos": "HR.RING.p", "ring_width": "HR.RING.w", "drain_spacing": "HR.DRAIN",
         "copy_spacing": "HR.COPY"}
CATEGORIES = ["HR.RING.n", "HR.RING.p", "HR.RING.w", "HR.DRAIN.half", "HR.DRAIN", "HR.COPY"]
FINISHED = "hardening deck finished"
INSTANCE_NAME = 1  # GDS property of a placed cell's instance name in the block


class HardeningError(Exception):
    pass


def check_table(path):
    try:
        rules = table.read(path).get("hardening", {})
    except table.TableError as error:
        raise HardeningError(str(error))
    for name, rule in RULES.items():
        entry = rules.get(name)
        if not isinstance(entry, dict) or entry.get("rule") != rule or "value" not in entry:
            raise HardeningError(f"{path}: no hardening.{name} with rule = \"{rule}\" and a value")
    for name in ("ring_width", "drain_spacing", "copy_spacing"):
        if not isinstance(rules[name]["value"], (int, float)) or rules[name]["value"] <= 0:
            raise HardeningError(f"{path}: hardening.{name} needs a positive number")


def read_report(report):
    """Markers by category of a KLayout report database."""
    try:
        tree = ElementTree.parse(report)
    except FileNotFoundError:
        raise HardeningError(f"{report}: the deck wrote no report")
    except ElementTree.ParseError as error:
        raise HardeningError(f"{report}: the report cannot be read ({error})")
    categories = [name.text for name in tree.getroot().findall("./categories/category/name")]
    missing = [name for name in CATEGORIES if name not in categories]
    if missing:
        raise HardeningError(f"{report}: the report has no category {', '.join(missing)}")
    counts = dict.fromkeys(CATEGORIES, 0)
    for item in tree.getroot().findall("./items/item/category"):
        name = item.text.strip("'")
        if name not in counts:
            raise HardeningError(f"{report}: a marker of unknown category {name}")
        counts[name] += 1
    return counts


def run_deck(gds, report, rules=TABLE, group_list=None):
    """Markers by rule for one GDS, and the deck's run time in seconds. With a
    group list the GDS is a placed block, and the deck's printed output is
    returned too."""
    check_table(rules)
    if not Path(gds).is_file():
        raise HardeningError(f"{gds}: the GDS is missing")
    # KLayout takes a relative report path from the input's folder, and a report
    # it cannot save is only printed, so every path is made absolute here.
    gds, report, rules = Path(gds).resolve(), Path(report).resolve(), Path(rules).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"rules={rules}"]
    if group_list is not None:
        try:
            groups.read_groups(group_list)
        except groups.GroupError as error:
            raise HardeningError(str(error))
        command += ["-rd", f"groups={Path(group_list).resolve()}"]
    started = time.monotonic()
    run = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if run.returncode != 0 or FINISHED not in run.stdout:
        text = run.stderr.strip() or run.stdout.strip() or "no output"
        found = re.search(r"^ERROR: (.*)$", text, re.M)
        last = found.group(1) if found else text.splitlines()[0]
        raise HardeningError(f"{gds}: the hardening deck did not finish (exit {run.returncode}): {last}")
    if group_list is None:
        return read_report(report), seconds
    return read_report(report), seconds, run.stdout


# BLOCK
def least_distances(printed, group_list):
    """{(rule, first, second): distance in um, or None when more than `limit`
    apart} from the deck's 'least' lines, one for every pair and every two
    groups of the list."""
    listed = groups.read_groups(group_list)
    expected = [("HR.DRAIN", *pair) for pair in listed.pairs]
    names = list(dict.fromkeys(group for group, _ in listed.rows))
    expected += [("HR.COPY", first, second) for index, first in enumerate(names) for second in names[index + 1:]]
    found = {}
    for rule, first, second, value, limit in re.findall(r"^least (HR\.\w+) (\w+) (\w+) (\S+) (\S+)$", printed, re.M):
        try:
            found[rule, first, second] = (None if value == "none" else float(value), float(limit))
        except ValueError:
            raise HardeningError(f"the deck printed '{value}' as the least distance of {first} and {second}")
    if missing := [key for key in expected if key not in found]:
        raise HardeningError(f"the deck printed no least distance for {', '.join(' '.join(key) for key in missing)}")
    return {key: found[key] for key in expected}


def split_cells(gds, folder):
    """Each cell placed in a block (an instance with a name, so no via),
    written to a GDS of its own, so the per-cell rules judge the very cells of
    the block."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise HardeningError(f"{gds}: the GDS cannot be read ({error})")
    top = layout.top_cell()
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    placed = {instance.cell_index for instance in top.each_inst() if instance.property(INSTANCE_NAME) is not None}
    for index in sorted(placed):
        cell = layout.cell(index)
        single = db.Layout()
        single.dbu = layout.dbu
        single.create_cell(cell.name).copy_tree(cell)
        path = folder / f"{cell.name}.gds"
        single.write(str(path))
        written.append(path)
    if not written:
        raise HardeningError(f"{gds}: the block places no cell")
    return written


def describe_run():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    version = subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`make hardening` at {commit}, {version}, {stamp}"


def table_lines(results):
    lines = ["| cell | " + " | ".join(CATEGORIES) + " | deck time (s) |", "|---|" + "---|" * (len(CATEGORIES) + 1)]
    for cell, (counts, seconds) in results.items():
        lines.append(f"| `{cell}` | " + " | ".join(str(counts[name]) for name in CATEGORIES) + f" | {seconds:.1f} |")
    return lines


def summary(results, run, block=None):
    lines = ["# Hardening rules", "",
             "Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.",
             f"Run: {run}.", "", *table_lines(results)]
    if block:
        name, counts, seconds, distances, cells = block
        lines += ["", f"## The block `{name}`", "",
                  "The deck runs on the routed block's GDS with its group list, and applies HR.DRAIN between the "
                  "drains of the two cells of each rail pair and HR.COPY between the Activ of every two groups. "
                  "It also applies the ring rules to the whole block. The halves of each dual-rail cell are judged "
                  "cell by cell, on each cell that the block places, in the second table.", "",
                  *table_lines({name: (counts, seconds)}), "",
                  "| rule | between | least distance (um) |", "|---|---|---|"]
        for (rule, first, second), (value, limit) in distances.items():
            shown = f"{value:.3f}" if value is not None else f"more than {limit:g}"
            lines.append(f"| {rule} | `{first}` and `{second}` | {shown} |")
        lines += ["", "The cells placed in the block:", "", *table_lines(cells)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the hardening deck on each cell's GDS.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="build/hardening")
    parser.add_argument("--summary", default="doc/reports/hardening.md")
    parser.add_argument("--rules", default=TABLE)
    parser.add_argument("--block", help="a routed block's GDS, judged with its group list")
    parser.add_argument("--groups", help="the block's group and pair list")
    args = parser.parse_args()
    if bool(args.block) != bool(args.groups):
        sys.exit("hardening: --block and --groups go together")

    failed = False

    def judged(name, counts):
        nonlocal failed
        found = {rule: count for rule, count in counts.items() if count}
        failed |= bool(found)
        print(f"{name}: " + (", ".join(f"{count} {rule}" for rule, count in found.items()) or "no marker"))

    # Each deck run is a KLayout process of its own, so they run side by side.
    results, block = {}, None
    try:
        with ThreadPoolExecutor(os.cpu_count()) as pool:
            runs = {Path(gds).stem: pool.submit(run_deck, gds, Path(args.out) / f"{Path(gds).stem}.lyrdb", args.rules)
                    for gds in args.gds}
            if args.block:
                name = Path(args.block).stem
                whole = pool.submit(run_deck, args.block, Path(args.out) / f"{name}.lyrdb", args.rules, args.groups)
                placed = {path.stem: pool.submit(run_deck, path, path.with_suffix(".lyrdb"), args.rules)
                          for path in split_cells(args.block, Path(args.out) / name)}
            for cell, run in runs.items():
                results[cell] = run.result()
                judged(cell, results[cell][0])
            if args.block:
                counts, seconds, printed = whole.result()
                judged(name, counts)
                distances = least_distances(printed, args.groups)
                cells = {}
                for cell, run in placed.items():
                    cells[cell] = run.result()
                    judged(f"{name}/{cell}", cells[cell][0])
                block = (name, counts, seconds, distances, cells)
    except HardeningError as error:
        sys.exit(f"hardening: {error}")
    Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(args.summary).write_text(summary(results, describe_run(), block))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
