import argparse
import datetime
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rules" / "hardening.lydrc"
TABLE = table.TABLE
RULES = {"ring_nmos": "HR.RING.n", "ring_pmos": "HR.RING.p", "ring_width": "HR.RING.w", "drain_spacing": "HR.DRAIN"}
CATEGORIES = ["HR.RING.n", "HR.RING.p", "HR.RING.w", "HR.DRAIN.half", "HR.DRAIN"]
FINISHED = "hardening deck finished"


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
    for name in ("ring_width", "drain_spacing"):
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


def run_deck(gds, report, rules=TABLE):
    """Markers by rule for one GDS, and the deck's run time in seconds."""
    check_table(rules)
    if not Path(gds).is_file():
        raise HardeningError(f"{gds}: the GDS is missing")
    # KLayout takes a relative report path from the input's folder, and a report
    # it cannot save is only printed, so every path is made absolute here.
    gds, report, rules = Path(gds).resolve(), Path(report).resolve(), Path(rules).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    started = time.monotonic()
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", f"rules={rules}"], capture_output=True, text=True)
    seconds = time.monotonic() - started
    if run.returncode != 0 or FINISHED not in run.stdout:
        last = (run.stderr.strip() or run.stdout.strip() or "no output").splitlines()[0]
        raise HardeningError(f"{gds}: the hardening deck did not finish (exit {run.returncode}): {last}")
    return read_report(report), seconds


def describe_run():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    version = subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`make hardening` at {commit}, {version}, {stamp}"


def summary(results, run):
    lines = ["# Hardening rules", "",
             "Markers of `rules/hardening.lydrc` on every cell, written by `rules/hardening.py`.",
             f"Run: {run}.", "",
             "| cell | " + " | ".join(CATEGORIES) + " | deck time (s) |",
             "|---|" + "---|" * (len(CATEGORIES) + 1)]
    for cell, (counts, seconds) in results.items():
        lines.append(f"| `{cell}` | " + " | ".join(str(counts[name]) for name in CATEGORIES) + f" | {seconds:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the hardening deck on each cell's GDS.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="build/hardening")
    parser.add_argument("--summary", default="doc/reports/hardening.md")
    parser.add_argument("--rules", default=TABLE)
    args = parser.parse_args()

    results, failed = {}, False
    try:
        for gds in args.gds:
            cell = Path(gds).stem
            counts, seconds = run_deck(gds, Path(args.out) / f"{cell}.lyrdb", args.rules)
            results[cell] = (counts, seconds)
            found = {name: count for name, count in counts.items() if count}
            failed |= bool(found)
            print(f"{cell}: " + (", ".join(f"{count} {name}" for name, count in found.items()) or "no marker"))
    except HardeningError as error:
        sys.exit(f"hardening: {error}")
    Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(args.summary).write_text(summary(results, describe_run()))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
