import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
DECK_NAME = "density.drc"
FINISHED = re.compile(r"KLayout DRC run for density table completed in ([\d.]+) seconds")
FILL_STEPS = {"Activ": "ActGatP", "GatPoly": "ActGatP", "TopMetal1": "TopMetal", "TopMetal2": "TopMetal"}


class DensityError(Exception):
    pass


@dataclass
class Rule:
    name: str
    description: str
    kind: str  # global, window or slit
    bound: str  # Min or Max
    layer: str
    limit: float  # percent
    window: tuple = None  # um


@dataclass
class Result:
    rule: Rule
    markers: int
    status: str  # pass, fail or not evaluated
    measured: str
    fix: str = ""


def default_deck():
    if "PDK_ROOT" not in os.environ:
        raise DensityError("PDK_ROOT is not set, so the kit's density deck cannot be found")
    return Path(os.environ["PDK_ROOT"]) / KIT_DRC / "rule_decks" / DECK_NAME


# DECK SOURCE
def last_match(pattern, text):
    found = None
    for found in re.finditer(pattern, text):
        pass
    return found


def rule_values(deck):
    """The kit's rule values, merged as the deck merges them."""
    values = {}
    for path in (deck.parent / "sg13g2_tech_default.json",
                 deck.parent.parent.parent.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"):
        try:
            values.update(json.loads(path.read_text())["drc_rules"])
        except FileNotFoundError:
            raise DensityError(f"{path}: the kit's rule values are missing")
        except (json.JSONDecodeError, KeyError) as error:
            raise DensityError(f"{path}: the kit's rule values cannot be read ({error})")
    return values


def loop_values(source, position, variable):
    """Values that a loop variable of the deck takes at a point of its source."""
    before = source[:position]
    counter = last_match(rf"\b{variable} = index \+ (\w+)", before)
    if counter:
        loop = last_match(r"(\w+)\.each_with_index do \|", before[:counter.start()])
        start = last_match(rf"\b{counter.group(1)} = (\d+)\b", before[:counter.start()])
        items = loop and last_match(rf"\b{loop.group(1)} = \[([^\]]*)\]", before[:loop.start()])
        if not (start and items):
            raise DensityError(f"the deck's loop over {variable} cannot be followed")
        count = len([item for item in items.group(1).split(",") if item.strip()])
        return [str(int(start.group(1)) + index) for index in range(count)]
    zipped = last_match(rf"(\w+)\.zip\(([^)]*)\)\.each do \|([^|]*\b{variable}\b[^|]*)\|", before)
    if zipped:
        lists = [zipped.group(1)] + [name.strip() for name in zipped.group(2).split(",")]
        names = [name.strip() for name in zipped.group(3).split(",")]
        words = last_match(rf"\b{lists[names.index(variable)]} = %w\[([^\]]*)\]", before[:zipped.start()])
        if words:
            return words.group(1).split()
    raise DensityError(f"the deck's loop over {variable} cannot be followed")


def render(template, source, position, values, loops):
    """A Ruby string of the deck with its interpolations filled in."""
    def substitute(match):
        expression = match.group(1)
        if expression in loops:
            return loops[expression]
        call = re.fullmatch(r"format_percent\((\w+)\)", expression)
        name = call.group(1) if call else expression
        source_key = last_match(rf"\b{name} = drc_rules\['(\w+)'\]\.to_f", source[:position])
        if not source_key or source_key.group(1) not in values:
            raise DensityError(f"the deck's expression '{expression}' cannot be evaluated")
        value = float(values[source_key.group(1)])
        return f"{value * 100:.2f}" if call else repr(value)
    return re.sub(r"#\{([^}]*)\}", substitute, template)


def deck_rules(deck):
    """Every rule that the deck executes, with its description and limit."""
    try:
        source = Path(deck).read_text()
    except FileNotFoundError:
        raise DensityError(f"{deck}: the kit's density deck is missing")
    values = rule_values(Path(deck))

    outputs = []
    for match in re.finditer(r"output_(global_density_violation|local_density_violations)\(report_channel,\s*logger,"
                             r"\s*(['\"])(.+?)\2,\s*(['\"])(.+?)\4,", source):
        outputs.append(("global" if match.group(1).startswith("global") else "window",
                        match.group(3), match.group(5), match.start()))
    for match in re.finditer(r"\.output\(\s*(['\"])(.+?)\1,\s*(['\"])(.+?)\3\)", source):
        outputs.append(("slit", match.group(2), match.group(4), match.start()))

    executed = []
    for match in re.finditer(r"logger\.info\((['\"])Executing rule (.+?)\1\)", source):
        executed += [rule for rule, in expand(source, match.start(), values, match.group(2))]
    if not executed:
        raise DensityError(f"{deck}: the deck names no rule")

    # The sanity markers of the chip boundary share the output call but are no
    # density rule, so only outputs named like an executed rule are expanded.
    rules = {}
    for kind, name, description, position in outputs:
        pattern = re.sub(r"\\#\\{[^}]*\\}", ".+", re.escape(name))
        if any(re.fullmatch(pattern, rule) for rule in executed):
            for rule, text in expand(source, position, values, name, description):
                rules[rule] = describe(rule, text, kind)
    missing = [name for name in executed if name not in rules]
    if missing:
        raise DensityError(f"{deck}: no description of {', '.join(missing)} in the deck")
    return {name: rules[name] for name in executed}


def expand(source, position, values, *templates):
    """Each set of strings that a loop of the deck makes from its templates."""
    variables = sorted({variable for template in templates for variable in re.findall(r"#\{(\w+)\}", template)
                        if not last_match(rf"\b{variable} = drc_rules", source[:position])})
    loops = {variable: loop_values(source, position, variable) for variable in variables}
    counts = {len(taken) for taken in loops.values()} or {1}
    if len(counts) != 1:
        raise DensityError(f"the deck's loops over {', '.join(variables)} differ in length")
    for index in range(counts.pop()):
        chosen = {variable: taken[index] for variable, taken in loops.items()}
        yield tuple(render(template, source, position, values, chosen) for template in templates)


def describe(name, text, kind):
    bound = re.search(r"\b(Min|Max)\. (?:global )?(\w+)", text)
    limit = re.search(r"\[%\](?::| is) (\d+(?:\.\d+)?)", text)
    if not (bound and limit):
        raise DensityError(f"the deck's description of {name} gives no limit: {text}")
    window = None
    if kind == "window":
        size = re.search(r"for any ([\d.]+) x ([\d.]+) µm2", text)
        if not size:
            raise DensityError(f"the deck's description of {name} gives no window: {text}")
        window = (float(size.group(1)), float(size.group(2)))
    return Rule(name, text, kind, bound.group(1), bound.group(2), float(limit.group(1)), window)


# DECK RESULTS
def read_database(path):
    """Description and marker texts of each category of the deck's database."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise DensityError(f"{path}: the deck wrote no database")
    except ElementTree.ParseError as error:
        raise DensityError(f"{path}: the database cannot be read ({error})")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DensityError(f"{path}: not a KLayout report database")
    if not (root.findtext("generator") or "").rstrip("'").endswith(DECK_NAME):
        raise DensityError(f"{path}: the database was not written by the density deck")
    categories = {}
    for category in root.findall("./categories/category"):
        categories[category.findtext("name")] = {"description": category.findtext("description") or "", "items": []}
    for item in root.findall("./items/item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in categories:
            raise DensityError(f"{path}: a marker of unknown category '{name}'")
        categories[name]["items"].append([value.text or "" for value in item.findall("./values/value")])
    return root.findtext("top-cell"), categories


def read_log(path):
    """Rules executed, densities, chip box, threads and time from the deck's log."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DensityError(f"{path}: the deck wrote no log")
    finished = FINISHED.search(text)
    started = re.search(r"Logfile created on (\d{4}-\d\d-\d\d \d\d:\d\d):\d\d ([-+]\d{4})", text)
    if not (finished and started):
        raise DensityError(f"{path}: the deck did not finish")
    box = re.search(r"Using bbox \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\) for density window origin", text)
    threads = re.search(r"Configured KLayout worker thread\(s\): (\d+)", text)
    if not (box and threads):
        raise DensityError(f"{path}: the deck's log gives no chip box or thread count")
    area = re.search(r"No prBoundary found\. Using layout extent|Using (prBoundary|EdgeSeal\.boundary) \(", text)
    if not area:
        raise DensityError(f"{path}: the deck's log does not say what it takes as the chip area")
    left, bottom, right, top = (float(value) for value in box.groups())
    return {"executed": set(re.findall(r"Executing rule (\S+)\s*$", text, re.MULTILINE)),
            "density": {layer.lower(): float(value)
                        for layer, value in re.findall(r"(\w+)\s+Density % =\s*([\d.]+)%", text)},
            "size": (right - left, top - bottom), "threads": int(threads.group(1)),
            "area": {None: "the layout extent (the GDS has no prBoundary)", "prBoundary": "the prBoundary",
                     "EdgeSeal.boundary": "the EdgeSeal boundary"}[area.group(1)],
            "seconds": float(finished.group(1)), "started": " ".join(started.groups())}


def read_runner(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DensityError(f"{path}: the kit's runner wrote no log")
    total = re.search(r"Total DRC Run time: ([\d.]+) seconds", text)
    version = re.search(r"KLayout version detected: (\S+)", text)
    if not (total and version):
        raise DensityError(f"{path}: the kit's runner did not finish")
    return {"seconds": float(total.group(1)), "version": f"KLayout {version.group(1)}"}


# JUDGEMENT
def ratio(values):
    for value in values:
        found = re.search(r"ratio_percent\s*:\s*([\d.]+)", value)
        if found:
            return float(found.group(1))
    return None


def judge(rules, categories, log, database):
    known = set(rules)
    unknown = sorted(set(categories) - known)
    if unknown:
        raise DensityError(f"{database}: category {', '.join(unknown)} is no rule of the deck")
    if not set(categories) & known:
        raise DensityError(f"{database}: the database lists no density rule")
    missing = [name for name, rule in rules.items() if rule.kind == "slit" and name not in categories]
    if missing:
        raise DensityError(f"{database}: rule {', '.join(missing)} is missing from the database")
    # A passing rule other than Slt.i leaves no category, so the deck's log is
    # the only record that it ran.
    missing = [name for name in rules if name not in log["executed"]]
    if missing:
        raise DensityError(f"the deck's log shows no run of rule {', '.join(missing)}")

    results = []
    for name, rule in rules.items():
        category = categories.get(name)
        if category and category["description"] != rule.description:
            raise DensityError(f"{database}: the description of {name} is not the deck's "
                               f"('{category['description']}', the deck gives '{rule.description}')")
        markers = category["items"] if category else []
        ratios = [ratio(values) for values in markers]
        if None in ratios and rule.kind != "slit":
            raise DensityError(f"{database}: a marker of {name} gives no ratio")
        results.append(assess(rule, len(markers), ratios, log))
    return results


def assess(rule, markers, ratios, log):
    status = "fail" if markers else "pass"
    if rule.kind == "global":
        if ratios:
            value = ratios[0]
        elif rule.layer.lower() in log["density"]:
            value = log["density"][rule.layer.lower()]
        else:
            raise DensityError(f"the deck's log gives no density of {rule.layer}")
        beyond = value < rule.limit if rule.bound == "Min" else value > rule.limit
        if beyond and not markers:
            raise DensityError(f"the deck's log gives {rule.layer} at {value:.2f} %, beyond {rule.name}, "
                               f"but the database has no marker of it")
        measured = f"{value:.2f} %"
        fix = (f"{rule.layer} fill, such as the kit's filler script (`filler.py`, step {fill_step(rule.layer)}) draws "
               f"inside the seal ring of the chip that holds the block, must raise it from {value:.2f} % to at least "
               f"{rule.limit:.2f} %."
               if rule.bound == "Min" else
               f"{rule.layer} must be thinned or spread over a larger area to bring it from {value:.2f} % "
               f"below {rule.limit:.2f} %.")
    elif rule.kind == "window":
        width, height = rule.window
        evaluated = log["size"][0] > width and log["size"][1] > height
        worst = (min if rule.bound == "Min" else max)(ratios) if ratios else None
        if worst is not None:
            measured = f"worst of {markers} windows {worst:.2f} %"
            fix = (f"{rule.layer} fill, such as the kit's filler script (`filler.py`, step {fill_step(rule.layer)}) "
                   f"draws inside the seal ring, must bring every window to at least {rule.limit:.2f} %."
                   if rule.bound == "Min" else
                   f"{rule.layer} must be spread so that no window holds more than {rule.limit:.2f} %.")
        elif evaluated:
            measured, fix = "every window within the limit", ""
        else:
            status, measured = "not evaluated", f"no {width:g} um window fits in the block"
            fix = (f"The deck places its windows of {width:g} um only in a layout larger than a window on both sides, "
                   f"so these rules must be run on the chip that holds the block or on a block grown beyond that size.")
    else:
        measured = "not reported"
        plate = re.search(r"bigger than ([\d.]+) ?µm", rule.description)
        if not plate:
            raise DensityError(f"the deck's description of {rule.name} gives no plate size")
        fix = (f"Slits on the slit layer of {rule.layer} in every plate wider than {plate.group(1)} um must bring it "
               f"to {rule.limit:.2f} %.")
    return Result(rule, markers, status, measured, fix if status != "pass" else "")


def fill_step(layer):
    return FILL_STEPS.get(layer, "Metal")


def check_runner(status, results):
    expected = 1 if any(result.markers for result in results) else 0
    if status != expected:
        raise DensityError(f"the kit's runner exited {status}, where the database calls for {expected}")


def read_all(deck, database, log, runner_status):
    rules = deck_rules(deck)
    top, categories = read_database(database)
    deck_log = read_log(log)
    results = judge(rules, categories, deck_log, database)
    check_runner(runner_status, results)
    return top, deck_log, results


# REPORT
def describe_run(runner, deck_log):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    return f"`make density` at {commit}, {runner['version']}, {deck_log['started']}"


def page(top, deck_log, results, run, runner):
    width, height = deck_log["size"]
    lines = ["# Density rules", "",
             f"The routed 4-bit dual-rail adder `{top}` ({width:.2f} um by {height:.2f} um, two copies of the datapath "
             "joined by C-elements, with completion detection) is checked by the density deck of IHP SG13G2 as the "
             "kit ships it, through the kit's own DRC runner.",
             "This page is written by `rules/density_report.py` from the deck's result database and its log.", "",
             "| rule | description and limit | measured | markers | result |",
             "|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.rule.name} | {result.rule.description} | {result.measured} | {result.markers} "
                     f"| {result.status} |")
    lines += ["",
              "The deck writes a rule's description into its database only with a marker, except for Slt.i, so the "
              "other descriptions are taken from the deck's own text with the kit's rule values.",
              f"The deck takes {deck_log['area']} as the chip area, and the measured values of passing global rules "
              "come from the deck's log."]
    if any(result.status == "not evaluated" for result in results):
        lines.append("The deck places no window of a window rule in a layout whose width or height is no larger than "
                     "the window, so such a rule gives no marker whatever the density, and it is taken as not "
                     "evaluated rather than passed.")
    fixes = {}
    for result in results:
        if result.status != "pass":
            fixes.setdefault((result.status, result.fix), []).append(result.rule.name)
    if fixes:
        lines += ["", "## Rules not met", ""]
        lines += [f"- {', '.join(names)} ({status}): {fix}" for (status, fix), names in fixes.items()]
    lines += ["", "## Run", "", f"{run}.",
              f"The deck took {deck_log['seconds']:.2f} s on {deck_log['threads']} thread"
              f"{'s' if deck_log['threads'] != 1 else ''}, and the kit's runner {runner['seconds']:.2f} s in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the kit's density deck on the routed block.")
    parser.add_argument("--database", required=True)
    parser.add_argument("--log", required=True, help="the deck's own log")
    parser.add_argument("--runner-log", required=True, help="what the kit's run_drc.py printed")
    parser.add_argument("--runner-status", type=int, required=True)
    parser.add_argument("--deck")
    parser.add_argument("--summary", default="doc/reports/density.md")
    args = parser.parse_args(argv)

    try:
        deck = Path(args.deck) if args.deck else default_deck()
        top, deck_log, results = read_all(deck, args.database, args.log, args.runner_status)
        runner = read_runner(args.runner_log)
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(args.summary).write_text(page(top, deck_log, results, describe_run(runner, deck_log), runner))

    failed = [result.rule.name for result in results if result.status == "fail"]
    unevaluated = [result.rule.name for result in results if result.status == "not evaluated"]
    if failed or unevaluated:
        print(f"density: not met: {', '.join(failed) or 'none'}; not evaluated: {', '.join(unevaluated) or 'none'}"
              f" (see {args.summary})", file=sys.stderr)
        return 1
    print(f"density: all {len(results)} rules pass ({args.summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
