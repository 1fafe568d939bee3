import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases"


def run(folder, deck, cells, fill=None):
    """ngspice's log of a deck of tests/cases run in its own folder on the
    extracted netlists of the cells, with each placeholder of fill replaced."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    for placeholder, value in (fill or {}).items():
        text = text.replace(placeholder, str(value))
    (folder / deck).write_text(text)
    for cell in cells:
        shutil.copy(EXTRACTED / f"{cell}.spice", folder / f"{cell}.spice")
    models = spice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    (folder / ".spiceinit").write_text(spice.spiceinit() + f"setcs sourcepath = ( $sourcepath {models} )\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder),
                               "OMP_NUM_THREADS": "1"})
    return done.stdout + done.stderr
