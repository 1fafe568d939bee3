import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

SLEW_AT, LOAD_AT = 1, 1  # table entry of every delay: the second slew and the second load
MARK = "// SPECIFY"


class DelayError(Exception):
    pass


def delays(library, cell):
    """(input, output, rise, fall, entry text) for each input and output. Where
    several timing groups of the pair hold one edge under different conditions,
    the delay is the slowest of their entries."""
    group = library.find("cell", cell)
    pairs = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            for edge in ("rise", "fall"):
                tables = timing.all(f"cell_{edge}")
                if len(tables) > 1:
                    raise DelayError(f"{cell}: {related} to {pin.names[0]} has {len(tables)} cell_{edge} tables in one group")
                if tables:
                    slews, loads, rows = tables[0].table()
                    pairs.setdefault((related, pin.names[0]), {}).setdefault(edge, []).append(
                        (rows[SLEW_AT][LOAD_AT], slews[SLEW_AT], loads[LOAD_AT]))
    found = []
    for (related, output), edges in pairs.items():
        missing = [edge for edge in ("rise", "fall") if edge not in edges]
        if missing:
            raise DelayError(f"{cell}: {related} to {output} has no cell_{missing[0]} table")
        rise, fall = (max(edges[edge]) for edge in ("rise", "fall"))
        text = f"cell_rise and cell_fall [{SLEW_AT}][{LOAD_AT}], at slew {rise[1]:g} ns and load {rise[2]:g} pF"
        if len(edges["rise"]) > 1 or len(edges["fall"]) > 1:
            text += ", the slowest of its conditions"
        found.append((related, output, rise[0], fall[0], text))
    return found


def block(library_name, arcs):
    lines = [f"  {MARK}: written by char/verilog_delays.py from {library_name}"]
    if arcs:
        lines.append("  specify")
        for related, output, rise, fall, entry in arcs:
            lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});  // {entry}")
        lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def rewrite(source, library_path, cell):
    text = Path(source).read_text()
    library = liberty.read(library_path)
    body = re.sub(rf"(?:^\n)?^  {re.escape(MARK)}.*?(?:endspecify\n|\n(?=endmodule))", "", text, flags=re.S | re.M)
    if body.count("endmodule") != 1:
        raise DelayError(f"{source}: expected one endmodule")
    return body.replace("endmodule", "\n" + block(Path(library_path).name, delays(library, cell)) + "endmodule")


def main():
    parser = argparse.ArgumentParser(description="Write a model's specify block from the tt Liberty.")
    parser.add_argument("source")
    parser.add_argument("library")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        text = rewrite(args.source, args.library, Path(args.source).stem)
    except (liberty.LibertyError, DelayError, OSError) as error:
        sys.exit(f"verilog_delays: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
