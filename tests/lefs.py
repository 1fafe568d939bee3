import re
from pathlib import Path


class LefError(Exception):
    pass


def read_site(path):
    text = Path(path).read_text()
    found = re.search(r"SITE\s+(\w+)\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if not found:
        raise LefError(f"{path}: no SITE with a SIZE")
    return found.group(1), float(found.group(2)), float(found.group(3))


def read_macro(path):
    """SIZE, SITE and each pin's rectangles of the one MACRO in a cell's LEF."""
    text = Path(path).read_text()
    macro = re.search(r"^MACRO\s+(\w+)\s*\n(.*?)^END\s+\1\s*$", text, re.S | re.M)
    if not macro:
        raise LefError(f"{path}: no MACRO ... END block")
    body = macro.group(2)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    site = re.search(r"SITE\s+(\w+)\s*;", body)
    if not size or not site:
        raise LefError(f"{path}: {macro.group(1)} has no SIZE or SITE")
    pins = {}
    for name, pin in re.findall(r"^\s*PIN\s+(\w+)\s*\n(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        use = re.search(r"USE\s+(\w+)", pin)
        rects = [tuple(map(float, rect)) for rect in
                 re.findall(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;", pin)]
        if not rects:
            raise LefError(f"{path}: PIN {name} has no RECT")
        pins[name] = {"use": use.group(1) if use else "SIGNAL", "rects": rects}
    return {"name": macro.group(1), "width": float(size.group(1)), "height": float(size.group(2)),
            "site": site.group(1), "pins": pins}
