import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from template import RULES, Cell, RuleError, Rules  # noqa: E402

CELLS = sorted(path.stem for path in Path(__file__).resolve().parent.glob("ids_*.py"))


def build(name, rules_path=RULES):
    if name not in CELLS:
        raise RuleError(f"unknown cell '{name}'; the generators are {', '.join(CELLS)}")
    module = importlib.import_module(name)
    rules = Rules(rules_path)
    cell = Cell(name, module.SITES, rules)
    module.draw(cell)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw one idle_spacer cell as GDS.")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("--rules", default=RULES)
    args = parser.parse_args()
    try:
        cell = build(args.cell, args.rules)
    except RuleError as error:
        sys.exit(f"generate: {error}")
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    cell.write(args.gds)


if __name__ == "__main__":
    main()
