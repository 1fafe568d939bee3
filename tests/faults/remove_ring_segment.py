# Deliberate test bug: removes 1 um of the ptap ring from the built GDS of
# ids_inv_1, so that `make hardening` must fail with HR.RING.n. It is run only
# on signoff's fault copy of the project.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path("layout").resolve()))
from template import Rules  # noqa: E402

GDS = Path("build/gds/ids_inv_1.gds")

rules = Rules()
layout = db.Layout()
layout.read(str(GDS))
cell = layout.top_cell()
activ = layout.layer(*rules.layer("Activ"))
top, wall = rules["template.ptap_ring_top"], rules["hardening.ring_width"]
cut = db.Box(700, round((top - wall) * 1000), 1700, round(top * 1000))
ring = db.Region(cell.shapes(activ)) - db.Region(cut)
cell.shapes(activ).clear()
cell.shapes(activ).insert(ring)
layout.write(str(GDS))
