from pathlib import Path

import klayout.db as db
import pytest

from generate import CELLS
from lefs import LefError, read_macro, read_site
from template import Cell, Rules

ROOT = Path(__file__).resolve().parent.parent
RULES = Rules()
SITE = RULES["template.site_width"]
VIA = RULES["kit.via1_size"]


def whole(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def tracks_crossing(rect, width):
    """Metal2 tracks at x = 0.48k inside the cell on which a Via1 fits in the rectangle."""
    left, _, right, _ = rect
    count = round(width / SITE)
    return [k for k in range(1, count) if left <= k * SITE - VIA / 2 + 1e-9 and k * SITE + VIA / 2 <= right + 1e-9]


def pin_faults(macro):
    faults = []
    for name, pin in macro["pins"].items():
        if pin["use"] == "SIGNAL" and not any(tracks_crossing(rect, macro["width"]) for rect in pin["rects"]):
            faults.append(f"{macro['name']} pin {name} is crossed by no Metal2 track")
    return faults


def test_site_matches_template():
    assert read_site(ROOT / "lef/ids_hv_site.lef") == ("ids_hv", SITE, RULES["template.height"])


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_whole_sites(cell):
    macro = read_macro(ROOT / f"lef/{cell}.lef")
    assert macro["site"] == "ids_hv"
    assert whole(macro["width"], SITE)
    assert macro["height"] == RULES["template.height"]


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_metal2_tracks(cell):
    assert pin_faults(read_macro(ROOT / f"lef/{cell}.lef")) == []


def test_pin_between_tracks_is_found():
    macro = {"name": "case", "width": 2.4, "pins": {"A": {"use": "SIGNAL", "rects": [(1.0, 2.0, 1.4, 4.0)]}}}
    assert pin_faults(macro) == ["case pin A is crossed by no Metal2 track"]
    macro["pins"]["A"]["rects"] = [(0.865, 2.0, 1.055, 4.0)]
    assert pin_faults(macro) == []
    macro["pins"]["A"]["rects"] = [(0.87, 2.0, 1.055, 4.0)]
    assert pin_faults(macro) != []


def test_track_on_the_cell_edge_does_not_count():
    macro = {"name": "case", "width": 0.96, "pins": {"A": {"use": "SIGNAL", "rects": [(-0.1, 0, 0.2, 1)]}}}
    assert pin_faults(macro) == ["case pin A is crossed by no Metal2 track"]


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "broken.lef"
    path.write_text("MACRO ids_inv_1\n  CLASS CORE ;\n")
    with pytest.raises(LefError, match="no MACRO"):
        read_macro(path)


def rail_contact_faults(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return rail_contact_faults_of(layout)


def rail_contact_faults_of(layout):
    cell = layout.top_cell()
    contacts = db.Region(cell.shapes(layout.layer(*RULES.layer("Cont"))))
    faults, count = [], 0
    for edge in (0, RULES["template.height"]):
        half = RULES["template.rail_width"] / 2
        rail = db.Box(cell.bbox().left, round((edge - half) * 1000), cell.bbox().right, round((edge + half) * 1000))
        for box in (contacts & db.Region(rail)).each():
            count += 1
            centre = box.bbox().center().x / 1000
            if not whole(centre - SITE / 2, SITE):
                faults.append(f"rail contact at x = {centre:g}")
    return faults, count


@pytest.mark.parametrize("cell", CELLS)
def test_rail_contacts_on_site_centres(cell):
    faults, count = rail_contact_faults(ROOT / f"build/gds/{cell}.gds")
    assert count > 0
    assert faults == []


@pytest.mark.parametrize("cell", CELLS)
def test_gds_matches_committed_size(cell):
    layout = db.Layout()
    layout.read(str(ROOT / f"build/gds/{cell}.gds"))
    boundary = db.Region(layout.top_cell().shapes(layout.layer(*RULES.layer("prBoundary")))).bbox()
    macro = read_macro(ROOT / f"lef/{cell}.lef")
    assert (boundary.width() / 1000, boundary.height() / 1000) == (macro["width"], macro["height"])


def test_rail_contact_off_the_site_centres_is_found():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    contacts = cell.shapes(layout.layer(*RULES.layer("Cont")))
    contacts.insert(db.Box(160, -80, 320, 80))
    assert rail_contact_faults_of(layout) == ([], 1)
    contacts.insert(db.Box(645, -80, 805, 80))
    assert rail_contact_faults_of(layout) == (["rail contact at x = 0.725"], 2)


def test_divider_splits_both_rings():
    cell = Cell("case", 10, RULES)
    cell.frame(has_nmos=True, dividers=(2.4,))
    assert cell.hole_spans() == [(0.3, 4.5)]
    assert cell.hole_spans((2.4,)) == [(0.3, 2.4), (2.7, 4.5)]
    rings = db.Region(cell.top.shapes(cell.layout.layer(*RULES.layer("Activ")))).merged()
    assert [polygon.holes() for polygon in rings.each()] == [2, 2]
    assert [(box[0], box[2]) for box in cell.psd_pmos] == [(0.33, 2.37), (2.73, 4.47)]
