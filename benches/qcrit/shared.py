import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "char"))
import spice  # noqa: E402

FAILED = re.compile(r"error|timestep too small|singular matrix|aborted|no such", re.I)

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Shared:
    """ngspice loaded as a shared library, once in a process. It holds any
    number of circuits, each selected by its title."""

    def __init__(self):
        # The thread count must be set before the library starts.
        os.environ["OMP_NUM_THREADS"] = "1"
        path = ctypes.util.find_library("ngspice")
        if not path:
            raise spice.SpiceError("libngspice, ngspice's shared library, is not installed")
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lines, self.exited, self.numbers = [], None, {}
        self.callbacks = (PRINT(self.printed), PRINT(self.status), EXIT(self.exit))
        if self.library.ngSpice_Init(*self.callbacks, None, None, None, None) != 0:
            raise spice.SpiceError("libngspice did not start")
        self.check("starting libngspice")
        for line in spice.spiceinit().splitlines():
            self.command(line)

    def printed(self, text, ident, user):
        self.lines.append(text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr "))
        return 0

    def status(self, text, ident, user):
        return 0

    def exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def check(self, what):
        if self.exited is not None:
            raise spice.SpiceError(f"ngspice quit with status {self.exited} during '{what}'")
        for line in self.lines:
            if FAILED.search(line):
                raise spice.SpiceError(f"'{what}': {line.strip()}")

    def command(self, text):
        """ngspice's printed lines of one command, or SpiceError."""
        self.lines = []
        self.library.ngSpice_Command(text.encode())
        self.check(text)
        return self.lines

    def load(self, lines):
        """Load a circuit from its deck lines, the first of them its title,
        which must be unique in lower case; it becomes the selected circuit."""
        title = lines[0].strip().lower()
        if title in self.numbers:
            raise spice.SpiceError(f"a circuit titled '{title}' is loaded already")
        self.lines = []
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.library.ngSpice_Circ(array)
        try:
            self.check(f"loading {title}")
        finally:
            self.renumber()
        if title not in self.numbers:
            raise spice.SpiceError(f"ngspice did not load '{title}'")

    def renumber(self):
        # ngspice numbers its circuits newest first, so every load and removal
        # moves the others. The numbers are read back from its own list.
        self.numbers = {}
        self.lines = []
        self.library.ngSpice_Command(b"setcirc")
        if any("aren't any circuits" in line for line in self.lines):
            return
        self.check("setcirc")
        for line in self.lines:
            found = re.fullmatch(r"\s*(?:Current)?\s*(\d+)\s+(.*?)\s*", line)
            if found:
                self.numbers[found.group(2).lower()] = int(found.group(1))

    def select(self, title):
        title = title.strip().lower()
        if title not in self.numbers:
            raise spice.SpiceError(f"no circuit titled '{title}' is loaded")
        self.command(f"setcirc {self.numbers[title]}")

    def remove(self, title):
        self.select(title)
        self.command("remcirc")
        self.renumber()

    def vectors(self, names):
        """Copies of the named vectors of the current plot."""
        found = {}
        for name in names:
            pointer = self.library.ngGet_Vec_Info(name.encode())
            if not pointer or not pointer.contents.v_realdata:
                raise spice.SpiceError(f"ngspice has no real vector {name}")
            info = pointer.contents
            found[name] = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        return found


INSTANCE = None


def shared():
    global INSTANCE
    if INSTANCE is None:
        INSTANCE = Shared()
    return INSTANCE
