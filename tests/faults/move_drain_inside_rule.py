# Deliberate test bug: moves the drain of the true half of ids_xor2_1 that lies
# nearest the false half 10 nm inside HR.DRAIN, in the built GDS, so that
# `make hardening` must fail with HR.DRAIN. It is run only on signoff's fault
# copy of the project.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path("layout").resolve()))
from template import Rules  # noqa: E402

GDS = Path("build/gds/ids_xor2_1.gds")
INSIDE = 10  # nm

rules = Rules()
layout = db.Layout()
layout.read(str(GDS))
cell = layout.top_cell()


def region(name):
    return db.Region(cell.shapes(layout.layer(*rules.layer(name))))


activ, poly, nwell, psd = region("Activ"), region("GatPoly"), region("NWell"), region("pSD")
drain = ((activ - nwell - psd) + (activ & nwell & psd)) - poly

# HALVES
# The false half lies on the side of the Y_F label.
labels = {}
for shape in cell.shapes(layout.layer(*rules.layer("Metal1_label"))).each():
    if shape.is_text():
        labels[shape.text.string] = shape.text.x
if "Y_T" not in labels or "Y_F" not in labels:
    sys.exit(f"{GDS}: no Y_T or Y_F label")
middle = (labels["Y_T"] + labels["Y_F"]) // 2
left = db.Region(db.Box(cell.bbox().left - 1, cell.bbox().bottom - 1, middle, cell.bbox().top + 1))
true_side, false_side = (drain & left, drain - left) if labels["Y_T"] < middle else (drain - left, drain & left)

# NEAREST PAIR
spacing = round(rules["hardening.drain_spacing"] * 1000)
pairs = true_side.separation_check(false_side, spacing + 1000, False, db.Metrics.Euclidian)
if pairs.is_empty():
    sys.exit(f"{GDS}: no true and false drains within {spacing + 1000} nm")
nearest = min(pairs.each(), key=lambda pair: pair.distance())
edge = nearest.first
target = next(iter(true_side.interacting(db.Region(edge.bbox().enlarged(1, 1)))), None)
if target is None:
    sys.exit(f"{GDS}: no true drain at the nearest edge {edge}")
toward = 1 if nearest.second.bbox().center().x > edge.bbox().center().x else -1
shift = nearest.distance() - (spacing - INSIDE)
if shift <= 0:
    sys.exit(f"{GDS}: the nearest drains are {nearest.distance()} nm apart, already inside {spacing} nm")

# MOVE
# The drain's Activ is drawn again at the new place on top of the old, so its
# transistor stays whole and only the edge facing the false half moves.
activ_layer = layout.layer(*rules.layer("Activ"))
shifted = db.Region(target).moved(toward * shift, 0)
cell.shapes(activ_layer).clear()
cell.shapes(activ_layer).insert((activ + shifted).merged())
layout.write(str(GDS))
print(f"moved a true-half drain {shift} nm toward the false half: {spacing - INSIDE} nm from its nearest false drain")
