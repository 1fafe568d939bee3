import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FINISHED = "characterise: finished"


class SpiceError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models(section):
    return f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {section}"


def spiceinit():
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi holds no compiled model")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def ports(netlist, cell):
    """The port order of the cell's .subckt line."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise SpiceError(f"{netlist}: the extracted netlist is missing (run signoff extract)")
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SpiceError(f"{netlist}: there is no .subckt {cell}")
    return found.group(1).split()


def prepare(folder, deck, netlist):
    """Write every input of one run into its own folder, so it can be repeated alone."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(netlist, folder / "cell.spice")
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    (folder / "run.sh").write_text("#!/bin/sh\ncd \"$(dirname \"$0\")\" && exec ngspice -b deck.sp > deck.log 2>&1\n")
    (folder / "run.sh").chmod(0o755)


def run(folder):
    """Run ngspice on the folder's deck with one thread; its log, or SpiceError."""
    folder = Path(folder)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve()),
                                "PDK": "ihp-sg13g2"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH")
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    failed = re.search(r"^.*(error|timestep too small|singular matrix|aborted).*$", log, re.M | re.I)
    if done.returncode != 0 or FINISHED not in log or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}, no '{FINISHED}'"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return log


def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice wrote no waveform")
    if len(lines) < 3:
        raise SpiceError(f"{path}: the waveform has no data")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path}: a line cannot be read ({error})")
    if data.ndim != 2 or data.shape[1] != count or not np.isfinite(data).all():
        raise SpiceError(f"{path}: expected {count} numeric columns")
    if (np.diff(data[:, 0]) < 0).any():
        raise SpiceError(f"{path}: time runs backwards")
    return data.T


def printed(log, name):
    """The value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if len(found) != 1:
        raise SpiceError(f"ngspice printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"ngspice printed '{found[0]}' for {name}")
