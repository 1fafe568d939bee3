import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
RUNNER = TECH / "drc" / "run_drc.py"
LAYER_PROPERTIES = TECH / "sg13g2.lyp"
TOP = "case"
SIZE = 1000  # um
PITCH = 10  # um
CHIP = (0, 0, SIZE, SIZE)

# CASE LAYOUTS
# Each layer is drawn as stripes of PITCH across a box, the stripe width being
# the coverage. Stripes are kept well under the 35 um plate of Slt.i, so no
# slit rule is hit. Stripes of every second layer run across x, so the extent
# is the full chip on both axes.
COMMON = {
    "Activ": [(CHIP, 0.45, "x")],
    "GatPoly": [(CHIP, 0.20, "y")],
    "Metal1": [(CHIP, 0.45, "x")],
    "Metal4": [(CHIP, 0.40, "y")],
    "Metal5": [(CHIP, 0.40, "x")],
    "TopMetal1": [(CHIP, 0.30, "y")],
    "TopMetal2": [(CHIP, 0.30, "x")],
}

# On a 1000 um chip the deck places its 800 um windows at (0,200), (200,0) and
# (200,200) only. Metal3 at 20 % is held in the middle square, which lies in
# every window, so M3.j fails but M3Fil.h does not. Metal2 keeps 40 % but is
# thin on the left and dense along the bottom and right, so the windows at
# (0,200) and (200,200) fail M2Fil.h (10.00 % and 23.75 %).
CASES = {
    "fail": dict(COMMON, **{
        "Metal2": [((0, 200, 200, 1000), 0.40, "y"), ((800, 200, 1000, 1000), 0.95, "y"),
                   ((0, 0, 1000, 200), 0.92, "x")],
        "Metal3": [((250, 250, 750, 750), 0.80, "x")],
    }),
    "pass": dict(COMMON, **{
        "Metal2": [(CHIP, 0.40, "y")],
        "Metal3": [(CHIP, 0.40, "x")],
    }),
}
DENSITY = {  # percent, as the deck's log gives them
    "fail": {"Activ": 45, "GatPoly": 20, "Metal1": 45, "Metal2": 40, "Metal3": 20, "Metal4": 40, "Metal5": 40,
             "TopMetal1": 30, "TopMetal2": 30},
    "pass": {"Activ": 45, "GatPoly": 20, "Metal1": 45, "Metal2": 40, "Metal3": 40, "Metal4": 40, "Metal5": 40,
             "TopMetal1": 30, "TopMetal2": 30},
}
STATUS = {"fail": 1, "pass": 0}
MARKERS = {"fail": 3, "pass": 0}


def drawing_layers():
    layers = {}
    for entry in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        found = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name.endswith(".drawing") and found:
            layers[name.removesuffix(".drawing")] = (int(found.group(1)), int(found.group(2)))
    return layers


def stripes(box, coverage, direction, dbu):
    left, bottom, right, top = (round(value / dbu) for value in box)
    pitch, width = round(PITCH / dbu), round(coverage * PITCH / dbu)
    across = (right - left) if direction == "y" else (top - bottom)
    if across % pitch:
        sys.exit(f"make_cases: box {box} is no whole number of {PITCH} um pitches")
    for start in range(0, across, pitch):
        if direction == "y":
            yield db.Box(left + start, bottom, left + start + width, top)
        else:
            yield db.Box(left, bottom + start, right, bottom + start + width)


def draw(name, gds):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    numbers = drawing_layers()
    for layer, pieces in CASES[name].items():
        index = layout.layer(*numbers[layer])
        for box, coverage, direction in pieces:
            for stripe in stripes(box, coverage, direction, layout.dbu):
                cell.shapes(index).insert(stripe)

    # Extent and global densities
    chip = db.Region(db.Box(*(round(value / layout.dbu) for value in CHIP)))
    if cell.bbox() != chip.bbox():
        sys.exit(f"make_cases: the {name} case does not span the chip")
    for layer, percent in DENSITY[name].items():
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*numbers[layer]))).area()
        if drawn * 100 != percent * chip.area():
            sys.exit(f"make_cases: {layer} of the {name} case covers {100 * drawn / chip.area():.3f} %, "
                     f"not {percent} %")
    layout.write(str(gds))


def run(name, scratch):
    folder = scratch / name
    folder.mkdir(parents=True)
    gds, run_dir = folder / f"{TOP}.gds", folder / "run"
    draw(name, gds)

    # The same options as the density target of the Makefile.
    with open(folder / "run_drc.log", "w") as output:
        status = subprocess.run([sys.executable, str(RUNNER), f"--path={gds}", f"--topcell={TOP}", "--density_only",
                                 "--density_thr=1", f"--run_dir={run_dir}"],
                                stdout=output, stderr=subprocess.STDOUT).returncode
    database = run_dir / f"{TOP}_{TOP}_density.lyrdb"
    if status != STATUS[name] or not database.is_file():
        sys.exit(f"make_cases: the {name} run exited {status} (see {folder / 'run_drc.log'})")
    markers = len(ElementTree.parse(database).getroot().findall("./items/item"))
    if markers != MARKERS[name]:
        sys.exit(f"make_cases: the {name} run gave {markers} markers, not {MARKERS[name]}")
    runner_logs = list(run_dir.glob("drc_run_*.log"))
    if len(runner_logs) != 1:
        sys.exit(f"make_cases: {run_dir} holds {len(runner_logs)} logs of the runner")
    return database, run_dir / f"{TOP}_{TOP}_density.log", runner_logs[0]


# EDITED COPIES
def without_category(text, name):
    edited, count = re.subn(rf"  <category>\n   <name>{re.escape(name)}</name>\n.*?\n  </category>\n", "", text,
                            flags=re.DOTALL)
    if count != 1:
        sys.exit(f"make_cases: {count} categories {name} in the database")
    return edited


def cut_in_first_item(text):
    start = text.index("<category>'", text.index(" <items>\n"))
    return text[:start + len("<category>'")]


def emptied(text):
    for block in ("categories", "items"):
        text, count = re.subn(rf"(\n <{block}>\n)(?:.*?\n)?( </{block}>\n)", r"\1\2", text, flags=re.DOTALL)
        if count != 1:
            sys.exit(f"make_cases: the database has no {block} to empty")
    return text


def main():
    parser = argparse.ArgumentParser(description="Density test cases from the kit's deck run on a drawn layout.")
    parser.add_argument("--out", type=Path, default=HERE)
    parser.add_argument("--scratch", type=Path, help="kept folder for the layouts and runs (default: a temporary one)")
    args = parser.parse_args()
    if not RUNNER.is_file():
        sys.exit(f"make_cases: {RUNNER} is missing")

    with tempfile.TemporaryDirectory(prefix="cases_density_") as temporary:
        scratch = args.scratch or Path(temporary)
        results = {name: run(name, scratch) for name in ("fail", "pass")}
        for name, (database, log, _) in results.items():
            shutil.copyfile(database, args.out / f"{name}.lyrdb")
            shutil.copyfile(log, args.out / f"{name}.log")
        shutil.copyfile(results["pass"][2], args.out / "runner.log")

    failing = (args.out / "fail.lyrdb").read_text(encoding="utf-8")
    passing = (args.out / "pass.lyrdb").read_text(encoding="utf-8")
    (args.out / "missing_rule.lyrdb").write_text(without_category(passing, "Slt.i_TM1"), encoding="utf-8")
    (args.out / "garbled.lyrdb").write_text(cut_in_first_item(failing), encoding="utf-8")
    (args.out / "no_rules.lyrdb").write_text(emptied(passing), encoding="utf-8")
    print(f"make_cases: cases written to {args.out}")


if __name__ == "__main__":
    main()
