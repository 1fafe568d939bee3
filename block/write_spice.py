import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class NetlistError(Exception):
    pass


def read_block(path):
    """(module name, ports, [(cell, instance, {pin: net})]) of a structural netlist of library cells."""
    try:
        text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    except FileNotFoundError:
        raise NetlistError(f"{path}: the block's netlist is missing")
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError(f"{path}: no module")
    ports = [port.strip() for port in module.group(2).split(",") if port.strip()]
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", module.group(3), re.S | re.M):
        if cell in ("input", "output", "inout", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
        if not pins:
            raise NetlistError(f"{path}: instance {name} connects no pin")
        instances.append((cell, name, pins))
    if not instances:
        raise NetlistError(f"{path}: {module.group(1)} holds no cell")
    return module.group(1), ports, instances


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: the netlist of {cell} is missing")
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise NetlistError(f"{path}: there is no .subckt {cell}")
    return found.group(1).split()


def write(netlist, cells, out):
    """The block as a SPICE subcircuit of its cells, the block's LVS
    reference. The cells' own subcircuits come from their schematics."""
    name, ports, instances = read_block(netlist)
    lines = [f"* {name}, written by block/write_spice.py from {Path(netlist).name}"]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for cell, instance, pins in instances:
        order = subckt_ports(Path(cells) / f"{cell}.spice", cell)
        if missing := [pin for pin in order if pin not in pins]:
            raise NetlistError(f"{netlist}: instance {instance} leaves {', '.join(missing)} of {cell} open")
        if extra := [pin for pin in pins if pin not in order]:
            raise NetlistError(f"{netlist}: instance {instance} names {', '.join(extra)}, which {cell} does not have")
        lines.append(f"x{instance} {' '.join(pins[pin] for pin in order)} {cell}")
    lines.append(".ends")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a block's SPICE netlist from its structural Verilog.")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cells", default=ROOT / "build" / "netlist", help="folder of the cells' schematic netlists")
    args = parser.parse_args(argv)
    try:
        write(args.netlist, args.cells, args.out)
    except NetlistError as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
